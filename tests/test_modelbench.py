# ============================================================================
#  test_modelbench.py : the model bench's measurements on known signals
# ============================================================================
import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modelbench as mb  # noqa: E402

BenchError = mb.BenchError


# ---- numbers and the filter ----

def test_spice_number():
    assert mb.spice_number("7.3k") == pytest.approx(7300)
    assert mb.spice_number("13p") == pytest.approx(13e-12, rel=1e-9)
    assert mb.spice_number("0.37p") == pytest.approx(0.37e-12, rel=1e-9)
    assert mb.spice_number("2meg") == pytest.approx(2e6)
    assert mb.spice_number("1e-3") == pytest.approx(1e-3)
    with pytest.raises(BenchError):
        mb.spice_number("seven")


LPF = """.subckt lpf vctrl vss
R1 vctrl n1 {7.3k*rscale} $ zero
C1 n1 vss {13p*cscale} $ integrating
C2 vctrl vss {0.37p*cscale} $ ripple pole
Cw1 n1 vss {cwire}
.ends lpf
"""


def test_filter_values_scaled():
    f = mb.filter_values(LPF, 1.2, 0.8)
    assert f["r"] == pytest.approx(7300 * 1.2)
    assert f["c1"] == pytest.approx(13e-12 * 0.8, rel=1e-9)
    assert f["c2"] == pytest.approx(0.37e-12 * 0.8, rel=1e-9)
    assert f["inner"] == "n1"


def test_filter_values_half_resistor_is_read():
    f = mb.filter_values(LPF.replace("{7.3k*rscale}", "{3.65k*rscale}"), 1.0, 1.0)
    assert f["r"] == pytest.approx(3650)


def test_filter_values_garbled():
    with pytest.raises(BenchError):
        mb.filter_values(LPF.replace("{13p*cscale}", "13p"), 1.0, 1.0)
    with pytest.raises(BenchError):
        mb.filter_values("* nothing here\n", 1.0, 1.0)


# ---- frequency from crossings ----

def test_window_frequency_known():
    tc = np.arange(0, 40) * 250e-12          # 4 GHz
    assert mb.window_frequency(tc, 1e-9, 3e-9) == pytest.approx(4e9, rel=1e-12)


def test_window_frequency_too_few_and_unsettled():
    tc = np.arange(0, 40) * 250e-12
    with pytest.raises(BenchError):
        mb.window_frequency(tc, 1e-9, 1.3e-9)
    drifting = np.cumsum(np.linspace(250e-12, 300e-12, 40))
    with pytest.raises(BenchError):
        mb.window_frequency(drifting, 0, 20e-9)


def test_startup_time():
    # slow first periods, then 4 GHz from 2 ns on
    tc = np.concatenate([[0.5e-9, 1.2e-9, 1.8e-9], 2e-9 + np.arange(0, 20) * 250e-12])
    assert mb.startup_time(tc, 0.1e-9, 4e9) == pytest.approx(2e-9 - 0.1e-9, rel=1e-9)
    with pytest.raises(BenchError):
        mb.startup_time([1e-9], 0.1e-9, 4e9)


# ---- gain, control path ----

def test_gain_from_step():
    assert mb.gain_from_step(0.33, 3.93e9, 0.35, 4.0e9) == pytest.approx(3.5e9)
    with pytest.raises(BenchError):
        mb.gain_from_step(0.35, 4.0e9, 0.33, 3.93e9)      # falling step
    with pytest.raises(BenchError):
        mb.gain_from_step(0.33, 4.0e9, 0.35, 3.93e9)      # frequency fell


def _stepped_ring(pole, delay, f0=4e9, df=70e6, t_step=3e-9):
    tau = 1 / (2 * math.pi * pole)
    t = np.linspace(0, 6e-9, 600001)
    x = np.clip(t - t_step - delay, 0, None)
    f = f0 + df * (1 - np.exp(-x / tau)) * (x > 0)
    phase = np.concatenate([[0], np.cumsum(0.5 * (f[1:] + f[:-1]) * np.diff(t))])
    k = np.arange(1, int(phase[-1]))
    return np.interp(k, phase, t), t_step


def test_fit_pole_delay_recovers():
    tc, t_step = _stepped_ring(2.0e9, 30e-12)
    sel = tc[(tc > t_step - 1e-9) & (tc < t_step + 1.5e-9)]
    pole, delay, df = mb.fit_pole_delay(sel[:-1], sel[1:], t_step)
    assert pole == pytest.approx(2.0e9, rel=0.1)
    assert delay == pytest.approx(30e-12, abs=6e-12)
    assert df == pytest.approx(70e6, rel=0.03)


def test_fit_pole_delay_needs_periods():
    with pytest.raises(BenchError):
        mb.fit_pole_delay([1e-9, 1.25e-9], [1.25e-9, 1.5e-9], 1.2e-9)


# ---- PFD ----

