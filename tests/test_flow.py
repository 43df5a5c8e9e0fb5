# ============================================================================
#  test_flow.py : logic flow report parsing on known text
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "flow"))
import flow  # noqa: E402

UNITS = """\
 time 1ps
 capacitance 1fF
 resistance 1kohm
"""

TIMER = UNITS + """\
worst slack max 120.0536
worst slack min -63.1966
ref_clk period 4000.000000
"""

CLOCK = "create_clock -name ref_clk -period 4000.0000 [get_ports {ref_clk}]\n"

SDC = CLOCK + """\
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
set_max_delay -ignore_clock_latency 1500.0000 -from [list [get_cells {x}]]
"""

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
[INFO DRT-0199]   Number of violations = 441.
[INFO DRT-0195] Start 3rd optimization iteration.
[INFO DRT-0199]   Number of violations = {last}.
[INFO DRT-0198] Complete detail routing.
"""

DRC_ENTRY = """\
  violation type: Short
    srcs: net_a net_b
    bbox = ( 1.2, 3.4 ) - ( 1.3, 3.5 ) on Layer M2
"""


# ---------------------------------------------------------------------------
# Units, slack and period
# ---------------------------------------------------------------------------
def test_time_unit_scales_to_ns():
    assert flow.parse_time_unit(UNITS) == pytest.approx(1e-3)
    assert flow.parse_time_unit(" time 1ns\n") == pytest.approx(1.0)
    assert flow.parse_time_unit(" time 10ps\n") == pytest.approx(1e-2)


def test_time_unit_missing_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_time_unit(" capacitance 1fF\n")
    with pytest.raises(flow.FlowError):
        flow.parse_time_unit(" time 1 parsec\n")


def test_setup_and_hold_slack_keep_their_signs():
    assert flow.parse_worst_slack(TIMER, "max") == pytest.approx(120.0536)
    assert flow.parse_worst_slack(TIMER, "min") == pytest.approx(-63.1966)


def test_slack_missing_twice_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack(UNITS, "max")
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack(TIMER + "worst slack max 3.0\n", "max")
    with pytest.raises(flow.FlowError):
        flow.parse_worst_slack("worst slack min INF\n", "min")


def test_period_read_and_garbled_fails():
    assert flow.parse_clock_period(TIMER, "ref_clk") == pytest.approx(4000.0)
    with pytest.raises(flow.FlowError):
        flow.parse_clock_period(TIMER, "fb_clk")
    with pytest.raises(flow.FlowError):
        flow.parse_clock_period("ref_clk period four\n", "ref_clk")
    with pytest.raises(flow.FlowError):
        flow.parse_clock_period("ref_clk period 0.0\n", "ref_clk")


def test_unannotated_count_read():
    text = "Found 96 unannotated drivers.\n _4929_/CON\nloaded drivers without parasitics 0\n"
    assert flow.parse_unannotated(text) == 0
    text = "unannotated _17_/Y\nunannotated _18_/Y\nloaded drivers without parasitics 2\n"
    assert flow.parse_unannotated(text) == 2


def test_unannotated_missing_twice_or_garbled_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_unannotated("Found 0 unannotated drivers.\n")
    with pytest.raises(flow.FlowError):
        flow.parse_unannotated("loaded drivers without parasitics 0\nloaded drivers without parasitics 1\n")
    with pytest.raises(flow.FlowError):
        flow.parse_unannotated("loaded drivers without parasitics none\n")


# ---------------------------------------------------------------------------
# Derate
# ---------------------------------------------------------------------------
def test_derate_from_timer_sdc():
    assert flow.parse_derate_pct(SDC) == pytest.approx(5.0)


def test_derate_smaller_side_in_either_order():
    lopsided = CLOCK + "set_timing_derate -early 0.9800\nset_timing_derate -late 1.0500\n"
    assert flow.parse_derate_pct(lopsided) == pytest.approx(2.0)
    lopsided = CLOCK + "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0200\n"
    assert flow.parse_derate_pct(lopsided) == pytest.approx(2.0)


def test_derate_by_edge_and_path_takes_the_least():
    by_edge = (CLOCK + "set_timing_derate -early -rise 0.9500\nset_timing_derate -early -fall 0.9700\n"
               "set_timing_derate -late 1.0600\n")
    assert flow.parse_derate_pct(by_edge) == pytest.approx(3.0)
    by_path = (CLOCK + "set_timing_derate -early 0.9500\n"
               "set_timing_derate -cell_delay -late -clock 1.0400\n"
               "set_timing_derate -cell_delay -late -data 1.0500\n"
               "set_timing_derate -net_delay -late -clock 1.0400\n"
               "set_timing_derate -net_delay -late -data 1.0500\n")
    assert flow.parse_derate_pct(by_path) == pytest.approx(4.0)


def test_derate_left_off_net_delays_or_scoped_counts_zero():
    cells_only = CLOCK + "set_timing_derate -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
    assert flow.parse_derate_pct(cells_only) == pytest.approx(0.0)
    checks_only = CLOCK + "set_timing_derate -early 0.9500\nset_timing_derate -cell_check -late 1.0500\n"
    assert flow.parse_derate_pct(checks_only) == pytest.approx(0.0)
    scoped = (CLOCK + "set_timing_derate -early 0.9500\n"
              "set_timing_derate -late 1.0800 [get_cells {u_regs}]\n")
    assert flow.parse_derate_pct(scoped) == pytest.approx(0.0)
    assert flow.parse_derate_pct(CLOCK) == pytest.approx(0.0)


def test_derate_garbled_or_not_constraints_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_derate_pct("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n")
    with pytest.raises(flow.FlowError):
        flow.parse_derate_pct(CLOCK + "set_timing_derate -early x0.95\nset_timing_derate -late 1.05\n")
    with pytest.raises(flow.FlowError):
        flow.parse_derate_pct(CLOCK + "set_timing_derate -early -slow 0.95\n")


# ---------------------------------------------------------------------------
# Router
# ---------------------------------------------------------------------------
def test_route_violations_last_count_matching_report():
    assert flow.parse_route_violations(ROUTE_LOG.replace("{last}", "0"), "") == 0
    assert flow.parse_route_violations(ROUTE_LOG.replace("{last}", "2"), DRC_ENTRY * 2) == 2


def test_route_log_and_report_disagreeing_fails():
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(ROUTE_LOG.replace("{last}", "0"), DRC_ENTRY)
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(ROUTE_LOG.replace("{last}", "3"), "")


def test_route_log_unfinished_or_without_count_fails():
    unfinished = ROUTE_LOG.replace("{last}", "0").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations(unfinished, "")
    with pytest.raises(flow.FlowError):
        flow.parse_route_violations("[INFO DRT-0198] Complete detail routing.\n", "")


# ---------------------------------------------------------------------------
# Worst corner
# ---------------------------------------------------------------------------
def test_worst_is_smallest_in_either_order():
    assert flow.worst([0.12, -0.03]) == pytest.approx(-0.03)
    assert flow.worst([-0.03, 0.12]) == pytest.approx(-0.03)
    with pytest.raises(flow.FlowError):
        flow.worst([])


def test_worst_period_is_largest_in_either_order():
    assert flow.worst([4.0, 4.2], largest=True) == pytest.approx(4.2)
    assert flow.worst([4.2, 4.0], largest=True) == pytest.approx(4.2)
    with pytest.raises(flow.FlowError):
        flow.worst([], largest=True)


# ---------------------------------------------------------------------------
# Missing files
# ---------------------------------------------------------------------------
def test_timing_without_routed_database_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "orfs_variable", lambda work, name: ["slow.lib"])
    with pytest.raises(flow.FlowError):
        flow.time_corner(tmp_path, tmp_path / "results", "slow")
