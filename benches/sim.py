"""Shared ngspice runner for liftring's command benches.

Every command bench (vco, model, loop, ...) builds plain ngspice decks that
.include the corner's $SIGNOFF_HEADER (models, temperature, vdd, rscale,
cscale, cwire, vtsigma) and $SIGNOFF_NETLIST (the leaf cells), runs each in a
folder of its own under $SIGNOFF_DIR with one thread, and reads the figures
that the deck prints as "name = value".

A run that cannot be trusted raises SimError: ngspice's exit code, any error
line, a time step too small, a missing "Total analysis time" (an aborted run
can exit 0 on ASAP7), or a measure that the caller needs and that failed.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

# The control window of the VCO's control voltage, as shares of VDD. These are
# the project's fixed pair of parameters; every bench takes them from here or
# from benches/window.inc, which states the same numbers.
VWIN_LO = 0.30
VWIN_HI = 0.70
VPRESET = 0.40          # the preset (hold) voltage and band-search point
F_REF = 250e6           # reference frequency, Hz
ROOT = Path(__file__).resolve().parent.parent


class SimError(RuntimeError):
    pass


_ERR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                  r"interrupted due to error|Timestep too small|no such command|"
                  r"is not a valid .* line, ignored|^Undefined parameter|Unable to open input file|"
                  r"^Too (few|many) parameters for subcircuit", re.M)
_VAL = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+0-9.eE]+|nan|-?inf)\b", re.M | re.I)


def corner():
    """The corner's settings from signoff's environment (or tt defaults for a bare run)."""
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
    """ngspice finds signoff's start-up file through SPICE_USERINIT_DIR; a bare run gets its own."""
    if os.environ.get("SPICE_USERINIT_DIR"):
        return {}
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
        f"osdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
    return {"SPICE_USERINIT_DIR": str(folder)}


def run(deck, name, folder=None, need=(), minutes=30, may_fail=()):
    """Write deck to FOLDER/NAME/run.sp, run ngspice -b with one thread, return {name: float}.

    need: measures that must be present and finite. may_fail: measures whose
    failure is expected (they are then simply absent from the result).
    """
    base = Path(folder) if folder else corner()["dir"]
    run_dir = base / name
    run_dir.mkdir(parents=True, exist_ok=True)
    sp = run_dir / "run.sp"
    sp.write_text(deck)
    env = dict(os.environ, OMP_NUM_THREADS="1", **_spiceinit(run_dir))
    try:
        proc = subprocess.run(["ngspice", "-b", str(sp)], cwd=run_dir, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                              timeout=minutes * 60, text=True, errors="replace")
    except subprocess.TimeoutExpired:
        raise SimError(f"{name}: ngspice timed out after {minutes} min ({run_dir})")
    log = proc.stdout
    (run_dir / "run.log").write_text(log)
    bad = _ERR.search(log)
    if proc.returncode != 0:
        why = log[bad.start():].splitlines()[0].strip() if bad else "no error line in the log"
        raise SimError(f"{name}: ngspice exited {proc.returncode}: {why} ({run_dir}/run.log)")
    if bad:
        line = log[bad.start():].splitlines()[0]
        raise SimError(f"{name}: {line.strip()} ({run_dir}/run.log)")
    if "Total analysis time" not in log and "No. of Data Rows" not in log:
        raise SimError(f"{name}: the analysis did not reach its end ({run_dir}/run.log)")
    values = {}
    for m in _VAL.finditer(log):
        try:
            values[m.group(1).lower()] = float(m.group(2))
        except ValueError:
            pass
    failed = set(x.lower() for x in re.findall(r"^\s*(?:error: measure\s+|\.?meas(?:ure)?\s+\w+\s+)(\S+).*failed", log, re.M | re.I))
    for key in need:
        k = key.lower()
        if k in failed or k not in values or values[k] != values[k]:
            raise SimError(f"{name}: measure {key} failed or missing ({run_dir}/run.log)")
    for k in failed:
        if k not in [x.lower() for x in may_fail] and k not in [x.lower() for x in need]:
            values.pop(k, None)
    return values


def header_lines():
    """The .include lines every deck of a command bench starts with."""
    c = need_signoff_env()
    return f'.include "{c["header"]}"\n.include "{c["netlist"]}"\n.include "{ROOT}/benches/window.inc"\n'


def read_raw_ascii(path):
    """Read an ngspice ASCII raw file (set filetype=ascii; write FILE v(a) ...): {name: [values]}."""
    import numpy as np
    lines = Path(path).read_text().splitlines()
    names, nvars, npts, i = [], 0, 0, 0
    while i < len(lines):
        l = lines[i]
        if l.startswith("No. Variables:"):
            nvars = int(l.split(":")[1])
        elif l.startswith("No. Points:"):
            npts = int(l.split(":")[1])
        elif l.startswith("Variables:"):
            for j in range(nvars):
                names.append(lines[i + 1 + j].split()[1])
            i += nvars
        elif l.startswith("Values:"):
            i += 1
            break
        i += 1
    data = np.zeros((npts, nvars))
    tokens = " ".join(lines[i:]).split()
    k = 0
    for p in range(npts):
        k += 1  # point index
        for v in range(nvars):
            data[p, v] = float(tokens[k])
            k += 1
    return {n: data[:, j] for j, n in enumerate(names)}


def emit(name, value, fmt="{:.6g}"):
    """Print one figure for signoff ("name = number")."""
    print(f"{name} = {fmt.format(value)}")
    sys.stdout.flush()