def _pulses(t, spans, vdd=0.7):
    y = np.zeros_like(t)
    for a, b in spans:
        y[(t >= a) & (t < b)] = vdd
    return y


def test_reset_pulse_widths_and_order():
    t = np.linspace(0, 12e-9, 120001)
    edges = [(2e-9, 2e-9), (6e-9, 6.05e-9)]
    up = _pulses(t, [(2e-9, 2.07e-9), (6e-9, 6.12e-9)])
    dn = _pulses(t, [(2e-9, 2.07e-9), (6.05e-9, 6.12e-9)])
    w = mb.reset_pulse(t, up, dn, 0.7, edges)
    assert w[0][0] == pytest.approx(70e-12, abs=0.2e-12)
    assert w[1][0] == pytest.approx(120e-12, abs=0.2e-12)
    assert w[1][1] == pytest.approx(70e-12, abs=0.2e-12)
    # UP and DN swapped: the fb-late cycle no longer has UP the wider
    w = mb.reset_pulse(t, dn, up, 0.7, edges)
    assert w[1][0] < w[1][1]


def test_reset_pulse_missing():
    t = np.linspace(0, 12e-9, 12001)
    with pytest.raises(BenchError):
        mb.reset_pulse(t, np.zeros_like(t), np.zeros_like(t), 0.7, [(2e-9, 2e-9)])


# ---- band search and lock point ----

def test_sar_band():
    f = {k: 3e9 * 1.06 ** k for k in range(16)}
    # the highest code below the threshold's share of the target
    target = 4.0e9
    want = max(k for k in range(16) if f[k] < target)
    assert mb.sar_band(f, target, 1.0) == want
    assert mb.sar_band(f, 1e9, 1.0) == 0
    assert mb.sar_band(f, 1e12, 1.0) == 15
    # code 4 (3.787 GHz) is 5.3% below 4 GHz: kept 3 counts of 64 under, dropped 4 under
    assert mb.sar_band(f, target, 61 / 64) == 4
    assert mb.sar_band(f, target, 60 / 64) == 3
    # the logic's own threshold by default
    full, count = mb.search_rule()
    assert mb.sar_band(f, target) == mb.sar_band(f, target, count / full)


def test_search_rule_reads_the_logic():
    text = "module band_sar #(\n  parameter int SETTLE = 6,\n  parameter int WINDOW = 32,\n" \
           "  parameter int MARGIN = 3    // counts\n) ();\n"
    assert mb.search_rule(text) == (64, 61)
    assert mb.search_rule(text.replace("= 32", "= 40").replace("= 3 ", "= 0 ")) == (80, 80)
    full, count = mb.search_rule()
    assert full == 64 and 0 < count <= full


def test_search_rule_refuses_a_garbled_logic():
    with pytest.raises(mb.BenchError):
        mb.search_rule("parameter int WINDOW = 32,\n")
    with pytest.raises(mb.BenchError):
        mb.search_rule("parameter int WINDOW = thirty,\n parameter int MARGIN = 3\n")
    with pytest.raises(mb.BenchError):
        mb.search_rule("parameter int WINDOW = 32,\n parameter int MARGIN = 64\n")


def test_control_for():
    pts = [(0.2, 3.5e9), (0.3, 3.8e9), (0.4, 4.1e9)]
    assert mb.control_for(pts, 4.0e9) == pytest.approx(0.3 + 0.1 * 2 / 3)
    assert mb.control_for(list(reversed(pts)), 3.65e9) == pytest.approx(0.25)
    assert mb.control_for(pts, 5e9) is None


# ---- open loop ----

LOOP = {"icp": 40e-6, "kvco": 3.5e9, "n": 16, "r": 7300, "c1": 13e-12, "c2": 0.37e-12,
        "pole": 2e9, "delay": 30e-12, "t_div": 75e-12}


def test_open_loop_magnitude():
    # between zero and pole |Z| is near R: |L| ~ Icp Kvco R / (N w)
    f = 10e6
    approx = LOOP["icp"] * LOOP["kvco"] * LOOP["r"] / (LOOP["n"] * 2 * math.pi * f)
    assert abs(mb.open_loop(f, LOOP)) == pytest.approx(approx, rel=0.05)


def test_unity_gain_and_margin():
    fc, pm = mb.unity_gain(LOOP)
    assert abs(mb.open_loop(fc, LOOP)) == pytest.approx(1.0, rel=1e-6)
    # by hand: the filter's phase, the pole's and the delays at fc
    w = 2 * math.pi * fc
    r, c1, c2 = LOOP["r"], LOOP["c1"], LOOP["c2"]
    cs = c1 * c2 / (c1 + c2)
    hand = (math.degrees(math.atan(w * r * c1) - math.atan(w * r * cs) - math.atan(w / (2 * math.pi * 2e9)))
            - 360 * fc * (30e-12 + 2e-9 + 75e-12))
    assert pm == pytest.approx(hand, abs=0.01)
    assert 8e6 < fc < 12e6
    # twice the pump current: about twice the bandwidth, not the same
    fc2, _ = mb.unity_gain(dict(LOOP, icp=80e-6))
    assert 1.6 < fc2 / fc < 2.2


