# ============================================================================
#  test_pfdcp.py : the PFD and pump bench's measurements
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import modelbench as mb  # noqa: E402
import pfdcp  # noqa: E402

BenchError = pfdcp.BenchError
F_REF = 250e6
T_REF = 1.0 / F_REF


# ---- deck text ----

DECK = """* title
.param tref    = 4n
.param trim    = 8
*@subckts
*@copy
X@  a@  b  sub@
vf@ f@ 0 pwl(@fbpwl@)
*@end
.end
"""


def test_set_params_replaces_the_value_only():
    out = pfdcp.set_params(DECK, {"trim": 31, "tref": 2e-9})
    assert ".param trim    = 31\n" in out
    assert ".param tref    = 2e-09\n" in out


def test_set_params_unknown_name_fails():
    with pytest.raises(BenchError):
        pfdcp.set_params(DECK, {"trims": 3})


def test_copies_one_block_a_seed():
    def fill(seed):
        return {"subckts": ".subckt sub_s1 a\n.ends"} if seed is None else {"fbpwl": f"0 {seed}"}
    out = pfdcp.copies(DECK, (1, 12), fill)
    assert "X_s1  a_s1  b  sub_s1" in out
    assert "X_s12  a_s12  b  sub_s12" in out
    assert "vf_s12 f_s12 0 pwl(0 12)" in out
    assert "*@copy" not in out and "*@subckts" not in out
    assert ".subckt sub_s1 a" in out


def test_copies_without_marks_fails():
    with pytest.raises(BenchError):
        pfdcp.copies("* title\n.end\n", (1,), lambda s: {})


NETLIST = """.subckt inv a y vdd vss
* a comment
Np y a vdd vdd pmos_lvt nfin=1 l=21n  $ pull-up
Nn y a vss vss nmos_lvt
+ nfin=1 l=21n
C1 y vss {cwire}
.ends inv
.subckt other a
.ends other
"""


def test_mismatch_copy_every_transistor_once():
    body = pfdcp.subckt_text(NETLIST, "inv")
    out = pfdcp.mismatch_copy(body, "inv_s3", 3, "inv", 0.015)
    lines = out.splitlines()
    assert lines[0].startswith(".subckt inv_s3 ")
    assert lines[-1] == ".ends inv_s3"
    devices = [x for x in lines if x.startswith("N")]
    assert len(devices) == 2 and all(x.count("delvtrand=") == 1 for x in devices)
    assert "nfin=1 l=21n delvtrand" in devices[1]          # continuation joined
    assert "delvtrand" not in [x for x in lines if x.startswith("C")][0]
    assert "$" not in out


def test_mismatch_copy_fixed_and_distinct_by_seed():
    body = pfdcp.subckt_text(NETLIST, "inv")
    a = pfdcp.mismatch_copy(body, "x", 3, "inv", 0.015)
    b = pfdcp.mismatch_copy(body, "x", 3, "inv", 0.015)
    c = pfdcp.mismatch_copy(body, "x", 4, "inv", 0.015)
    assert a == b and a != c


def test_mismatch_draws_have_the_sigma():
    body = ".subckt big a\n" + "\n".join(f"N{k} a a 0 0 nmos_lvt" for k in range(4000)) + "\n.ends big"
    out = pfdcp.mismatch_copy(body, "big_s1", 1, "big", 0.015)
    shifts = np.array([float(x.split("delvtrand=")[1]) for x in out.splitlines() if x.startswith("N")])
    assert np.std(shifts) == pytest.approx(0.015, rel=0.05)
    assert abs(np.mean(shifts)) < 0.002


def test_subckt_missing_or_without_transistors_fails():
    with pytest.raises(BenchError):
        pfdcp.subckt_text(NETLIST, "nand")
    with pytest.raises(BenchError):
        pfdcp.mismatch_copy(pfdcp.subckt_text(NETLIST, "other"), "o", 1, "other", 0.015)


# ---- charge and the zero-charge offset ----

def test_net_charge_of_a_pulse():
    t = np.linspace(0, 4e-9, 4001)
    i = np.where((t >= 1e-9) & (t < 1.1e-9), 40e-6, 0.0)      # 40 uA for 100 ps: 4 fC
    assert pfdcp.net_charge(t, i, 0.5e-9, 2.5e-9) == pytest.approx(4e-15, rel=0.02)
    assert pfdcp.net_charge(t, -i, 0.5e-9, 2.5e-9) == pytest.approx(-4e-15, rel=0.02)


def test_net_charge_outside_or_garbled_fails():
    t = np.linspace(0, 4e-9, 11)
    with pytest.raises(BenchError):
        pfdcp.net_charge(t, np.zeros(11), 3e-9, 5e-9)
    with pytest.raises(BenchError):
        pfdcp.net_charge(t, np.full(11, np.nan), 1e-9, 2e-9)


