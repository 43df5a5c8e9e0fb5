# ============================================================================
#  modelbench.py : loop-model bench, block measurements and model runs
# ============================================================================
import cmath
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import plaindeck  # noqa: E402
import sim  # noqa: E402
from waves import _trapezoid, charge_fit, crossings, load_wrdata  # noqa: E402
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import budget  # noqa: E402

ROOT = sim.ROOT
DECKS = Path(__file__).resolve().parent / "model"
F_REF = sim.F_REF
T_REF = 1.0 / F_REF
N_LIST = (14, 16, 18, 20)
N_CHANGE = {14: 20, 16: 14, 18: 16, 20: 18}   # the write made once each cold start has locked
PARALLEL = 2                # ngspice processes at a time

# ---- ring table ----
# control voltages as shares of VDD: the search's preset and the gain count's upper level for
# every code, and the swept bands from the monitor's lo threshold to past its hi threshold
# (the model holds a band's frequency flat outside its measured range)
SHARES = (0.20, 0.40, 0.55, 0.70, 0.85)
CAL_SHARES = (0.40, 0.20, 0.85)  # codes 0 and 15 first: the corner's scale and shape
SETTLE = 0.3e-9             # after each change (levels run in rising frequency, so each
                            # step is small against the control path's 0.1 ns pole)
SETTLE_CAL = 1.0e-9         # the first runs' large steps (0.4 to 0 to VDD)
START = 5.0e-9              # after en rises, in the first runs: the ring's start-up
START_MARGIN = 1.0e-9       # later runs start this long after the start-up measured there
PERIODS = 2                 # whole periods measured at each level
SPREAD = 0.02               # their largest spread: the table serves acquisition (the lock
                            # points' own gain steps hold theirs to 0.2%)
STEPS = 50                  # time steps a cycle (trap)
# first guesses before anything is measured (tt): code 0 and code 15 at the preset, and
# the shape over the control range; the slow and fast margins cover every corner
PRIOR_F40 = {0: 2.8e9, 15: 6.2e9}
PRIOR_SHAPE = {0.20: 0.78, 0.40: 1.0, 0.55: 1.09, 0.70: 1.16, 0.85: 1.21}
PRIOR_SLOW = 0.6
PRIOR_FAST = 1.45
GUESS_SLOW = 0.92           # margins once the corner's scale is measured
GUESS_FAST = 1.12
TRIES = 3                   # reruns of a ring run with a longer window or a finer step

# ---- lock points ----
GAIN_STEP = 0.010           # V, each side of the lock point
GAIN_PERIODS = 6
GAIN_STEPS = 100            # finer steps: period-to-period frequency for the control path's pole
DIV_FB_EDGES = 2            # fb edges the N = 16 lock point must show once the ring has
                            # settled (ring_div.sp stops after the second)

# ---- pump, preset, monitor ----
PUMP_SHARES = tuple(round(0.10 + 0.10 * k, 2) for k in range(9))    # 0.10 .. 0.90 VDD
PUMP_TRIMS = (0, 8, 16, 31)
BIAS_RUN = 60e-9            # the pump's bias start-up run
BIAS_EN = 0.1e-9            # en starts to rise
BIAS_RAMP = 5e-9            # en's ramp in that run, the settle taken from its middle: with
                            # 1 ns the V-to-I's start stopped the solver at ff_cold ("timestep
                            # too small" at en), passing or failing with single devices' fins
R_SRC = 1e3                 # static controls
R_SRC_REF = 200             # clock sources
EDGE = 20e-12
PFD_OFFSETS = (0.0, 50e-12, -50e-12)   # fb after ref, one pair of edges each
PFD_SPACING = 1.5e-9        # between pairs: the PFD runs to 1 GHz
# the blocks' ports as the decks connect them
DECK_PORTS = {"cp":      "up upb dn dnb ibias trim4 trim3 trim2 trim1 trim0 en vctrl vdd vss",
              "vpreset": "hold hsel vctrl vdd vss",
              "vmon":    "vctrl en lo hi vdd vss"}

# ---- model runs ----
LOCK_CYCLES_MAX = 2500      # a cold start that has not locked by then has failed
LOCKED_CYCLES = 200         # held in lock before the N change, and after it


class BenchError(RuntimeError):
    pass


def note(msg):
    """A comment line (no '=') naming the run behind the figures after it."""
    print("# " + msg.replace("=", ":"))
    sys.stdout.flush()


# ==========================================================================
#  Measurements (pure functions, tested in tests/test_modelbench.py)
# ==========================================================================

