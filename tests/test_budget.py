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
    assert budget.isf([shift], T, 1e-16, 1e-14)[0] == pytest.approx(1.0, rel=1e-9, abs=0)
    assert budget.isf([-shift], T, 1e-16, 1e-14)[0] == pytest.approx(-1.0, rel=1e-9, abs=0)
    assert budget.isf([shift], T, 1e-16, 2e-14)[0] == pytest.approx(2.0, rel=1e-9, abs=0)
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
    assert got == pytest.approx(c, rel=0.03, abs=0)
    with pytest.raises(BudgetError):
        budget.node_capacitance(t, 2 * v_free - v_kicked, v_free, t_kick, q, width=width)


def test_periodic_wraps_around_the_cycle():
    xs = [0.1, 0.6]
    ys = [1.0, 3.0]
    assert budget.periodic(0.35, xs, ys) == pytest.approx(2.0, rel=1e-9, abs=0)
    assert budget.periodic(0.85, xs, ys) == pytest.approx(2.0, rel=1e-9, abs=0)
    assert budget.periodic(1.1, xs, ys) == pytest.approx(1.0, rel=1e-9, abs=0)


# ---- white and flicker ----

FREQS = np.array([1e5, 1e6, 1e7, 1e8, 1e9])


def test_white_flicker_known_spectrum():
    white, k = budget.white_flicker(FREQS, 2e-23 + 3e-17 / FREQS)
    assert white == pytest.approx(2e-23, rel=1e-6, abs=0)
    assert k == pytest.approx(3e-17, rel=1e-6, abs=0)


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


# ---- the pump's white and flicker over the band ----

PUMP_FREQS = np.logspace(5, 9, 21)


def pump_spectrum(pole=math.inf):
    """1/f plus white, half the white rolled off by the pole."""
    return 1.3e-17 / PUMP_FREQS + 1e-22 + 1e-22 / (1 + (PUMP_FREQS / pole) ** 2)


def test_pump_fit_known_white_and_flicker():
    white, k, pole, miss = budget.pump_fit(PUMP_FREQS, pump_spectrum())
    assert white == pytest.approx(2e-22, rel=1e-6, abs=0)
    assert k == pytest.approx(1.3e-17, rel=1e-6, abs=0)
    assert pole == math.inf
    assert abs(miss) < 1e-6


def test_pump_fit_known_pole():
    on_grid = 10 ** 8.25
    white, k, pole, miss = budget.pump_fit(PUMP_FREQS, pump_spectrum(on_grid))
    assert white == pytest.approx(2e-22, rel=1e-6, abs=0)
    assert k == pytest.approx(1.3e-17, rel=1e-6, abs=0)
    assert pole == pytest.approx(on_grid, rel=1e-9)
    assert abs(miss) < 1e-6


def test_pump_fit_pole_floor_both_sides():
    """A rolled-off part of 1e-4 of the white is a pole; one of 1e-12 is rounding."""
    on_grid = 10 ** 8.25
    for share, named in ((1e-4, True), (1e-12, False)):
        s = 1.3e-17 / PUMP_FREQS + 2e-22 * (1 - share) + 2e-22 * share / (1 + (PUMP_FREQS / on_grid) ** 2)
        white, k, pole, miss = budget.pump_fit(PUMP_FREQS, s)
        assert white == pytest.approx(2e-22, rel=1e-6, abs=0)
        assert k == pytest.approx(1.3e-17, rel=1e-6, abs=0)
        if named:
            assert pole == pytest.approx(on_grid, rel=1e-9)
        else:
            assert pole == math.inf


def test_pump_fit_pole_between_the_grid_points():
    white, k, pole, miss = budget.pump_fit(PUMP_FREQS, pump_spectrum(186e6))
    assert white == pytest.approx(2e-22, rel=0.02, abs=0)
    assert 160e6 < pole < 220e6
    assert abs(miss) < 0.02


