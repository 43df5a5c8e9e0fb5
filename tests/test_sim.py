# ============================================================================
#  test_sim.py : ngspice log checks, figure parser, raw reader
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sim  # noqa: E402

CLEAN_END = "\nNo. of Data Rows : 120\n"


# log checks

def test_clean_log_passes():
    sim.check_log("Circuit: * rc\n" + CLEAN_END, 0, "rc")
    sim.check_log("Total analysis time (seconds) = 0.01\n", 0, "rc")


def test_figure_named_error_is_not_an_error():
    sim.check_log("error = 3.5e-12\n" + CLEAN_END, 0, "rc")


@pytest.mark.parametrize("log, code", [
    ("Circuit: * rc\n" + CLEAN_END, 1),
    ("Error: unknown subckt: xfoo\n" + CLEAN_END, 0),
    ("doAnalyses: TRAN:  Timestep too small; time = 2e-10\n" + CLEAN_END, 0),
    ("Warning: bad line\nsimulation(s) aborted\n" + CLEAN_END, 0),
    ("Circuit: * rc\nInitial Transient Solution\n", 0),
    ("", 0),
])
def test_bad_logs_fail(log, code):
    with pytest.raises(sim.SimError):
        sim.check_log(log, code, "rc")


def test_error_named_after_blank_lines():
    with pytest.raises(sim.SimError, match="rc: Error: unknown subckt: xfoo$"):
        sim.check_log("Circuit: * rc\n\n  \nError: unknown subckt: xfoo\n" + CLEAN_END, 0, "rc")
    with pytest.raises(sim.SimError, match="rc: ngspice exited 1: Error: unknown subckt: xfoo$"):
        sim.check_log("Circuit: * rc\n\nError: unknown subckt: xfoo\n", 1, "rc")


def test_deliberate_stop():
    log = "Circuit: * loop\nInitial Transient Solution\nt_stopped = 2.28e-07\n"
    sim.check_log(log, 0, "loop", stopped="t_stopped")
    with pytest.raises(sim.SimError):
        sim.check_log(log, 0, "loop")
    with pytest.raises(sim.SimError):
        sim.check_log(log, 0, "loop", stopped="t_stop")
    with pytest.raises(sim.SimError):
        sim.check_log(log.replace("t_stopped =", "t_stopped"), 0, "loop", stopped="t_stopped")
    with pytest.raises(sim.SimError):
        sim.check_log("Timestep too small; time = 2e-7\n" + log, 0, "loop", stopped="t_stopped")


# "name = value" parser

def test_values_parsed():
    v = sim.parse_values("f_ghz = 4.125\n  Tdel = -2.5e-12\nvalue of x is 3\nn = 7\n")
    assert v == {"f_ghz": 4.125, "tdel": -2.5e-12, "n": 7.0}


def test_needed_value_missing_fails():
    with pytest.raises(sim.SimError):
        sim.parse_values("a = 1\n", need=("b",))


@pytest.mark.parametrize("text", ["a = nan\n", "a = inf\n", "a = -inf\n", "a = 1.2.3\n", "a = \n"])
def test_needed_value_garbled_fails(text):
    with pytest.raises(sim.SimError):
        sim.parse_values(text, need=("a",))


def test_failed_measure():
    # a failed .meas keeps its old value, so the printed number must not be taken
    log = "tdel = 1e-12\nError: measure  tdel  (TRAN) failed: out of interval\n"
    with pytest.raises(sim.SimError):
        sim.parse_values(log, need=("tdel",))
    assert "tdel" not in sim.parse_values(log)
    assert sim.parse_values(log, may_fail=("tdel",))["tdel"] == 1e-12


def test_jobs_must_be_a_count(monkeypatch):
    monkeypatch.setenv("LIFTRING_JOBS", "1")
    assert sim._jobs() == 1
    for bad in ("0", "two", "-1", ""):
        monkeypatch.setenv("LIFTRING_JOBS", bad)
        with pytest.raises(sim.SimError):
            sim._jobs()