def spice_number(text):
    """A SPICE number with its scale suffix: '7.3k' -> 7300.0."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[tgkmunpf])?[a-z]*\s*",
                     text, re.I)
    if not m:
        raise BenchError(f"not a SPICE number: {text!r}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
             "n": 1e-9, "p": 1e-12, "f": 1e-15}
    suffix = (m.group(2) or "").lower()
    return float(m.group(1)) * scale.get(suffix, 1.0)


def filter_values(text, rscale, cscale):
    """R, C1 and C2 of the lpf subcircuit, scaled by the corner: R from vctrl to the inner
    node, C1 from the inner node to vss, C2 from vctrl to vss (wire loads excluded)."""
    body = re.search(r"^\.subckt\s+lpf\s+(\S+)\s+(\S+)(.*?)^\.ends", text, re.M | re.S | re.I)
    if not body:
        raise BenchError("no lpf subcircuit")
    top, gnd = body.group(1).lower(), body.group(2).lower()
    parts = []
    for line in body.group(3).splitlines():
        w = line.split()
        if len(w) < 4 or w[0][0].lower() not in "rc" or w[3].lower() in ("{cwire}",):
            continue
        value = re.fullmatch(r"\{\s*([^*}]+?)\s*\*\s*(rscale|cscale)\s*\}", w[3], re.I)
        if not value:
            raise BenchError(f"lpf: value {w[3]!r} is not {{number*rscale}} or {{number*cscale}}")
        scale = rscale if value.group(2).lower() == "rscale" else cscale
        parts.append((w[0][0].lower(), w[1].lower(), w[2].lower(), spice_number(value.group(1)) * scale))
    rs = [p for p in parts if p[0] == "r"]
    if len(rs) != 1 or top not in rs[0][1:3]:
        raise BenchError("lpf: expected one resistor from the control node")
    inner = rs[0][2] if rs[0][1] == top else rs[0][1]
    c1 = [p[3] for p in parts if p[0] == "c" and {p[1], p[2]} == {inner, gnd}]
    c2 = [p[3] for p in parts if p[0] == "c" and {p[1], p[2]} == {top, gnd}]
    if len(c1) != 1 or len(c2) != 1:
        raise BenchError("lpf: expected one capacitor on each side of the resistor")
    return {"r": rs[0][3], "c1": c1[0], "c2": c2[0], "inner": inner}


def window_frequency(tc, t0, t1, periods=PERIODS, spread_max=0.01):
    """Mean frequency of the whole periods between rising crossings inside [t0, t1]."""
    tc = np.asarray(tc)
    inside = tc[(tc >= t0) & (tc <= t1)]
    if len(inside) < periods + 1:
        raise BenchError(f"{max(len(inside) - 1, 0)} whole periods in the window, {periods} needed")
    per = np.diff(inside)
    spread = (per.max() - per.min()) / per.mean()
    if spread > spread_max:
        raise BenchError(f"periods spread by {100 * spread:.2f}%: not settled")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def startup_time(tc, t_en, f_final, tol=0.01):
    """From en to the end of the last period more than tol off the final frequency."""
    tc = np.asarray(tc)
    tc = tc[tc > t_en]
    if len(tc) < 3:
        raise BenchError("the ring did not start")
    f = 1.0 / np.diff(tc)
    bad = np.where(np.abs(f / f_final - 1.0) > tol)[0]
    t_ok = tc[bad[-1] + 1] if len(bad) else tc[0]
    return t_ok - t_en


def gain_from_step(v_minus, f_minus, v_plus, f_plus):
    """Ring gain (Hz/V) from the frequencies on either side of a control step."""
    if not v_plus > v_minus:
        raise BenchError("the step must rise")
    k = (f_plus - f_minus) / (v_plus - v_minus)
    if not k > 0:
        raise BenchError(f"frequency fell across a rising control step ({k:.3g} Hz/V)")
    return k


def fit_pole_delay(starts, ends, t_step, taus=None, delays=None):
    """One pole and a pure delay fitted to the mean frequency of each period [start, end]
    around a control step at t_step. Returns (pole in Hz, delay in s, step in Hz)."""
    a = np.asarray(starts, float)
    b = np.asarray(ends, float)
    f = 1.0 / (b - a)
    if len(f) < 8 or np.sum(b < t_step) < 3:
        raise BenchError("too few periods around the control step")
    taus = np.logspace(-12, -9, 241) if taus is None else taus
    delays = np.linspace(0.0, 100e-12, 41) if delays is None else delays
    best = None
    for td in delays:
        x0 = np.clip(a - t_step - td, 0.0, None)
        x1 = np.clip(b - t_step - td, 0.0, None)
        for tau in taus:
            g = ((x1 - x0) - tau * (np.exp(-x0 / tau) - np.exp(-x1 / tau))) / (b - a)
            design = np.vstack([np.ones_like(g), g]).T
            coef, *_ = np.linalg.lstsq(design, f, rcond=None)
            r = float(np.sum((design @ coef - f) ** 2))
            if best is None or r < best[0]:
                best = (r, tau, td, coef[1])
    r, tau, td, df = best
    if not df > 0 or math.sqrt(r / len(f)) > 0.1 * abs(df):
        raise BenchError("no pole-and-delay fit to the control step")
    # a pole at the fast end stands (periods cannot resolve it), one at the slow end could be slower
    if tau >= taus[-1] * 0.999:
        raise BenchError(f"the pole lies at the slow edge of the fitted range ({tau:.3g} s)")
    return 1.0 / (2 * math.pi * tau), td, df


def pulse_widths(t, y, level):
    """(rise, width) of each whole pulse of y above level."""
    up = crossings(t, y, level, True)
    down = crossings(t, y, level, False)
    out = []
    for r in up:
        later = down[down > r]
        if len(later):
            out.append((r, later[0] - r))
    return out


def reset_pulse(t, up, dn, vdd, edges):
    """The PFD's outputs around each pair of edges (ref at edges[k][0], fb at edges[k][1]):
    the UP and DN widths, and the reset pulse (both on) with simultaneous edges."""
    ups = pulse_widths(t, up, vdd / 2)
    dns = pulse_widths(t, dn, vdd / 2)
    result = []
    for t_ref, t_fb in edges:
        near_up = [w for r, w in ups if abs(r - t_ref) < 0.5e-9]
        near_dn = [w for r, w in dns if abs(r - t_fb) < 0.5e-9]
        if len(near_up) != 1 or len(near_dn) != 1:
            raise BenchError(f"no single UP and DN pulse at the edges near {t_ref * 1e9:.2f} ns")
        result.append((near_up[0], near_dn[0]))
    return result


def search_rule(text=None):
    """(target count, threshold) of the band search from rtl/band_sar.sv: both fb edges
    over WINDOW cycles make the target 2 WINDOW, and a bit is kept while the count is
    below 2 WINDOW - MARGIN."""
    if text is None:
        text = (ROOT / "rtl" / "band_sar.sv").read_text()
    found = {}
    for name in ("WINDOW", "MARGIN"):
        m = re.search(rf"^\s*parameter\s+int\s+{name}\s*=\s*(\d+)", text, re.M)
        if not m:
            raise BenchError(f"band_sar: no parameter {name}")
        found[name] = int(m.group(1))
    full = 2 * found["WINDOW"]
    if not 0 <= found["MARGIN"] < full:
        raise BenchError(f"band_sar: a margin of {found['MARGIN']} counts in {full}")
    return full, full - found["MARGIN"]


def sar_band(f_pre, target, threshold=None):
    """The band search's pick: successive approximation over four bits at the preset,
    keeping a bit while the trial code's mean count lies below the threshold (threshold
    as a share of the target count, the logic's own by default)."""
    if threshold is None:
        full, count = search_rule()
        threshold = count / full
    code = 0
    for bit in (3, 2, 1, 0):
        trial = code | (1 << bit)
        if f_pre[trial] < threshold * target:
            code = trial
    return code


def control_for(points, f_target):
    """Control voltage for f_target on a band's (v, f) points, piecewise linear; None when
    the band does not reach it."""
    pts = sorted(points)
    v = np.array([p[0] for p in pts])
    f = np.array([p[1] for p in pts])
    for k in range(len(v) - 1):
        lo, hi = sorted((f[k], f[k + 1]))
        if lo <= f_target <= hi and f[k + 1] != f[k]:
            return float(v[k] + (f_target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k]))
    return None


def open_loop(freq, loop):
    """Open-loop gain L(j 2 pi f): pump, filter, ring over N, the control path's pole and
    delay, the divider's delay and the reference's half-period sampling delay."""
    w = 2 * math.pi * freq
    s = 1j * w
    r, c1, c2 = loop["r"], loop["c1"], loop["c2"]
    cs = c1 * c2 / (c1 + c2)
    z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * cs))
    path = 1.0 / (1 + s / (2 * math.pi * loop["pole"])) * cmath.exp(-s * loop["delay"])
    sampling = cmath.exp(-s * (0.5 * T_REF + loop["t_div"]))
    return loop["icp"] * z * loop["kvco"] / (loop["n"] * s) * path * sampling


def unity_gain(loop, f_lo=1e5, f_hi=1e9):
    """Unity-gain frequency (Hz) and phase margin there (degrees)."""
    if not abs(open_loop(f_lo, loop)) > 1 > abs(open_loop(f_hi, loop)):
        raise BenchError("the open-loop gain does not cross unity between 0.1 and 1000 MHz")
    lo, hi = math.log(f_lo), math.log(f_hi)
    for _ in range(100):
        mid = 0.5 * (lo + hi)
        if abs(open_loop(math.exp(mid), loop)) > 1:
            lo = mid
        else:
            hi = mid
    fc = math.exp(0.5 * (lo + hi))
    pm = 180.0 + math.degrees(cmath.phase(open_loop(fc, loop)))
    return fc, pm


def worst(values, pick):
    """(key, value) of the least (pick = min) or greatest (pick = max) of {key: value};
    an empty or non-finite set raises."""
    if not values:
        raise BenchError("nothing to pick a worst from")
    for k, v in values.items():
        if v is None or not math.isfinite(v):
            raise BenchError(f"{k}: {v} is not a figure")
    key = pick(values, key=lambda k: values[k])
    return key, values[key]


def loop_rows(bw, pm):
    """The bandwidth and margin rows from {n: value} over the divide ratios that locked:
    least and greatest unity-gain frequency (Hz) and least phase margin (deg)."""
    if set(bw) != set(pm):
        raise BenchError(f"bandwidth for N {sorted(bw)} but phase margin for N {sorted(pm)}")
    return {"bw_min": worst(bw, min)[1], "bw_max": worst(bw, max)[1], "pm_min": worst(pm, min)[1]}


def lock_row(lock_s, run_length, n_list=N_LIST):
    """The lock-time row (s): the longest cold start over every N. A cold start that never
    locked (inf) counts as the whole run, run_length."""
    if sorted(lock_s) != sorted(n_list):
        raise BenchError(f"lock times for N {sorted(lock_s)}, not {sorted(n_list)}")
    for n, t in lock_s.items():
        if t is None or math.isnan(t) or not t > 0:
            raise BenchError(f"N {n}: lock time {t} is not a time")
    if any(math.isinf(t) for t in lock_s.values()):
        return run_length
    return worst(lock_s, max)[1]


def run_failures(fields):
    """Failed checks of one model run: the testbench's assertion count, plus one if the
    loop did not lock again after the N change."""
    count = fields.get("end", {}).get("assert_failures")
    if count is None or not math.isfinite(count) or count < 0 or count != int(count):
        raise BenchError(f"no assertion count in the run's log ({count})")
    return int(count) + (0 if fields.get("change", {}).get("locked", 0) == 1 else 1)