def pump_charge(offset, i_up=40e-6, i_dn=36e-6, reset=80e-12, leak=0.0):
    """Charge per comparison of a pump whose UP and DN legs both stay on for the reset
    pulse, the later input's leg that much longer than the other."""
    up = reset + max(offset, 0.0)
    dn = reset + max(-offset, 0.0)
    return i_up * up - i_dn * dn + leak * T_REF


def test_zero_charge_offset_of_a_known_pump():
    # UP stronger: zero where fb leads (negative offset), on the DN slope
    offsets = (-100e-12, 0.0, 100e-12)
    q = [pump_charge(x) for x in offsets]
    expect = -(40e-6 - 36e-6) * 80e-12 / 36e-6
    zero, slope = pfdcp.zero_charge_offset(offsets, q)
    assert zero == pytest.approx(expect, rel=1e-6)
    assert slope == pytest.approx(36e-6, rel=1e-6)
    # DN stronger: zero on the UP side
    q = [pump_charge(x, i_up=36e-6, i_dn=40e-6) for x in offsets]
    zero, slope = pfdcp.zero_charge_offset(offsets, q)
    assert zero == pytest.approx(4e-6 * 80e-12 / 36e-6, rel=1e-6)
    assert slope == pytest.approx(36e-6, rel=1e-6)


def test_zero_charge_offset_beyond_the_offsets_extends_the_end_slope():
    offsets = (-100e-12, 0.0, 100e-12)
    leak = -8e-9                                      # 8 nA out of the filter: 32 fC a cycle
    q = [pump_charge(x, i_dn=40e-6, leak=leak) for x in offsets]
    assert pfdcp.zero_charge_offset(offsets, q)[0] == pytest.approx(8e-9 * T_REF / 40e-6, rel=1e-6)


def test_zero_charge_offset_order_free_and_garbled_fails():
    offsets = (100e-12, -100e-12, 0.0)
    q = [pump_charge(x) for x in offsets]
    assert pfdcp.zero_charge_offset(offsets, q)[0] < 0
    with pytest.raises(BenchError):
        pfdcp.zero_charge_offset(offsets, [-x for x in q])          # sign reversed
    with pytest.raises(BenchError):
        pfdcp.zero_charge_offset((0.0,), (1e-15,))
    with pytest.raises(BenchError):
        pfdcp.zero_charge_offset(offsets, (1e-15, float("nan"), 2e-15))


# ---- ripple and spur ----

def test_fourier_amplitude_with_drift_and_harmonic():
    t = np.sort(np.concatenate((np.linspace(0, 14e-9, 3000), np.random.default_rng(1).uniform(0, 14e-9, 500))))
    v = 0.3 + 2e-3 * np.sin(2 * np.pi * F_REF * t + 0.7) + 1e-3 * np.cos(2 * np.pi * 2 * F_REF * t) + 1e5 * t
    assert pfdcp.fourier_amplitude(t, v, 1e-9, F_REF, 3) == pytest.approx(2e-3, rel=0.01)
    # the second harmonic alone is not read as the fundamental
    v2 = 1e-3 * np.cos(2 * np.pi * 2 * F_REF * t)
    assert pfdcp.fourier_amplitude(t, v2, 1e-9, F_REF, 3) < 2e-5


def test_fourier_amplitude_outside_or_garbled_fails():
    t = np.linspace(0, 10e-9, 1000)
    with pytest.raises(BenchError):
        pfdcp.fourier_amplitude(t, np.zeros_like(t), 1e-9, F_REF, 3)
    with pytest.raises(BenchError):
        pfdcp.fourier_amplitude(t, np.full_like(t, np.nan), 1e-9, F_REF, 2)


def test_spur_formula():
    # K = 2.6 GHz/V, A = 1 mV: beta/2 = 2.6e6 / 5e8 = 5.2e-3, -45.68 dBc
    assert pfdcp.spur_dbc(2.6e9, 1e-3, F_REF) == pytest.approx(20 * math.log10(5.2e-3), abs=1e-9)
    assert pfdcp.spur_dbc(2.6e9, 2e-3, F_REF) - pfdcp.spur_dbc(2.6e9, 1e-3, F_REF) == pytest.approx(6.0206, abs=1e-3)
    for bad in ((0.0, 1e-3), (2.6e9, 0.0), (-1e9, 1e-3), (2.6e9, float("nan"))):
        with pytest.raises(BenchError):
            pfdcp.spur_dbc(bad[0], bad[1], F_REF)


# ---- window and trips ----

def test_window_deviation():
    v = np.linspace(0.2, 0.47, 55)
    i = 40e-6 * (1 + 0.1 * (v - 0.335) / 0.135)        # +-10% at the ends, 40 uA in the middle
    assert pfdcp.window_deviation(v, i, 0.335) == pytest.approx(10.0, rel=1e-6)
    i2 = 40e-6 * (1 - 0.05 * ((v - 0.335) / 0.135) ** 2)   # droops 5% at both ends
    assert pfdcp.window_deviation(v, i2, 0.335) == pytest.approx(5.0, rel=1e-6)


