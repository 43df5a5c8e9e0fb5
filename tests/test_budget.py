# ============================================================================
#  test_budget.py : jitter budget measurements on known signals
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import budget  # noqa: E402
import modelbench  # noqa: E402

BudgetError = budget.BudgetError
T = 250e-12


# ---- phase shifts from crossings ----

def kicked_crossings(shifts, kick_phases, cycles_between=5, first=10, count=80):
    """Free crossings k*T and the kicked run's, each kick moving every later crossing."""
    free = T * np.arange(count)
    kicks = [(first + i * cycles_between + p) * T for i, p in enumerate(kick_phases)]
    kicked = free.copy()
    for t, s in zip(kicks, shifts):
        kicked[free > t] += s
    return kicked, free, kicks


def test_kick_shifts_known_values_and_phases():
    shifts = [0.12e-12, -0.30e-12, 0.05e-12]
    phases = [0.10, 0.45, 0.90]
    kicked, free, kicks = kicked_crossings(shifts, phases)
    got_phase, got_shift = budget.kick_shifts(kicked, free, kicks)
    assert got_phase == pytest.approx(phases, abs=1e-9)
    assert got_shift == pytest.approx(shifts, abs=1e-18)


def test_kick_shifts_swapped_runs_flip_the_sign():
    shifts = [0.2e-12, -0.1e-12]
    kicked, free, kicks = kicked_crossings(shifts, [0.3, 0.6])
    _, got = budget.kick_shifts(free, kicked, kicks)
    assert got[0] < 0 < got[1]


def test_kick_shifts_ignore_the_settling_crossings():
    kicked, free, kicks = kicked_crossings([0.2e-12], [0.5])
    j = int(np.searchsorted(free, kicks[0]))
    kicked[j] += 5e-12                       # the ring still ringing just after the kick
    kicked[j + 1] -= 3e-12
    _, got = budget.kick_shifts(kicked, free, kicks)
    assert got[0] == pytest.approx(0.2e-12, abs=1e-18)


def test_kick_shifts_garbled_inputs():
    kicked, free, kicks = kicked_crossings([0.1e-12], [0.5])
    with pytest.raises(BudgetError):
        budget.kick_shifts(kicked[:3], free[:3], kicks)
    with pytest.raises(BudgetError):
        budget.kick_shifts(kicked[:40], free, kicks)
    with pytest.raises(BudgetError):
        budget.kick_shifts(kicked, free, [free[-1]])


# ---- ISF and the node ----

def test_isf_hand_worked():
    # an advance of T/(2 pi) x 1 % with q_max = 100 q_kick is an ISF of exactly 1
    shift = -T / (2 * math.pi) * 0.01
    assert budget.isf([shift], T, 1e-16, 1e-14)[0] == pytest.approx(1.0)
    assert budget.isf([-shift], T, 1e-16, 1e-14)[0] == pytest.approx(-1.0)
    assert budget.isf([shift], T, 1e-16, 2e-14)[0] == pytest.approx(2.0)
    with pytest.raises(BudgetError):
        budget.isf([shift], T, 0.0, 1e-14)


def test_node_capacitance_from_a_step():
    c, q, width, t_kick = 40e-15, 100e-18, 2e-12, 100e-12
    t = np.arange(0, 200e-12, 0.05e-12)
    tau = 30e-12
    share = np.clip((t - t_kick) / (1.5 * width), 0, 1)
    after = np.where(t > t_kick + 0.75 * width, np.exp(-(t - t_kick - 0.75 * width) / tau), 1.0)
    v_free = 0.3 + 0.001 * np.sin(t / 20e-12)
    v_kicked = v_free + q / c * share * after
    got = budget.node_capacitance(t, v_kicked, v_free, t_kick, q, width=width)
    assert got == pytest.approx(c, rel=0.03)
    with pytest.raises(BudgetError):
        budget.node_capacitance(t, 2 * v_free - v_kicked, v_free, t_kick, q, width=width)


def test_periodic_wraps_around_the_cycle():
    xs = [0.1, 0.6]
    ys = [1.0, 3.0]
    assert budget.periodic(0.35, xs, ys) == pytest.approx(2.0)
    assert budget.periodic(0.85, xs, ys) == pytest.approx(2.0)
    assert budget.periodic(1.1, xs, ys) == pytest.approx(1.0)


# ---- white and flicker ----

FREQS = np.array([1e5, 1e6, 1e7, 1e8, 1e9])


def test_white_flicker_known_spectrum():
    white, k = budget.white_flicker(FREQS, 2e-23 + 3e-17 / FREQS)
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert k == pytest.approx(3e-17, rel=1e-6)


def test_white_flicker_garbled():
    with pytest.raises(BudgetError):
        budget.white_flicker(FREQS[1:], 2e-23 + 3e-17 / FREQS[1:])
    with pytest.raises(BudgetError):
        budget.white_flicker(FREQS, -np.ones(5))
    bent = 2e-23 + 3e-17 / FREQS
    bent[2] *= 1.5
    with pytest.raises(BudgetError):
        budget.white_flicker(FREQS, bent)
    with pytest.raises(BudgetError):
        budget.white_flicker(FREQS, 2e-23 - 1e-19 / FREQS)


def test_read_spectrum(tmp_path):
    p = tmp_path / "noise.dat"
    p.write_text("1e5 2e-11\n1e6 1e-11\n1e7 1e-11\n")
    f, s = budget.read_spectrum(p)
    assert s[0] == pytest.approx(4e-22)
    p.write_text("1e5 2e-11\n1e6 nan\n1e7 1e-11\n")
    with pytest.raises(BudgetError):
        budget.read_spectrum(p)
    with pytest.raises(BudgetError):
        budget.read_spectrum(tmp_path / "missing.dat")