def assertion_row(fails, n_list=N_LIST):
    """The assertion row: failed checks summed over the runs of every N."""
    if sorted(fails) != sorted(n_list):
        raise BenchError(f"assertion counts for N {sorted(fails)}, not {sorted(n_list)}")
    for n, k in fails.items():
        if not isinstance(k, int) or k < 0:
            raise BenchError(f"N {n}: {k} is not a count of failures")
    return sum(fails.values())


def row_figures(bw, pm, lock_s, fails, run_length):
    """The rows' figures by name in their units: bandwidth and margin over the ratios that
    locked (none if no ratio locked), lock time and assertion count over every N."""
    out = {}
    if bw:
        rows = loop_rows(bw, pm)
        out.update(bw_min_mhz=rows["bw_min"] * 1e-6, bw_max_mhz=rows["bw_max"] * 1e-6,
                   pm_min_deg=rows["pm_min"])
    out["lock_us"] = lock_row(lock_s, run_length) * 1e6
    out["assert_failures"] = assertion_row(fails)
    return out


def write_params(path, params, header):
    """'name value' lines under '#' header lines."""
    lines = ["# " + h for h in header]
    for name, value in params.items():
        if not re.fullmatch(r"[a-z][a-z0-9_]*", name):
            raise BenchError(f"bad parameter name {name!r}")
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is {value}")
        lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_params(path):
    """{name: value} from a parameter file; a line that does not read raises."""
    out = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        w = text.split()
        if len(w) != 2 or not re.fullmatch(r"[a-z][a-z0-9_]*", w[0]):
            raise BenchError(f"{path}:{number}: not 'name value': {line!r}")
        try:
            out[w[0]] = float(w[1])
        except ValueError:
            raise BenchError(f"{path}:{number}: {w[1]!r} is not a number")
    if not out:
        raise BenchError(f"{path}: no parameters")
    return out


LOG_LINE = re.compile(r"^run (\w+) (.*)$")


def parse_run_log(text):
    """The pll testbench's 'run KEY name=value ...' lines: {key: {name: float}}; an
    unreadable value raises, and 'end of runs' must be present."""
    out = {}
    for line in text.splitlines():
        m = LOG_LINE.match(line)
        if not m:
            continue
        fields = {}
        for item in m.group(2).split():
            name, _, value = item.partition(":")
            try:
                fields[name] = float(value)
            except ValueError:
                raise BenchError(f"unreadable field {item!r} in {line!r}")
        out.setdefault(m.group(1), {}).update(fields)
    if "end of runs" not in text.splitlines():
        raise BenchError("the model run ended early")
    return out


def lock_time(log_fields):
    """Lock time (s) from reset release, from one cold start's fields; no lock raises."""
    if log_fields.get("locked", 0) != 1:
        raise BenchError("the cold start did not lock")
    t = log_fields["t_lock"] - log_fields["t_release"]
    if not t > 0:
        raise BenchError("lock before the release of reset")
    return t


# ==========================================================================
#  Netlist ports
# ==========================================================================

def subckt_ports(text, name):
    m = re.search(r"^\.subckt\s+" + name + r"\b(.*?)$((?:\n\+.*$)*)", text, re.M | re.I)
    if not m:
        raise BenchError(f"no subcircuit {name} in the netlist")
    return (m.group(1) + " " + m.group(2).replace("\n+", " ")).split()


# ==========================================================================
#  Decks
# ==========================================================================

def pwl(points):
    """PWL text of [(t, v)]; a value may be an expression in braces ('{vdd}')."""
    return " ".join(f"{a:.6e} {b}" if isinstance(b, str) else f"{a:.6e} {b:.6g}" for a, b in points)


def bits(code, width=4):
    return [(code >> k) & 1 for k in range(width - 1, -1, -1)]


def set_pwl(text, source, points):
    """The deck with the PWL points of the named source (continuation lines included)
    replaced by points [(t, v)]; a source the deck does not hold once raises."""
    pattern = re.compile(rf"^({re.escape(source)}\s+\S+\s+\S+\s+pwl\()[^)]*(\))", re.M | re.I)
    if len(pattern.findall(text)) != 1:
        raise BenchError(f"deck: no single PWL source {source}")
    return pattern.sub(lambda m: m.group(1) + pwl(points) + m.group(2), text)


def set_tran(text, stop, step=None):
    """The deck's .tran card with its stop time (to seven digits) and, given step, its
    print and largest steps (to four digits) written as numbers."""
    # Numbers, not parameters: ngspice reads the text that a parameter leaves
    # ("3.571000000000000e-12") an ulp away from "3.571e-12", and a step one ulp off
    # moved a lock point's gain in its sixth printed digit.
    pattern = re.compile(r"^\.tran\s+(\S+)\s+(\S+)\s+0\s+(\S+)\s*$", re.M | re.I)
    found = pattern.findall(text)
    if len(found) != 1:
        raise BenchError("deck: no single .tran card 'step stop 0 largest'")
    first, _, largest = found[0]
    if step is not None:
        first = largest = f"{step:.4g}"
    return pattern.sub(f".tran {first} {stop:.6e} 0 {largest}", text)


def model_deck(name, values, sources=None, tran=None, temp=None):
    """A deck of benches/model with its parameters, PWL sources and .tran card (stop, step)
    set, and the corner's header after its title line (at temperature temp, C, if given)."""
    # pfdcp imports this module, so its helper is imported at call time
    from pfdcp import set_params
    text = set_params((DECKS / name).read_text(), values)
    for source, points in (sources or {}).items():
        text = set_pwl(text, source, points)
    if tran is not None:
        text = set_tran(text, *tran)
    return plaindeck.with_header(text, temp=temp)


def ring_deck(vctrl_pts, band_pts, tstop, tmax, divider=None, temp=None):
    """The ring with its real loads (benches/model/ring.sp) over the given schedule of
    control and band levels. divider: with the divider at M = 8 (ring_div.sp), the run's
    stop by count as {t_gain, t_from, t_fb, t_look}; it runs on from t_gain until fb has
    risen twice after t_from, and to tstop at most."""
    sources = {"vvc": vctrl_pts}
    sources.update({f"v{name}": pts for name, pts in zip(("band3", "band2", "band1", "band0"), band_pts)})
    if divider is None:
        return model_deck("ring.sp", {"rsrc": R_SRC}, sources, (tstop, tmax), temp)
    if not 0 < divider["t_from"] < divider["t_gain"] <= tstop or not divider["t_look"] > 0 < divider["t_fb"]:
        raise BenchError(f"ring deck: no stop by count in {divider} up to {tstop:.4g} s")
    values = {"rsrc": R_SRC, "t_end": tstop}
    values.update({k: divider[k] for k in ("t_gain", "t_from", "t_fb", "t_look")})
    return model_deck("ring_div.sp", values, sources, (tstop, tmax), temp)


def level_schedule(levels, vdd, start, settle_each=SETTLE, warm=None):
    """PWL points and segments for [(code, share, f_slow)]: each level's window holds
    PERIODS + 1.3 periods at f_slow after its settle (`start` for the first). warm: a code
    that first runs at the preset for `start` while the ring starts, unmeasured; the first
    level after it then settles for SETTLE_CAL."""
    vpts, bpts, segs = [], [[], [], [], []], []
    t = 0.0
    if warm is not None:
        vpts.append((0.0, sim.VPRESET * vdd))
        for k, b in enumerate(bits(warm)):
            bpts[k].append((0.0, b * vdd))
        t = start
    for i, (code, share, f_slow) in enumerate(levels):
        if warm is None:
            settle = start if i == 0 else settle_each
        else:
            settle = max(SETTLE_CAL, settle_each) if i == 0 else settle_each
        length = settle + (PERIODS + 1.3) / f_slow
        v = share * vdd
        if not vpts:
            vpts.append((0.0, v))
            for k, b in enumerate(bits(code)):
                bpts[k].append((0.0, b * vdd))
        else:
            vpts += [(t, vpts[-1][1]), (t + EDGE, v)]
            previous = levels[i - 1][0] if i else warm
            if code != previous:
                for k, b in enumerate(bits(code)):
                    bpts[k] += [(t, bpts[k][-1][1]), (t + EDGE, b * vdd)]
        segs.append((code, share, t, t + length, settle))
        t += length
    return vpts, bpts, segs, t