def test_run_all_keeps_order_and_raises():
    assert sim.run_all([lambda k=k: k * k for k in range(6)]) == [0, 1, 4, 9, 16, 25]

    def bad():
        raise sim.SimError("deck 3 failed")
    with pytest.raises(sim.SimError, match="deck 3"):
        sim.run_all([lambda: 1, bad, lambda: 2])


# ASCII raw reader

RAW = """Title: * rc
Date: Sun Dec 20 21:57:16  2026
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 3
Variables:
\t0\ttime\ttime
\t1\tv(out)\tvoltage
\t2\ti(v1)\tcurrent
Values:
 0\t0.000000000000000e+00
\t0.0e+00
\t-1.0e-03
 1\t1.000000000000000e-09
\t6.3e-01
\t-3.7e-04
 2\t2.000000000000000e-09
\t8.6e-01
\t-1.4e-04
"""


def test_raw_read(tmp_path):
    p = tmp_path / "a.raw"
    p.write_text(RAW)
    w = sim.read_raw_ascii(p)
    assert list(w) == ["time", "v(out)", "i(v1)"]
    assert np.allclose(w["time"], [0, 1e-9, 2e-9])
    assert np.allclose(w["v(out)"], [0, 0.63, 0.86])
    assert np.allclose(w["i(v1)"], [-1e-3, -3.7e-4, -1.4e-4])


@pytest.mark.parametrize("text", [
    RAW.rsplit("\n", 2)[0] + "\n",                     # last value cut off
    RAW.replace("8.6e-01", "8.6e-0x"),                 # garbled number
    RAW.replace("Values:", "Data:"),                   # no data section
    RAW.replace("No. Points: 3", "No. Points: three"),
    "",
])
def test_raw_garbled_fails(tmp_path, text):
    p = tmp_path / "a.raw"
    p.write_text(text)
    with pytest.raises(sim.SimError):
        sim.read_raw_ascii(p)


def test_raw_missing_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.read_raw_ascii(tmp_path / "none.raw")


# one tiny ngspice run: an RC step, read back through run() and the raw reader

RC_DECK = """* rc step
V1 in 0 pwl(0 0 10p 1)
R1 in out 1k
C1 out 0 1p
.tran 1p 3n 0 10p
.control
set filetype=ascii
run
write rc.raw v(out)
meas tran vend find v(out) at=3n
.endc
.end
"""


def test_ngspice_rc(tmp_path):
    v = sim.run(RC_DECK, "rc", tmp_path, need=("vend",), minutes=1)
    assert v["vend"] == pytest.approx(1 - math.exp(-(3e-9 - 5e-12) / 1e-9), abs=2e-3)
    w = sim.read_raw_ascii(tmp_path / "rc" / "rc.raw")
    t, y = w["time"], w["v(out)"]
    k = np.searchsorted(t, 1e-9)
    assert y[k] == pytest.approx(1 - math.exp(-(t[k] - 5e-12) / 1e-9), abs=5e-3)


def test_ngspice_bad_deck_fails(tmp_path):
    with pytest.raises(sim.SimError):
        sim.run(RC_DECK.replace("C1 out 0 1p", "X1 out 0 nosuchcell"), "bad", tmp_path, minutes=1)


# the per-bench CPU line

def test_cpu_note_sums_runs(monkeypatch, capsys):
    monkeypatch.setattr(sim, "CPU_SECONDS", [("a", 30.0), ("b", 60.0)])
    sim.cpu_note("loop")
    err = capsys.readouterr().err
    assert "loop: note: ngspice CPU 90 s (1.5 min) in 2 runs;" in err
    assert "every child process" in err and "the script itself" in err
    monkeypatch.setattr(sim, "CPU_SECONDS", [])
    sim.cpu_note("model")
    assert "ngspice CPU 0 s (0.0 min) in 0 runs;" in capsys.readouterr().err