# ---- ring phase noise ----

def test_ring_phase_psd_white_and_flicker():
    x = np.arange(64) / 64
    q_max, s_w, k_f, f = 1e-14, 1e-22, 1e-16, 1e6
    gamma = np.sin(2 * math.pi * x)
    got = budget.ring_phase_psd([f], x, gamma, q_max, [0.0, 0.5], [s_w, s_w], [k_f, k_f], nodes=8)
    # ISF rms^2 = 1/2, mean 0: white only
    assert got[0] == pytest.approx(8 * 0.5 * s_w / (q_max ** 2 * (2 * math.pi * f) ** 2), rel=0.01)
    got = budget.ring_phase_psd([f], x, 0.3 + gamma, q_max, [0.0, 0.5], [s_w, s_w], [k_f, k_f], nodes=1)
    want = ((0.09 + 0.5) * s_w + 0.09 * k_f / f) / (q_max ** 2 * (2 * math.pi * f) ** 2)
    assert got[0] == pytest.approx(want, rel=0.01)


def test_ring_phase_psd_weights_noise_where_the_isf_is():
    x = np.arange(64) / 64
    gamma = np.where(x < 0.5, 1.0, 0.0)
    quiet_there = budget.ring_phase_psd([1e6], x, gamma, 1e-14, [0.25, 0.75], [0.0, 1e-22], [0, 0])
    loud_there = budget.ring_phase_psd([1e6], x, gamma, 1e-14, [0.25, 0.75], [1e-22, 0.0], [0, 0])
    assert loud_there[0] > 3 * quiet_there[0]


# ---- loop transfers ----

LOOP = {"icp": 40e-6, "kvco": 3.5e9, "n": 16, "r": 7.3e3, "c1": 13e-12, "c2": 0.37e-12,
        "pole": 2.4e9, "delay": 27e-12, "t_div": 86e-12}


def test_transfers_at_dc_and_far_above():
    h_vco, h_cp, h_r = budget.transfers([1e3, 2e9], LOOP, modelbench.open_loop)
    assert abs(h_vco[0]) < 1e-3
    assert abs(h_cp[0]) == pytest.approx(2 * math.pi * 16 / 40e-6, rel=1e-3)
    assert abs(h_r[0]) < 1e-3 * abs(h_cp[0]) * 7.3e3
    assert abs(h_vco[1]) == pytest.approx(1.0, abs=0.02)
    assert abs(h_cp[1]) < 1e-3 * abs(h_cp[0])


def test_transfers_pump_doubles_with_n():
    h1 = budget.transfers([1e4], LOOP, modelbench.open_loop)[1][0]
    h2 = budget.transfers([1e4], dict(LOOP, n=32), modelbench.open_loop)[1][0]
    assert abs(h2) / abs(h1) == pytest.approx(2.0, rel=0.01)


# ---- jitter and figure of merit ----

def test_integrate_rj_of_a_known_l():
    f = budget.GRID
    a = 1e-9 * 1e12                      # L = -90 dBc/Hz at 1 MHz, falling 20 dB a decade
    l_dbc = 10 * np.log10(a / f ** 2)
    want = math.sqrt(2 * a * (1 / 1e6 - 1 / 1e8)) / (2 * math.pi * 4e9)
    assert budget.integrate_rj(f, l_dbc, 4e9) == pytest.approx(want, rel=1e-3)
    flat = np.full_like(f, -100.0)
    assert budget.integrate_rj(f, flat, 4e9) == pytest.approx(
        math.sqrt(2 * 1e-10 * 99e6) / (2 * math.pi * 4e9), rel=1e-6)


def test_integrate_rj_garbled():
    f = budget.GRID
    with pytest.raises(BudgetError):
        budget.integrate_rj(f[10:], np.full(len(f) - 10, -100.0), 4e9)
    bad = np.full_like(f, -100.0)
    bad[5] = np.nan
    with pytest.raises(BudgetError):
        budget.integrate_rj(f, bad, 4e9)
    with pytest.raises(BudgetError):
        budget.integrate_rj(f[::-1], np.full_like(f, -100.0), 4e9)


def test_fom_hand_worked():
    assert budget.fom_db(1e-12, 1e-3) == pytest.approx(-240.0)
    assert budget.fom_db(2e-12, 10e-3) == pytest.approx(-223.979, abs=1e-3)
    with pytest.raises(BudgetError):
        budget.fom_db(0.0, 1e-3)


# ---- decks and the loop from a parameter file ----

def test_deck_sets_parameters_and_refuses_unknown(monkeypatch):
    monkeypatch.setattr(budget.sim, "header_lines", lambda: "* header\n")
    text = budget.deck("stage.sp", {"vinp_v": 0.123})
    assert ".param vinp_v   = 0.123" in text
    assert text.splitlines()[1] == "* header"
    with pytest.raises(BudgetError):
        budget.deck("stage.sp", {"nothing_v": 0.1})


def test_loop_from_params_reads_the_committed_tt_set():
    params = modelbench.read_params(ROOT / "tests" / "cases" / "model_tt.params")
    loop, band, v_lock = budget.loop_from_params(params, 16, 8)
    assert 0 <= band <= 15
    assert 0.3 * params["vdd"] <= v_lock <= 0.7 * params["vdd"]
    assert 1e9 < loop["kvco"] < 1e10
    assert 20e-6 < loop["icp"] < 80e-6
    broken = dict(params)
    del broken["cp_nt"]
    with pytest.raises(KeyError):
        budget.loop_from_params(broken, 16, 8)