def ring_levels(c, name, levels, folder, slow, fast, start, settle=SETTLE, warm=False):
    """One run over [(code, share, f_guess)] in the order given; levels that do not read
    (too few or unsettled periods, or faster than the step allows) are run again on their
    own with wider margins. Returns ({(code, share): f}, start-up time of the first level's
    ring from en, None with warm). warm: every run starts its ring at the preset first,
    unmeasured (at the bottom of the range the ring starts slowly at the cold corner)."""
    vdd = c["vdd"]
    want_start = not warm
    found, t_start, todo = {}, None, list(levels)
    for attempt in range(TRIES):
        run = name if attempt == 0 else f"{name}_again{attempt}"
        plan = [(code, share, slow * f) for code, share, f in todo]
        tmax = 1.0 / (STEPS * fast * max(f for _, _, f in todo))
        vpts, bpts, segs, tstop = level_schedule(plan, vdd, start, settle,
                                                 todo[0][0] if warm else None)
        sim.run(ring_deck(vpts, bpts, tstop, tmax, temp=c.get("deck_temp")), run, folder)
        w = load_wrdata(Path(folder) / run / "w.dat", ["ckp", "ckn"])
        tc = crossings(w["t"], w["ckp"] - w["ckn"], 0.0, True)
        again, why = [], []
        for (code, share, f_guess), (_, _, t0, t1, wait) in zip(todo, segs):
            try:
                f = window_frequency(tc, t0 + wait, t1, PERIODS, SPREAD)
                if f * tmax * STEPS > 1.0 + 1e-9:
                    raise BenchError(f"{f / 1e9:.3f} GHz is above the step")
            except BenchError as e:
                again.append((code, share, f_guess))
                why.append(f"code {code} at {share} VDD: {e}")
                continue
            found[(code, share)] = f
        if t_start is None and not warm:
            first = segs[0]
            if (todo[0][0], todo[0][1]) in found:
                t_start = startup_time(tc[tc < first[3]], 0.1e-9, found[(todo[0][0], todo[0][1])])
        if not again:
            if t_start is None and want_start:
                raise BenchError(f"{name}: no start-up time (its first level did not read)")
            return found, t_start
        print(f"model bench: {run}: {len(again)} levels run again ({why[0]})", file=sys.stderr)
        todo = again
        slow *= 0.6
        fast *= 1.4
        settle *= 2.5
        start = max(start, START)
        warm = True
    raise BenchError(f"{name}: levels that did not read in {TRIES} runs ({why[0]})")


def period_guess(code, share, ends):
    """Frequency at code and share from codes 0 and 15: the bank adds capacitance linearly in
    the code, so the period is linear in it. ends: {(code, share): f} for codes 0 and 15."""
    t0, t15 = 1.0 / ends[(0, share)], 1.0 / ends[(15, share)]
    return 1.0 / (t15 + (15 - code) / 15.0 * (t0 - t15))


def shape_guess(code, share, cal):
    """Frequency guess at any share from the calibration's shares at codes 0 and 15,
    linear in share between them."""
    known = sorted(CAL_SHARES)
    ends = {}
    for end in (0, 15):
        xs = np.array(known)
        ys = np.array([cal[(end, x)] for x in known])
        ends[(end, share)] = float(np.interp(share, xs, ys))
    return period_guess(code, share, ends)


def ring_table(c, folder, pool, n_list=N_LIST):
    """Every code at the preset and at the gain count's upper level; the bands the search
    will pick for each N of n_list, and their neighbours, over the whole control range.
    Returns ({code: {share: f}}, the ring's start-up time, the codes swept)."""
    vdd = c["vdd"]
    jobs = []
    for end in (0, 15):
        levels = [(end, share, PRIOR_F40[end] * PRIOR_SHAPE[share]) for share in CAL_SHARES]
        jobs.append(pool.submit(ring_levels, c, f"ring_cal{end:02d}", levels, folder,
                                PRIOR_SLOW, PRIOR_FAST, START, SETTLE_CAL))
    table, starts = {}, []
    for j in jobs:
        found, t_start = j.result()
        table.update(found)
        starts.append(t_start)
    start = max(starts) + START_MARGIN

    def runs(wanted, prefix):
        rest = sorted(((code, share, shape_guess(code, share, table)) for code, share in wanted
                       if (code, share) not in table), key=lambda x: x[2])
        if not rest:
            return
        size = math.ceil(len(rest) / PARALLEL)
        jobs = [pool.submit(ring_levels, c, f"{prefix}{k}", rest[k * size:(k + 1) * size], folder,
                            GUESS_SLOW, GUESS_FAST, start, SETTLE, True) for k in range(PARALLEL)]
        for j in jobs:
            table.update(j.result()[0])

    # the search's level and the gain count's upper level, every code
    runs([(code, share) for code in range(16) for share in (0.40, 0.70)], "ring_pre")
    # the picked bands and their neighbours over the control range
    f_pre = {code: table[(code, 0.40)] for code in range(16)}
    swept = set()
    for n in n_list:
        band = sar_band(f_pre, n * F_REF)
        swept |= {k for k in (band - 1, band, band + 1) if 0 <= k <= 15}
    runs([(code, share) for code in sorted(swept) for share in SHARES], "ring_sweep")
    out = {code: {share: f for (k, share), f in table.items() if k == code} for code in range(16)}
    return out, max(starts), sorted(swept)


def lock_points_run(c, name, points, folder, start, divider):
    """The lock points in turn, each a step of 2 GAIN_STEP across it. points: [(n, code,
    v_lock, f_lock)]. Returns ({n: (k, f_minus, f_plus)}, crossings, fb edges, steps),
    steps being [(n, t_step, t_end)]."""
    vdd = c["vdd"]
    vpts, bpts, segs = [], [[], [], [], []], []
    t = 0.0
    for i, (n, code, v, f) in enumerate(points):
        settle = start if i == 0 else 2 * SETTLE
        minus = settle + (GAIN_PERIODS + 1.3) / (GUESS_SLOW * f)
        plus = 2 * SETTLE + (GAIN_PERIODS + 1.3) / (GUESS_SLOW * f)
        if i == 0:
            vpts.append((0.0, v - GAIN_STEP))
            for k, b in enumerate(bits(code)):
                bpts[k].append((0.0, b * vdd))
        else:
            vpts += [(t, vpts[-1][1]), (t + EDGE, v - GAIN_STEP)]
            for k, b in enumerate(bits(code)):
                bpts[k] += [(t, bpts[k][-1][1]), (t + EDGE, b * vdd)]
        t_step = t + minus
        vpts += [(t_step, v - GAIN_STEP), (t_step + 10e-12, v + GAIN_STEP)]
        segs.append((n, t, t_step, t_step + plus, settle))
        t = t_step + plus
    steps = GAIN_STEPS if divider else STEPS
    tmax = 1.0 / (steps * GUESS_FAST * max(p[3] for p in points))
    if divider:
        # fb's edges are taken from the settled ring on, either side of the steps, and the
        # run stops once it has shown them rather than at their latest time. Its next stop
        # is an fb period after the first edge, with room for the ring 2% slow.
        n, f = points[-1][0], points[-1][3]
        stop = {"t_gain": t, "t_from": start, "t_fb": 1.02 * n / f, "t_look": 0.1 * n / f}
        t_end = max(t, start + (DIV_FB_EDGES + 0.3) * n / f)
        vals = sim.run(ring_deck(vpts, bpts, t_end, tmax, divider=stop, temp=c.get("deck_temp")), name,
                       folder, stopped="t_stopped")
        t_end = vals.get("t_stopped", t_end)
    else:
        sim.run(ring_deck(vpts, bpts, t, tmax, temp=c.get("deck_temp")), name, folder)
        t_end = t
    names = ["ckp", "ckn", "fb"] if divider else ["ckp", "ckn"]
    w = load_wrdata(Path(folder) / name / "w.dat", names)
    if w["t"][-1] < t_end - 1e-12:
        raise BenchError(f"{name}: the run ended at {w['t'][-1] * 1e9:.3f} ns, not at {t_end * 1e9:.3f} ns")
    segs[-1] = segs[-1][:3] + (t_end,) + segs[-1][4:]
    tc = crossings(w["t"], w["ckp"] - w["ckn"], 0.0, True)
    out = {}
    for (n, code, v, f), (_, t0, t_step, t1, settle) in zip(points, segs):
        f_minus = window_frequency(tc, t0 + settle, t_step, GAIN_PERIODS, 0.002)
        f_plus = window_frequency(tc, t_step + 2 * SETTLE,
                                  t_step + 2 * SETTLE + (GAIN_PERIODS + 1.3) / (GUESS_SLOW * f),
                                  GAIN_PERIODS, 0.002)
        out[n] = (gain_from_step(v - GAIN_STEP, f_minus, v + GAIN_STEP, f_plus), f_minus, f_plus)
    tfb = crossings(w["t"], w["fb"], vdd / 2, True) if divider else None
    return out, tc, tfb, [(n, t_step, t1) for n, _, t_step, t1, _ in segs]


