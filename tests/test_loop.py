# ============================================================================
#  test_loop.py : loop bench fits, checks and decks
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import sim      # noqa: E402
import measure  # noqa: E402

T_REF = measure.T_REF

TOP_PORTS = ("ref rst_n band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 m1 m0 hold hsel "
             "pump_en lo hi fb vctrl clk_out vdd_vco vdd_cp vdd_div vdd_obuf vss").split()


@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CSCALE", "1.0")
    return tmp_path


def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        w = line.split()
        if len(w) > 1 and w[0].lower() == ".subckt" and w[1] == name:
            return w[2:]
    raise AssertionError(f"no subcircuit {name}")


# ---------------------------------------------------------------- fits

def test_fit_root_picks_the_window_root():
    fit = np.polyfit([0.2, 0.3, 0.4], [3.0e9, 4.0e9, 4.6e9], 2)
    v = measure.fit_root(fit, 4.0e9, 0.2, 0.4)
    assert v == pytest.approx(0.3, abs=1e-9)
    assert measure.fit_root([2.5e9, 3.3e9], 4.0e9, 0.2, 0.4) == pytest.approx(0.28)
    with pytest.raises(sim.SimError):
        measure.fit_root(fit, 9e9, 0.2, 0.4)


def test_fit_root_nearest_the_middle_either_side():
    # f = 4 GHz at 0.25 and 0.45 V (a bend with its top at 0.35 V)
    fit = np.array([-1e11, 7e10, -7.25e9])
    assert np.polyval(fit, 0.25) == pytest.approx(4e9) and np.polyval(fit, 0.45) == pytest.approx(4e9)
    assert measure.fit_root(fit, 4e9, 0.20, 0.32) == pytest.approx(0.25)
    assert measure.fit_root(fit, 4e9, 0.38, 0.50) == pytest.approx(0.45)


def test_band_points_table_and_steps():
    levels = {0.20: 2.9e9, 0.40: 3.9e9, 0.55: 4.3e9, 0.70: 4.6e9, 0.85: 4.8e9}
    steps = [(8, 0.30, 3.95e9, 4.02e9), (9, 0.25, 4.0e9, 4.1e9)]
    table, pair = measure.band_points(levels, steps, 8, 0.7)
    assert [p[0] for p in table] == pytest.approx([0.28, 0.385, 0.49])
    assert [p[1] for p in table] == [3.9e9, 4.3e9, 4.6e9]
    assert pair[0] == (pytest.approx(0.29), 3.95e9) and pair[1] == (pytest.approx(0.31), 4.02e9)
    with pytest.raises(sim.SimError):          # no lock step in the band
        measure.band_points(levels, steps, 7, 0.7)
    with pytest.raises(sim.SimError):          # two
        measure.band_points(levels, steps + [(8, 0.4, 4.2e9, 4.3e9)], 8, 0.7)


def curve(v):
    return 3.6e9 + 3.5e9 * (v - 0.28) - 2e9 * (v - 0.28) ** 2


def test_band_fit_through_the_step_with_the_table_bend():
    f = curve
    table = [(v, f(v)) for v in (0.28, 0.385, 0.49)]
    pair = [(0.31, f(0.31)), (0.29, f(0.29))]           # either order
    fit = measure.band_fit(table, pair)
    assert fit[0] == pytest.approx(-2e9, rel=1e-6)
    for v in (0.29, 0.30, 0.31, 0.45):
        assert np.polyval(fit, v) == pytest.approx(f(v), rel=1e-9)
    # a table level 1 % off moves the bend, never the step's two levels
    rough = [(0.28, f(0.28)), (0.385, 1.01 * f(0.385)), (0.49, f(0.49))]
    fit = measure.band_fit(rough, pair)
    assert np.polyval(fit, 0.29) == pytest.approx(f(0.29), rel=1e-12)
    assert np.polyval(fit, 0.31) == pytest.approx(f(0.31), rel=1e-12)
    with pytest.raises(sim.SimError):
        measure.band_fit(table, [(0.3, 4e9), (0.3, 4.1e9)])


