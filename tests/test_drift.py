# ============================================================================
#  test_drift.py : the drift check's figures and the model's move
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import drift  # noqa: E402
import modelbench as mb  # noqa: E402
import plaindeck  # noqa: E402
import sim  # noqa: E402


# ---- one run's failures ----

def fields(locked=1, cycles=250200, lost=-1, recal=-1, count=0, drift_line=True):
    out = {"cold": {"locked": locked, "band": 8, "trim": 9}, "end": {"assert_failures": count}}
    if drift_line:
        out["drift"] = {"cycles": cycles, "lost_at": lost, "recal_at": recal}
    return out


def test_drift_failures_counts_each_fault():
    assert drift.drift_failures(fields()) == 0
    assert drift.drift_failures(fields(lost=1200)) == 1
    assert drift.drift_failures(fields(recal=0)) == 1
    assert drift.drift_failures(fields(lost=5, recal=7, count=2)) == 4
    assert drift.drift_failures(fields(locked=0, drift_line=False)) == 1
    assert drift.drift_failures(fields(locked=0, drift_line=False, count=3)) == 4


@pytest.mark.parametrize("bad", [
    fields(drift_line=False),                                   # locked, no drift line
    fields(cycles=0),                                           # no move at all
    {"cold": {"locked": 1}, "drift": {"cycles": 5, "lost_at": -1, "recal_at": -1}},   # no count
    fields(count=-1),
    fields(count=1.5),
])
def test_drift_failures_garbled(bad):
    with pytest.raises(mb.BenchError):
        drift.drift_failures(bad)


# ---- the rows ----

def test_drift_rows_worst_in_both_orders():
    a = {"bw": 7.9e6, "pm": 61.0, "failures": 0}
    b = {"bw": 12.4e6, "pm": 56.5, "failures": 0}
    for cases in ({"x": a, "y": b}, {"y": b, "x": a}):
        rows = drift.drift_rows(cases)
        assert rows["bw_drift_min_mhz"] == pytest.approx(7.9)
        assert rows["bw_drift_max_mhz"] == pytest.approx(12.4)
        assert rows["pm_drift_min_deg"] == pytest.approx(56.5)
        assert rows["drift_failures"] == 0


def test_drift_rows_count_a_case_without_bandwidth():
    rows = drift.drift_rows({"x": {"bw": 10e6, "pm": 60.0, "failures": 1},
                             "y": {"bw": None, "pm": None, "failures": 2}})
    assert rows["drift_failures"] == 4
    assert rows["bw_drift_min_mhz"] == pytest.approx(10.0)
    rows = drift.drift_rows({"y": {"bw": None, "pm": None, "failures": 0}})
    assert rows == {"drift_failures": 1}


@pytest.mark.parametrize("bad", [{}, {"x": {"bw": 10e6, "pm": 60.0, "failures": -1}},
                                 {"x": {"bw": float("nan"), "pm": 60.0, "failures": 0}}])
def test_drift_rows_bad(bad):
    with pytest.raises(mb.BenchError):
        drift.drift_rows(bad)


# ---- tables ----

def test_linear_guess_through_the_two_levels():
    table = {(5, 0.40): 3.0e9, (5, 0.70): 3.6e9}
    assert drift.linear_guess(table, 5, 0.55) == pytest.approx(3.3e9)
    assert drift.linear_guess(table, 5, 0.85) == pytest.approx(3.9e9)
    assert drift.linear_guess(table, 5, 0.20) == pytest.approx(2.6e9)
    falling = {(5, 0.40): 3.0e9, (5, 0.70): 1.0e9}
    assert drift.linear_guess(falling, 5, 0.85) == pytest.approx(1.5e9)


def test_nested_and_band_points():
    table = {(3, 0.70): 4.2e9, (3, 0.40): 3.9e9, (4, 0.40): 4.1e9}
    n = drift.nested(table)
    assert set(n) == set(range(16)) and n[3] == {0.40: 3.9e9, 0.70: 4.2e9} and n[0] == {}
    assert drift.band_points(table, 3, 0.7) == [(pytest.approx(0.28), 3.9e9), (pytest.approx(0.49), 4.2e9)]