def divider_delay(tc, tfb, t0, t1, n):
    """Ring edge to fb edge: each fb rising edge in [t0, t1] against the ring's last rising
    crossing before it; every fb period must hold n ring cycles."""
    tc = np.asarray(tc)
    tfb = np.asarray(tfb)
    tfb = tfb[(tfb > t0) & (tfb < t1)]
    if len(tfb) < 2:
        raise BenchError(f"{len(tfb)} fb edges: the divider did not count")
    counts = [int(np.sum((tc > a) & (tc <= b))) for a, b in zip(tfb[:-1], tfb[1:])]
    if any(k != n for k in counts):
        raise BenchError(f"ring cycles per fb period {counts}, not {n}")
    lags = [e - tc[tc < e][-1] for e in tfb if np.any(tc < e)]
    return float(np.median(lags))


def lock_runs(c, points, folder, start, pool):
    """Gains at every lock point; the control path's pole and delay and the divider's delay
    at N = 16."""
    p16 = [p for p in points if p[0] == 16]
    others = [p for p in points if p[0] != 16]
    j16 = pool.submit(lock_points_run, c, "lock_n16", p16, folder, start, True)
    jot = pool.submit(lock_points_run, c, "lock_other", others, folder, start, False) if others else None
    gains, tc, tfb, steps = j16.result()
    if jot:
        gains.update(jot.result()[0])
    n, t_step, t_end = steps[0]
    sel = tc[(tc > t_step - 1.0e-9) & (tc < t_step + 1.5e-9)]
    pole, delay, _ = fit_pole_delay(sel[:-1], sel[1:], t_step)
    t_div = divider_delay(tc, tfb, start, t_end, 16)
    return gains, pole, delay, t_div


def pump_deck(trims, temp=None):
    """DC runs: UP and DN currents at each of four trims over the control range, with the
    V-to-I's bias (benches/model/pump.sp)."""
    if len(trims) != 4:
        raise BenchError(f"the pump deck runs four trims, not {len(trims)}")
    names = ("trim_lo", "trim_nom", "trim_mid", "trim_hi")
    return model_deck("pump.sp", dict(zip(names, trims)), temp=temp)


def read_dc(path, columns=1):
    d = np.loadtxt(path)
    if d.ndim != 2 or d.shape[1] != 2 * columns or len(d) < 3:
        raise BenchError(f"{path}: unexpected shape")
    return d[:, 0], [d[:, 2 * k + 1] for k in range(columns)]


def zero_crossing(x, y):
    """x where y crosses zero (linear interpolation), and dy/dx there; one crossing only."""
    above = np.asarray(y) > 0
    idx = np.where(above[:-1] != above[1:])[0]
    if len(idx) != 1:
        raise BenchError(f"{len(idx)} zero crossings where one was expected")
    k = idx[0]
    x0 = x[k] - y[k] * (x[k + 1] - x[k]) / (y[k + 1] - y[k])
    return x0, (y[k + 1] - y[k]) / (x[k + 1] - x[k])


def pump_table(c, folder):
    """UP and DN currents at each trim of PUMP_TRIMS over PUMP_SHARES of VDD (run dc):
    (trims, {trim: (v, i_up, i_dn)}), both currents positive."""
    trims = PUMP_TRIMS
    sim.run(pump_deck(trims, c.get("deck_temp")), "dc", folder)
    d = Path(folder) / "dc"
    pump = {}
    for code in trims:
        v, (i_up,) = read_dc(d / f"up_{code}.dat")
        _, (i_dn,) = read_dc(d / f"dn_{code}.dat")
        if len(v) != len(PUMP_SHARES) or not np.allclose(v, np.array(PUMP_SHARES) * c["vdd"]):
            raise BenchError(f"pump at trim {code}: the sweep is not PUMP_SHARES of VDD")
        # the source's current flows from the node into it: UP positive, DN negative
        pump[code] = (v, i_up, -i_dn)
        if not (np.all(i_up > 0) and np.all(-i_dn > 0)):
            raise BenchError(f"pump at trim {code}: a current of the wrong sign")
    return trims, pump


def pump_runs(c, folder):
    """The pump, the preset and the monitor, each in a DC deck of its own (runs dc,
    dc_preset, dc_vmon): a sweep then solves only the block it measures."""
    trims, pump = pump_table(c, folder)
    sim.run(model_deck("preset.sp", {}), "dc_preset", folder)
    sim.run(model_deck("vmon.sp", {}), "dc_vmon", folder)
    d = Path(folder) / "dc_preset"
    v, (i_pre,) = read_dc(d / "pre_lo.dat")
    # the source's current is the preset's output, falling as the node rises past the level
    lo_v, slope = zero_crossing(v, i_pre)
    pre = {"pre_lo_v": lo_v, "pre_r": -1.0 / slope}
    v, (i_pre,) = read_dc(d / "pre_hi.dat")
    hi_v, slope_hi = zero_crossing(v, i_pre)
    pre["pre_hi_v"] = hi_v
    pre["pre_r"] = max(pre["pre_r"], -1.0 / slope_hi)
    if not pre["pre_r"] > 0:
        raise BenchError(f"preset: source resistance {pre['pre_r']:.4g} Ohm is not positive")
    v, (lo, hi) = read_dc(Path(folder) / "dc_vmon" / "mon.dat", 2)
    mon = {"vmon_lo_v": zero_crossing(v, lo - c["vdd"] / 2)[0],
           "vmon_hi_v": zero_crossing(v, hi - c["vdd"] / 2)[0]}
    return trims, pump, pre, mon


def pfd_deck():
    """The PFD driving the pump's switches (benches/model/pfd.sp): one pair of edges at
    each fb offset of PFD_OFFSETS, PFD_SPACING apart. Returns the deck and the (ref, fb)
    edge times."""
    t0 = 1e-9
    ref_pts, fb_pts, edges = [(0, 0)], [(0, 0)], []
    for k, off in enumerate(PFD_OFFSETS):
        tr = t0 + k * PFD_SPACING
        tf = tr + off
        for pts, te in ((ref_pts, tr), (fb_pts, tf)):
            pts += [(te - EDGE / 2, 0), (te + EDGE / 2, "{vdd}"), (te + PFD_SPACING / 2 - EDGE / 2, "{vdd}"),
                    (te + PFD_SPACING / 2 + EDGE / 2, 0)]
        edges.append((tr, tf))
    values = {"rclk": R_SRC_REF, "rsrc": R_SRC}
    tran = (t0 + len(PFD_OFFSETS) * PFD_SPACING,)
    return model_deck("pfd.sp", values, {"Vref": ref_pts, "Vfb": fb_pts}, tran), edges


def pump_offset(t, i_out, edges, period=T_REF):
    """The pump's timing offset x of q = gain (error - x) over a reference period, from the
    charge of each pair of edges (ref, fb), the error being fb's edge less ref's. The charge
    is taken from a quarter spacing before each pair to three quarters after, with the
    standing current (the pump's leakage, read before each pair) taken out. That current's
    charge over a whole reference period then goes back in as offset, since the loop and
    the model see one comparison a period."""
    t = np.asarray(t)
    i_out = np.asarray(i_out)
    q, errors, leak = [], [], []
    for t_ref, t_fb in edges:
        t0 = min(t_ref, t_fb) - PFD_SPACING / 4
        t1 = t0 + PFD_SPACING
        sel = (t >= t0) & (t <= t1)
        quiet = (t >= t0) & (t <= min(t_ref, t_fb) - 2 * EDGE)
        if t0 < t[0] or t1 > t[-1] or np.sum(sel) < 10 or np.sum(quiet) < 2:
            raise BenchError(f"pump charge: the window at {t_ref * 1e9:.2f} ns leaves the run")
        standing = float(np.mean(i_out[quiet]))
        q.append(float(_trapezoid(i_out[sel], t[sel])) - standing * (t1 - t0))
        errors.append(t_fb - t_ref)
        leak.append(standing)
    try:
        gain, offset = charge_fit(q, errors)
    except sim.SimError as e:
        raise BenchError(f"pump charge: {e}")
    return offset - float(np.mean(leak)) * period / gain