def test_scaled_fit_through_the_loop_point():
    fit = np.array([-2e9, 3.5e9 + 4e9 * 0.28, 3.6e9 - 3.5e9 * 0.28 - 2e9 * 0.28 ** 2])
    f = lambda v: np.polyval(fit, v)
    scaled = measure.scaled_fit(fit, 0.30, 0.98 * f(0.30))
    assert np.polyval(scaled, 0.30) == pytest.approx(0.98 * f(0.30), rel=1e-9)
    slope = np.polyval(np.polyder(scaled), 0.30)
    assert slope == pytest.approx(0.98 * np.polyval(np.polyder(fit), 0.30), rel=1e-9)
    with pytest.raises(sim.SimError):
        measure.scaled_fit(fit, 0.30, float("nan"))
    with pytest.raises(sim.SimError):
        measure.scaled_fit(fit, 0.30, -1.0)


# ---------------------------------------------------------------- the PFD's state

def test_pfd_idle():
    t = np.linspace(0, 10e-9, 1001)
    low = np.zeros_like(t)
    dn = np.where((t > 2e-9) & (t < 6e-9), 0.7, 0.0)
    assert measure.pfd_idle({"t": t, "up": low, "dn": low}, 4e-9, 0.7) == 1
    assert measure.pfd_idle({"t": t, "up": low, "dn": dn}, 4e-9, 0.7) == 0
    assert measure.pfd_idle({"t": t, "up": dn, "dn": low}, 4e-9, 0.7) == 0
    assert measure.pfd_idle({"t": t, "up": low, "dn": dn}, 8e-9, 0.7) == 1


# ---------------------------------------------------------------- the charge check

def run_with_charge(gain, offset):
    """A run whose filter takes gain*(error - offset) at each comparison, on C1 alone, three
    comparisons near zero error (the last still short of charge) before a 40 ps step."""
    f = measure.lpf()
    errors = np.array([2, -1, 1, 40, 37, 33, 28, 22, 17, 12, 8, 5, 3, 2, 1]) * 1e-12
    te = 40e-9 + np.arange(len(errors)) * T_REF
    t = np.linspace(30e-9, te[-1] + T_REF, 30001)
    q = gain * (errors - offset)
    q[2] *= 0.3
    c1 = 0.33 + np.sum([qk / f["c1"] * (t >= e + 50e-12) for qk, e in zip(q, te)], axis=0)
    # vctrl follows C1 here, so C2 takes its share of each charge too
    c1 = 0.33 + (c1 - 0.33) * f["c1"] / (f["c1"] + f["c2"])
    w = {"t": t, "c1": c1, "vctrl": c1.copy()}
    return dict(w=w, te=te, pe=errors, step=3, period=T_REF)


def test_charge_ratio_of_a_run(signoff_env):
    i_cp = 40e-6
    good = measure.correction_figures(run_with_charge(i_cp, 1.5e-12), i_cp)
    assert good["ratio"] == pytest.approx(1.0, rel=1e-3)
    assert good["gain"] == pytest.approx(i_cp, rel=1e-3)
    assert good["offset"] == pytest.approx(1.5e-12, abs=0.01e-12)
    assert good["turns"] == 1
    for scale in (0.5, 10 / 16, 2.0):
        r = measure.correction_figures(run_with_charge(scale * i_cp, 1.5e-12), i_cp)
        assert r["ratio"] == pytest.approx(scale, rel=1e-3)
        assert not (measure.CHARGE_LO <= r["ratio"] <= measure.CHARGE_HI)
    wrong = measure.correction_figures(run_with_charge(-i_cp, 1.5e-12), i_cp)
    assert wrong["ratio"] < 0


# ---------------------------------------------------------------- one netlist text

def test_top_ports_fixed():
    text = (ROOT / "netlist" / "liftring.sp").read_text()
    assert subckt_ports(text, "liftring") == TOP_PORTS