def test_pump_fit_non_conforming_spectra_fail():
    resonance = pump_spectrum() * (1 + 0.5 * np.exp(-np.log(PUMP_FREQS / 1e7) ** 2 / 0.1))
    rising = pump_spectrum() + 2e-22 * (PUMP_FREQS / 3e7) ** 2
    for s in (resonance, rising):
        with pytest.raises(BudgetError, match="misses"):
            budget.pump_fit(PUMP_FREQS, s)
    with pytest.raises(BudgetError):
        budget.pump_fit(PUMP_FREQS, 2e-22 - 1.5e-17 / PUMP_FREQS)


def test_pump_fit_checks_every_offset_both_signs():
    for factor in (1.3, 0.7):
        for at in (3, 8, 11, 15):
            bent = pump_spectrum()
            bent[at] *= factor
            with pytest.raises(BudgetError, match="misses"):
                budget.pump_fit(PUMP_FREQS, bent)


def test_pump_fit_garbled():
    s = pump_spectrum()
    with pytest.raises(BudgetError):
        budget.pump_fit(np.delete(PUMP_FREQS, 8), np.delete(s, 8))
    with pytest.raises(BudgetError):
        budget.pump_fit(PUMP_FREQS[:15], s[:15])
    with pytest.raises(BudgetError):
        budget.pump_fit(PUMP_FREQS[::-1], s[::-1])
    with pytest.raises(BudgetError):
        budget.pump_fit(PUMP_FREQS, s[:-1])
    broken = s.copy()
    broken[5] = np.nan
    with pytest.raises(BudgetError):
        budget.pump_fit(PUMP_FREQS, broken)
    with pytest.raises(BudgetError):
        budget.pump_fit(PUMP_FREQS, -s)


def test_read_spectrum(tmp_path):
    p = tmp_path / "noise.dat"
    p.write_text("1e5 2e-11\n1e6 1e-11\n1e7 1e-11\n")
    f, s = budget.read_spectrum(p)
    assert s[0] == pytest.approx(4e-22, rel=1e-9, abs=0)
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
    assert got[0] == pytest.approx(8 * 0.5 * s_w / (q_max ** 2 * (2 * math.pi * f) ** 2), rel=0.01, abs=0)
    got = budget.ring_phase_psd([f], x, 0.3 + gamma, q_max, [0.0, 0.5], [s_w, s_w], [k_f, k_f], nodes=1)
    want = ((0.09 + 0.5) * s_w + 0.09 * k_f / f) / (q_max ** 2 * (2 * math.pi * f) ** 2)
    assert got[0] == pytest.approx(want, rel=0.01, abs=0)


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
    assert abs(h_cp[0]) == pytest.approx(2 * math.pi * 16 / 40e-6, rel=1e-3, abs=0)
    assert abs(h_r[0]) < 1e-3 * abs(h_cp[0]) * 7.3e3
    assert abs(h_vco[1]) == pytest.approx(1.0, abs=0.02)
    assert abs(h_cp[1]) < 1e-3 * abs(h_cp[0])


def test_transfers_pump_doubles_with_n():
    h1 = budget.transfers([1e4], LOOP, modelbench.open_loop)[1][0]
    h2 = budget.transfers([1e4], dict(LOOP, n=32), modelbench.open_loop)[1][0]
    assert abs(h2) / abs(h1) == pytest.approx(2.0, rel=0.01, abs=0)


# ---- jitter and figure of merit ----

def test_integrate_rj_of_a_known_l():
    f = budget.GRID
    a = 1e-9 * 1e12                      # L = -90 dBc/Hz at 1 MHz, falling 20 dB a decade
    l_dbc = 10 * np.log10(a / f ** 2)
    want = math.sqrt(2 * a * (1 / 1e6 - 1 / 1e8)) / (2 * math.pi * 4e9)
    assert budget.integrate_rj(f, l_dbc, 4e9) == pytest.approx(want, rel=1e-3, abs=0)
    flat = np.full_like(f, -100.0)
    assert budget.integrate_rj(f, flat, 4e9) == pytest.approx(
        math.sqrt(2 * 1e-10 * 99e6) / (2 * math.pi * 4e9), rel=1e-6, abs=0)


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
    assert budget.fom_db(1e-12, 1e-3) == pytest.approx(-240.0, rel=1e-9, abs=0)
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


