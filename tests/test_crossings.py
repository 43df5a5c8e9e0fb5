# ============================================================================
#  test_crossings.py : verdicts and figures from signoff sim output
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import crossings  # noqa: E402

OUTPUT = """signoff 1.6c: liftring-w2 (models, asap7); logs in build/crossings/vco_slow_cold
vco ss_hot temp=-40: f_lo_ghz=2.3869, f_hi_ghz=7.244, overlap_min_pct=20.355, div_unused_fail=0
row vco_range_low, met on the schematic: 2.3869 GHz (at most 3.5) at ss_hot temp=-40; 1 value
row vco_range_high, missed on the schematic: 4.91 GHz (at least 5) at ss_hot temp=-40; 1 value
row divider_margin, not measured: 1 of 1 runs gave no value: at ss_hot temp=-40, no line 'div_margin_pct = number' was printed (only: f_lo_ghz); see x/command.log
Not a sign-off. Schematic of vco_vi; runs in build/crossings/vco_slow_cold
"""


def test_verdicts():
    rows = crossings.parse_output(OUTPUT)
    assert [r["row"] for r in rows] == ["vco_range_low", "vco_range_high", "divider_margin"]
    assert [r["met"] for r in rows] == [True, False, False]
    assert rows[1]["verdict"] == "missed"
    assert rows[1]["text"].startswith("4.91 GHz (at least 5)")
    assert rows[2]["verdict"] == "not measured"
    assert "(only: f_lo_ghz)" in rows[2]["text"]


COMMAND_LOG = """# ring table: runs ring_cal00 and ring_cal15
f_lo_ghz = 2.3869
f_hi_ghz = 7.244e0
div_unused_fail = 0
pe_mean_ps = -4.770
vco bench: note: ngspice CPU 416 s (6.9 min) in 59 runs
"""


def test_figures():
    figures = crossings.parse_figures(COMMAND_LOG)
    assert figures["f_lo_ghz"] == pytest.approx(2.3869)
    assert figures["f_hi_ghz"] == pytest.approx(7.244)
    assert figures["div_unused_fail"] == 0.0
    assert figures["pe_mean_ps"] == pytest.approx(-4.77)
    assert len(figures) == 4


def test_no_verdict_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output("signoff 1.6c: liftring-w2\nTraceback (most recent call last):\n")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_output("")


def test_garbled_figure_fails():
    with pytest.raises(crossings.CrossingError):
        crossings.parse_figures("f_lo_ghz = fast\n")


def test_cases_cross_the_corners():
    settings = {name: (corner, dict(s.split("=") for s in at)) for name, corner, at, _ in crossings.CASES}
    assert settings["slow_cold"] == ("ss_hot", {"temp": "-40"})
    assert settings["fast_hot_low"] == ("ff_cold", {"vdd": "0.665", "temp": "125"})
    assert settings["slow_passives"] == ("ss_hot", {"rscale": "0.8", "cscale": "0.8", "temp": "125"})
    assert settings["fast_passives"] == ("ff_cold", {"rscale": "1.2", "cscale": "1.2", "temp": "-40"})


def test_missing_earlier_run_fails(tmp_path):
    with pytest.raises(crossings.CrossingError):
        crossings.run_case("vco", crossings.CASES[0], tmp_path, crossings.CONFIG, rerun=False)


def test_paths_from_the_project_root():
    text = ("row ref_spur, not measured: pfdcp: error: holdover (/x/proj/build/crossings/a/run.log): "
            "ngspice exited 1; see build/crossings/a/command.log\n")
    rows = crossings.parse_output(text, root="/x/proj")
    assert rows[0]["text"].startswith("pfdcp: error: holdover (build/crossings/a/run.log)")
    assert "/x/proj" not in rows[0]["text"]