def test_loopctl_in_top_and_settling_run(signoff_env):
    top = (ROOT / "netlist" / "liftring.sp").read_text()
    assert re.search(r"^X\w+ [^\n]*(\n\+[^\n]*)* loopctl\s*$", top, re.M)
    deck = measure.settle_deck(dict(v_set=0.33, fit=np.array([1e9, 3e9, 3e9]), code=7, trim=18), 50e-12, 300e-9)
    assert f'.include "{ROOT / "netlist" / "loopctl.sp"}"' in deck
    assert re.search(r"^Xctl [^\n]*\n\+[^\n]* loopctl$", deck, re.M)
    for block in ("pfd", "cp", "lpf", "vpreset", "vmon", "vco_vi", "vco_bias"):
        assert not re.search(rf"^X\w+ [^\n]* {block}$", deck, re.M), block
    whole = measure.liftring_deck(7, 18, 0.33, 40e-12, 17)
    for level in ("vco", "loopctl", "liftring"):
        assert f'.include "{ROOT / "netlist" / (level + ".sp")}"' in whole


def param(deck, name):
    m = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", deck, re.M)
    assert m, name
    return m.group(1)


def test_whole_deck_starts_in_reset(signoff_env):
    deck = measure.liftring_deck(7, 18, 0.33, 40e-12, 17)
    assert re.search(r"^Vrst_n\s+rst_n_s\s+0\s+pwl\(0 0 \{trst\} 0 ", deck, re.M)
    assert float(param(deck, "trst")) == measure.RST_AT > 0
    assert re.search(r"^Vpump_en\s+pump_en_s\s+0\s+pwl\(0 0 1 0\)", deck, re.M)
    assert float(param(deck, "tpause")) == measure.T_STOP
    assert "stop when time = $&tpause\nrun\n" in deck
    assert (param(deck, "lead"), param(deck, "cycles"), param(deck, "vstart")) == ("4e-11", "17", "0.330000")


def test_decks_take_the_scripts_values(signoff_env):
    deck = measure.settle_deck(dict(v_set=0.33, fit=np.array([1e9, 3e9, 3e9]), code=7, trim=18), 50e-12, 300e-9)
    assert float(param(deck, "f0")) == pytest.approx(1e9 * 0.33 ** 2 + 3e9 * 0.33 + 3e9, rel=1e-6)
    assert float(param(deck, "k1")) == pytest.approx(2e9 * 0.33 + 3e9, rel=1e-6)
    assert float(param(deck, "k2")) == pytest.approx(1e9)
    assert float(param(deck, "td")) == 50e-12 and float(param(deck, "tstop")) == 300e-9
    assert float(param(deck, "lead")) == measure.LEAD0
    vco = measure.vco_deck(11, 0.3123456, 5e-9)
    assert (param(vco, "band"), param(vco, "vctrl"), param(vco, "tstop")) == ("11", "0.312346", "5e-09")
    ibias = measure.ibias_deck(0.31, 18)
    assert (param(ibias, "vctrl"), param(ibias, "trim")) == ("0.310000", "18")
    assert param(deck, "trim") == "18" and param(measure.liftring_deck(7, 18, 0.33, 40e-12, 17), "trim") == "18"
    header = sim.header_lines()
    for deck in (vco, ibias, measure.liftring_deck(7, 18, 0.33, 40e-12, 17)):
        title, rest = deck.split("\n", 1)
        assert title.startswith("* liftring loop") and rest.startswith(header)


def test_resolve_includes(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "a.inc").write_text("* a\n")
    (tmp_path / "sub" / "b.inc").write_text("* b\n")
    text = ('* deck\n.include ../a.inc\n.include "b.inc"\n'
            f'.include "{tmp_path / "a.inc"}"\nR1 a b 1k\n')
    out = measure.resolve_includes(text, tmp_path / "sub")
    assert out.splitlines() == ["* deck", f'.include "{tmp_path / "a.inc"}"', f'.include "{tmp_path / "sub" / "b.inc"}"',
                                f'.include "{tmp_path / "a.inc"}"', "R1 a b 1k"]
    with pytest.raises(sim.SimError):
        measure.resolve_includes(".include ../missing.inc\n", tmp_path / "sub")
    with pytest.raises(sim.SimError):
        measure.resolve_includes(".include b.inc\n", tmp_path)


# ---------------------------------------------------------------- the settling run's stop