# ---- the ring's gains to its bias lines ----

K_VBN, K_VBP = 16.4e9, -7.7e9


def window_levels(order="vbn first"):
    """Three windows' (vbn, vbp): the ring as it runs, then pushed. Current into vbn moves
    vbp the other way through the replica, current into vbp leaves vbn almost still."""
    push_n = (0.4015, 0.3288)
    push_p = (0.40001, 0.3330)
    return [(0.4, 0.33), push_n, push_p] if order == "vbn first" else [(0.4, 0.33), push_p, push_n]


def test_bias_gains_known_answer_in_both_orders():
    for order in ("vbn first", "vbp first"):
        levels = window_levels(order)
        n = np.array([a for a, _ in levels])
        p = np.array([b for _, b in levels])
        f = 4e9 + K_VBN * (n - 0.4) + K_VBP * (p - 0.33)
        k_n, k_p = budget.bias_gains(f, n, p)
        assert k_n == pytest.approx(K_VBN, rel=1e-6, abs=0)
        assert k_p == pytest.approx(K_VBP, rel=1e-6, abs=0)


def test_bias_gains_garbled():
    levels = window_levels()
    n = np.array([a for a, _ in levels])
    p = np.array([b for _, b in levels])
    f = 4e9 + K_VBN * n + K_VBP * p
    with pytest.raises(BudgetError):
        budget.bias_gains(f[:2], n[:2], p[:2])
    bad = f.copy()
    bad[2] = np.nan
    with pytest.raises(BudgetError):
        budget.bias_gains(bad, n, p)
    # both pushes along one line: vbn and vbp cannot be told apart
    n2 = np.array([0.4, 0.4015, 0.4030])
    p2 = 0.33 - 0.8 * (n2 - 0.4)
    with pytest.raises(BudgetError):
        budget.bias_gains(4e9 + K_VBN * n2 + K_VBP * p2, n2, p2)
    # no push at all
    with pytest.raises(BudgetError):
        budget.bias_gains(np.full(3, 4e9), np.full(3, 0.4), np.full(3, 0.33))


def test_sense_windows_frequency_and_means():
    t = np.arange(0, 20e-9, 0.25e-12)
    freqs = [4.02e9, 3.98e9, 4.01e9, 3.99e9]
    edges = [0, 5e-9, 10e-9, 15e-9, 20e-9]  # four windows: the function takes any number
    f_now = np.zeros_like(t)
    v_n = np.zeros_like(t)
    v_p = np.zeros_like(t)
    for k, f in enumerate(freqs):
        sel = (t >= edges[k]) & (t < edges[k + 1])
        # 5 % fast for the first 0.25 ns of each window, as a settling bias would run it
        f_now[sel] = np.where(t[sel] < edges[k] + 0.25e-9, 1.05 * f, f)
        v_n[sel] = 0.40 + 0.001 * k
        v_p[sel] = 0.33 - 0.002 * k
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(0.5 * (f_now[1:] + f_now[:-1]) * np.diff(t))])
    # 1 mV of ripple at twice the ring's frequency must average out
    v_n += 0.001 * np.sin(2 * phase)
    tc = budget.crossings(t, np.sin(phase), 0.0, True)
    windows = list(zip(edges[:-1], edges[1:]))
    f, n, p = budget.sense_windows(t, tc, v_n, v_p, windows, settle=0.3e-9)
    assert f == pytest.approx(freqs, rel=1e-5, abs=0)
    assert n == pytest.approx([0.400, 0.401, 0.402, 0.403], abs=2e-5)
    assert p == pytest.approx([0.330, 0.328, 0.326, 0.324], abs=2e-5)
    with pytest.raises(BudgetError):
        budget.sense_windows(t, tc, v_n, v_p, [(19.9e-9, 20e-9)], settle=0.0)


