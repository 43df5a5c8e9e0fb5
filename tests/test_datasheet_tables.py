# ============================================================================
#  test_datasheet_tables.py : datasheet tables from a build folder
# ============================================================================
import json
import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet_tables as dt  # noqa: E402
from wire_loads import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CONFIG = CASES / "liftring.toml"
BUILD = CASES / "run"


@pytest.fixture
def build(tmp_path):
    copy = tmp_path / "run"
    shutil.copytree(BUILD, copy)
    return copy


def edit_report(build, change):
    path = build / "report.json"
    report = json.loads(path.read_text())
    change(report)
    path.write_text(json.dumps(report))


def table(lines):
    """Markdown table lines as {first cell: [cells]}."""
    rows = {}
    for line in lines:
        if line.startswith("| ") and not line.startswith("|---"):
            cells = [c.strip() for c in line.strip("|").split("|")]
            rows[cells[0]] = cells[1:]
    return rows


# ---- configuration ----

def test_rows_in_order_with_own_rows_last():
    rows = dt.load_rows(CONFIG)
    assert [r["name"] for r in rows] == ["vco_range_high", "loop_bandwidth_min", "jitter_fom",
                                         "logic_setup_slack", "vmon_lo_trip"]
    assert [r["own"] for r in rows] == [False, False, False, False, True]


def test_corner_supplies():
    assert dt.corners_of(CONFIG) == {"tt": 0.70, "ss_hot": 0.665, "ff_cold": 0.735}


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(dt.DatasheetError):
        dt.load_rows(tmp_path / "none.toml")


def test_row_without_a_bound_fails(tmp_path):
    bad = tmp_path / "bad.toml"
    bad.write_text('[[spec]]\nname = "x"\nfigure = "vco.x"\nabout = "x"\n')
    with pytest.raises(dt.DatasheetError, match="neither min nor max"):
        dt.load_rows(bad)


def test_row_with_both_bounds_is_a_range(tmp_path):
    both = tmp_path / "both.toml"
    both.write_text('[[spec]]\nname = "x"\nfigure = "loop.x"\nabout = "x"\nmin = 0.9\nmax = 1.1\n')
    (row,) = dt.load_rows(both)
    assert dt.limit_text(row) == "0.9–1.1"


def test_limits_and_sources():
    rows = {r["name"]: r for r in dt.load_rows(CONFIG)}
    assert dt.limit_text(rows["vco_range_high"]) == "≥ 5 GHz"
    assert dt.limit_text(rows["jitter_fom"]) == "≤ −218 dB"
    assert dt.limit_text(rows["vmon_lo_trip"]) == "≤ 30 % VDD"
    assert dt.source(rows["vco_range_high"]) == "bench: vco"
    assert dt.source(rows["loop_bandwidth_min"]) == "model: model bench"
    assert dt.source(rows["jitter_fom"]) == "estimate: loop bench, jitter budget with run (ii)'s power"
    assert dt.source(rows["vmon_lo_trip"]) == "bench: pfdcp, 16 mismatch seeds"


# ---- the every-corner table ----

def test_every_corner_with_worst_in_bold():
    rows = table(dt.rows_table(dt.read_run(BUILD), [r for r in dt.load_rows(CONFIG) if not r["own"]]))
    # both temperature ends, -40 first; the worst is at ss_hot -40, the lower of its pair
    assert rows["vco_range_high"][1:4] == ["7.5 / 7", "**6.3** / 6.4", "7.2 / 7.1"]
    assert rows["loop_bandwidth_min"][1:4] == ["9.8", "8.5", "**7.5**"]
    assert rows["loop_bandwidth_min"][-1] == "missed (fail)"
    assert rows["vco_range_high"][-1] == "met"


def test_stretch_and_unmeasured_rows():
    rows = table(dt.rows_table(dt.read_run(BUILD), dt.load_rows(CONFIG)))
    assert rows["jitter_fom (stretch)"][1:4] == ["**−226**", "—", "—"]
    assert rows["jitter_fom (stretch)"][-1] == "stretch, met on the schematic"
    assert rows["logic_setup_slack"][1] == "not measured"
    assert rows["logic_setup_slack"][-1] == "open: not built yet"


