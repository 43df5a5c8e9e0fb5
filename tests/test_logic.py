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