# ---- combinations that make rj_ps ----

def test_dbc_known_answer():
    # 2e-10 rad^2/Hz single-sided is -100 dBc/Hz: the single sideband holds half
    assert budget.dbc(2e-10) == pytest.approx(-100.0, abs=1e-9)
    assert budget.dbc([2e-10, 2e-12]) == pytest.approx([-100.0, -120.0], abs=1e-9)


def test_jitter_of_a_flat_spectrum():
    # S = 2e-10 rad^2/Hz over 1-100 MHz: rj = sqrt(S x 99 MHz) / (2 pi f_out), 5.60 ps at 4 GHz
    s = np.full_like(budget.GRID, 2e-10)
    got = budget.jitter_by_source(budget.GRID, {"flat": s, "quarter": s / 4}, 4e9)
    want = math.sqrt(2e-10 * 99e6) / (2 * math.pi * 4e9)
    assert got["flat"] == pytest.approx(want, rel=1e-6, abs=0)
    assert got["flat"] == pytest.approx(5.598e-12, abs=0.001e-12)
    assert got["quarter"] == pytest.approx(want / 2, rel=1e-6, abs=0)


def test_output_parts_each_through_its_transfer():
    one = np.ones(3)
    parts = budget.output_parts(1 * one, 2 * one, 4 * one, 8 * one, 1j * one, 0.5 * one, -2j * one)
    assert parts["ring"] == pytest.approx(one, rel=1e-9, abs=0)
    assert parts["vco_bias"] == pytest.approx(8 * one, rel=1e-9, abs=0)
    assert parts["pump"] == pytest.approx(one, rel=1e-9, abs=0)
    assert parts["r"] == pytest.approx(32 * one, rel=1e-9, abs=0)
    assert parts["vco"] == pytest.approx(9 * one, rel=1e-9, abs=0)
    assert parts["total"] == pytest.approx(42 * one, rel=1e-9, abs=0)


def test_pump_psd_weights_white_by_duty_and_flicker_by_its_square():
    got = budget.pump_psd(np.array([1e6, 1e8]), 0.05, 1e-22, 3e-16)
    assert got == pytest.approx([0.05e-22 + 0.0025 * 3e-16 / 1e6, 0.05e-22 + 0.0025 * 3e-16 / 1e8], rel=1e-9, abs=0)
    for duty, white, flicker in ((0.0, 1e-22, 1e-16), (1.0, 1e-22, 1e-16), (0.05, -1e-22, 1e-16),
                                 (0.05, 1e-22, -1e-16)):
        with pytest.raises(BudgetError):
            budget.pump_psd([1e6], duty, white, flicker)


def test_flicker_scale_for_known_line():
    # rj^2 = 7 ps^2 + 0.1 ps^2 x scale: 4 ps at a scale of 90
    rj = lambda x: math.sqrt(7 + 0.1 * x) * 1e-12  # noqa: E731
    assert budget.flicker_scale_for(4e-12, (1.0, 10.0), (rj(1), rj(10))) == pytest.approx(90.0, rel=1e-9, abs=0)
    assert budget.flicker_scale_for(4e-12, (10.0, 30.0), (rj(10), rj(30))) == pytest.approx(90.0, rel=1e-9, abs=0)
    with pytest.raises(BudgetError):
        budget.flicker_scale_for(4e-12, (10.0, 1.0), (rj(10), rj(1)))
    with pytest.raises(BudgetError):
        budget.flicker_scale_for(4e-12, (1.0, 10.0), (rj(10), rj(1)))
    with pytest.raises(BudgetError):
        budget.flicker_scale_for(4e-12, (1.0, 10.0), (0.0, rj(10)))


# ---- the flicker scale in the decks ----

CELLS = """* cells for the test
.subckt inner a b
Np1 a a b b pmos_slvt nfin=2 l=42n
.ends inner
.subckt outer a b
Nn1 a a 0 0 nmos_lvt nfin=2 l=42n
Xi a b inner
.ends outer
.subckt unused a
Nn2 a a 0 0 nmos_rvt nfin=1 l=21n
.ends unused
"""


