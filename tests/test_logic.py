# ============================================================================
#  test_logic.py : logic bench log parsing on known logs
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import logic  # noqa: E402

END = "end of bench"


def test_cases_in_order_with_verdicts():
    text = "\n".join([
        "case cold_n14",
        "verdict cold_n14 pass",
        "case slip",
        "  miss: lock rose on a slipping loop",
        "verdict slip FAIL (1)",
        "verdict bad_writes pass",
        END,
    ])
    assert logic.parse_cases(text, END) == [("cold_n14", True), ("slip", False),
                                            ("bad_writes", True)]


def test_failure_not_read_as_pass():
    text = "verdict a FAIL (2)\nverdict b pass\n" + END
    cases = logic.parse_cases(text, END)
    assert [passed for _, passed in cases] == [False, True]


def test_run_without_end_marker_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_cases("verdict a pass\nverdict b pass\n", END)


def test_garbled_verdict_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_cases("verdict a maybe\n" + END, END)
    with pytest.raises(logic.BenchError):
        logic.parse_cases("verdict\n" + END, END)


def test_empty_log_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_cases("", END)


def test_figure_read_once():
    text = "band 7 trim 10\nunknown_outputs = 3\nend of reset test\n"
    assert logic.parse_figure(text, "unknown_outputs") == 3
    assert logic.parse_figure("unknown_outputs = 0\n", "unknown_outputs") == 0


def test_figure_missing_twice_or_garbled_fails():
    with pytest.raises(logic.BenchError):
        logic.parse_figure("end of reset test\n", "unknown_outputs")
    with pytest.raises(logic.BenchError):
        logic.parse_figure("unknown_outputs = 0\nunknown_outputs = 2\n", "unknown_outputs")
    with pytest.raises(logic.BenchError):
        logic.parse_figure("unknown_outputs = x\n", "unknown_outputs")


def test_scaled_params_scales_only_vco_frequencies():
    text = "# tt\nvdd 0.7\nvco_f_3_0 2.0e9\nvco_v_3_0 0.28\nvco_f_15_12 7.5e9\n"
    out = logic.scaled_params(text, 0.5).splitlines()
    assert out[0] == "# tt"
    assert out[1] == "vdd 0.7"
    assert float(out[2].split()[1]) == pytest.approx(1.0e9, rel=1e-6)
    assert out[3] == "vco_v_3_0 0.28"
    assert float(out[4].split()[1]) == pytest.approx(3.75e9, rel=1e-6)
    up = logic.scaled_params(text, 2.0).splitlines()
    assert float(up[2].split()[1]) == pytest.approx(4.0e9, rel=1e-6)


def test_scaled_params_without_frequencies_fails():
    with pytest.raises(logic.BenchError):
        logic.scaled_params("vdd 0.7\nvco_v_3_0 0.28\n", 0.5)
    with pytest.raises(ValueError):
        logic.scaled_params("vco_f_3_0 fast\n", 0.5)


# ---------------------------------------------------------------------------
# Case list
# ---------------------------------------------------------------------------
def test_case_list_complete_run_has_no_miss():
    expected = logic.expected_cases("cold", "ss_hot")
    assert logic.case_list_misses(list(expected), expected) == ([], [])


def test_case_list_names_the_missing_case():
    expected = logic.expected_cases("cold", "tt")
    ran = [name for name in expected if name != "ref_gap_1000ns_low_tt"]
    assert logic.case_list_misses(ran, expected) == (["ref_gap_1000ns_low_tt"], [])


def test_case_list_flags_an_unknown_or_repeated_case():
    expected = logic.expected_cases("special", "tt")
    missing, extra = logic.case_list_misses(expected + ["overrides", "made_up"], expected)
    assert missing == []
    assert extra == ["made_up", "overrides"]


def test_case_list_per_group():
    cold_tt = logic.expected_cases("cold", "tt")
    cold_ff = logic.expected_cases("cold", "ff_cold")
    assert "cold_start_phases_tt" in cold_tt and len(cold_tt) == len(cold_ff) + 1
    assert "restart_n20_at_200_ff_cold" in cold_ff
    assert "restart_n20_at_333_tt" in cold_tt and "reset_in_search_n16_ff_cold" in cold_ff
    assert "ref_gap_10000ns_high_ff_cold" in cold_ff
    assert logic.expected_cases("too_slow", "tt") == ["unreachable_above_band_15"]
    assert "slip_in_window_slow" in logic.expected_cases("special", "tt")
    assert "held_slip_ss_hot" in logic.expected_cases("cold", "ss_hot")
    assert "held_slip_tt" not in cold_ff and "held_slip_ff_cold" in cold_ff
    assert "held_slip_slow" in logic.expected_cases("special", "tt")
    with pytest.raises(logic.BenchError):
        logic.expected_cases("warm", "tt")


# ---------------------------------------------------------------------------
# Listed misses
# ---------------------------------------------------------------------------
LISTED = {"slow": "known reason"}


def test_listed_miss_not_counted():
    cases = [("a", True), ("slow", False), ("b", False)]
    assert logic.split_misses(cases, LISTED) == (["b"], ["slow"], [])


def test_unlisted_failures_counted_in_either_order():
    cases = [("b", False), ("slow", True), ("a", False)]
    assert logic.split_misses(cases, LISTED) == (["b", "a"], [], ["slow"])


def test_nothing_listed_counts_every_failure():
    cases = [("slow", False), ("a", False)]
    assert logic.split_misses(cases, {}) == (["slow", "a"], [], [])


def test_bench_lists_its_own_misses_by_case_name():
    special = logic.expected_cases("special", "tt")
    assert set(logic.LISTED_MISSES) <= set(special)