def test_window_deviation_wrong_sign_or_garbled_fails():
    v = np.linspace(0.2, 0.47, 28)
    with pytest.raises(BenchError):
        pfdcp.window_deviation(v, -40e-6 * np.ones(28), 0.335)
    with pytest.raises(BenchError):
        pfdcp.window_deviation(v, 40e-6 * np.ones(28), 0.6)
    with pytest.raises(BenchError):
        pfdcp.window_deviation(v[:2], 40e-6 * np.ones(2), 0.3)


def test_trip_point_both_directions():
    v = np.linspace(0.08, 0.22, 71)
    lo = np.where(v < 0.1331, 0.665, 0.0)                 # lo falls as vctrl rises
    assert pfdcp.trip_point(v, lo, 0.3325) == pytest.approx(0.1331, abs=0.002)
    hi = 0.665 / (1 + np.exp(-(v - 0.15) / 1e-3))         # hi rises
    assert pfdcp.trip_point(v, hi, 0.3325) == pytest.approx(0.15, abs=1e-4)


def test_trip_point_none_or_several_fails():
    v = np.linspace(0, 1, 11)
    with pytest.raises(BenchError):
        pfdcp.trip_point(v, np.zeros(11), 0.5)
    with pytest.raises(BenchError):
        pfdcp.trip_point(v, np.array([0, 1, 0, 1, 0, 1, 0, 1, 0, 1, 0.0]), 0.5)


# ---- lock point and gain ----

def test_lock_point_and_gain():
    pts = [(0.266 + 0.02 * k, 3.9e9 + 2.6e9 * 0.02 * k) for k in range(10)]
    v, k = pfdcp.lock_point(pts[::-1], 4.0e9)
    assert k == pytest.approx(2.6e9, rel=1e-9)
    assert v == pytest.approx(0.266 + 0.1e9 / 2.6e9, rel=1e-9)


def test_lock_point_unreached_or_falling_fails():
    with pytest.raises(BenchError):
        pfdcp.lock_point([(0.3, 3.5e9), (0.4, 3.8e9)], 4e9)
    with pytest.raises(BenchError):
        pfdcp.lock_point([(0.3, 4.2e9), (0.4, 3.8e9)], 4e9)


# ---- worst over seeds ----

def test_worst_seed_in_both_orders():
    spe = {3: 12.0, 7: 55.0, 9: 31.0}
    assert pfdcp.worst(spe, max) == (7, 55.0)
    assert pfdcp.worst(dict(reversed(list(spe.items()))), max) == (7, 55.0)
    # magnitudes: a large negative offset is the worst
    zero = {1: 20e-12, 2: -70e-12}
    assert pfdcp.worst({s: abs(z) for s, z in zero.items()}, max)[0] == 2
    assert pfdcp.worst({s: abs(z) for s, z in reversed(list(zero.items()))}, max)[0] == 2
    # trips: the highest lo trip and the lowest hi trip
    assert pfdcp.worst({1: 22.7, 2: 19.0}, max) == (1, 22.7)
    assert pfdcp.worst({2: 19.0, 1: 22.7}, max) == (1, 22.7)
    assert pfdcp.worst({1: 76.5, 2: 80.0}, min) == (1, 76.5)
    assert pfdcp.worst({2: 80.0, 1: 76.5}, min) == (1, 76.5)


def test_worst_of_nothing_or_garbled_fails():
    with pytest.raises(BenchError):
        pfdcp.worst({}, max)
    with pytest.raises(BenchError):
        pfdcp.worst({1: float("nan")}, max)


def test_fb_pwl_edges():
    text = pfdcp.fb_pwl([1e-9, 1e-9 + T_REF + 50e-12], 0.7, 10e-9)
    nums = [float(x) for x in text.split()]
    times, levels = nums[0::2], nums[1::2]
    assert times == sorted(times)
    rise = [0.5 * (times[k] + times[k + 1]) for k in range(len(times) - 1)
            if levels[k] == 0 and levels[k + 1] == pytest.approx(0.7)]
    assert rise == pytest.approx([1e-9, 5.05e-9], abs=1e-15)


def test_check_start():
    low = np.array([0.0, 0.0])
    w = {"v(vctrl_s1)": np.array([0.3121, 0.3125]), "v(vctrl_s2)": np.array([0.18, 0.2]),
         "v(up_s1)": low, "v(dn_s1)": low, "v(up_s2)": low, "v(dn_s2)": low,
         "v(vctrl_s3)": np.array([0.3121, 0.3125]), "v(up_s3)": low, "v(dn_s3)": np.array([0.665, 0.6])}
    pfdcp.check_start(w, (1,), 0.3121)
    with pytest.raises(BenchError):
        pfdcp.check_start(w, (1, 2), 0.3121)        # vctrl off its start
    with pytest.raises(BenchError):
        pfdcp.check_start(w, (3,), 0.3121)          # DN high at the start
    with pytest.raises(KeyError):
        pfdcp.check_start(w, (4,), 0.3121)