def test_flicker_lines_scale_every_coefficient():
    lines = budget.flicker_lines(10, {"nmos_lvt", "pmos_slvt"})
    assert len(lines) == 6
    assert "altermod nmos_lvt noia=6.25e+40" in lines
    assert "altermod pmos_slvt noic=8.75e+08" in lines
    for bad in (0, -1.0, float("nan")):
        with pytest.raises(BudgetError):
            budget.flicker_lines(bad, {"nmos_lvt"})
    with pytest.raises(BudgetError):
        budget.flicker_lines(10, set())


def test_models_used_follows_the_subcircuits(tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS)
    text = f'* deck\n.include "{cells}"\nX1 n1 0\n+ outer\nV1 n1 0 0.7\n'
    assert budget.models_used(text) == {"nmos_lvt", "pmos_slvt"}
    with pytest.raises(BudgetError):
        budget.models_used(text.replace("outer", "nothing"))
    with pytest.raises(BudgetError):
        budget.models_used(f'* deck\n.include "{tmp_path / "missing.sp"}"\nX1 n1 0 outer\n')


def test_deck_with_flicker_scale(monkeypatch, tmp_path):
    cells = tmp_path / "cells.sp"
    cells.write_text(CELLS.replace("outer a b", "vco_stage inp inn outp outn vbp vbn vdd vss")
                     .replace("Nn1 a a 0 0", "Nn1 outp inp vss vss").replace("Xi a b inner", "Xi outn vdd inner"))
    monkeypatch.setattr(budget.sim, "header_lines", lambda: f'.include "{cells}"\n')
    plain = budget.deck("stage.sp", {})
    assert "altermod" not in plain
    lines = budget.deck("stage.sp", {}, flicker=30).splitlines()
    at = lines.index(".control")
    assert lines[at + 1:at + 7] == budget.flicker_lines(30, {"nmos_lvt", "pmos_slvt"})
    assert "altermod nmos_lvt noib=9.375e+25" in lines


def test_bias_weights_and_referral_check():
    w_n, w_p = budget.bias_weights(16.4e9, -7.7e9, 3.5e9)
    assert w_n == pytest.approx(16.4 / 3.5, rel=1e-12, abs=0)
    assert w_p == pytest.approx(-7.7 / 3.5, rel=1e-12, abs=0)
    for k_n, k_p, kvco in ((-16.4e9, -7.7e9, 3.5e9), (16.4e9, 7.7e9, 3.5e9), (16.4e9, -7.7e9, 0.0)):
        with pytest.raises(BudgetError):
            budget.bias_weights(k_n, k_p, kvco)
    assert budget.check_referral(1.004) == pytest.approx(1.004, rel=1e-9, abs=0)
    assert budget.check_referral(0.96) == pytest.approx(0.96, rel=1e-9, abs=0)
    for gain in (1.06, 0.94, -1.0, float("nan")):
        with pytest.raises(BudgetError):
            budget.check_referral(gain)


def test_svg_wl_of_a_known_device():
    # 64 fins of 70.5 nm at 42 nm: W L = 0.1895 um^2; S_vg = 2e-12/f V^2/Hz gives 3.79e-13 V^2 um^2
    f = np.array([1e3, 1e4, 1e5, 1e6, 1e7, 1e8, 1e9])
    got = budget.svg_wl(f, 1e-17 + 2e-12 / f, 64, 42e-9)
    assert got == pytest.approx(2e-12 * 64 * 70.5e-3 * 42e-3, rel=1e-6, abs=0)
    assert got == pytest.approx(3.790e-13, rel=1e-3, abs=0)
    with pytest.raises(BudgetError):
        budget.svg_wl(f, 1e-17 + 2e-12 / f, 0, 42e-9)
    with pytest.raises(BudgetError):
        budget.svg_wl(f[1:], 1e-17 + 2e-12 / f[1:], 64, 42e-9)