def test_unity_gain_no_crossing():
    with pytest.raises(BenchError):
        mb.unity_gain(dict(LOOP, icp=1e-15))


# ---- worsts ----

def test_worst_both_orders():
    assert mb.worst({14: 9.0, 16: 11.0}, min) == (14, 9.0)
    assert mb.worst({14: 11.0, 16: 9.0}, min) == (16, 9.0)
    assert mb.worst({14: 9.0, 16: 11.0}, max) == (16, 11.0)
    assert mb.worst({14: 11.0, 16: 9.0}, max) == (14, 11.0)


def test_worst_empty_or_nan():
    with pytest.raises(BenchError):
        mb.worst({}, min)
    with pytest.raises(BenchError):
        mb.worst({14: float("nan")}, min)


# ---- row figures ----

@pytest.mark.parametrize("order", [1, -1])
def test_loop_rows_both_orders(order):
    n = list(mb.N_LIST)[::order]
    bw = dict(zip(n, (8.6e6, 11.2e6, 9.9e6, 10.4e6)))
    pm = dict(zip(n, (63.5, 57.1, 61.0, 66.2)))
    rows = mb.loop_rows(bw, pm)
    assert rows["bw_min"] == pytest.approx(8.6e6, rel=1e-12)
    assert rows["bw_max"] == pytest.approx(11.2e6, rel=1e-12)
    assert rows["pm_min"] == pytest.approx(57.1, rel=1e-12)


def test_loop_rows_negative_margin_is_the_worst():
    # a loop past 180 degrees of phase at crossover reads a negative margin
    rows = mb.loop_rows({14: 9e6, 16: 10e6}, {14: 12.0, 16: -8.0})
    assert rows["pm_min"] == pytest.approx(-8.0, rel=1e-12)
    rows = mb.loop_rows({14: 9e6, 16: 10e6}, {14: -8.0, 16: 12.0})
    assert rows["pm_min"] == pytest.approx(-8.0, rel=1e-12)


def test_loop_rows_garbled():
    with pytest.raises(BenchError):
        mb.loop_rows({14: 9e6, 16: 10e6}, {14: 60.0})
    with pytest.raises(BenchError):
        mb.loop_rows({14: 9e6, 16: float("nan")}, {14: 60.0, 16: 61.0})
    with pytest.raises(BenchError):
        mb.loop_rows({}, {})


@pytest.mark.parametrize("order", [1, -1])
def test_lock_row_longest_cold_start(order):
    n = list(mb.N_LIST)[::order]
    lock_s = dict(zip(n, (1.1e-6, 2.7e-6, 0.9e-6, 1.8e-6)))
    assert mb.lock_row(lock_s, 10e-6) == pytest.approx(2.7e-6, rel=1e-12)


def test_lock_row_no_lock_counts_the_whole_run():
    lock_s = {14: 1.1e-6, 16: float("inf"), 18: 0.9e-6, 20: 1.8e-6}
    assert mb.lock_row(lock_s, 10e-6) == pytest.approx(10e-6, rel=1e-12)


def test_lock_row_garbled():
    good = {14: 1.1e-6, 16: 2.7e-6, 18: 0.9e-6, 20: 1.8e-6}
    with pytest.raises(BenchError):
        mb.lock_row({14: 1.1e-6, 16: 2.7e-6, 18: 0.9e-6}, 10e-6)
    for bad in (float("nan"), -1e-6, 0.0, None):
        with pytest.raises(BenchError):
            mb.lock_row({**good, 18: bad}, 10e-6)


def test_run_failures_counts_a_missing_relock():
    r = mb.parse_run_log(LOG)
    assert mb.run_failures(r) == 0
    assert mb.run_failures(mb.parse_run_log(LOG.replace("assert_failures:0", "assert_failures:3"))) == 3
    assert mb.run_failures(mb.parse_run_log(LOG.replace("run change locked:1", "run change locked:0"))) == 1


def test_run_failures_without_a_count():
    with pytest.raises(BenchError):
        mb.run_failures(mb.parse_run_log(LOG.replace("run end assert_failures:0\n", "")))
    for bad in ("-1", "1.5", "nan"):
        with pytest.raises(BenchError):
            mb.run_failures(mb.parse_run_log(LOG.replace("assert_failures:0", "assert_failures:" + bad)))


def test_assertion_row_sums_every_run():
    assert mb.assertion_row({14: 0, 16: 2, 18: 0, 20: 1}) == 3
    assert mb.assertion_row({14: 1, 16: 0, 18: 0, 20: 0}) == 1
    with pytest.raises(BenchError):
        mb.assertion_row({14: 0, 16: 0, 18: 0})
    with pytest.raises(BenchError):
        mb.assertion_row({14: 0, 16: -1, 18: 0, 20: 0})
    with pytest.raises(BenchError):
        mb.assertion_row({14: 0, 16: 0.5, 18: 0, 20: 0})