def pfd_run(c, folder):
    """The reset pulse and the pump's timing offset (PFD and pump skew, with the pump's own
    mismatch over the reset pulse taken out, since the model's pump tables carry it)."""
    deck, edges = pfd_deck()
    sim.run(deck, "pfd", folder)
    w = load_wrdata(Path(folder) / "pfd" / "w.dat", ["up", "dn", "i"])
    widths = reset_pulse(w["t"], w["up"], w["dn"], c["vdd"], edges)
    t_rst = 0.5 * (widths[0][0] + widths[0][1])
    # the detector's gain: UP minus DN width follows the offset
    for (wu, wd), off in zip(widths, PFD_OFFSETS):
        if abs((wu - wd) - off) > 10e-12:
            raise BenchError(f"PFD: UP - DN width {1e12 * (wu - wd):.1f} ps for a {1e12 * off:.0f} ps offset")
    return t_rst, pump_offset(w["t"], w["i"], edges)


def model_offset(offset, t_rst, i_up, i_dn):
    """The model's cp_offset from the measured one: the model's UP and DN tables already give
    (i_up - i_dn) t_rst of charge at each comparison, which the measured offset holds too."""
    if not (i_up > 0 and i_dn > 0 and t_rst > 0):
        raise BenchError("pump offset: no pump current or reset pulse")
    return offset + (i_up - i_dn) * t_rst / i_up


def bias_deck(ramp=BIAS_RAMP):
    """The pump's bias from the release of reset (benches/model/bias.sp): the V-to-I's en
    rising from BIAS_EN over `ramp`, pump_en high, UP on, vctrl held at the preset."""
    en = [(0.0, 0), (BIAS_EN, 0), (BIAS_EN + ramp, "{vdd}")]
    return model_deck("bias.sp", {"rsrc": R_SRC}, {"venx": en}, (BIAS_RUN,))


def settle_time(t, y, t0, tol=0.01, tail=5e-9):
    """From t0 to the last time y is more than tol off its final value (mean of the last
    `tail` seconds); the run must end settled."""
    t = np.asarray(t)
    y = np.asarray(y)
    final = float(np.mean(y[t >= t[-1] - tail]))
    if final == 0:
        raise BenchError("no final value to settle to")
    off = np.where(np.abs(y / final - 1.0) > tol)[0]
    if not len(off):
        return 0.0
    t_last = t[off[-1]]
    if t_last > t[-1] - tail:
        raise BenchError("not settled by the end of the run")
    return max(t_last - t0, 0.0)


def bias_run(c, folder):
    sim.run(bias_deck(), "bias", folder)
    w = load_wrdata(Path(folder) / "bias" / "w.dat", ["i"])
    return settle_time(w["t"], w["i"], BIAS_EN + BIAS_RAMP / 2)


# ==========================================================================
#  The model
# ==========================================================================

MODEL_SV = [ROOT / "model" / "liftring_model.sv", ROOT / "model" / "liftring_check.sv",
            ROOT / "model" / "liftring_pll.sv"]
PLL_TB = ROOT / "benches" / "model_pll_tb.sv"
ALONE_TB = ROOT / "benches" / "model_alone_tb.sv"
# The C++ is compiled once as one file at -Og: half the compiler's time of -O1 in separate
# files, for model runs of a few seconds each. Loops are left rolled, as in the logic
# bench: unrolled, the model's parameter and history loops gave 2.6 times the C++ and
# 1.7 times the compiler's time, for the same output.
VERILATOR = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs",
             "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY", "--unroll-count", "4",
             "-CFLAGS", "-Og", "-MAKEFLAGS", "VM_PARALLEL_BUILDS=0"]


def run_cmd(cmd, log, cwd):
    r = subprocess.run([str(x) for x in cmd], cwd=cwd, stdout=subprocess.PIPE,
                       stderr=subprocess.STDOUT, text=True, errors="replace")
    Path(log).write_text(r.stdout)
    if r.returncode != 0:
        tail = "\n".join(r.stdout.splitlines()[-10:])
        raise BenchError(f"{Path(cmd[0]).name} exited {r.returncode} ({log}):\n{tail}")
    return r.stdout


def build(top, sources, folder):
    """Verilator build in folder/obj; a binary there newer than every source is used again."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / "obj" / f"V{top}"
    if binary.exists() and all(Path(x).stat().st_mtime < binary.stat().st_mtime for x in sources):
        return binary
    run_cmd(VERILATOR + ["--top-module", top, "-Mdir", folder / "obj"] + sources,
            folder / "build.log", folder)
    return folder / "obj" / f"V{top}"


def logic_cold_start(params, n, n_next, lock_cycles, folder, name):
    """The logic's RTL with the model, built as the model bench builds them, through one
    cold start at N on the parameter file params. Returns the run log's fields."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no logic in rtl/")
    folder = Path(folder)
    binary = build("model_pll_tb", sources + MODEL_SV + [PLL_TB], folder)
    text = run_cmd([binary, f"+model_params={params}", f"+n={n}", f"+n_next={n_next}",
                    f"+lock_cycles={lock_cycles}", "+locked_cycles=0"], folder / f"{name}.log", folder)
    return parse_run_log(text)


def logic_pick(fields, vdd):
    """Band, trim and control voltage at lock from the run log's 'run cold' line; a run
    that did not lock, failed its calibration or an assertion, or reads out of range
    raises."""
    cold = fields.get("cold")
    end = fields.get("end")
    if cold is None or end is None:
        raise BenchError("the logic's run printed no cold start or no end")
    if end.get("assert_failures") != 0:
        raise BenchError(f"the logic's run had {end.get('assert_failures')} assertion failures")
    if cold.get("locked") != 1 or cold.get("cal_done") != 1 or cold.get("cal_fail") != 0:
        raise BenchError(f"the logic's cold start did not lock cleanly: {cold}")
    band, trim, v = cold.get("band"), cold.get("trim"), cold.get("vctrl")
    if band not in range(16) or trim not in range(32):
        raise BenchError(f"band {band} or trim {trim} out of range")
    if v is None or not 0.0 < v < vdd:
        raise BenchError(f"control voltage {v} V outside 0..{vdd} V")
    return int(band), int(trim), float(v)


def run_alone(band, trim, n, vctrl0, vc1_0, step, cycles, params, folder):
    """The model alone from a given state: band, trim and N fixed, hold = 0, pump_en = 1,
    vctrl and the C1 node at vctrl0 and vc1_0 (V), fb's first edge `step` seconds after the
    first reference edge at 2 ns (positive: the reference leads). Returns (times, phase
    errors) at each of `cycles` reference edges, in seconds."""
    folder = Path(folder)
    binary = build("model_alone_tb", [MODEL_SV[0], ALONE_TB], folder)
    out = folder / "pe.txt"
    run_cmd([binary, f"+model_params={params}", f"+band={band}", f"+trim={trim}", f"+n={n}",
             f"+cycles={cycles}", f"+out={out}", f"+model_vctrl0={vctrl0:.9g}",
             f"+model_vc10={vc1_0:.9g}", f"+model_fb_first={2e-9 + step:.9g}"],
            folder / "run.log", folder)
    lines = out.read_text().splitlines()
    failed = [l for l in lines if l.startswith("# assert_failures") and l.split()[-1] != "0"]
    stopped = [l for l in lines if l.startswith("# stopped")]
    if failed or stopped:
        raise BenchError(f"model alone: {(failed + stopped)[0]}")
    data = np.array([[float(x) for x in l.split()[:2]] for l in lines if not l.startswith("#")])
    if len(data) != cycles:
        raise BenchError(f"model alone: {len(data)} phase errors, {cycles} asked")
    return data[:, 0], data[:, 1]


