# ============================================================================
#  sim.py : ngspice runner and readers for the command benches
# ============================================================================
import math
import os
import re
import subprocess
import sys
import threading
from pathlib import Path

# control window, shares of VDD (benches/window.inc holds the same numbers)
VWIN_LO = 0.30
VWIN_HI = 0.70
VPRESET = 0.40          # preset level and band-search point
F_REF   = 250e6         # reference frequency, Hz
ROOT    = Path(__file__).resolve().parent.parent


class SimError(RuntimeError):
    pass


def _jobs():
    text = os.environ.get("LIFTRING_JOBS", "2")
    if not text.isdigit() or int(text) < 1:
        raise SimError(f"LIFTRING_JOBS = {text!r} is not a count of runs")
    return int(text)


# Independent decks of one bench run two at a time by default. This shortens CI's wall
# time only (each run keeps one thread), and LIFTRING_JOBS=1 runs them one by one.
JOBS = _jobs()
_SLOTS = threading.BoundedSemaphore(JOBS)
CPU_SECONDS = []        # (run name, ngspice CPU seconds) of every run so far
_CPU_LOCK = threading.Lock()

_ERR = re.compile(r"^[ \t]*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                  r"interrupted due to error|Timestep too small|no such command|"
                  r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                  r"^Too (few|many) parameters for subcircuit", re.M)
_VAL = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\b", re.M | re.I)
_FAILED = re.compile(r"^\s*(?:error: measure\s+|\.?meas(?:ure)?\s+\w+\s+)(\S+).*failed", re.M | re.I)


def corner():
    """The corner's settings from signoff's environment (tt defaults for a bare run)."""
    env = os.environ
    return {
        "name": env.get("SIGNOFF_CORNER", "tt"),
        "process": env.get("SIGNOFF_PROCESS", "tt"),
        "vdd": float(env.get("SIGNOFF_VDD", "0.7")),
        "temp": float(env.get("SIGNOFF_TEMP", "25")),
        "rscale": float(env.get("SIGNOFF_RSCALE", "1.0")),
        "cscale": float(env.get("SIGNOFF_CSCALE", "1.0")),
        "cwire": float(env.get("SIGNOFF_CWIRE", "1.5e-16")),
        "vtsigma": float(env.get("SIGNOFF_VTSIGMA", "0.015")),
        "header": env.get("SIGNOFF_HEADER"),
        "netlist": env.get("SIGNOFF_NETLIST"),
        "dir": Path(env.get("SIGNOFF_DIR", ".")).resolve(),
    }


def need_signoff_env():
    c = corner()
    if not c["header"] or not c["netlist"]:
        raise SimError("SIGNOFF_HEADER and SIGNOFF_NETLIST are not set: run this bench through "
                       "'signoff sim signoff/liftring.toml BENCH --corner tt'")
    return c


def _spiceinit(folder):
    # signoff's start-up file comes through SPICE_USERINIT_DIR; a bare run gets its own
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


def check_log(log, returncode, where, stopped=None):
    """Raise SimError unless the ngspice log shows a whole, clean run. stopped names a
    figure that a deck prints only when its .control ends the analysis early on purpose;
    with it, the analysis need not reach its end, and the caller checks that the waveform
    reaches the stop."""
    bad = _ERR.search(log)
    if returncode != 0:
        why = log[bad.start():].splitlines()[0].strip() if bad else "no error line in the log"
        raise SimError(f"{where}: ngspice exited {returncode}: {why}")
    if bad:
        raise SimError(f"{where}: {log[bad.start():].splitlines()[0].strip()}")
    if "Total analysis time" not in log and "No. of Data Rows" not in log:
        if not (stopped and re.search(rf"^\s*{re.escape(stopped)}\s*=", log, re.M)):
            raise SimError(f"{where}: the analysis did not reach its end")