# ---- band search by estimate ----

def test_estimate_codes_linear_period():
    est = pfdcp.estimate_codes({0: 2.0e9, 15: 6.0e9})
    assert est[0] == pytest.approx(2.0e9) and est[15] == pytest.approx(6.0e9)
    # period linear in the code: code 5 is a third of the way from 500 ps to 166.7 ps
    assert 1 / est[5] == pytest.approx(500e-12 - (500e-12 - 1 / 6e9) / 3, rel=1e-9)
    est = pfdcp.estimate_codes({0: 2.0e9, 8: 4.1e9, 15: 6.0e9})
    assert est[8] == pytest.approx(4.1e9)
    assert all(est[k] < est[k + 1] for k in range(15))


def test_estimate_codes_needs_both_ends():
    with pytest.raises(BenchError):
        pfdcp.estimate_codes({0: 2.0e9, 8: 4e9})
    with pytest.raises(BenchError):
        pfdcp.estimate_codes({0: 0.0, 15: 6e9})


def test_band_confirmed():
    assert pfdcp.band_confirmed({0: 2e9, 8: 3.9e9, 9: 4.05e9, 15: 6e9}, 8, 4e9, 1.0)
    assert not pfdcp.band_confirmed({0: 2e9, 8: 3.9e9, 9: 3.98e9, 15: 6e9}, 8, 4e9, 1.0)   # 9 is below too
    assert not pfdcp.band_confirmed({0: 2e9, 8: 4.01e9, 9: 4.2e9, 15: 6e9}, 8, 4e9, 1.0)   # 8 is above
    assert not pfdcp.band_confirmed({0: 2e9, 8: 3.9e9, 15: 6e9}, 8, 4e9, 1.0)              # 9 unmeasured
    assert pfdcp.band_confirmed({0: 2e9, 15: 3.9e9}, 15, 4e9, 1.0)
    assert pfdcp.band_confirmed({0: 4.2e9, 1: 4.3e9, 15: 9e9}, 0, 4e9, 1.0)


def test_band_confirmed_under_a_margin():
    # three counts of 64 under 4 GHz is 3.8125 GHz: 8 at 3.9 GHz is no longer kept
    at_preset = {0: 2e9, 7: 3.7e9, 8: 3.9e9, 9: 4.05e9, 15: 6e9}
    assert not pfdcp.band_confirmed(at_preset, 8, 4e9, 61 / 64)
    assert pfdcp.band_confirmed(at_preset, 7, 4e9, 61 / 64)
    assert not pfdcp.band_confirmed(at_preset, 7, 4e9, 1.0)
    full, count = mb.search_rule()
    assert pfdcp.band_confirmed(at_preset, 8, 4e9) == pfdcp.band_confirmed(at_preset, 8, 4e9, count / full)


# ---- the start and ripple runs ----

def test_rising_edges_of_a_ramped_clock():
    t = np.linspace(0.0, 10e-9, 10001)
    x = 0.7 * ((t >= 1e-9) & (((t - 1e-9) % 4e-9) < 2e-9))     # rises at 1, 5 and 9 ns
    edges = pfdcp.rising_edges(t, x, 0.35)
    assert edges == pytest.approx([1e-9, 5e-9, 9e-9], abs=2e-12)
    assert pfdcp.rising_edges(t, 0.7 - x, 0.35) == pytest.approx([3e-9, 7e-9], abs=2e-12)


def test_rising_edges_garbled_fails():
    with pytest.raises(BenchError):
        pfdcp.rising_edges([0.0, 1.0], [0.0, float("nan")], 0.5)
    with pytest.raises(BenchError):
        pfdcp.rising_edges([0.0], [0.0], 0.5)


def test_comparison_offset_of_an_up_pulse_and_a_dn_pulse():
    t = np.linspace(0.0, 4e-9, 4001)
    up = np.where((t >= 1e-9) & (t < 1.4e-9), 40e-6, 0.0)
    dn = np.where((t >= 1e-9) & (t < 1.2e-9), -40e-6, 0.0)
    assert pfdcp.comparison_offset(t, up, 0.5e-9, 3e-9, 40e-6) == pytest.approx(400e-12, rel=1e-2)
    assert pfdcp.comparison_offset(t, dn, 0.5e-9, 3e-9, 40e-6) == pytest.approx(-200e-12, rel=1e-2)
    assert pfdcp.comparison_offset(t, up, 0.5e-9, 3e-9, 80e-6) == pytest.approx(200e-12, rel=1e-2)