def stop_deck(phase_error):
    """settle.sp's stop by count around an ideal reference and an fb whose rising edges
    trail it by phase_error (an ngspice expression of time), run for at most 200 ns."""
    text = (measure.DECKS / "settle.sp").read_text()
    names = ("window", "hold", "ppstop", "meanmax", "fdivmax", "fref", "tref", "tdelay", "edge")
    params = [line for line in text.splitlines() if re.match(rf"\.param\s+({'|'.join(names)})\s", line)]
    control = text[text.index(".csparam"):text.index("print t_end")]
    return "\n".join(["* stop by count", ".param vdd = 0.7", ".param tstop = 200n"] + params + [
        "Vref ref 0 pulse(0 {vdd} {tdelay} {edge} {edge} {tref/2-edge} {tref})",
        "Bfb fb 0 V = {vdd/2*(1 + tanh(30*sin(2*pi*fref*(time - tdelay - edge/2 - (" + phase_error + ")))))}",
        ".tran 0.1p {tstop} 0 1p", control + "print t_end", "wrdata w.dat v(ref) v(fb)", ".endc", ".end", ""])


def window_holds(phase_error, t_check, window=16):
    """The last `window` comparisons before a check move by at most 9 ps, their mean within
    100 ps."""
    t0 = 1.2e-9 + 10e-12
    last = np.floor((t_check - t0) / T_REF)
    pe = phase_error(t0 + (last - np.arange(window)) * T_REF)
    return np.ptp(pe) <= 9e-12 and abs(np.mean(pe)) <= 100e-12


def expected_stop(phase_error, tstop=200e-9, window=16, hold=8):
    """The check (a quarter period before each reference edge, from the first full window
    on) at which the window has held at `hold` checks in a row."""
    t_next = 1.2e-9 + (window + 0.75) * T_REF
    held = 0
    while t_next < tstop:
        held = held + 1 if window_holds(phase_error, t_next, window) else 0
        if held >= hold:
            return t_next
        t_next += T_REF
    return tstop


@pytest.mark.parametrize("sign", [1, -1])
def test_settling_run_stops_once_the_window_holds(tmp_path, sign):
    v = sim.run(stop_deck(f"{sign}*200p*exp(-time/20n)"), "stop", tmp_path, need=("t_end",), minutes=2,
                stopped="t_stopped")
    t_end = expected_stop(lambda t: sign * 200e-12 * np.exp(-t / 20e-9))
    assert 110e-9 < t_end < 170e-9
    assert v["t_end"] == pytest.approx(t_end, abs=1e-12)
    w = np.loadtxt(tmp_path / "stop" / "w.dat")
    assert t_end - 1e-15 <= w[-1, 0] < t_end + 2e-12


def test_settling_run_goes_on_without_lock(tmp_path):
    # a 12 ps wobble, a steady 150 ps error, and a slow swing whose turn holds the window
    # at fewer than eight checks in a row: each runs to the end
    turn = [window_holds(lambda x: 15e-12 * np.sin(2 * np.pi * x / 200e-9), t)
            for t in np.arange(68e-9, 200e-9, T_REF)]
    assert "1111" in "".join(str(int(x)) for x in turn) and "1" * 8 not in "".join(str(int(x)) for x in turn)
    for name, error in (("wobble", "6p*sin(2*pi*time/30n)"), ("far", "150p"),
                        ("turn", "15p*sin(2*pi*time/200n)")):
        v = sim.run(stop_deck(error), name, tmp_path, need=("t_end",), minutes=2)
        assert v["t_end"] == pytest.approx(200e-9)
        assert np.loadtxt(tmp_path / name / "w.dat")[-1, 0] == pytest.approx(200e-9)
    near = sim.run(stop_deck("90p"), "near", tmp_path, need=("t_end",), minutes=2, stopped="t_stopped")
    assert near["t_end"] == pytest.approx(1.2e-9 + (16.75 + 7) * T_REF, abs=1e-12)


def test_settling_run_without_fb_fails(tmp_path):
    deck = stop_deck("0").replace("Bfb fb 0 V = ", "Bfb fb 0 V = 0*")
    with pytest.raises(sim.SimError):
        v = sim.run(deck, "nofb", tmp_path, need=("t_end",), minutes=2, stopped="t_stopped")
        assert v["t_end"] < 200e-9


# ---------------------------------------------------------------- row figures