def test_worst_follows_the_report_not_the_order(build):
    # the same values with the worst moved to the other temperature end
    values = build / "spec" / "values.csv"
    values.write_text(values.read_text().replace("ss_hot temp=-40,6.3", "ss_hot temp=-40,6.4")
                      .replace("ss_hot temp=125,6.4", "ss_hot temp=125,6.3"))
    edit_report(build, lambda r: r["checks"]["spec"]["items"][0].update(
        text="6.3 GHz (at least 5) at ss_hot temp=125; 6 values from 6.3 to 7.5"))
    rows = table(dt.rows_table(dt.read_run(build), dt.load_rows(CONFIG)))
    assert rows["vco_range_high"][2] == "6.4 / **6.3**"


def test_missing_row_fails(build):
    edit_report(build, lambda r: r["checks"]["spec"]["items"].pop(1))
    with pytest.raises(dt.DatasheetError, match="loop_bandwidth_min"):
        dt.rows_table(dt.read_run(build), dt.load_rows(CONFIG))


def test_row_without_values_fails(build):
    values = build / "spec" / "values.csv"
    values.write_text("\n".join(l for l in values.read_text().splitlines()
                                if not l.startswith("vmon_lo_trip")) + "\n")
    with pytest.raises(dt.DatasheetError, match="vmon_lo_trip"):
        dt.rows_table(dt.read_run(build), dt.load_rows(CONFIG))


def test_row_outside_the_configuration_fails(build, tmp_path):
    edit_report(build, lambda r: r["checks"]["spec"]["items"].append(
        {"name": "power", "status": "pass", "text": "2 mW (at most 20) at tt"}))
    edit_report(build, lambda r: r["figures"].update({"spec.power": 2.0}))
    with pytest.raises(dt.DatasheetError, match="power"):
        dt.tables(build, CONFIG, "a test run")


def test_garbled_report_fails(build):
    (build / "report.json").write_text('{"name": "liftring-w2", "checks": {"spec": ')
    with pytest.raises(ReportError, match="not JSON"):
        dt.read_run(build)


def test_missing_report_fails(tmp_path):
    with pytest.raises(ReportError):
        dt.read_run(tmp_path)


def test_stretch_row_without_its_note_fails(build):
    edit_report(build, lambda r: r["checks"]["spec"].update(notes=[]))
    with pytest.raises(dt.DatasheetError, match="jitter_fom"):
        dt.rows_table(dt.read_run(build), dt.load_rows(CONFIG))


# ---- bench logs ----

MODEL = [("band, N = 16", lambda g: str(int(g["band_n16"]))),
         ("lock point", lambda g: f"{dt.fixed(g['vctrl_lock_n16_v'] / g.vdd, 3)} VDD"),
         ("bandwidth", lambda g: f"{g['bw_min_mhz']} MHz")]


def test_log_table_by_corner():
    vdd = dt.corners_of(CONFIG)
    rows = table(dt.log_table(BUILD, "model", MODEL, vdd))
    assert rows["figure"] == ["tt", "ss_hot", "ff_cold"]
    assert rows["band, N = 16"] == ["8", "9", "10"]
    # 0.35 V over each corner's own supply
    assert rows["lock point"] == ["0.500 VDD", "0.526 VDD", "0.476 VDD"]
    assert rows["bandwidth"] == ["9.1 MHz", "9.2 MHz", "9.3 MHz"]


def test_log_missing_figure_fails():
    with pytest.raises(dt.DatasheetError, match="no figure power_mw"):
        dt.log_table(BUILD, "model", [("power", lambda g: str(g["power_mw"]))], dt.corners_of(CONFIG))


def test_log_missing_run_fails(build):
    shutil.rmtree(build / "spec" / "model" / "ss_hot")
    with pytest.raises(dt.DatasheetError, match="no bench log"):
        dt.log_table(build, "model", MODEL, dt.corners_of(CONFIG))


def test_log_unreadable_figure_fails(build):
    log = build / "spec" / "model" / "tt" / "command.log"
    log.write_text(log.read_text() + "band_n18 = 1.2.3\n")
    with pytest.raises(dt.DatasheetError, match="unreadable"):
        dt.read_log(log)