def test_comparison_offset_without_a_current_fails():
    t = np.linspace(0.0, 4e-9, 11)
    for i_cp in (0.0, -40e-6, float("nan")):
        with pytest.raises(BenchError):
            pfdcp.comparison_offset(t, np.zeros(11), 0.0, 1e-9, i_cp)
    with pytest.raises(BenchError):
        pfdcp.comparison_offset(t, np.zeros(11), 0.0, 5e-9, 40e-6)


def test_mean_level_of_a_ramp():
    t = np.linspace(0.0, 1e-9, 101)
    assert pfdcp.mean_level(t, 2.0 * t / 1e-9, 0.0, 1e-9) == pytest.approx(1.0)
    assert pfdcp.mean_level(t, 2.0 * t / 1e-9, 0.5e-9, 1e-9) == pytest.approx(1.5)


def test_samples_above_counts_each_time():
    t = np.linspace(0.0, 4.0, 401)
    x = np.where(t > 1.5, 1.0, 0.0)
    assert pfdcp.samples_above(t, x, 0.5, [1.0, 2.0, 3.0]) == 2
    assert pfdcp.samples_above(t, -x, -0.5, [1.0, 2.0, 3.0]) == 1
    assert pfdcp.samples_above(t, x, 0.5, []) == 0


def test_samples_above_outside_or_garbled_fails():
    t = np.linspace(0.0, 4.0, 5)
    with pytest.raises(BenchError):
        pfdcp.samples_above(t, np.zeros(5), 0.5, [5.0])
    with pytest.raises(BenchError):
        pfdcp.samples_above(t, np.array([0, 1, np.nan, 0, 0.0]), 0.5, [1.0])


def test_run_lock_retries_once_at_half_the_step(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, name, folder):
        calls.append(text)
        if len(calls) == 1:
            raise pfdcp.sim.SimError(f"{name}: ngspice exited 1: Timestep too small; time = 2.7e-09")
        return {}

    monkeypatch.setattr(pfdcp.sim, "run", fake_run)
    t_first = pfdcp.run_lock(lambda tmax: (f"tmax {tmax:.3g}", 1e-9), "lock_a0", tmp_path)
    assert calls == [f"tmax {pfdcp.TMAX_LOCK:.3g}", f"tmax {0.5 * pfdcp.TMAX_LOCK:.3g}"]
    assert t_first == 1e-9


def test_run_lock_other_errors_and_a_second_stop_fail(monkeypatch, tmp_path):
    def other(text, name, folder):
        raise pfdcp.sim.SimError("no raw file")

    monkeypatch.setattr(pfdcp.sim, "run", other)
    with pytest.raises(pfdcp.sim.SimError):
        pfdcp.run_lock(lambda tmax: ("deck", 1e-9), "lock_a0", tmp_path)

    def always(text, name, folder):
        raise pfdcp.sim.SimError("Timestep too small")

    monkeypatch.setattr(pfdcp.sim, "run", always)
    with pytest.raises(pfdcp.sim.SimError):
        pfdcp.run_lock(lambda tmax: ("deck", 1e-9), "lock_a0", tmp_path)


def test_run_lock_operating_point_failure_reruns_with_gmin_steps(monkeypatch, tmp_path):
    calls = []
    deck = ".options method=trap gmin=1e-10 gminsteps=0 noopiter\n.tran 1p 1n"

    def fake_run(text, name, folder):
        calls.append(text)
        if len(calls) == 1:
            raise pfdcp.sim.SimError(f"{name}: ngspice exited 1: Error: Transient op failed, timestep too small")
        return {}

    monkeypatch.setattr(pfdcp.sim, "run", fake_run)
    pfdcp.run_lock(lambda tmax: (deck, 1e-9), "lock_a2", tmp_path)
    assert calls == [deck, ".options method=trap gmin=1e-10\n.tran 1p 1n"]

    def always(text, name, folder):
        raise pfdcp.sim.SimError("Error: Transient op failed, timestep too small")

    # a second failure of the operating point, now with gmin stepping, falls to the step
    # retry once and then fails
    monkeypatch.setattr(pfdcp.sim, "run", always)
    with pytest.raises(pfdcp.sim.SimError):
        pfdcp.run_lock(lambda tmax: (deck, 1e-9), "lock_a2", tmp_path)
    # a deck without the option is never rewritten
    calls.clear()
    monkeypatch.setattr(pfdcp.sim, "run", lambda text, name, folder: calls.append(text) or
                        (_ for _ in ()).throw(pfdcp.sim.SimError("Transient op failed")))
    with pytest.raises(pfdcp.sim.SimError):
        pfdcp.run_lock(lambda tmax: ("no options", None), "droop", tmp_path, retries=0)
    assert calls == ["no options"]
    with pytest.raises(BenchError):
        pfdcp.with_gmin_steps("no options")