def test_charge_ok_both_bounds():
    assert measure.charge_ok(1.0) == 1
    assert measure.charge_ok(measure.CHARGE_LO) == 1 and measure.charge_ok(measure.CHARGE_HI) == 1
    # a half pump, a double pump, a reversed trim, a reversed sign
    for ratio in (0.5, 2.0, 0.79, 1.26, -1.0):
        assert measure.charge_ok(ratio) == 0, ratio
    for bad in (float("nan"), None, float("inf")):
        with pytest.raises(sim.SimError):
            measure.charge_ok(bad)


def test_locked_verdict_needs_every_part():
    assert measure.locked_verdict(1, 1, 1, 1, 1) == 1
    for k in range(5):
        parts = [1, 1, 1, 1, 1]
        parts[k] = 0
        assert measure.locked_verdict(*parts) == 0, k
    for bad in ((1, 1, 1, 2, 1), (1, None, 1, 1, 1), (1, 1, -1, 1, 1), (1, 1, 1, 1, None)):
        with pytest.raises(sim.SimError):
            measure.locked_verdict(*bad)


def hold_run(errors, period=T_REF, before=(60e-12, 30e-12, 12e-12), t0=100e-9):
    """Reference edges `period` apart, the step's comparison first, then `before` and
    `errors`. Returns (te, pe, step)."""
    pe = np.array([40e-12, *before, *errors])
    te = t0 + period * np.arange(len(pe))
    return te, pe, 0


def test_hold_known_answer():
    # the error falls 1.5 ps a cycle over the window: fb 1.5 ps a period short of T_REF
    te, pe, step = hold_run([2e-12, 0.5e-12, -1e-12, -2.5e-12])
    h = measure.hold_figures(te, pe, step, 4)
    assert h["pp"] == pytest.approx(4.5e-12, abs=1e-16)
    assert h["mean"] == pytest.approx(-0.25e-12, abs=1e-16)
    assert h["ferr"] == pytest.approx(T_REF / (T_REF - 1.5e-12) - 1, rel=1e-6)
    assert h["ferr"] == pytest.approx(375e-6, rel=1e-3)
    assert h["held"] == 1 and h["first"] == 4
    # the step's 40 ps and the errors before the window stay out
    h3 = measure.hold_figures(te, pe, step, 3)
    assert h3["pp"] == pytest.approx(3e-12, abs=1e-16) and h3["first"] == 5


def test_hold_mixed_signs_both_orders():
    errors = [3e-12, -6e-12, 2e-12, 1e-12]
    for order in (errors, errors[::-1]):
        h = measure.hold_figures(*hold_run(order), 4)
        assert h["pp"] == pytest.approx(9e-12, abs=1e-16)
        assert h["mean"] == pytest.approx(0.0, abs=1e-16)
        assert h["held"] == 1
    # a negative mean beyond a positive peak: the mean keeps its sign
    h = measure.hold_figures(*hold_run([-7e-12, 2e-12, -7e-12, -4e-12]), 4)
    assert h["mean"] == pytest.approx(-4e-12, abs=1e-16)
    assert h["pp"] == pytest.approx(9e-12, abs=1e-16)


def test_hold_frequency_off_by_0p2_pct_fails():
    # fb follows a reference 0.2 % slow: no phase error, the divided frequency off
    te, pe, step = hold_run([0.0] * 4, period=T_REF * 1.002)
    h = measure.hold_figures(te, pe, step, 4)
    assert h["pp"] == 0.0 and h["ferr"] == pytest.approx(1 / 1.002 - 1, rel=1e-6)
    assert h["held"] == 0
    h = measure.hold_figures(*hold_run([0.0] * 4, period=T_REF / 1.002), 4)
    assert h["ferr"] == pytest.approx(0.002, rel=1e-6) and h["held"] == 0
    # 0.05 % passes
    assert measure.hold_figures(*hold_run([0.0] * 4, period=T_REF * 1.0005), 4)["held"] == 1


def test_hold_mean_beyond_100_ps_fails():
    h = measure.hold_figures(*hold_run([-120e-12] * 4), 4)
    assert h["mean"] == pytest.approx(-120e-12, abs=1e-16) and h["pp"] == 0.0
    assert h["held"] == 0
    assert measure.hold_figures(*hold_run([120e-12] * 4), 4)["held"] == 0
    assert measure.hold_figures(*hold_run([-95e-12] * 4), 4)["held"] == 1