def test_row_figures_names_and_units():
    bw = {14: 8.6e6, 16: 11.2e6, 18: 9.9e6, 20: 10.4e6}
    pm = {14: 63.5, 16: 57.1, 18: 61.0, 20: 66.2}
    lock_s = {14: 1.1e-6, 16: 2.7e-6, 18: 0.9e-6, 20: 1.8e-6}
    fails = {14: 0, 16: 0, 18: 2, 20: 0}
    got = mb.row_figures(bw, pm, lock_s, fails, 10e-6)
    assert got == {"bw_min_mhz": pytest.approx(8.6, rel=1e-9), "bw_max_mhz": pytest.approx(11.2, rel=1e-9),
                   "pm_min_deg": pytest.approx(57.1, rel=1e-9), "lock_us": pytest.approx(2.7, rel=1e-9),
                   "assert_failures": 2}
    assert isinstance(got["assert_failures"], int)


def test_row_figures_nothing_locked():
    lock_s = {n: float("inf") for n in mb.N_LIST}
    got = mb.row_figures({}, {}, lock_s, {n: 1 for n in mb.N_LIST}, 10e-6)
    assert got == {"lock_us": pytest.approx(10.0, rel=1e-9), "assert_failures": 4}


# ---- parameter file ----

def test_params_round_trip(tmp_path):
    p = tmp_path / "m.params"
    mb.write_params(p, {"vdd": 0.7, "vco_f_3_2": 4.123456789e9}, ["generated", "run x"])
    text = p.read_text().splitlines()
    assert text[0] == "# generated"
    back = mb.read_params(p)
    assert back["vdd"] == 0.7
    assert back["vco_f_3_2"] == pytest.approx(4.123456789e9, rel=1e-9)


def test_params_bad(tmp_path):
    with pytest.raises(BenchError):
        mb.write_params(tmp_path / "a", {"Bad Name": 1.0}, [])
    with pytest.raises(BenchError):
        mb.write_params(tmp_path / "a", {"x": float("nan")}, [])
    p = tmp_path / "b"
    p.write_text("vdd 0.7\nr_lpf seven\n")
    with pytest.raises(BenchError):
        mb.read_params(p)
    p.write_text("# only a comment\n")
    with pytest.raises(BenchError):
        mb.read_params(p)


# ---- model runs ----

LOG = """run cold locked:1 t_from:4.12e-08 t_lock:2.0412e-06 band:7 trim:9 vctrl:3.3e-01
run change locked:1 t_from:3e-06 t_lock:4.5e-06 band:11 trim:8
run end assert_failures:0
end of runs
"""


def test_parse_run_log_and_lock_time():
    r = mb.parse_run_log(LOG)
    assert r["cold"]["band"] == 7 and r["change"]["band"] == 11
    t = mb.lock_time({"locked": 1, "t_lock": r["cold"]["t_lock"], "t_release": r["cold"]["t_from"]})
    assert t == pytest.approx(2.0e-6, rel=1e-9)


def test_parse_run_log_garbled_or_cut():
    with pytest.raises(BenchError):
        mb.parse_run_log(LOG.replace("band:7", "band:x"))
    with pytest.raises(BenchError):
        mb.parse_run_log(LOG.replace("end of runs\n", ""))


def test_lock_time_no_lock():
    with pytest.raises(BenchError):
        mb.lock_time({"locked": 0, "t_lock": 0, "t_release": 0})
    with pytest.raises(BenchError):
        mb.lock_time({"locked": 1, "t_lock": 1e-6, "t_release": 2e-6})


# ---- DC and settling ----

def test_zero_crossing():
    x = np.linspace(0.2, 0.4, 21)
    y = (0.28 - x) / 400.0                    # a 400 Ohm source holding 0.28 V
    x0, slope = mb.zero_crossing(x, y)
    assert x0 == pytest.approx(0.28)
    assert -1 / slope == pytest.approx(400)
    with pytest.raises(BenchError):
        mb.zero_crossing(x, np.ones_like(x))


def test_settle_time():
    t = np.linspace(0, 60e-9, 6001)
    y = 40e-6 * (1 - np.exp(-t / 5e-9))
    assert mb.settle_time(t, y, 0.0) == pytest.approx(5e-9 * math.log(100), rel=0.01)
    with pytest.raises(BenchError):
        mb.settle_time(t, 40e-6 * (1 - np.exp(-t / 30e-9)), 0.0)