# ==========================================================================
#  The bench
# ==========================================================================

def measure(c, folder, n_list=N_LIST):
    """Every block at the corner: returns the parameter set and the lock points. n_list:
    the divide ratios whose bands are swept and whose lock points are measured (N = 16
    must be among them)."""
    netlist = Path(c["netlist"]).read_text(errors="replace")
    for cell, ports in DECK_PORTS.items():
        if subckt_ports(netlist, cell) != ports.split():
            raise BenchError(f"{cell}: ports {' '.join(subckt_ports(netlist, cell))}, the decks "
                             f"in benches/model connect {ports}")
    vdd = c["vdd"]

    pre = " and ".join(f"ring_pre{k}" for k in range(PARALLEL))
    sweep = " and ".join(f"ring_sweep{k}" for k in range(PARALLEL))
    note(f"ring table: runs ring_cal00 and ring_cal15 (start-up, scale), {pre} (every code at "
         f"0.40 and 0.70 VDD), {sweep} (the bands picked at N {', '.join(map(str, n_list))} and "
         f"their neighbours); pump, preset and monitor: runs dc, dc_preset and dc_vmon; under {folder}")
    with ThreadPoolExecutor(PARALLEL) as pool:
        dc = pool.submit(pump_runs, c, folder)
        table, t_start, swept = ring_table(c, folder, pool, n_list)
        trims, pump, pre, mon = dc.result()

    # lock points by the band search's rule
    f_pre = {code: table[code][0.40] for code in range(16)}
    points = []
    for n in n_list:
        code = sar_band(f_pre, n * F_REF)
        v = control_for([(s * vdd, f) for s, f in table[code].items()], n * F_REF)
        if v is None:
            note(f"N {n}: band {code} does not reach {n * F_REF / 1e9:.2f} GHz; no lock point measured")
            continue
        points.append((n, code, v, n * F_REF))
    if not any(p[0] == 16 for p in points):
        raise BenchError("no lock point at N = 16: the divider and the control path are measured there")

    lock = "lock_n16 and lock_other" if len(points) > 1 else "lock_n16"
    note(f"lock points, control path and divider: runs {lock}; PFD: run pfd; pump bias: run bias")
    with ThreadPoolExecutor(PARALLEL) as pool:
        pf = pool.submit(pfd_run, c, folder)
        bs = pool.submit(bias_run, c, folder)
        t_rst, offset = pf.result()
        t_bias = bs.result()
    with ThreadPoolExecutor(PARALLEL) as pool:
        gains, pole, delay, t_div = lock_runs(c, points, folder, t_start + START_MARGIN, pool)

    lpf = filter_values((ROOT / "netlist" / "lpf.sp").read_text(), c["rscale"], c["cscale"])
    trim_pfd = int(re.search(r"^\.param\s+trim\s*=\s*(\d+)", (DECKS / "pfd.sp").read_text(), re.M).group(1))
    v_pfd = 0.5 * vdd
    up_pfd, dn_pfd = (float(np.interp(v_pfd, pump[trim_pfd][0], pump[trim_pfd][k])) for k in (1, 2))
    params = {"vdd": vdd, "f_ref": F_REF, "t_rst": t_rst,
              "cp_offset": model_offset(offset, t_rst, up_pfd, dn_pfd),
              "r_lpf": lpf["r"], "c1_lpf": lpf["c1"], "c2_lpf": lpf["c2"],
              "pre_lo_v": pre["pre_lo_v"], "pre_hi_v": pre["pre_hi_v"], "pre_r": pre["pre_r"],
              "vmon_lo_v": mon["vmon_lo_v"], "vmon_hi_v": mon["vmon_hi_v"],
              "vco_pole_hz": pole, "vco_delay": delay,
              "t_ring_start": t_start, "t_bias_start": t_bias, "t_div": t_div}
    pump_params(params, trims, pump)
    # the band table, with each lock point's two step levels in its band
    lock = {}
    steps = []
    for n, code, v_lock, f_lock in points:
        k, f_minus, f_plus = gains[n]
        lock[n] = {"band": code, "v": v_lock, "kvco": k}
        steps.append((code, v_lock, f_minus, f_plus))
    table_params(params, table, steps, vdd)
    extra = {"f_pre": f_pre, "pump": pump, "trims": trims, "lock": lock, "table": table,
             "steps": steps}
    return params, extra


def pump_params(params, trims, pump):
    """The pump table into params: {trim: (v, i_up, i_dn)} at the trims given."""
    params["cp_nt"] = len(trims)
    params["cp_nv"] = len(PUMP_SHARES)
    v = pump[trims[0]][0]
    for j, x in enumerate(v):
        params[f"cp_v_{j}"] = x
    for k, code in enumerate(trims):
        params[f"cp_trim_{k}"] = code
        for j in range(len(v)):
            params[f"cp_up_{k}_{j}"] = pump[code][1][j]
            params[f"cp_dn_{k}_{j}"] = pump[code][2][j]


def table_params(params, table, steps, vdd):
    """The band table into params: every measured share of VDD, and at each lock point
    (code, v, f_minus, f_plus) its two step levels GAIN_STEP either side."""
    for code in range(16):
        pts = {round(s * vdd, 9): f for s, f in table[code].items()}
        for code_n, v_lock, f_minus, f_plus in steps:
            if code_n == code:
                # a coarse level within a millivolt of a step level gives way to it
                for v, f in ((v_lock - GAIN_STEP, f_minus), (v_lock + GAIN_STEP, f_plus)):
                    for x in [x for x in pts if abs(v - x) < 1e-3]:
                        del pts[x]
                    pts[round(v, 9)] = f
        vs = sorted(pts)
        params[f"vco_nv_{code}"] = len(vs)
        for j, x in enumerate(vs):
            params[f"vco_v_{code}_{j}"] = x
            params[f"vco_f_{code}_{j}"] = pts[x]


def pump_at(extra, trim, v):
    """Mean of UP and DN at a trim and control voltage, from the measured table."""
    trims = extra["trims"]
    t = min(max(trim, trims[0]), trims[-1])
    k = max(i for i in range(len(trims) - 1) if trims[i] <= t) if t < trims[-1] else len(trims) - 2
    x = (t - trims[k]) / (trims[k + 1] - trims[k])

    def at(code):
        vv, up, dn = extra["pump"][code]
        return 0.5 * (np.interp(v, vv, up) + np.interp(v, vv, dn))
    return (1 - x) * at(trims[k]) + x * at(trims[k + 1])


def model_runs(c, folder, params_file):
    """Cold start at every N with the logic, each followed by an N change once locked."""
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise BenchError("no logic in rtl/: the model runs close the loop with it")
    binary = build("model_pll_tb", sources + MODEL_SV + [PLL_TB], Path(folder) / "pll")
    results = {}
    for n in N_LIST:
        log = Path(folder) / "pll" / f"run_n{n}.log"
        text = run_cmd([binary, f"+model_params={params_file}", f"+n={n}", f"+n_next={N_CHANGE[n]}",
                        f"+lock_cycles={LOCK_CYCLES_MAX}", f"+locked_cycles={LOCKED_CYCLES}"],
                       log, Path(folder) / "pll")
        results[n] = (parse_run_log(text), log, text)
    return results