def test_hold_12_ps_peak_to_peak_fails():
    h = measure.hold_figures(*hold_run([4e-12, -8e-12, 4e-12, 0.0]), 4)
    assert h["pp"] == pytest.approx(12e-12, abs=1e-16)
    assert abs(h["ferr"]) < 1e-3 and abs(h["mean"]) < 100e-12
    assert h["held"] == 0


def test_hold_garbled_inputs_fail():
    te, pe, step = hold_run([2e-12, 0.5e-12, -1e-12, -2.5e-12])
    bad_pe = pe.copy()
    bad_pe[-2] = float("nan")
    bad_te = te.copy()
    bad_te[-1] = float("nan")
    cases = [
        (te, bad_pe, step, 4),                  # a NaN error
        (bad_te, pe, step, 4),                  # a NaN edge
        ([], [], 0, 4),                         # nothing
        (te, pe, step, 8),                      # fewer comparisons after the step than the window
        (te, pe, len(pe) - 3, 4),               # the step inside the window
        (te[:-1], pe, step, 4),                 # edges and errors of different lengths
        (te, pe, step, 2),                      # a window too short for a frequency
        (te[::-1], pe, step, 4),                # fb edges out of order
    ]
    for args in cases:
        with pytest.raises(sim.SimError):
            measure.hold_figures(*args)


def test_worse_agreement_either_order():
    assert measure.worse_agreement(3.1, 12.5) == 12.5
    assert measure.worse_agreement(12.5, 3.1) == 12.5
    assert measure.worse_agreement(0.0, 0.0) == 0.0
    for bad in ((float("nan"), 1.0), (1.0, None), (-2.0, 1.0)):
        with pytest.raises(sim.SimError):
            measure.worse_agreement(*bad)


def test_agree_corrected_takes_out_the_transistors_drift():
    k = np.arange(11)
    response = 40e-12 * np.exp(-k / 4.0)
    # the same response and drift on different errors at the step: no gap
    pe_tr = 3e-12 + response + 0.8e-12 * k
    pe_model = -2e-12 + response + 0.8e-12 * k
    period_tr = T_REF + 0.8e-12
    assert measure.agree_corrected_pct(pe_tr, pe_model, period_tr, 40e-12) == pytest.approx(0, abs=1e-9)
    # one comparison 4 ps apart, of either sign and in either order: 10% of the 40 ps step
    for gap in (4e-12, -4e-12):
        bumped = pe_model.copy()
        bumped[5] += gap
        assert measure.agree_corrected_pct(pe_tr, bumped, period_tr, 40e-12) == pytest.approx(10, rel=1e-6)
        assert measure.agree_corrected_pct(bumped, pe_tr, period_tr, 40e-12) == pytest.approx(10, rel=1e-6)
    # the model's own drift 1.3 ps a cycle off the transistors' stays in: 32.5% over ten cycles
    slow = -2e-12 + response - 0.5e-12 * k
    assert measure.agree_corrected_pct(pe_tr, slow, period_tr, 40e-12) == pytest.approx(32.5, rel=1e-6)
    with pytest.raises(sim.SimError):
        measure.agree_corrected_pct(pe_tr, pe_model, period_tr, 0.0)
    with pytest.raises(sim.SimError):
        measure.agree_corrected_pct(pe_tr[:1], pe_model, period_tr, 40e-12)


def test_model_period_from_the_band_table():
    params = {"vco_nv_3": 2, "vco_v_3_0": 0.0, "vco_f_3_0": 3.0e9, "vco_v_3_1": 0.7, "vco_f_3_1": 5.1e9}
    assert measure.model_period(params, 3, 0.35, 16) == pytest.approx(16 / 4.05e9, rel=1e-12)
    # flat past the table's ends, as the model reads it
    assert measure.model_period(params, 3, 0.9, 16) == pytest.approx(16 / 5.1e9, rel=1e-12)
    with pytest.raises(sim.SimError):
        measure.model_period(params, 4, 0.35, 16)
    with pytest.raises(sim.SimError):
        measure.model_period(dict(params, vco_v_3_1=-0.1), 3, 0.35, 16)