def test_pump_at_interpolates_trim_and_voltage():
    v = np.array([0.1, 0.3, 0.5])
    extra = {"trims": (0, 8, 16),
             "pump": {0: (v, v * 0 + 20e-6, v * 0 + 22e-6),
                      8: (v, v * 0 + 40e-6, v * 0 + 42e-6),
                      16: (v, 60e-6 + 10e-6 * v, 62e-6 + 10e-6 * v)}}
    assert mb.pump_at(extra, 8, 0.3) == pytest.approx(41e-6, rel=1e-9)
    assert mb.pump_at(extra, 12, 0.3) == pytest.approx(0.5 * 41e-6 + 0.5 * 64e-6, rel=1e-9)
    assert mb.pump_at(extra, 16, 0.5) == pytest.approx(66e-6, rel=1e-9)


# ---- ring table guesses and the divider ----

def test_period_guess_linear_in_code():
    ends = {(0, 0.4): 2.5e9, (15, 0.4): 6.0e9}
    assert mb.period_guess(0, 0.4, ends) == pytest.approx(2.5e9)
    assert mb.period_guess(15, 0.4, ends) == pytest.approx(6.0e9)
    mid = 1 / (0.5 / 2.5e9 + 0.5 / 6.0e9)
    assert mb.period_guess(7.5, 0.4, ends) == pytest.approx(mid)


def test_shape_guess_between_shares():
    cal = {(0, 0.2): 2.0e9, (0, 0.4): 2.8e9, (0, 0.85): 3.7e9,
           (15, 0.2): 4.0e9, (15, 0.4): 6.0e9, (15, 0.85): 6.9e9}
    assert mb.shape_guess(0, 0.7, cal) == pytest.approx(3.4e9)
    assert mb.shape_guess(15, 0.3, cal) == pytest.approx(5.0e9)


def test_divider_delay():
    tc = np.arange(0, 200) * 250e-12                  # 4 GHz ring
    tfb = tc[16::16] + 75e-12                          # fb 75 ps after every 16th edge
    assert mb.divider_delay(tc, tfb, 0, 50e-9, 16) == pytest.approx(75e-12, rel=1e-9)
    with pytest.raises(BenchError):
        mb.divider_delay(tc, tfb, 0, 50e-9, 14)        # wrong count
    with pytest.raises(BenchError):
        mb.divider_delay(tc, tfb[:1], 0, 50e-9, 16)    # too few fb edges


def test_level_schedule_windows():
    levels = [(3, 0.4, 3e9), (3, 0.7, 3.5e9), (4, 0.0, 2.5e9)]
    vpts, bpts, segs, tstop = mb.level_schedule(levels, 0.7, 5e-9)
    assert segs[0][4] == 5e-9 and segs[1][4] == mb.SETTLE
    assert segs[1][3] - segs[1][2] == pytest.approx(mb.SETTLE + (mb.PERIODS + 1.3) / 3.5e9, rel=1e-9)
    assert tstop == pytest.approx(segs[-1][3], rel=1e-9)
    # the band bits move only where the code changes: 3 -> 4 sets band2, clears band1 and band0
    assert [len(p) for p in bpts] == [3, 3, 3, 3]
    assert [p[-1][1] for p in bpts] == [0, 0.7, 0, 0]
    assert [p[0][1] for p in bpts] == [0, 0, 0.7, 0.7]


# ---- the model alone, from a given state ----

def _unit_params(path):
    """A small made-up parameter set: every band 6% above the last, 3.5 GHz/V."""
    p = {"vdd": 0.7, "f_ref": 250e6, "t_rst": 70e-12, "r_lpf": 7300, "c1_lpf": 13e-12,
         "c2_lpf": 0.37e-12, "pre_lo_v": 0.28, "pre_hi_v": 0.49, "pre_r": 400,
         "vmon_lo_v": 0.14, "vmon_hi_v": 0.56, "vco_pole_hz": 2e9, "vco_delay": 25e-12,
         "t_ring_start": 2e-9, "t_bias_start": 30e-9, "t_div": 75e-12, "cp_nt": 2, "cp_nv": 2,
         "cp_trim_0": 0, "cp_trim_1": 31, "cp_v_0": 0.07, "cp_v_1": 0.63,
         "cp_up_0_0": 20e-6, "cp_up_0_1": 20e-6, "cp_dn_0_0": 20e-6, "cp_dn_0_1": 20e-6,
         "cp_up_1_0": 97.5e-6, "cp_up_1_1": 97.5e-6, "cp_dn_1_0": 97.5e-6, "cp_dn_1_1": 97.5e-6,
         "cp_offset": 0.0}
    for code in range(16):
        p[f"vco_nv_{code}"] = 2
        f0 = 3.0e9 * 1.06 ** code
        p[f"vco_v_{code}_0"], p[f"vco_f_{code}_0"] = 0.0, f0
        p[f"vco_v_{code}_1"], p[f"vco_f_{code}_1"] = 0.7, f0 + 0.7 * 3.5e9
    mb.write_params(path, p, ["made up for the unit test of the model alone"])