def test_run_lock_droop_starts_at_its_own_step_and_halves_twice(monkeypatch, tmp_path):
    calls = []

    def fake_run(text, name, folder):
        calls.append(text)
        if len(calls) < 3:
            raise pfdcp.sim.SimError(f"{name}: ngspice exited 1: Timestep too small; time = 9e-09")
        return {}

    monkeypatch.setattr(pfdcp.sim, "run", fake_run)
    pfdcp.run_lock(lambda tmax: (f"tmax {tmax:.3g}", None), "droop", tmp_path, retries=2,
                   tmax=pfdcp.TMAX_DROOP)
    assert calls == [f"tmax {pfdcp.TMAX_DROOP * k:.3g}" for k in (1.0, 0.5, 0.25)]
    calls.clear()
    with pytest.raises(pfdcp.sim.SimError):
        pfdcp.run_lock(lambda tmax: (f"tmax {tmax:.3g}", None), "droop", tmp_path, retries=1,
                       tmax=pfdcp.TMAX_DROOP)


# ---- row figures ----

def test_static_phase_error_known_answer_and_newton_sign():
    # run A's secant lands 5 ps late on a bent charge curve; run B there leaves the charge
    # of +5 ps, so the Newton step takes the zero to -40 ps
    zero = {1: -35e-12, 2: 20e-12}
    rest = {1: 5e-12, 2: -2e-12}
    seed, value, final = pfdcp.static_phase_error(zero, rest)
    assert final[1] == pytest.approx(-40e-12, abs=0.01e-12)
    assert final[2] == pytest.approx(22e-12, abs=0.01e-12)
    assert (seed, value) == (1, pytest.approx(40e-12, abs=0.01e-12))


def test_newton_step_and_the_slope_at_another_trim():
    # a pump of 40 uA at trim 8 carries 65 uA at trim 18; 1.3 fC left at -20 ps is +20 ps
    slope = pfdcp.trim_slope(40e-6, 18)
    assert slope == pytest.approx(65e-6, rel=1e-9)
    assert pfdcp.trim_slope(40e-6, 0) == pytest.approx(20e-6, rel=1e-9)
    at = pfdcp.newton({1: -20e-12, 2: 10e-12}, {1: 1.3e-15 / slope, 2: -0.65e-15 / slope})
    assert at[1] == pytest.approx(-40e-12, abs=0.01e-12)
    assert at[2] == pytest.approx(20e-12, abs=0.01e-12)


def test_newton_and_trim_slope_garbled_fail():
    with pytest.raises(BenchError):
        pfdcp.newton({1: 0.0, 2: 0.0}, {1: 0.0})
    for slope, trim in ((0.0, 18), (-40e-6, 18), (float("nan"), 18), (40e-6, 32), (40e-6, -1)):
        with pytest.raises(BenchError):
            pfdcp.trim_slope(slope, trim)


def test_static_phase_error_worst_by_magnitude_in_both_orders():
    # the ss_hot seeds span -88.6 to +53.6 ps: the row reads 88.6 ps
    zero = {16: -88.6e-12, 3: 53.6e-12, 7: -10.0e-12}
    rest = {16: 0.0, 3: 0.0, 7: 0.0}
    for order in (list(zero), list(reversed(list(zero)))):
        seed, value, _ = pfdcp.static_phase_error({s: zero[s] for s in order}, {s: rest[s] for s in order})
        assert seed == 16 and value == pytest.approx(88.6e-12, abs=0.01e-12)
    # a -150 ps seed must stand as 150 ps, over the 100 ps row
    seed, value, _ = pfdcp.static_phase_error({1: -150e-12, 2: 53.6e-12}, {1: 0.0, 2: 0.0})
    assert seed == 1 and value == pytest.approx(150e-12, abs=0.01e-12)


def test_static_phase_error_garbled_fails():
    with pytest.raises(BenchError):
        pfdcp.static_phase_error({1: 1e-12, 2: 2e-12}, {1: 0.0})
    with pytest.raises(BenchError):
        pfdcp.static_phase_error({1: float("nan")}, {1: 0.0})
    with pytest.raises(BenchError):
        pfdcp.static_phase_error({}, {})


def test_spur_worst_known_answer_in_both_orders():
    # K 2.6 GHz/V: 1 mV gives -45.68 dBc, 2 mV -39.66 dBc, 0.5 V +8.30 dBc
    ripple = {1: 1e-3, 2: 2e-3, 3: 0.5e-3}
    for order in (list(ripple), list(reversed(list(ripple)))):
        seed, value, spurs = pfdcp.spur_worst(2.6e9, {s: ripple[s] for s in order}, F_REF)
        assert seed == 2 and value == pytest.approx(20 * math.log10(10.4e-3), abs=1e-3)
        assert spurs[1] == pytest.approx(20 * math.log10(5.2e-3), abs=1e-3)
    mixed = {1: 1e-3, 2: 0.5}
    for order in ((1, 2), (2, 1)):
        seed, value, _ = pfdcp.spur_worst(2.6e9, {s: mixed[s] for s in order}, F_REF)
        assert seed == 2 and value == pytest.approx(20 * math.log10(2.6), abs=1e-3)