def test_model_control_for_a_period():
    params = {"vco_nv_3": 2, "vco_v_3_0": 0.0, "vco_f_3_0": 3.0e9, "vco_v_3_1": 0.7, "vco_f_3_1": 5.1e9}
    assert measure.model_control_for(params, 3, 16 / 4.05e9, 16) == pytest.approx(0.35, abs=1e-9)
    # a slower period wants a lower control, and back through model_period
    v = measure.model_control_for(params, 3, 16 / 3.5e9, 16)
    assert v < 0.35 and measure.model_period(params, 3, v, 16) == pytest.approx(16 / 3.5e9, rel=1e-12)
    for period in (16 / 6e9, 16 / 2e9):
        with pytest.raises(sim.SimError):
            measure.model_control_for(params, 3, period, 16)
    with pytest.raises(sim.SimError):
        measure.model_control_for(params, 5, 4e-9, 16)


def gain_run(kvco, v_steps, noise=0.0, lag=0.0, seed=1):
    """fb edges of a ring at f = 4 GHz + kvco (v - 0.35) whose control holds v_steps[k] over
    period k, the ring seeing it `lag` late; the control as a waveform."""
    rng = np.random.default_rng(seed)
    edges = [5e-9]
    t_w, v_w = [0.0], [v_steps[0]]
    for v in v_steps:
        period = 16 / (4e9 + kvco * (v - 0.35))
        t0 = edges[-1] - lag
        t_w += [t0 + 1e-13, t0 + period - 1e-13]
        v_w += [v, v]
        edges.append(edges[-1] + period)
    t_w.append(edges[-1] + 1e-9)
    v_w.append(v_steps[-1])
    tfb = np.array(edges) + noise * rng.standard_normal(len(edges))
    t = np.linspace(0, t_w[-1], 200000)
    return tfb, t, np.interp(t, t_w, v_w)


def test_ring_gain_ratio_known_answer():
    v_steps = 0.35 + 1e-3 * np.array([0, 0, 0, 1.5, -0.5, 2.0, 1.0, 0.3, 2.5, 1.8])
    tfb, t, v = gain_run(3.0e9, v_steps, lag=50e-12)
    periods, volts = measure.period_controls(tfb, t, v, 5e-9, 50e-12)
    assert len(periods) == len(v_steps)
    assert volts == pytest.approx(v_steps, abs=1e-5)
    ratio, res = measure.ring_gain_ratio(periods, volts, 16, 3.0e9)
    assert ratio == pytest.approx(1.0, abs=0.01) and res < 1e-3
    # the model's gain twice or half the ring's
    assert measure.ring_gain_ratio(periods, volts, 16, 6.0e9)[0] == pytest.approx(0.5, abs=0.005)
    assert measure.ring_gain_ratio(periods, volts, 16, 1.5e9)[0] == pytest.approx(2.0, abs=0.02)
    # the points in another order give the same fit
    order = np.arange(len(periods))[::-1]
    assert measure.ring_gain_ratio(periods[order], volts[order], 16, 3.0e9)[0] == pytest.approx(ratio, rel=1e-9)


def test_ring_gain_resolution_and_the_step_it_needs():
    v_steps = 0.35 + 1e-3 * np.array([0, 0, 0, 1.5, -0.5, 2.0, 1.0, 0.3, 2.5, 1.8])
    tfb, t, v = gain_run(3.0e9, v_steps, noise=1e-12)
    periods, volts = measure.period_controls(tfb, t, v, 5e-9, 0.0)
    ratio, res = measure.ring_gain_ratio(periods, volts, 16, 3.0e9)
    # 1 ps of edge scatter on periods 7.5 ps apart at most: a resolution near 10%
    assert 0.05 < res < 0.5
    assert measure.step_for(res, 40e-12) == pytest.approx(40e-12 * res / measure.GAIN_RES_MAX, rel=1e-12)
    assert measure.step_for(0.09, 40e-12, 0.03) == pytest.approx(120e-12, rel=1e-12)
    with pytest.raises(sim.SimError):
        measure.step_for(float("nan"), 40e-12)


