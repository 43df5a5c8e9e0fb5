# ============================================================================
#  test_plot_cold_start.py : the cold-start trace and its steps
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import plot_cold_start as pcs  # noqa: E402

COLD = ("run cold locked:1 t_from:4.120000000e-08 t_lock:2.514000000e-06 band:8 trim:8 "
        "vctrl:3.094620e-01 f_vco:3.999927e+09 pe:7.050446e-13 cal_done:1 cal_fail:0")
CHANGE = ("run change locked:1 t_from:3.316000000e-06 t_lock:5.798000000e-06 band:5 trim:8 "
          "vctrl:3.264835e-01 f_vco:3.499946e+09 pe:6.217337e-13 cal_done:1 cal_fail:0")


def test_cold_line():
    got = pcs.cold_line("\n".join(["liftring_model: 267 parameters", COLD, CHANGE]), "log")
    assert got == {"locked": 1, "t_from": 4.12e-8, "t_lock": 2.514e-6, "band": 8, "trim": 8}


def test_cold_line_missing_or_twice_fails():
    with pytest.raises(pcs.PlotError, match="0 cold-start"):
        pcs.cold_line(CHANGE, "log")
    with pytest.raises(pcs.PlotError, match="2 cold-start"):
        pcs.cold_line("\n".join([COLD, COLD]), "log")


def write_trace(path, samples):
    lines = [",".join(pcs.COLUMNS)]
    lines += [",".join(str(x) for x in s) for s in samples]
    path.write_text("\n".join(lines) + "\n")


def sequence(t_release=1e-8):
    """Reference edges every 4 ns: search, gain at 0.70, gain at 0.40, closed, lock."""
    samples = []
    for k in range(700):
        t = k * 4e-9
        x = t - t_release
        hsel = 1 if 0.8e-6 <= x < 1.3e-6 else 0
        pump = 1 if x >= 2.0e-6 else 0
        hold = 0 if pump else 1
        lock = 1 if x >= 2.5e-6 else 0
        samples.append((t, 0.28, 4e9, 8, 8, hold, hsel, pump, lock))
    return samples


def test_steps_in_order(tmp_path):
    write_trace(tmp_path / "trace.csv", sequence())
    steps = pcs.phases(pcs.read_trace(tmp_path / "trace.csv"), 1e-8)
    assert list(steps) == ["search", "gain 0.70", "gain 0.40", "closed", "lock"]
    assert steps["gain 0.70"] == pytest.approx(0.8e-6, abs=4e-9)
    assert steps["gain 0.40"] == pytest.approx(1.3e-6, abs=4e-9)
    assert steps["closed"] == pytest.approx(2.0e-6, abs=4e-9)
    assert steps["lock"] == pytest.approx(2.5e-6, abs=4e-9)


def test_no_lock_fails(tmp_path):
    write_trace(tmp_path / "trace.csv", [s[:-1] + (0,) for s in sequence()])
    with pytest.raises(pcs.PlotError, match="never reaches"):
        pcs.phases(pcs.read_trace(tmp_path / "trace.csv"), 1e-8)


def test_lock_before_the_loop_closes_is_not_taken(tmp_path):
    # a lock flag during the search must not be read as the lock after closing
    samples = [s[:-1] + (1 if 0.1e-6 <= s[0] - 1e-8 < 0.2e-6 or s[0] - 1e-8 >= 2.5e-6 else 0,)
               for s in sequence()]
    write_trace(tmp_path / "trace.csv", samples)
    steps = pcs.phases(pcs.read_trace(tmp_path / "trace.csv"), 1e-8)
    assert steps["lock"] == pytest.approx(2.5e-6, abs=4e-9)


def test_garbled_trace_fails(tmp_path):
    path = tmp_path / "trace.csv"
    write_trace(path, sequence())
    path.write_text(path.read_text().replace("t_s,", "time,", 1))
    with pytest.raises(pcs.PlotError, match="columns"):
        pcs.read_trace(path)
    write_trace(path, sequence())
    path.write_text(path.read_text() + "1e-6,x,4e9,8,8,1,0,0,0\n")
    with pytest.raises(pcs.PlotError, match="unreadable"):
        pcs.read_trace(path)
    write_trace(path, sequence()[:10])
    with pytest.raises(pcs.PlotError, match="10 samples"):
        pcs.read_trace(path)


def test_param(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("# generated\nvdd 0.665\nf_ref 250000000\n")
    assert pcs.param(path, "vdd") == 0.665
    with pytest.raises(pcs.PlotError, match="no parameter"):
        pcs.param(path, "t_rst")


def test_noiseless_params_drop_the_budget_noise(tmp_path):
    source = tmp_path / "model.params"
    source.write_text("# header\nvdd 0.7\nvco_pn_hz 9840.4\nkvco 1.2e10\ncp_in_a2hz 3.3e-24\n"
                      "noise_seed 20261221\n")
    out = pcs.noiseless_params(source, tmp_path / "quiet.params")
    text = out.read_text()
    assert "vdd 0.7" in text and "kvco 1.2e10" in text and "# header" in text
    assert "vco_pn_hz" not in text and "cp_in_a2hz" not in text and "noise_seed" not in text


def test_parameter_count():
    assert pcs.parameter_count("liftring_model: 268 parameters from /x/model.params\n" + COLD, "log") == 268
    with pytest.raises(pcs.PlotError, match="0 parameter-count"):
        pcs.parameter_count(COLD, "log")
    with pytest.raises(pcs.PlotError, match="2 parameter-count"):
        pcs.parameter_count("liftring_model: 268 parameters from a\nliftring_model: 271 parameters from b\n", "log")