def test_spur_worst_garbled_fails():
    for bad in ({}, {1: 0.0}, {1: float("nan")}, {1: -1e-3}):
        with pytest.raises(BenchError):
            pfdcp.spur_worst(2.6e9, bad, F_REF)


def test_window_worst_in_both_orders():
    dev = {(0, "UP"): 3.2, (8, "DN"): 7.5, (31, "UP"): 4.1}
    assert pfdcp.window_worst(dev) == ((8, "DN"), 7.5)
    assert pfdcp.window_worst(dict(reversed(list(dev.items())))) == ((8, "DN"), 7.5)


def test_window_worst_garbled_fails():
    with pytest.raises(BenchError):
        pfdcp.window_worst({})
    with pytest.raises(BenchError):
        pfdcp.window_worst({(0, "UP"): 3.2, (8, "DN"): float("nan")})
    with pytest.raises(BenchError):
        pfdcp.window_worst({(0, "UP"): 3.2, (8, "DN"): -7.5})


def test_monitor_worst_highest_low_trip_and_lowest_high_trip():
    lo = {1: 22.7, 2: 19.0, 3: 23.4}
    hi = {1: 76.5, 2: 75.1, 3: 80.0}
    for order in ((1, 2, 3), (3, 2, 1)):
        got = pfdcp.monitor_worst({s: lo[s] for s in order}, {s: hi[s] for s in order})
        assert got == ((3, 23.4), (2, 75.1))


def test_monitor_worst_garbled_fails():
    with pytest.raises(BenchError):
        pfdcp.monitor_worst({1: 22.7, 2: 19.0}, {1: 76.5})
    with pytest.raises(BenchError):
        pfdcp.monitor_worst({1: float("nan")}, {1: 76.5})
    with pytest.raises(BenchError):
        pfdcp.monitor_worst({}, {})


def test_droop_of_a_fall_and_of_a_rise():
    size, change = pfdcp.droop(0.3115, 0.2951)
    assert size == pytest.approx(16.4e-3, abs=1e-6)
    assert change == pytest.approx(-16.4e-3, abs=1e-6)
    size, change = pfdcp.droop(0.2951, 0.3251)
    assert size == pytest.approx(30.0e-3, abs=1e-6) and change > 0
    with pytest.raises(BenchError):
        pfdcp.droop(0.3115, float("nan"))


def test_level_at_inside_only():
    t = np.linspace(0.0, 10e-9, 11)
    assert pfdcp.level_at(t, 0.3 + 1e6 * t, 5.5e-9) == pytest.approx(0.3055, abs=1e-9)
    with pytest.raises(BenchError):
        pfdcp.level_at(t, 0.3 + 1e6 * t, 11e-9)
    with pytest.raises(BenchError):
        pfdcp.level_at(t, np.full(11, np.nan), 5e-9)


def test_holdover_drift_of_a_ramp_both_ways():
    t = np.concatenate(([0.0, 10e-9], np.linspace(30e-9, 10.03e-6, 101)))
    up = 0.295 + np.where(t > 30e-9, 2.7e3 * (t - 30e-9), 0.0)       # 2.7 mV/us
    size, moved = pfdcp.holdover_drift(t, up, 30e-9, 10e-6)
    assert size == pytest.approx(27e-3, abs=1e-6) and moved > 0
    size, moved = pfdcp.holdover_drift(t, 0.59 - up, 30e-9, 10e-6)
    assert size == pytest.approx(27e-3, abs=1e-6) and moved < 0


def test_holdover_drift_is_the_largest_departure_not_the_end():
    t = np.linspace(0.0, 10e-6, 1001)
    bump = 0.3 + 3e-3 * np.sin(np.pi * t / 10e-6)                    # up 3 mV and back
    dip = 0.3 - 1e-3 * np.sin(np.pi * t / 10e-6) + 0.5e-3 * t / 10e-6
    assert pfdcp.holdover_drift(t, bump, 0.0, 10e-6)[0] == pytest.approx(3e-3, abs=1e-6)
    size, moved = pfdcp.holdover_drift(t, dip, 0.0, 10e-6)
    assert moved < 0 and size == pytest.approx(1e-3 - 0.25e-3, abs=0.05e-3)


def test_holdover_drift_outside_or_garbled_fails():
    t = np.linspace(0.0, 5e-6, 101)
    with pytest.raises(BenchError):
        pfdcp.holdover_drift(t, np.zeros(101), 30e-9, 10e-6)
    with pytest.raises(BenchError):
        pfdcp.holdover_drift(t, np.full(101, np.nan), 0.0, 1e-6)