def test_ring_gain_garbled_inputs_fail():
    with pytest.raises(sim.SimError):
        measure.ring_gain_ratio([4e-9] * 3, [0.35, 0.351, 0.352], 16, 3e9)
    with pytest.raises(sim.SimError):
        measure.ring_gain_ratio([4e-9] * 5, [0.35] * 5, 16, 3e9)
    with pytest.raises(sim.SimError):
        measure.ring_gain_ratio([4e-9] * 5, [0.35, 0.351, 0.352, 0.353, 0.354], 16, -3e9)
    with pytest.raises(sim.SimError):
        measure.ring_gain_ratio([4e-9, float("nan"), 4e-9, 4e-9, 4e-9], [0.35, 0.351, 0.352, 0.353, 0.354], 16, 3e9)
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(sim.SimError):
        measure.period_controls(np.array([5e-9, 9e-9, 13e-9]), t, np.full_like(t, 0.35), 5e-9, 0.0)


def test_alone_errors():
    text = "# t_ref_s phase_error_s vctrl_v\n2e-09 4e-11 0.35\n6e-09 3e-11 0.351\n# assert_failures 0\n"
    assert measure.alone_errors(text, 2) == pytest.approx([40e-12, 30e-12], abs=1e-18)
    for bad in (text.replace("assert_failures 0", "assert_failures 2"),
                text.replace("# assert_failures 0\n", ""),
                text.replace("3e-11", "x"),
                text + "# stopped: 7 reference edges, 2 phase errors\n"):
        with pytest.raises(sim.SimError):
            measure.alone_errors(bad, 2)
    with pytest.raises(sim.SimError):
        measure.alone_errors(text, 3)


def alone_setup(tmp_path, offset):
    import modelbench as mb
    from test_modelbench import _unit_params
    params = tmp_path / "unit.params"
    _unit_params(params)
    text = params.read_text()
    if offset is None:
        text = "\n".join(l for l in text.splitlines() if not l.startswith("cp_offset")) + "\n"
    else:
        text = text.replace("cp_offset 0", f"cp_offset {offset:.9g}")
    params.write_text(text)
    return dict(folder=tmp_path, params_file=params, code=3, trim=8), (4e9 - 3.0e9 * 1.06 ** 3) / 3.5e9


@pytest.mark.parametrize("offset", [-10e-12, 8e-12])
def test_model_settles_at_the_pump_offset(tmp_path, offset):
    # charge follows (error - cp_offset), so the loop settles with the error at the offset
    a, v_lock = alone_setup(tmp_path, offset)
    pe = measure.model_trajectory(a, v_lock, v_lock, 40e-12, 150, "run")
    assert np.mean(pe[-16:]) == pytest.approx(offset, abs=1.5e-12)


def test_model_without_pump_offset_fails(tmp_path):
    import modelbench as mb
    a, v_lock = alone_setup(tmp_path, None)
    with pytest.raises((sim.SimError, mb.BenchError)):
        measure.model_trajectory(a, v_lock, v_lock, 40e-12, 10, "run")


def test_judged_gain_only_when_resolved():
    assert measure.judged_gain(0.97, 0.01) == 0.97
    assert measure.judged_gain(0.97, measure.GAIN_RES_MAX) == 0.97
    assert measure.judged_gain(0.97, 0.2) is None
    assert measure.judged_gain(1.4, 0.031) is None
    for bad in ((float("nan"), 0.01), (1.0, float("nan")), (1.0, -0.01)):
        with pytest.raises(sim.SimError):
            measure.judged_gain(*bad)


def test_model_sub_picosecond_offset_in_verilator(tmp_path):
    # a delay rounded to the time unit can pass the late source's release: the run must not
    # wait back in time (a 0.5 ps offset on the ff_cold set stopped the logic's cold start)
    text = (ROOT / "tests" / "cases" / "model_ff_cold.params").read_text()
    lines = [l for l in text.splitlines() if not l.startswith("cp_offset")]
    params = tmp_path / "ff_cold.params"
    params.write_text("\n".join(lines + ["cp_offset 0.5e-12"]) + "\n")
    band, trim, v = measure.logic_pick(tmp_path, params, "cold", 0.735)
    assert 0 <= band <= 15 and 0 <= trim <= 31