def parse_values(log, need=(), may_fail=(), where="log"):
    """The figures printed as "name = number", keys in lower case.

    need: measures that must be present and finite. may_fail: measures whose failure is
    expected; any other failed measure is dropped.
    """
    values = {}
    for m in _VAL.finditer(log):
        try:
            values[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    failed = {x.lower() for x in _FAILED.findall(log)}
    for key in need:
        k = key.lower()
        if k in failed or k not in values or not math.isfinite(values[k]):
            raise SimError(f"{where}: measure {key} failed or missing")
    keep = {x.lower() for x in may_fail} | {x.lower() for x in need}
    for k in failed - keep:
        values.pop(k, None)
    return values


def run(deck, name, folder=None, need=(), minutes=30, may_fail=(), stopped=None):
    """Write deck to FOLDER/NAME/run.sp, run ngspice -b with one thread, return its figures.
    Each run's CPU time goes to stderr and into CPU_SECONDS."""
    base = Path(folder) if folder else corner()["dir"]
    run_dir = base / name
    run_dir.mkdir(parents=True, exist_ok=True)
    sp = run_dir / "run.sp"
    sp.write_text(deck)
    log_path = run_dir / "run.log"
    env = dict(os.environ, OMP_NUM_THREADS="1", **_spiceinit(run_dir))
    timed_out = []
    with _SLOTS, open(log_path, "w") as out:
        try:
            proc = subprocess.Popen(["ngspice", "-b", str(sp)], cwd=run_dir, env=env,
                                    stdout=out, stderr=subprocess.STDOUT)
        except OSError as e:
            raise SimError(f"{name}: ngspice did not start ({e})")

        def stop():
            timed_out.append(1)
            proc.kill()
        timer = threading.Timer(minutes * 60, stop)
        timer.start()
        try:
            _, status, usage = os.wait4(proc.pid, 0)
        finally:
            timer.cancel()
        proc.returncode = os.waitstatus_to_exitcode(status)
    cpu = usage.ru_utime + usage.ru_stime
    with _CPU_LOCK:
        CPU_SECONDS.append((name, cpu))
    print(f"# ngspice {name}: {cpu:.1f} s CPU", file=sys.stderr, flush=True)
    if timed_out:
        raise SimError(f"{name}: ngspice timed out after {minutes} min ({run_dir})")
    log = log_path.read_text(errors="replace")
    where = f"{name} ({log_path})"
    check_log(log, proc.returncode, where, stopped)
    return parse_values(log, need, may_fail, where)


def run_all(tasks):
    """Call every task (a function of no arguments) in a thread of its own and return
    their results in order; ngspice runs are held to JOBS at a time by run(). The first
    task to raise raises here, after every task has ended."""
    results = [None] * len(tasks)
    errors = [None] * len(tasks)

    def call(k):
        try:
            results[k] = tasks[k]()
        except BaseException as e:
            errors[k] = e

    threads = [threading.Thread(target=call, args=(k,)) for k in range(len(tasks))]
    for t in threads:
        t.start()
    for t in threads:
        t.join()
    for e in errors:
        if e is not None:
            raise e
    return results


def header_lines():
    """The .include lines that every deck of a command bench starts with."""
    c = need_signoff_env()
    return f'.include "{c["header"]}"\n.include "{c["netlist"]}"\n.include "{ROOT}/benches/window.inc"\n'


def read_raw_ascii(path):
    """An ngspice ASCII raw file (set filetype=ascii; write FILE v(a) ...) as {name: array}."""
    import numpy as np
    p = Path(path)
    if not p.exists():
        raise SimError(f"{p}: no raw file")
    lines = p.read_text(errors="replace").splitlines()
    names, nvars, npts, start = [], None, None, None
    i = 0
    try:
        while i < len(lines):
            line = lines[i]
            if line.startswith("No. Variables:"):
                nvars = int(line.split(":")[1])
            elif line.startswith("No. Points:"):
                npts = int(line.split(":")[1])
            elif line.startswith("Variables:"):
                for j in range(nvars):
                    names.append(lines[i + 1 + j].split()[1])
                i += nvars
            elif line.startswith("Values:"):
                start = i + 1
                break
            i += 1
    except (ValueError, IndexError, TypeError) as e:
        raise SimError(f"{p}: unreadable header ({e})")
    if start is None or not names or not npts:
        raise SimError(f"{p}: not an ASCII raw file with data")
    tokens = " ".join(lines[start:]).split()
    if len(tokens) != npts * (nvars + 1):
        raise SimError(f"{p}: {len(tokens)} numbers for {npts} points of {nvars} vectors")
    try:
        data = np.array(tokens, dtype=float).reshape(npts, nvars + 1)
    except ValueError as e:
        raise SimError(f"{p}: {e}")
    if not np.array_equal(data[:, 0], np.arange(npts)):
        raise SimError(f"{p}: points out of order")
    return {n: data[:, j + 1] for j, n in enumerate(names)}


def cpu_note(bench):
    """One line on stderr: the bench's ngspice CPU time so far, and the CPU time of every
    process it has waited for (ngspice, the C++ compiler, the simulators) and of its own."""
    import resource
    total = sum(x for _, x in CPU_SECONDS)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    own = resource.getrusage(resource.RUSAGE_SELF)
    every = children.ru_utime + children.ru_stime
    mine = own.ru_utime + own.ru_stime
    print(f"{bench}: note: ngspice CPU {total:.0f} s ({total / 60:.1f} min) in {len(CPU_SECONDS)} runs; "
          f"every child process {every:.0f} s, the script itself {mine:.0f} s, in all "
          f"{(every + mine) / 60:.1f} min", file=sys.stderr, flush=True)


def emit(name, value, fmt="{:.6g}"):
    """Print one figure for signoff ("name = number")."""
    print(f"{name} = {fmt.format(value)}")
    sys.stdout.flush()