RUN_LOG = """run cold locked:1 t_from:4.120000000e-08 t_lock:2.514000000e-06 band:8 trim:18 vctrl:3.115456e-01 f_vco:4.000043e+09 pe:1.120604e-11 cal_done:1 cal_fail:0
run change locked:1 t_from:2.516000000e-06 t_lock:2.594000000e-06 band:8 trim:18 vctrl:3.115095e-01 f_vco:4.000043e+09 pe:-6.291597e-13 cal_done:1 cal_fail:0
run end assert_failures:0
end of runs
"""


def test_logic_pick_from_the_run_log():
    fields = pfdcp.modelbench.parse_run_log(RUN_LOG)
    band, trim, v = pfdcp.modelbench.logic_pick(fields, 0.665)
    assert (band, trim) == (8, 18)
    assert v == pytest.approx(0.3115456, abs=1e-7)


@pytest.mark.parametrize("old, new", [
    ("run cold locked:1", "run cold locked:0"),
    ("cal_done:1 cal_fail:0\nrun change", "cal_done:0 cal_fail:0\nrun change"),
    ("cal_done:1 cal_fail:0\nrun change", "cal_done:1 cal_fail:1\nrun change"),
    ("assert_failures:0", "assert_failures:2"),
    ("band:8 trim:18 vctrl:3.115456e-01", "band:8 trim:32 vctrl:3.115456e-01"),
    ("band:8 trim:18 vctrl:3.115456e-01", "band:8 trim:18 vctrl:7.0e-01"),
    ("run end assert_failures:0\n", ""),
])
def test_logic_pick_of_a_bad_run_fails(old, new):
    fields = pfdcp.modelbench.parse_run_log(RUN_LOG.replace(old, new, 1))
    with pytest.raises(BenchError):
        pfdcp.modelbench.logic_pick(fields, 0.665)


def test_logic_pick_of_a_cut_log_fails():
    with pytest.raises(BenchError):
        pfdcp.modelbench.parse_run_log(RUN_LOG.replace("end of runs\n", ""))
    with pytest.raises(BenchError):
        pfdcp.modelbench.logic_pick({}, 0.665)


def test_start_error_both_signs():
    assert pfdcp.start_error(379.69e-12, 400e-12) == pytest.approx(20.31e-12, abs=0.01e-12)
    assert pfdcp.start_error(420.0e-12, 400e-12) == pytest.approx(20.0e-12, abs=0.01e-12)
    assert pfdcp.start_error(250.0e-12, 400e-12) == pytest.approx(150.0e-12, abs=0.01e-12)
    with pytest.raises(BenchError):
        pfdcp.start_error(float("nan"), 400e-12)


# ---- the parameter set of a run's conditions ----

CORNERS = [
    {"name": "tt", "vdd": 0.70, "temp": 25, "params": {"rscale": 1.0, "cscale": 1.0}},
    {"name": "ss_hot", "vdd": 0.665, "temp": 125, "params": {"rscale": 1.2, "cscale": 1.2}},
]


def run_at(name, **moved):
    own = {x["name"]: x for x in CORNERS}[name]
    return {"name": name, "vdd": own["vdd"], "temp": float(own["temp"]), **own["params"], **moved}


def test_params_name_at_the_corner_itself():
    assert pfdcp.params_name(CORNERS, run_at("ss_hot")) == "model_ss_hot.params"


def test_params_name_names_each_moved_setting_by_name():
    assert pfdcp.params_name(CORNERS, run_at("ss_hot", temp=-40.0)) == "model_ss_hot_temp_-40.params"
    # rscale and cscale given in either order come out sorted by name
    one = pfdcp.params_name(CORNERS, run_at("ss_hot", rscale=0.8, cscale=0.8, temp=125.0))
    two = pfdcp.params_name(CORNERS, run_at("ss_hot", cscale=0.8, rscale=0.8))
    assert one == two == "model_ss_hot_cscale_0.8_rscale_0.8.params"
    assert pfdcp.params_name(CORNERS, run_at("tt", vdd=0.665, temp=125.0)) == "model_tt_temp_125_vdd_0.665.params"


def test_params_name_refuses_an_unknown_corner_or_a_missing_setting():
    with pytest.raises(BenchError):
        pfdcp.params_name(CORNERS, dict(run_at("tt"), name="nocorner"))
    run = run_at("tt")
    del run["cscale"]
    with pytest.raises(BenchError):
        pfdcp.params_name(CORNERS, run)
    with pytest.raises(BenchError):
        pfdcp.params_name(CORNERS, run_at("tt", temp=float("nan")))


def test_every_corner_of_the_limits_has_its_committed_set():
    import tomllib
    corners = tomllib.loads(pfdcp.LIMITS.read_text())["corner"]
    for own in corners:
        run = {"name": own["name"], "vdd": own["vdd"], "temp": float(own["temp"]), **own["params"]}
        name = pfdcp.params_name(corners, run)
        assert name == f"model_{own['name']}.params"
        assert (pfdcp.PICK_PARAMS / name).is_file()