def test_table_only_keeps_the_tables():
    p = {"vdd": 0.7, "cp_nt": 4, "cp_nv": 9, "cp_offset": 1e-12, "cp_in_a2hz": 1e-22, "cp_v_0": 0.07,
         "cp_up_0_0": 1e-5, "cp_trim_1": 8, "vco_nv_3": 2, "vco_v_3_0": 0.28, "vco_f_3_1": 4e9,
         "vco_pole_hz": 8e9, "vco_delay": 1e-12}
    assert set(drift.table_only(p)) == {"cp_nt", "cp_nv", "cp_v_0", "cp_up_0_0", "cp_trim_1",
                                        "vco_nv_3", "vco_v_3_0", "vco_f_3_1"}


def test_header_takes_the_temperature(monkeypatch):
    monkeypatch.setattr(sim, "header_lines", lambda: '.include "h.spice"\n')
    text = plaindeck.with_header("title\nR1 a 0 1k\n.end\n", temp=-40)
    assert text.splitlines()[:3] == ["title", '.include "h.spice"', ".temp -40"]
    assert ".temp" not in plaindeck.with_header("title\nR1 a 0 1k\n.end\n")


# ---- the model's move between two tables (Verilator) ----

@pytest.fixture(scope="module")
def pll(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pll")
    sources = sorted((ROOT / "rtl").glob("*.sv")) + mb.MODEL_SV + [mb.PLL_TB]
    return mb.build("model_pll_tb", sources, folder), folder


def tt_params(folder):
    params = mb.read_params(ROOT / "tests" / "cases" / "model_tt.params")
    for k in ("vco_pn_hz", "cp_in_a2hz", "noise_seed"):
        params.pop(k, None)
    path = folder / "tt.params"
    mb.write_params(path, params, ["tt parameters without noise"])
    return params, path


def band_freq(params, band, v):
    n = int(params[f"vco_nv_{band}"])
    vs = [params[f"vco_v_{band}_{j}"] for j in range(n)]
    fs = [params[f"vco_f_{band}_{j}"] for j in range(n)]
    import numpy as np
    return float(np.interp(v, vs, fs))


def run(pll, params_file, table, name, step, time=20e-6):
    binary, folder = pll
    table_file = folder / f"{name}.table"
    mb.write_params(table_file, table, ["test table"])
    text = mb.run_cmd([binary, f"+model_params={params_file}", f"+model_drift={table_file}", "+n=16",
                       "+n_next=14", "+lock_cycles=2500", "+locked_cycles=200", f"+drift_time={time}",
                       f"+drift_step={step}"], folder / f"{name}.log", folder)
    return mb.parse_run_log(text)


def test_model_follows_a_slower_ring(pll):
    # every band 2% slower at the other end: the loop holds lock and its control rises
    # by 2% of the frequency over the band's gain there
    params, path = tt_params(pll[1])
    table = drift.table_only(params)
    for k in [k for k in table if k.startswith("vco_f_")]:
        table[k] *= 0.98
    fine = run(pll, path, table, "slow_fine", 5e-12)
    coarse = run(pll, path, table, "slow_coarse", drift.DRIFT_STEP)
    for f in (fine, coarse):
        assert drift.drift_failures(f) == 0
        assert f["drift"]["band"] == f["cold"]["band"]
    band, v0 = int(fine["cold"]["band"]), fine["cold"]["vctrl"]
    gain = (band_freq(params, band, v0 + 0.01) - band_freq(params, band, v0 - 0.01)) / 0.02
    assert fine["drift"]["vctrl"] - v0 == pytest.approx(0.02 * 4e9 / (0.98 * gain), rel=0.15)
    assert coarse["drift"]["vctrl"] == pytest.approx(fine["drift"]["vctrl"], abs=0.5e-3)


def test_model_loses_lock_on_a_ring_that_cannot_reach(pll):
    # every band at a third of its frequency: no lock holds through the move
    params, path = tt_params(pll[1])
    table = drift.table_only(params)
    for k in [k for k in table if k.startswith("vco_f_")]:
        table[k] /= 3.0
    assert drift.drift_failures(run(pll, path, table, "slow_third", drift.DRIFT_STEP)) >= 1


def test_model_refuses_a_garbled_table(pll):
    params, path = tt_params(pll[1])
    table = drift.table_only(params)
    table["vco_pole_hz"] = 8e9
    with pytest.raises(mb.BenchError):
        run(pll, path, table, "garbled", drift.DRIFT_STEP)
    table = drift.table_only(params)
    table["cp_trim_1"] = 9
    with pytest.raises(mb.BenchError):
        run(pll, path, table, "other_trims", drift.DRIFT_STEP)


def one_level(table, bands, vdd=0.7):
    """The table with each of bands cut to its level at 0.40 VDD, as the drift check
    measures a band that it does not sweep."""
    out = dict(table)
    for band in bands:
        out[f"vco_f_{band}_0"] = band_freq(table, band, drift.PRE_SHARES[0] * vdd)
        out[f"vco_v_{band}_0"] = drift.PRE_SHARES[0] * vdd
        for j in range(1, int(table[f"vco_nv_{band}"])):
            del out[f"vco_v_{band}_{j}"], out[f"vco_f_{band}_{j}"]
        out[f"vco_nv_{band}"] = 1
    return out


def drift_case(pll, params, table, name):
    binary, folder = pll
    params_file, table_file = folder / f"{name}.params", folder / f"{name}.table"
    mb.write_params(params_file, params, ["test parameters"])
    mb.write_params(table_file, drift.table_only(table), ["test table"])
    return drift.model_case(binary, folder, params_file, table_file, 16, name)[0]


@pytest.fixture(scope="module")
def tt_pick(pll):
    """The tt parameters, a table 2% slower and the run over both whole."""
    params, path = tt_params(pll[1])
    table = drift.table_only(params)
    for k in [k for k in table if k.startswith("vco_f_")]:
        table[k] *= 0.98
    return params, path, table, run(pll, path, table, "whole_levels", drift.DRIFT_STEP)


def test_model_stops_on_a_band_of_one_level_in_the_gain_count(pll, tt_pick):
    params, _, table, whole = tt_pick
    band = int(whole["cold"]["band"])
    assert drift_case(pll, one_level(params, [band]), table, "one_level_pick") == {"offlevel": {"band": band}}


def test_model_stops_on_a_band_of_one_level_in_the_move(pll, tt_pick):
    params, _, table, whole = tt_pick
    band = int(whole["cold"]["band"])
    assert drift_case(pll, params, one_level(table, [band]), "one_level_move") == {"offlevel": {"band": band}}


def test_model_searches_over_bands_of_one_level(pll, tt_pick):
    # every band but the pick and its neighbours at one level: the search and the move
    # run as over the whole table
    params, path, table, whole = tt_pick
    band = int(whole["cold"]["band"])
    cut = [b for b in range(16) if abs(b - band) > 1]
    cut_path = path.with_name("cut.params")
    mb.write_params(cut_path, one_level(params, cut), ["tt parameters, bands cut to one level"])
    part = run(pll, cut_path, one_level(table, cut), "cut_levels", drift.DRIFT_STEP)
    for f in (whole, part):
        assert drift.drift_failures(f) == 0
    assert (part["cold"]["band"], part["cold"]["trim"]) == (whole["cold"]["band"], whole["cold"]["trim"])
    assert part["drift"]["vctrl"] == pytest.approx(whole["drift"]["vctrl"], abs=1e-4)


def test_off_level_reads_the_band():
    line = "run offlevel band:12 set:1 hold:0 hsel:0 vctrl:3.1e-01 level:2.8e-01"
    assert drift.off_level("liftring_model: 258 parameters\n" + line + "\n") == 12
    assert drift.off_level("run cold locked:1 band:9\nend of runs\n") is None
    assert drift.off_level("") is None


@pytest.mark.parametrize("bad", ["run offlevel set:1 vctrl:0.3", "run offlevel band:x",
                                 "run offlevel band:16", "run offlevel"])
def test_off_level_garbled(bad):
    with pytest.raises(mb.BenchError):
        drift.off_level(bad + "\n")


def test_upper_guess_in_the_own_ratio():
    own = {(5, 0.40): 3.0e9, (5, 0.70): 3.6e9}
    assert drift.upper_guess({(5, 0.40): 2.5e9}, own, 5) == pytest.approx(3.0e9)
    assert drift.upper_guess({(5, 0.40): 2.5e9, (5, 0.70): 2.9e9}, own, 5) == 2.9e9
    with pytest.raises(KeyError):
        drift.upper_guess({(4, 0.40): 2.5e9}, own, 5)
    with pytest.raises(mb.BenchError):
        drift.upper_guess({(5, 0.40): 0.0}, own, 5)


def test_run_order_climbs_the_control_once_a_run():
    levels = [(code, share, 1e9 * (1 + 0.1 * code) * (1 + share)) for code in (3, 5, 7, 9)
              for share in (0.55, 0.20, 0.70, 0.30)]
    slow, fast = drift.run_order(levels[::-1], 2)
    assert [(c, s) for c, s, _ in slow] == [(3, 0.2), (5, 0.2), (7, 0.2), (3, 0.3), (5, 0.3), (7, 0.3),
                                            (3, 0.55), (3, 0.7)]
    assert [(c, s) for c, s, _ in fast] == [(9, 0.2), (9, 0.3), (5, 0.55), (7, 0.55), (9, 0.55),
                                            (5, 0.7), (7, 0.7), (9, 0.7)]
    assert max(x[2] for x in slow) < min(x[2] for x in fast)
    assert drift.run_order(levels[:1], 2) == [levels[:1]]
    assert drift.run_order([], 2) == []


def test_likely_picks_adds_the_band_within_a_count():
    f_pre = {code: 3.0e9 * 1.06 ** code for code in range(16)}
    # threshold at the target, 4 GHz: the search keeps code 4 (3.79 GHz); code 5 (4.01 GHz)
    # lies within 3% above
    assert drift.likely_picks(f_pre, [16], threshold=1.0) == {4, 5}
    # 3.5 GHz: code 2 (3.37 GHz) kept; code 3 (3.57 GHz) is 2.1% above, within two counts
    assert drift.likely_picks(f_pre, [14], threshold=1.0) == {2, 3}
    assert drift.likely_picks(f_pre, [14], near=0.01, threshold=1.0) == {2}
    assert drift.likely_picks(f_pre, [14, 16], near=0.01, threshold=1.0) == {2, 4, 5}
    # three counts of 64 under the target at 3.5 GHz: code 2 is 3.7% below, dropped; code 1
    # (3.18 GHz) kept, and code 2 lies within two counts above the threshold
    assert drift.likely_picks(f_pre, [14], threshold=61 / 64) == {1, 2}
    assert drift.likely_picks(f_pre, [14], near=0.005, threshold=61 / 64) == {1}


def test_likely_picks_follow_the_logic():
    full, count = mb.search_rule()
    assert drift.COUNT_STEP == pytest.approx(2.0 / full)
    f_pre = {code: 3.0e9 * 1.06 ** code for code in range(16)}
    assert drift.likely_picks(f_pre, [14, 16]) == drift.likely_picks(f_pre, [14, 16],
                                                                      threshold=count / full)


def test_step_lock_point():
    # 4.00 GHz between 3.98 at v - 10 mV and 4.06 at v + 10 mV: 5 mV below v
    at, inside = drift.step_lock_point(0.300, 3.98e9, 4.06e9, 4.0e9)
    assert at == pytest.approx(0.295) and inside
    at, inside = drift.step_lock_point(0.300, 4.02e9, 4.06e9, 4.0e9)
    assert at == pytest.approx(0.280) and not inside
    at, inside = drift.step_lock_point(0.300, 3.90e9, 3.94e9, 4.0e9)
    assert at == pytest.approx(0.340) and not inside
    with pytest.raises(mb.BenchError):
        drift.step_lock_point(0.300, 4.06e9, 3.98e9, 4.0e9)