def main():
    try:
        c = sim.need_signoff_env()
    except sim.SimError as e:
        print(f"model bench: {e}", file=sys.stderr)
        return 1
    folder = c["dir"]
    note(f"corner {c['name']}: {c['process']} models, {c['vdd']} V, {c['temp']} C, "
         f"R x{c['rscale']}, C x{c['cscale']}")
    try:
        params, extra = measure(c, folder)
        params_file = folder / "model.params"
        header = [f"generated by benches/modelbench.py (the model bench) at corner {c['name']}",
                  f"run: signoff sim signoff/liftring.toml model --corner {c['name']}"]
        write_params(params_file, params, header)
        note(f"block figures: model.params in {folder}")
        sim.emit("t_rst_ps", params["t_rst"] * 1e12)
        sim.emit("cp_offset_ps", params["cp_offset"] * 1e12)
        sim.emit("t_div_ps", params["t_div"] * 1e12)
        sim.emit("vco_pole_ghz", params["vco_pole_hz"] * 1e-9)
        sim.emit("vco_delay_ps", params["vco_delay"] * 1e12)
        sim.emit("ring_start_ns", params["t_ring_start"] * 1e9)
        sim.emit("bias_start_ns", params["t_bias_start"] * 1e9)
        sim.emit("preset_lo_v", params["pre_lo_v"])
        sim.emit("preset_hi_v", params["pre_hi_v"])
        sim.emit("preset_r_ohm", params["pre_r"])
        for n, lk in sorted(extra["lock"].items()):
            sim.emit(f"kvco_n{n}_ghz_per_v", lk["kvco"] * 1e-9)

        runs = model_runs(c, folder, params_file)

        # a band picked by the logic other than the one predicted (its count is within a
        # step of the target there): the gain is measured again at its own lock point
        again = []
        for n, (fields, log, text) in runs.items():
            cold = fields.get("cold", {})
            if cold.get("locked", 0) != 1:
                continue
            lk = extra["lock"].get(n)
            if lk is None or lk["band"] != int(cold["band"]):
                again.append((n, int(cold["band"]), cold["vctrl"], n * F_REF))
        if again:
            note("gain at the lock points of bands the logic picked against the prediction: "
                 + ", ".join(f"run lock_again_n{p[0]} (band {p[1]})" for p in again))
            with ThreadPoolExecutor(PARALLEL) as pool:
                jobs = [pool.submit(lock_points_run, c, f"lock_again_n{p[0]}", [p], folder,
                                    params["t_ring_start"] + START_MARGIN, False) for p in again]
                for p, j in zip(again, jobs):
                    k, f_minus, f_plus = j.result()[0][p[0]]
                    extra["lock"][p[0]] = {"band": p[1], "v": p[2], "kvco": k}
                    extra["steps"] = [x for x in extra["steps"] if x[0] != p[1]
                                      or abs(x[1] - p[2]) > 2 * GAIN_STEP]
                    extra["steps"].append((p[1], p[2], f_minus, f_plus))
                    sim.emit(f"kvco_n{p[0]}_band{p[1]}_ghz_per_v", k * 1e-9)
            # the model again with those steps in its table, so that its figures and the
            # parameter file agree
            table_params(params, extra["table"], extra["steps"], c["vdd"])
            write_params(params_file, params, header)
            note("model runs again with the new lock points in the band table")
            runs = model_runs(c, folder, params_file)
            for n, (fields, log, text) in runs.items():
                cold = fields.get("cold", {})
                if cold.get("locked", 0) == 1 and extra["lock"][n]["band"] != int(cold["band"]):
                    raise BenchError(f"N {n}: the logic picked band {int(cold['band'])} on the second run")

        lock_s, bw, pm, fails, loops = {}, {}, {}, {}, {}
        for n, (fields, log, text) in runs.items():
            note(f"N {n}: cold start and the change to N {N_CHANGE[n]}, model run {log.name} "
                 f"in {log.parent}")
            cold = fields.get("cold", {})
            try:
                fails[n] = run_failures(fields)
            except BenchError as e:
                raise BenchError(f"N {n}: {e} ({log})")
            try:
                lock_s[n] = lock_time({"locked": cold.get("locked", 0), "t_lock": cold.get("t_lock", 0),
                                   "t_release": cold.get("t_from", 0)})
            except BenchError as e:
                note(f"N {n}: {e}")
                lock_s[n] = float("inf")
                continue
            band, trim, v_lock = int(cold["band"]), int(cold["trim"]), cold["vctrl"]
            lk = extra["lock"].get(n)
            if lk is None or lk["band"] != band:
                raise BenchError(f"N {n}: the logic picked band {band}, the bench measured the "
                                 f"gain in band {lk['band'] if lk else None}")
            loop = {"icp": pump_at(extra, trim, v_lock), "kvco": lk["kvco"], "n": n,
                    "r": params["r_lpf"], "c1": params["c1_lpf"], "c2": params["c2_lpf"],
                    "pole": params["vco_pole_hz"], "delay": params["vco_delay"],
                    "t_div": params["t_div"]}
            bw[n], pm[n] = unity_gain(loop)
            loops[n] = (loop, band, trim, v_lock)
            sim.emit(f"band_n{n}", band, "{:d}")
            sim.emit(f"trim_n{n}", trim, "{:d}")
            sim.emit(f"vctrl_lock_n{n}_v", v_lock)
            sim.emit(f"icp_n{n}_ua", loop["icp"] * 1e6)
            sim.emit(f"bw_n{n}_mhz", bw[n] * 1e-6)
            sim.emit(f"pm_n{n}_deg", pm[n])
            sim.emit(f"lock_n{n}_us", lock_s[n] * 1e6)
            change = fields.get("change", {})
            if change.get("locked", 0) == 1:
                sim.emit(f"relock_n{n}_to_n{N_CHANGE[n]}_us", (change["t_lock"] - change["t_from"]) * 1e6)
            else:
                note(f"N {n}: no relock after the change to N {N_CHANGE[n]}")
            sim.emit(f"assert_failures_n{n}", fails[n], "{:d}")

        note("worst over every N (the rows)")
        if not all(map(math.isfinite, lock_s.values())):
            note("a cold start did not lock: the run's length stands as its lock time")
        for name, value in row_figures(bw, pm, lock_s, fails, LOCK_CYCLES_MAX * T_REF).items():
            sim.emit(name, value, "{:d}" if name == "assert_failures" else "{:.6g}")

        # jitter budget at the N = 16 lock; its noise goes into the parameter file for the
        # model's later runs (the cold starts above ran before it, noiseless)
        if 16 not in loops:
            raise BenchError("no lock at N = 16: the jitter budget has no loop")
        loop16, band16, trim16, v16 = loops[16]
        noiseless = dict(params)
        noise = budget.report(c, folder / "budget", band16, v16, trim16, loop16, params, open_loop)
        params.update(budget.model_params(noise))
        write_params(params_file, params, header)
        note(f"model.params in {folder} now holds the budget's noise: vco_pn_hz, cp_in_a2hz, noise_seed")
        if len(bw) != len(N_LIST):
            raise BenchError(f"bandwidth for {len(bw)} of {len(N_LIST)} divide ratios")

        # the trim held while the temperature moves between its ends, noiseless as the
        # cold starts above
        import drift
        binary = build("model_pll_tb", sorted((ROOT / "rtl").glob("*.sv")) + MODEL_SV + [PLL_TB],
                       Path(folder) / "pll")
        rows = drift.check(c, folder, noiseless, extra, binary)
        note("worst over both directions and every N (the drift rows)")
        for name, value in rows.items():
            sim.emit(name, value, "{:d}" if name == "drift_failures" else "{:.6g}")
    except (BenchError, sim.SimError) as e:
        print(f"# FAILED: {e}")
        print(f"model bench: {e}", file=sys.stderr)
        return 1
    return 0


def copy_params(corner, source, target):
    """A run's parameter file into tests/cases/, its first line naming the generator and run."""
    source = Path(source)
    params = read_params(source)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.DEVNULL).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "benches", "model", "netlist", "rtl"],
                               cwd=ROOT, text=True, stdout=subprocess.PIPE,
                               stderr=subprocess.DEVNULL).stdout.strip()
        if commit and dirty:
            commit += " with uncommitted changes"
    except OSError:
        commit = ""
    stamp = subprocess.run(["date", "-u", "+%Y-%m-%d %H:%M UTC"], text=True,
                           stdout=subprocess.PIPE).stdout.strip()
    run = source.parent.resolve().relative_to(ROOT.resolve()) if source.resolve().is_relative_to(ROOT.resolve()) \
        else source.parent.name
    write_params(target, params,
                 [f"generated by make model-params (benches/modelbench.py) from the model bench run "
                  f"at {corner}, {run}, commit {commit or 'unknown'}, {stamp}; do not edit"])


if __name__ == "__main__":
    if len(sys.argv) == 5 and sys.argv[1] == "copy-params":
        try:
            copy_params(*sys.argv[2:])
        except (BenchError, OSError) as e:
            print(f"copy-params: {e}", file=sys.stderr)
            sys.exit(1)
        sys.exit(0)
    sys.exit(main())