def test_model_alone_phase_step(tmp_path):
    params = tmp_path / "unit.params"
    _unit_params(params)
    # band 3: 3.573 GHz at 0 V, so 4 GHz needs (4 - 3.573)/3.5 V
    v_lock = (4e9 - 3.0e9 * 1.06 ** 3) / 3.5e9
    t, pe = mb.run_alone(3, 8, 16, v_lock, v_lock, 0.4e-9, 60, params, tmp_path / "run")
    assert len(t) == 60 and t[0] == pytest.approx(2e-9, rel=1e-9)
    # the first comparison sees the step, reference leading: fb late by 0.4 ns, less the
    # little that the pump's UP pulse already gains before fb's edge
    assert pe[0] == pytest.approx(0.4e-9, abs=5e-12) and pe[0] < 0.4e-9
    # the pump charges up, so the error shrinks, and it settles near zero
    assert pe[1] < pe[0] and pe[3] < pe[1]
    assert abs(pe[-1]) < 10e-12
    # a step the other way mirrors it
    t, pe = mb.run_alone(3, 8, 16, v_lock, v_lock, -0.4e-9, 10, params, tmp_path / "run")
    assert pe[0] == pytest.approx(-0.4e-9, abs=5e-12) and pe[3] > pe[0]


def test_model_alone_bad_params(tmp_path):
    params = tmp_path / "bad.params"
    params.write_text("vdd 0.7\n")
    with pytest.raises(BenchError):
        mb.run_alone(3, 8, 16, 0.12, 0.12, 0.0, 5, params, tmp_path / "run")


def test_model_builds_in_icarus(tmp_path):
    sources = sorted((mb.ROOT / "rtl").glob("*.sv")) + mb.MODEL_SV + [mb.PLL_TB]
    mb.run_cmd(["iverilog", "-g2012", "-o", tmp_path / "pll.vvp"] + sources, tmp_path / "build.log", tmp_path)
    assert (tmp_path / "pll.vvp").exists()


def test_level_schedule_warm_start():
    levels = [(5, 0.2, 2.5e9), (5, 0.55, 3.5e9)]
    vpts, bpts, segs, tstop = mb.level_schedule(levels, 0.7, 4e-9, warm=5)
    # the ring starts at the preset, unmeasured; the first level then settles longer
    assert vpts[0] == (0.0, pytest.approx(0.28))
    assert segs[0][2] == pytest.approx(4e-9, rel=1e-9) and segs[0][4] == mb.SETTLE_CAL
    assert segs[1][4] == mb.SETTLE
    assert [len(p) for p in bpts] == [1, 1, 1, 1]


def test_table_params_inserts_lock_steps():
    table = {code: {0.4: 3e9 + code * 1e8, 0.7: 3.6e9 + code * 1e8} for code in range(16)}
    params = {}
    mb.table_params(params, table, [(5, 0.35, 3.70e9, 3.77e9)], 0.7)
    assert params["vco_nv_5"] == 4 and params["vco_nv_4"] == 2
    assert [params[f"vco_v_5_{j}"] for j in range(4)] == pytest.approx([0.28, 0.34, 0.36, 0.49])
    assert params["vco_f_5_1"] == 3.70e9 and params["vco_f_5_2"] == 3.77e9
    # a step level onto the coarse 0.28 V level replaces it
    params = {}
    mb.table_params(params, table, [(5, 0.2905, 3.5e9, 3.6e9)], 0.7)
    assert [params[f"vco_v_5_{j}"] for j in range(3)] == pytest.approx([0.2805, 0.3005, 0.49])


def test_copy_params_first_line(tmp_path):
    source = tmp_path / "model.params"
    mb.write_params(source, {"vdd": 0.7, "f_ref": 250e6}, ["run header"])
    target = tmp_path / "model_tt.params"
    mb.copy_params("tt", source, target)
    lines = target.read_text().splitlines()
    assert lines[0].startswith("# generated by make model-params") and "at tt" in lines[0]
    assert mb.read_params(target) == {"vdd": 0.7, "f_ref": 250e6}
    source.write_text("vdd seven\n")
    with pytest.raises(BenchError):
        mb.copy_params("tt", source, target)


# ---- files ----

def test_load_wrdata_and_read_dc(tmp_path):
    t = np.linspace(0, 1e-9, 20)
    np.savetxt(tmp_path / "w.dat", np.column_stack([t, np.sin(t * 1e9), t, np.cos(t * 1e9)]))
    w = mb.load_wrdata(tmp_path / "w.dat", ["a", "b"])
    assert w["a"][5] == pytest.approx(math.sin(t[5] * 1e9)) and w["b"][5] == pytest.approx(math.cos(t[5] * 1e9))
    with pytest.raises(mb.sim.SimError):
        mb.load_wrdata(tmp_path / "w.dat", ["a"])          # wrong number of columns
    with pytest.raises(mb.sim.SimError):
        mb.load_wrdata(tmp_path / "none.dat", ["a"])
    v, (i,) = mb.read_dc(tmp_path / "w.dat", 2)[0], mb.read_dc(tmp_path / "w.dat", 2)[1][:1]
    assert v[3] == pytest.approx(t[3], rel=1e-9) and i[3] == pytest.approx(math.sin(t[3] * 1e9))
    with pytest.raises(BenchError):
        mb.read_dc(tmp_path / "w.dat", 1)