def test_cpu_table():
    lines = dt.cpu_table(BUILD)
    assert "| model | ss_hot | 1.2 |" in lines
    assert lines[-2] == "| fault lpf_half_r: model | tt | 2.0 |"
    assert table(lines)["every bench run above"][1] == "5.6"


def test_cpu_line_missing_fails(build):
    log = build / "spec" / "model" / "tt" / "command.log"
    log.write_text("\n".join(l for l in log.read_text().splitlines() if "note:" not in l))
    with pytest.raises(dt.DatasheetError, match="no CPU line"):
        dt.cpu_table(build)


def test_span():
    assert dt.span([2.0, 1.0, 3.0], lambda v: dt.fixed(v, 1)) == "1.0–3.0"
    assert dt.span([1.01, 1.02], lambda v: dt.fixed(v, 1)) == "1.0"


# ---- markers ----

BEGIN = "<!-- generated by tools/datasheet_tables.py (make datasheet-tables): table {}; do not edit by hand -->"
END = "<!-- end of generated table {} -->"


def test_fill_replaces_only_the_marked_body():
    text = "\n".join(["# doc", BEGIN.format("rows"), "old", "old", END.format("rows"), "after"])
    out, filled = dt.fill(text, {"rows": ["new"], "cpu": ["unused"]})
    assert out == "\n".join(["# doc", BEGIN.format("rows"), "new", END.format("rows"), "after"]) + "\n"
    assert filled == ["rows"]
    again, _ = dt.fill(out, {"rows": ["new"]})
    assert again == out


def test_fill_without_end_fails():
    with pytest.raises(dt.DatasheetError, match="no end marker"):
        dt.fill("\n".join([BEGIN.format("rows"), "old"]), {"rows": ["new"]})


def test_fill_unknown_or_no_table_fails():
    with pytest.raises(dt.DatasheetError, match="unknown"):
        dt.fill("\n".join([BEGIN.format("power"), END.format("power")]), {"rows": []})
    with pytest.raises(dt.DatasheetError, match="no generated table"):
        dt.fill("# doc\n", {"rows": []})


def test_main_fails_on_a_garbled_report(build, tmp_path):
    (build / "report.json").write_text("not json")
    doc = tmp_path / "doc.md"
    doc.write_text("\n".join([BEGIN.format("rows"), END.format("rows")]))
    with pytest.raises(SystemExit) as stop:
        dt.main([str(build), "--run", "a test run", "--config", str(CONFIG), "--doc", str(doc)])
    assert "not JSON" in str(stop.value)
    assert doc.read_text() == "\n".join([BEGIN.format("rows"), END.format("rows")])


def test_cpu_of_the_flow_bench(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("setup_slack_ns = 0.8648\nflow_cpu_min = 12.58\n")
    assert dt.cpu_minutes(log) == 12.58
    log.write_text("setup_slack_ns = 0.8648\nflow_cpu_min = twelve\n")
    with pytest.raises(dt.DatasheetError, match="no CPU line"):
        dt.cpu_minutes(log)


def test_drift_cells(tmp_path):
    lines = ["drift_failures = 3"]
    for n, bw in zip(dt.N_ALL, (7.4, None, 7.01, 7.27)):
        lines.append(f"drift_cold_hot_n{n}_failures = 0")
        lines.append(f"drift_cold_hot_n{n}_bw_cal_mhz = 9.5")
        if bw is not None:
            lines.append(f"drift_cold_hot_n{n}_bw_mhz = {bw}")
    log = tmp_path / "command.log"
    log.write_text("\n".join(lines) + "\n")
    g = dt.Log(log, 0.7)
    assert dt.drift_cells(g, "cold_hot", "bw_mhz", 2) == "7.40, —, 7.01, 7.27"
    assert dt.drift_cells(g, "cold_hot", "bw_cal_mhz", 1) == "9.5, 9.5, 9.5, 9.5"
    with pytest.raises(dt.DatasheetError):
        dt.drift_cells(g, "hot_cold", "bw_mhz", 2)