def test_subckt_ports():
    text = ".subckt cp up upb dn dnb ibias trim4 trim3\n+ trim2 trim1 trim0 en vctrl vdd vss\nN1 a b c d x\n.ends"
    ports = mb.subckt_ports(text, "cp")
    assert ports[5] == "trim4" and ports[-1] == "vss" and len(ports) == 14
    with pytest.raises(BenchError):
        mb.subckt_ports(text, "vpreset")


# ---- decks ----

@pytest.fixture
def signoff_env(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_set_pwl_replaces_one_source():
    text = "vvc vcx 0 pwl(0 0.28)\nvband3 b3x 0 pwl(0 0\n+ 1n {vdd})\nRvc vcx vctrl 1k\n"
    out = mb.set_pwl(text, "vband3", [(0.0, 0), (2e-9, "{vdd}"), (3e-9, 0.35)])
    assert "vband3 b3x 0 pwl(0.000000e+00 0 2.000000e-09 {vdd} 3.000000e-09 0.35)\n" in out
    assert "vvc vcx 0 pwl(0 0.28)" in out and "+ 1n" not in out
    with pytest.raises(BenchError):
        mb.set_pwl(text, "vband2", [(0.0, 0)])
    with pytest.raises(BenchError):
        mb.set_pwl(text + "vvc vcy 0 pwl(0 0)\n", "vvc", [(0.0, 0)])


def test_set_tran_stop_and_step():
    text = ".options method=trap\n.tran 4.5p 10n 0 4.5p\n.control\n"
    out = mb.set_tran(text, 1.3105980e-8, 4.46894e-12)
    assert ".tran 4.469e-12 1.310598e-08 0 4.469e-12\n" in out
    assert ".tran 1p 5.500000e-09 0 5p" in mb.set_tran(".tran 1p 5.5n 0 5p\n", 5.5e-9)
    with pytest.raises(BenchError):
        mb.set_tran(".op\n", 1e-9)
    with pytest.raises(BenchError):
        mb.set_tran(text + text, 1e-9)


def test_every_deck_takes_the_header_after_its_title(signoff_env):
    decks = sorted(mb.DECKS.glob("*.sp"))
    assert {d.name for d in decks} >= {"ring.sp", "ring_div.sp", "pump.sp", "preset.sp", "vmon.sp",
                                      "pfd.sp", "bias.sp"}
    for d in decks:
        out = mb.model_deck(d.name, {})
        lines = out.splitlines()
        assert lines[0].startswith("* model bench ") and lines[-1] == ".end", d.name
        assert lines[1] == f'.include "{signoff_env / "header.spice"}"', d.name
        assert lines[2] == f'.include "{signoff_env / "cells.spice"}"', d.name


def test_ring_deck_levels_and_step(signoff_env):
    bands = [[(0.0, 0.7)], [(0.0, 0)], [(0.0, 0)], [(0.0, 0.7), (2e-9, 0.7), (2.02e-9, 0)]]
    out = mb.ring_deck([(0.0, 0.28), (2e-9, 0.28), (2.02e-9, 0.49)], bands, 4.2e-9, 4.4689e-12)
    levels = "pwl(0.000000e+00 0.28 2.000000e-09 0.28 2.020000e-09 0.49)"
    assert re.search(r"^vvc\s+vcx\s+0\s+" + re.escape(levels) + "$", out, re.M)
    assert "pwl(0.000000e+00 0.7 2.000000e-09 0.7 2.020000e-09 0)" in out
    assert ".tran 4.469e-12 4.200000e-09 0 4.469e-12" in out
    assert "netlist/vco.sp" in out and "Xdv2" not in out
    stop = {"t_gain": 3e-9, "t_from": 1e-9, "t_fb": 4.08e-9, "t_look": 0.4e-9}
    div = mb.ring_deck([(0.0, 0.3)], bands, 4.2e-9, 2.2e-12, divider=stop)
    assert "Xdv2" in div and "wrdata w.dat v(ckp) v(ckn) v(fb)" in div
    for name, value in (("t_gain", "3e-09"), ("t_from", "1e-09"), ("t_fb", "4.08e-09"),
                        ("t_look", "4e-10"), ("t_end", "4.2e-09")):
        assert re.search(rf"^\.param\s+{name}\s*=\s*{re.escape(value)}\s*$", div, re.M), name
    assert "stop when time = $&t_next" in div and "print t_stopped" in div
    # a stop that does not lie inside the run, or starts before the ring is counted, fails
    for bad in (dict(stop, t_gain=5e-9), dict(stop, t_from=3.5e-9), dict(stop, t_from=0.0),
                dict(stop, t_look=0.0), dict(stop, t_fb=-1e-9)):
        with pytest.raises(BenchError):
            mb.ring_deck([(0.0, 0.3)], bands, 4.2e-9, 2.2e-12, divider=bad)


def test_pfd_deck_edges(signoff_env):
    out, edges = mb.pfd_deck()
    assert len(edges) == len(mb.PFD_OFFSETS)
    for (t_ref, t_fb), off in zip(edges, mb.PFD_OFFSETS):
        assert t_fb - t_ref == pytest.approx(off, abs=1e-16)
    ref = re.search(r"^Vref\s+refx\s+0\s+pwl\(([^)]*)\)", out, re.M).group(1).split()
    fb = re.search(r"^Vfb\s+fbx\s+0\s+pwl\(([^)]*)\)", out, re.M).group(1).split()
    # each rising edge is centred on its time: fb's third edge 50 ps before ref's
    rises_ref = [float(ref[k]) for k in range(2, len(ref), 8)]
    rises_fb = [float(fb[k]) for k in range(2, len(fb), 8)]
    assert rises_ref[2] - rises_fb[2] == pytest.approx(50e-12, abs=1e-16)
    assert rises_fb[1] - rises_ref[1] == pytest.approx(50e-12, abs=1e-16)
    assert ".tran 1p 5.500000e-09 0 5p" in out


def test_pump_deck_trims(signoff_env):
    out = mb.pump_deck((0, 8, 16, 31))
    assert ".param trim_hi   = 31" in out
    with pytest.raises(BenchError):
        mb.pump_deck((0, 8, 15))


# ---- the pump's timing offset from the PFD run ----

def pump_pulses(offset, gain=40e-6):
    """A pump current for the PFD run's three pairs: each pair's charge gain*(error - offset)
    as a 40 uA pulse from the later edge, of the charge's sign."""
    t0 = 1e-9
    edges = [(t0 + k * mb.PFD_SPACING, t0 + k * mb.PFD_SPACING + off) for k, off in enumerate(mb.PFD_OFFSETS)]
    t = np.linspace(0, t0 + len(edges) * mb.PFD_SPACING, 200001)
    i = np.zeros_like(t)
    for t_ref, t_fb in edges:
        q = gain * ((t_fb - t_ref) - offset)
        start = max(t_ref, t_fb)
        i[(t >= start) & (t < start + abs(q) / 40e-6)] = np.sign(q) * 40e-6
    return t, i, edges


@pytest.mark.parametrize("offset", [-12.6e-12, 7e-12])
def test_pump_offset_known_answer(offset):
    t, i, edges = pump_pulses(offset)
    assert mb.pump_offset(t, i, edges) == pytest.approx(offset, abs=0.1e-12)
    # the current's sign flipped leaves the offset alone: it is where the charge crosses zero
    assert mb.pump_offset(t, -i, edges) == pytest.approx(offset, abs=0.1e-12)


@pytest.mark.parametrize("leak", [50e-9, -30e-9])
def test_pump_offset_counts_leakage_over_a_reference_period(leak):
    # a standing 50 nA into the filter is 0.2 fC a 4 ns period, 5 ps of a 40 uA pump's
    # charge: the loop settles that much earlier, whatever the run's spacing of pairs
    t, i, edges = pump_pulses(-4e-12)
    x = mb.pump_offset(t, i + leak, edges)
    assert x == pytest.approx(-4e-12 - leak * mb.T_REF / 40e-6, abs=0.1e-12)
    assert mb.pump_offset(t, i + leak, edges, period=2 * mb.T_REF) == pytest.approx(
        -4e-12 - leak * 2 * mb.T_REF / 40e-6, abs=0.1e-12)


def test_pump_offset_garbled():
    t, i, edges = pump_pulses(0.0)
    with pytest.raises(BenchError):
        mb.pump_offset(t[: len(t) // 2], i[: len(t) // 2], edges)
    with pytest.raises(BenchError):
        mb.pump_offset(t, np.zeros_like(i), edges)
    with pytest.raises(BenchError):
        mb.pump_offset(t, i, [(e[0], e[0]) for e in edges])


def test_model_offset_takes_out_the_tables_mismatch():
    # UP 2 uA over DN through a 70 ps reset pulse: 3.5 ps of the measured offset's charge
    assert mb.model_offset(-12.6e-12, 70e-12, 40e-6, 38e-6) == pytest.approx(-12.6e-12 + 3.5e-12, abs=1e-16)
    assert mb.model_offset(-12.6e-12, 70e-12, 38e-6, 40e-6) == pytest.approx(-12.6e-12 - 70e-12 * 2 / 38, abs=1e-16)
    with pytest.raises(BenchError):
        mb.model_offset(-12.6e-12, 70e-12, 0.0, 40e-6)
