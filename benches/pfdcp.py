#!/usr/bin/env python3
# ============================================================================
#  pfdcp.py : PFD and pump bench over mismatch seeds
# ============================================================================
import math
import re
import sys
import tomllib
import zlib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
import modelbench  # noqa: E402
from modelbench import BenchError, ring_levels, sar_band, search_rule, worst, PRIOR_F40  # noqa: E402

DECKS = Path(__file__).resolve().parent / "pfdcp"
F_REF = sim.F_REF
T_REF = 1.0 / F_REF
JUDGED = "ss_hot"           # the corner of rows static_phase_error and ref_spur

# ---- mismatch ----
SEEDS = (1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16)

# ---- lock runs ----
TRIM_LOCK  = 8              # before trim
OFFSETS    = (-100e-12, 0.0, 100e-12)   # fb after ref, run A
WARM       = 0              # cycles before the first counted comparison (the PFD starts reset)
SETTLE     = 0              # cycles after each offset change (one more moved the offset by 0.2 ps)
COUNT      = 1              # comparisons counted at each offset
RIPPLE     = 1              # run B: whole reference periods of ripple
TMAX_LOCK  = 200e-12        # between edges; chgtol sets the step at them
GROUP      = 1              # seeds a deck in run A
EDGE       = 20e-12
# The run ends just past the reference's falling edge that closes the last window, the
# last breakpoint its steps depend on. A 200 ps tail gave the same figures to every digit.
TAIL       = 20e-12         # run on after the last counted window

# ---- the logic's pick ----
# The logic's own rule, RTL closed around the loop model on the committed parameter set
# of the run's own conditions, gives the band, the trim and the lock point that the spur
# and the droop are judged at. A run away from its corner's own conditions (--at) takes
# the set named by the settings that differ, which make model-params writes.
PICK_PARAMS = sim.ROOT / "tests" / "cases"
LIMITS      = sim.ROOT / "signoff" / "liftring.limits.toml"
PICK_N      = 16
PICK_CYCLES = 2500          # reference cycles allowed for the cold start to lock

# ---- reference lost ----
DETECT      = 3             # fb edges after the last reference edge, the third of which stops the pump
# pump_en falls this long after the last reference edge. While DN is on the ring slows, so
# the logic bench with the model measured 13.24-13.60 ns over the three parameter sets,
# not 3 x 4 ns. The deck's fb periods after the first lost comparison are spread evenly
# up to here, which places fb's fall and next rise, where the PFD stops DN, later than
# the chip's.
T_STOP      = 14e-9
TMAX_DROOP  = 200e-12
SETTLE_HOLD = 30e-9         # C1 and C2 share their charge (R1 C2 under 4 ns)
HOLD_SPAN   = 10e-6

# ---- start from the pump's enable ----
START_OFFSET = 400e-12      # fb after ref at the first comparison, as in the loop bench's step

# ---- acquisition ripple at the top trim ----
RIPPLE_TRIM   = 31
RIPPLE_PULSES = 4           # full-period pulses in a row, as in a cycle slip
RIPPLE_GAP    = 300e-12     # each pulse ends this long before the next reference edge

# ---- window and monitor ----
WINDOW_TRIMS = (0, 8, 31)
F_TARGET     = 16 * F_REF   # 4 GHz

# ---- ring runs ----
RING_SHARES = tuple(round(0.40 + 0.03 * k, 2) for k in range(11))   # 0.40 .. 0.70 VDD
RING_SLOW, RING_FAST = 0.6, 1.45
RING_START = 5.0e-9
BAND_RUNS  = 3              # ring runs to confirm the band


def note(msg):
    print("# " + msg.replace("=", ":"))
    sys.stdout.flush()


# ==========================================================================
#  Measurements (tested in tests/test_pfdcp.py)
# ==========================================================================

def set_params(text, values):
    """The deck with each named `.param NAME = VALUE` line given a new value; a name the
    deck does not hold raises."""
    out = text
    for name, value in values.items():
        pattern = re.compile(rf"^(\.param\s+{re.escape(name)}\s*=\s*)(\S+)(.*)$", re.M | re.I)
        if len(pattern.findall(out)) != 1:
            raise BenchError(f"deck: no single .param {name}")
        out = pattern.sub(lambda m: m.group(1) + (f"{value:.9g}" if isinstance(value, float)
                                                 else str(value)) + m.group(3), out)
    return out


def copies(text, seeds, fill):
    """The deck with the block between '*@copy' and '*@end' written once per seed ('@'
    becomes the seed's suffix, '@name@' the value fill(seed)[name]) and '*@subckts' replaced
    by fill(None)['subckts']."""
    m = re.search(r"^\*@copy\n(.*?)^\*@end\n", text, re.M | re.S)
    if not m or "*@subckts" not in text:
        raise BenchError("deck: no copy block or no subcircuit mark")
    block = m.group(1)
    parts = []
    for seed in seeds:
        values = fill(seed)
        one = re.sub(r"@(\w+)@", lambda x: str(values[x.group(1)]), block)
        parts.append(one.replace("@", f"_s{seed}"))
    out = text[:m.start()] + "".join(parts) + text[m.end():]
    return out.replace("*@subckts", fill(None)["subckts"])


def subckt_text(netlist, name):
    """One .subckt ... .ends block of the netlist, continuation lines joined and inline
    comments removed."""
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*", netlist, re.M | re.S | re.I)
    if not m:
        raise BenchError(f"netlist: no subcircuit {name}")
    lines = []
    for line in m.group(0).splitlines():
        line = line.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            lines.append(line)
    return "\n".join(lines)


def mismatch_copy(body, new_name, seed, role, sigma):
    """The subcircuit renamed, each transistor (instance name N...) given its own delvtrand
    from a normal distribution of sigma, drawn from (seed, role) in device order."""
    rng = np.random.default_rng([seed, zlib.crc32(role.encode())])
    out, devices = [], 0
    for line in body.splitlines():
        words = line.split()
        if words[0].lower() == ".subckt":
            words[1] = new_name
            line = " ".join(words)
        elif words[0].lower() == ".ends":
            line = f".ends {new_name}"
        elif words[0][0] in "Nn":
            if "delvtrand" in line.lower():
                raise BenchError(f"{role}: {words[0]} already has a delvtrand")
            line += f" delvtrand={rng.normal(0.0, sigma):.6e}"
            devices += 1
        out.append(line)
    if devices == 0:
        raise BenchError(f"{role}: no transistor to give a delvtrand")
    return "\n".join(out)


def net_charge(t, i, t0, t1):
    """Integral of i over [t0, t1] (trapezoid, ends interpolated)."""
    t = np.asarray(t, float)
    i = np.asarray(i, float)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise BenchError(f"charge window {t0:.4g}..{t1:.4g} s outside the run")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    ii = np.concatenate(([np.interp(t0, t, i)], i[inside], [np.interp(t1, t, i)]))
    if not np.all(np.isfinite(ii)):
        raise BenchError("charge window holds a non-finite current")
    return float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt)))


def comparison_offset(t, i, t0, t1, i_cp):
    """The phase (s, fb after ref positive) that the charge of i over [t0, t1] stands for,
    at a pump current i_cp."""
    if not (math.isfinite(i_cp) and i_cp > 0):
        raise BenchError(f"pump current {i_cp!r} A")
    return net_charge(t, i, t0, t1) / i_cp


def rising_edges(t, x, level):
    """Times at which x rises through level, linear between samples."""
    t = np.asarray(t, float)
    y = np.asarray(x, float) - level
    if len(t) < 2 or len(y) != len(t) or not np.all(np.isfinite(y)):
        raise BenchError("edge search on a missing or garbled wave")
    k = np.where((y[:-1] < 0) & (y[1:] >= 0))[0]
    return [float(t[i] - y[i] * (t[i + 1] - t[i]) / (y[i + 1] - y[i])) for i in k]


def samples_above(t, x, level, times):
    """How many of the sample times find x above level (linear between points)."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if len(t) < 2 or len(x) != len(t) or not np.all(np.isfinite(x)):
        raise BenchError("sampled wave missing or garbled")
    if any(not t[0] <= u <= t[-1] for u in times):
        raise BenchError("a sample time outside the run")
    return int(sum(np.interp(u, t, x) > level for u in times))


def mean_level(t, x, t0, t1):
    """Time average of x over [t0, t1]."""
    return net_charge(t, x, t0, t1) / (t1 - t0)


def zero_charge_offset(offsets, charges):
    """fb-to-ref offset at which the charge per comparison is zero, piecewise linear over
    the sorted offsets (the end segment extended beyond them), and the slope (A) of that
    segment. The charge must rise with the offset (fb later gives more UP)."""
    pts = sorted(zip(offsets, charges))
    if len(pts) < 2:
        raise BenchError("fewer than two offsets")
    x = np.array([p[0] for p in pts], float)
    q = np.array([p[1] for p in pts], float)
    if not np.all(np.isfinite(q)) or not np.all(np.diff(q) > 0):
        raise BenchError(f"charge does not rise with the offset: {q}")
    k = int(np.clip(np.searchsorted(q, 0.0) - 1, 0, len(x) - 2))
    slope = (q[k + 1] - q[k]) / (x[k + 1] - x[k])
    return float(x[k] - q[k] / slope), float(slope)


def fourier_amplitude(t, v, t0, f, periods):
    """Amplitude of the component at f of v over `periods` whole periods from t0, after
    taking out the straight line between the window's ends (the filter's slow drift)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    t1 = t0 + periods / f
    if periods < 1 or not (t[0] <= t0 and t1 <= t[-1]):
        raise BenchError("ripple window outside the run")
    inside = (t > t0) & (t < t1)
    tt = np.concatenate(([t0], t[inside], [t1]))
    vv = np.concatenate(([np.interp(t0, t, v)], v[inside], [np.interp(t1, t, v)]))
    if len(tt) < 8 * periods or not np.all(np.isfinite(vv)):
        raise BenchError("ripple window too sparse or not finite")
    vv = vv - (vv[0] + (vv[-1] - vv[0]) * (tt - t0) / (t1 - t0))
    w = np.exp(-2j * np.pi * f * (tt - t0)) * vv
    c = np.sum(0.5 * (w[1:] + w[:-1]) * np.diff(tt)) * 2.0 / (t1 - t0)
    return float(abs(c))


def spur_dbc(k_vco, amplitude, f_ref):
    """Reference sideband of narrowband FM: a ripple of amplitude A at f_ref moves the
    VCO by K*A peak, so beta = K*A/f_ref and each sideband is beta/2 of the carrier."""
    if not (k_vco > 0 and amplitude > 0 and f_ref > 0):
        raise BenchError(f"spur of K {k_vco}, A {amplitude}, f_ref {f_ref}")
    return 20.0 * math.log10(k_vco * amplitude / (2.0 * f_ref))


def window_deviation(v, i, v_mid):
    """Largest departure (%) of a current from its value at v_mid over the swept v."""
    v = np.asarray(v, float)
    i = np.asarray(i, float)
    if len(v) < 3 or not np.all(np.isfinite(i)) or not (v.min() <= v_mid <= v.max()):
        raise BenchError("window sweep missing, garbled or not around mid-window")
    i_mid = float(np.interp(v_mid, v, i))
    if not i_mid > 0 or not np.all(i > 0):
        raise BenchError(f"a pump current of the wrong sign (mid-window {i_mid:.4g} A)")
    return float(100.0 * np.max(np.abs(i / i_mid - 1.0)))


def trip_point(v, out, level):
    """Input at which out crosses level, linear between the sweep's points; exactly one
    crossing."""
    v = np.asarray(v, float)
    y = np.asarray(out, float) - level
    if len(v) < 2 or not np.all(np.isfinite(y)):
        raise BenchError("trip sweep missing or garbled")
    above = y > 0
    idx = np.where(above[:-1] != above[1:])[0]
    if len(idx) != 1:
        raise BenchError(f"{len(idx)} crossings of the output where one was expected")
    k = idx[0]
    return float(v[k] - y[k] * (v[k + 1] - v[k]) / (y[k + 1] - y[k]))


def estimate_codes(at_preset):
    """Every code's frequency at the preset from the codes measured there (0 and 15 at
    least): the bank adds capacitance linearly in the code, so the period is linear in it
    between measured codes."""
    known = sorted(at_preset)
    if known[0] != 0 or known[-1] != 15 or any(not at_preset[k] > 0 for k in known):
        raise BenchError(f"codes 0 and 15 at the preset are needed: {at_preset}")
    periods = np.interp(np.arange(16), known, [1.0 / at_preset[k] for k in known])
    return {code: float(1.0 / p) for code, p in enumerate(periods)}


def band_confirmed(at_preset, band, f_target, threshold=None):
    """The search keeps band when its count lies below the threshold and the next code's
    does not, both measured (frequencies rise with the code; threshold as a share of the
    target, the logic's own by default)."""
    if threshold is None:
        full, count = search_rule()
        threshold = count / full
    if band not in at_preset or (band < 15 and band + 1 not in at_preset):
        return False
    below = at_preset[band] < threshold * f_target or band == 0
    return below and (band == 15 or at_preset[band + 1] >= threshold * f_target)


def lock_point(points, f_target):
    """Control voltage for f_target on a band's rising (v, f) points and the gain (Hz/V)
    of the step that brackets it."""
    pts = sorted(points)
    for (v0, f0), (v1, f1) in zip(pts, pts[1:]):
        if f1 <= f0:
            raise BenchError(f"frequency falls from {v0:.4g} V to {v1:.4g} V")
        if f0 <= f_target <= f1:
            return v0 + (f_target - f0) * (v1 - v0) / (f1 - f0), (f1 - f0) / (v1 - v0)
    raise BenchError(f"the band does not reach {f_target / 1e9:.3f} GHz")


# ==========================================================================
#  Row figures (tested in tests/test_pfdcp.py)
# ==========================================================================

def params_name(corners, c):
    """File name of the model parameter set for run c: model_CORNER.params at the corner's
    own conditions, else with '_NAME_VALUE' for each setting that differs, by name."""
    own = {x.get("name"): x for x in corners}.get(c["name"])
    if own is None:
        raise BenchError(f"corner {c['name']!r} is not in the limits")
    nominal = {"vdd": own.get("vdd"), "temp": own.get("temp"), **own.get("params", {})}
    if any(not isinstance(v, (int, float)) for v in nominal.values()):
        raise BenchError(f"corner {c['name']}: a setting is not a number: {nominal}")
    moved = []
    for name in sorted(nominal):
        if name not in c or not math.isfinite(c[name]):
            raise BenchError(f"run has no value for {name}")
        if not math.isclose(c[name], nominal[name], rel_tol=1e-9, abs_tol=1e-12):
            moved.append(f"_{name}_{c[name]:g}")
    return f"model_{c['name']}{''.join(moved)}.params"


def newton(offset, rest):
    """Each seed's offset after a Newton step: the offset less the charge left there,
    expressed as an offset (charge over slope, fb later gives more UP)."""
    if set(offset) != set(rest):
        raise BenchError(f"seeds {sorted(offset)} and {sorted(rest)} differ")
    return {s: offset[s] - rest[s] for s in offset}


def trim_slope(slope, trim):
    """Charge slope (A) at another trim from the one at TRIM_LOCK: the pump carries
    (8 + trim)/16 of its bias current."""
    if not (math.isfinite(slope) and slope > 0) or trim not in range(32):
        raise BenchError(f"slope {slope!r} A or trim {trim!r}")
    return slope * (8 + trim) / (8 + TRIM_LOCK)


def static_phase_error(zero, rest):
    """Each seed's zero-charge offset after run B's Newton step (run A's zero less the
    charge left there over the slope), and the worst seed by magnitude:
    (seed, |offset|, {seed: offset})."""
    final = newton(zero, rest)
    seed, value = worst({s: abs(x) for s, x in final.items()}, max)
    return seed, value, final


def spur_worst(k_vco, ripple, f_ref=F_REF):
    """The highest reference spur over the seeds' ripple amplitudes: (seed, dBc, {seed: dBc})."""
    spurs = {s: spur_dbc(k_vco, a, f_ref) for s, a in ripple.items()}
    seed, value = worst(spurs, max)
    return seed, value, spurs


def start_error(first, applied):
    """The first comparison's error: the offset its charge stands for less the applied
    one, as a magnitude (s)."""
    error = first - applied
    if not math.isfinite(error):
        raise BenchError(f"first comparison {first!r} s against {applied!r} s")
    return abs(error)


def window_worst(deviation):
    """The largest window deviation over {(trim, leg): %}: ((trim, leg), %). A deviation is
    a magnitude, so a negative one raises."""
    if any(x < 0 for x in deviation.values()):
        raise BenchError(f"a negative window deviation: {deviation}")
    return worst(deviation, max)


def monitor_worst(lo, hi):
    """The monitor's worst trips over the seeds: the highest low trip and the lowest high
    trip, ((seed, lo), (seed, hi))."""
    if set(lo) != set(hi):
        raise BenchError("the low and high trips cover different seeds")
    return worst(lo, max), worst(hi, min)


def level_at(t, x, when):
    """x at time `when`, linear between samples; outside the run or not finite raises."""
    t = np.asarray(t, float)
    x = np.asarray(x, float)
    if len(t) < 2 or len(x) != len(t) or not np.all(np.isfinite(x)):
        raise BenchError("wave missing or garbled")
    if not t[0] <= when <= t[-1]:
        raise BenchError(f"{when:.4g} s is outside the run ({t[0]:.4g}..{t[-1]:.4g} s)")
    return float(np.interp(when, t, x))


def droop(before, after):
    """C1's change across the loss of the reference, from its level at the last reference
    edge to its settled level with the pump stopped: (|change|, signed change, V), a fall
    negative."""
    change = after - before
    if not math.isfinite(change):
        raise BenchError(f"droop from {before!r} V to {after!r} V")
    return abs(change), change


def holdover_drift(t, v, t0, span):
    """Largest departure of v from its level at t0 over the span that follows:
    (|departure|, signed departure, V)."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    start = level_at(t, v, t0)
    end = level_at(t, v, t0 + span)
    inside = (t > t0) & (t < t0 + span)
    moved = np.concatenate(([0.0], v[inside] - start, [end - start]))
    k = int(np.argmax(np.abs(moved)))
    return float(abs(moved[k])), float(moved[k])


# ==========================================================================
#  Runs
# ==========================================================================

def deck(name):
    return (DECKS / name).read_text()


def with_header(text):
    title, rest = text.split("\n", 1)
    return title + "\n" + sim.header_lines() + rest


def dvt_run(c, folder):
    values = sim.run(with_header(set_params(deck("dvt.sp"), {"shift": c["vtsigma"]})),
                     "dvt", folder, need=("i_nom", "i_shift"))
    moved = values["i_shift"] / values["i_nom"] - 1.0
    note(f"delvtrand: nmos_lvt 2 fins at 0.5 VDD draws {1e6 * values['i_nom']:.3f} uA, "
         f"{1e6 * values['i_shift']:.3f} uA with delvtrand = {1e3 * c['vtsigma']:.0f} mV")
    if not abs(moved) > 0.02:
        raise BenchError(f"delvtrand moved the device by {100 * moved:.2f}% only")


def window_current(c, folder, trim, up_on):
    name = f"window_{'up' if up_on else 'dn'}{trim}"
    sim.run(with_header(set_params(deck("window.sp"), {"trim": trim, "up_on": up_on})), name, folder)
    d = np.loadtxt(Path(folder) / name / "window.dat")
    if d.ndim != 2 or d.shape[1] != 2:
        raise BenchError(f"{name}: unexpected shape of window.dat")
    # the source takes UP's current in at the output node (positive) and gives DN's
    return window_deviation(d[:, 0], d[:, 1] if up_on else -d[:, 1], 0.5 * c["vdd"])


def window_run(c, folder):
    cases = [(code, leg) for code in WINDOW_TRIMS for leg in ("UP", "DN")]
    values = sim.run_all([lambda k=k, leg=leg: window_current(c, folder, k, int(leg == "UP"))
                          for k, leg in cases])
    dev = dict(zip(cases, values))
    (code, leg), value = window_worst(dev)
    note("pump window, ibias at its mid-window copy: " +
         ", ".join(f"trim {k[0]} {k[1]} {x:.2f}%" for k, x in sorted(dev.items())))
    note(f"pump window: worst is the {leg} current at trim {code}")
    return value


def mismatch_subckts(netlist, seeds, cells, sigma):
    """Text of every seed's copies: cells is [(cell, role)], each copy named role + suffix."""
    parts = []
    for seed in seeds:
        for cell, role in cells:
            parts.append(mismatch_copy(subckt_text(netlist, cell), f"{role}_s{seed}", seed, role, sigma))
    return "\n".join(parts)


def vmon_trips(c, folder, netlist, seed):
    subckts = mismatch_subckts(netlist, (seed,), [("vmon", "vmon")], c["vtsigma"])
    text = copies(deck("vmon.sp"), (seed,), lambda s: {"subckts": subckts} if s is None else {})
    name = f"vmon{seed}"
    sim.run(with_header(text), name, folder)
    low = sim.read_raw_ascii(Path(folder) / name / "low.raw")
    high = sim.read_raw_ascii(Path(folder) / name / "high.raw")
    half = 0.5 * c["vdd"]
    lo = 100.0 * trip_point(low["v(v-sweep)"], low[f"v(lo_s{seed})"], half) / c["vdd"]
    hi = 100.0 * trip_point(high["v(v-sweep)"], high[f"v(hi_s{seed})"], half) / c["vdd"]
    return lo, hi


def vmon_run(c, folder, netlist):
    # One seed a deck: each comparator's flip needs gmin stepping, which costs the whole
    # deck's matrix (16 copies in one deck took 263 s at ff_cold).
    trips = sim.run_all([lambda s=s: vmon_trips(c, folder, netlist, s) for s in SEEDS])
    lo = {s: x[0] for s, x in zip(SEEDS, trips)}
    hi = {s: x[1] for s, x in zip(SEEDS, trips)}
    (s_lo, v_lo), (s_hi, v_hi) = monitor_worst(lo, hi)
    note(f"monitor trips over {len(SEEDS)} seeds: lo {min(lo.values()):.2f}..{v_lo:.2f}% VDD "
         f"(worst seed {s_lo}), hi {v_hi:.2f}..{max(hi.values()):.2f}% VDD (worst seed {s_hi})")
    return v_lo, v_hi


def start_run(c, folder):
    """The first comparison after the pump's enable, with a stray fb edge while the pump
    was off: its charge over I_CP against the applied offset."""
    t_first = 1e-9
    t_cmp = t_first + 3 * T_REF
    values = {"tref": T_REF, "tfirst": t_first, "toff": START_OFFSET, "trim": TRIM_LOCK,
              "tstop": t_cmp + 0.875 * T_REF}
    sim.run(with_header(set_params(deck("start.sp"), values)), "start", folder)
    w = sim.read_raw_ascii(Path(folder) / "start" / "start.raw")
    t = w["time"]
    t_en = rising_edges(t, w["v(pump_en)"], 0.5 * c["vdd"])
    if len(t_en) != 1 or not t_first + 2 * T_REF < t_en[0] < t_cmp:
        raise BenchError(f"start: the pump's enable rises at {t_en} s, once between the third and "
                         f"fourth reference edges expected")
    t_en = t_en[0]
    v0 = w["v(vctrl)"][0]
    if abs(v0 - 0.5 * c["vdd"]) > 1e-3:
        raise BenchError(f"start: vctrl starts at {v0:.4f} V, not at mid-window")
    # the pump's bias current after the comparison, scaled to I_CP by the trim
    i_cp = abs(mean_level(t, w["i(vib)"], t_cmp + 0.5 * T_REF, t_cmp + 0.75 * T_REF)) * (8 + TRIM_LOCK) / 16
    first = comparison_offset(t, w["i(vq)"], t_en, t_cmp + 0.5 * T_REF, i_cp)
    dn_at_enable = max(0.0, float(np.interp(t_en, t, w["v(dn)"])) / c["vdd"])
    note(f"start: DN at the pump's enable {100 * dn_at_enable:.0f}% VDD; the first comparison's "
         f"charge stands for {1e12 * first:+.2f} ps at I_CP {1e6 * i_cp:.2f} uA "
         f"(fb {1e12 * START_OFFSET:.0f} ps after ref, one stray fb edge while the pump was off)")
    return start_error(first, START_OFFSET)


def ripple_case(c, folder, upper):
    """Full-period pulses from a lock point at a window end, toward the nearer trip: the
    extreme of vctrl (% VDD) and the reference edges at which the monitor flags."""
    gap = T_REF - RIPPLE_GAP
    share = sim.VWIN_HI if upper else sim.VWIN_LO
    values = {"tref": T_REF, "tgap": RIPPLE_GAP, "dref": 0.0 if upper else gap,
              "dfb": gap if upper else 0.0, "pulses": RIPPLE_PULSES, "trim": RIPPLE_TRIM,
              "vlock": share * c["vdd"]}
    name = "ripple_hi" if upper else "ripple_lo"
    sim.run(with_header(set_params(deck("ripple.sp"), values)), name, folder)
    w = sim.read_raw_ascii(Path(folder) / name / "ripple.raw")
    t, v = w["time"], w["v(vctrl)"]
    if abs(v[0] - share * c["vdd"]) > 1e-3:
        raise BenchError(f"{name}: vctrl starts at {v[0]:.4f} V, not at {share:.2f} VDD")
    edges = rising_edges(t, w["v(ref)"], 0.5 * c["vdd"])
    if len(edges) < max(2, RIPPLE_PULSES):
        raise BenchError(f"{name}: {len(edges)} reference edges in the run")
    extreme = (np.max(v) if upper else np.min(v)) / c["vdd"]
    flag = w["v(hi)"] if upper else w["v(lo)"]
    flagged = samples_above(t, flag, 0.5 * c["vdd"], edges)
    first = (np.max if upper else np.min)(v[t < edges[1]]) / c["vdd"]
    note(f"{name}: lock point {100 * share:.0f}% VDD, trim {RIPPLE_TRIM}, {RIPPLE_PULSES} "
         f"{'UP' if upper else 'DN'} pulses of {1e9 * gap:.1f} ns: vctrl reaches "
         f"{100 * first:.1f}% VDD in the first and {100 * extreme:.1f}% VDD in all; the monitor's "
         f"{'hi' if upper else 'lo'} is high at {flagged} of {len(edges)} reference edges")
    return 100.0 * extreme, flagged


def ring_gain(c, folder):
    """The band search's pick for 4 GHz and the gain there, from codes 0 and 15 at the
    preset, then the likely band up the window in small steps with the next code at the
    preset, which confirms the pick; a wrong guess costs one more run."""
    prior = {0: PRIOR_F40[0], 15: PRIOR_F40[15]}
    found, _ = ring_levels(c, "ring_ends", [(k, 0.40, f) for k, f in prior.items()], folder,
                           RING_SLOW, RING_FAST, RING_START, warm=True)
    at_preset = {k: found[(k, 0.40)] for k in (0, 15)}
    for attempt in range(BAND_RUNS):
        band = sar_band(estimate_codes(at_preset), F_TARGET)
        f_pre = estimate_codes(at_preset)[band]
        levels = [(band, share, f_pre * (1.0 + 0.8 * (share - 0.40))) for share in RING_SHARES]
        if band < 15:
            levels.append((band + 1, 0.40, estimate_codes(at_preset)[band + 1]))
        levels = [x for x in levels if (x[0], x[1]) not in found or x[1] != 0.40]
        levels.sort(key=lambda x: x[2])
        steps, _ = ring_levels(c, f"ring_band{attempt}", levels, folder, 0.85, 1.3, RING_START,
                               warm=True)
        found.update(steps)
        at_preset.update({k: f for (k, share), f in found.items() if share == 0.40})
        if band_confirmed(at_preset, band, F_TARGET):
            break
    else:
        raise BenchError(f"the band for 4 GHz is not settled after {BAND_RUNS} runs")
    points = [(share * c["vdd"], found[(band, share)]) for share in RING_SHARES]
    v_lock, k_vco = lock_point(points, F_TARGET)
    note(f"ring: band {band} ({found[(band, 0.40)] / 1e9:.3f} GHz at the preset), 4 GHz at "
         f"{v_lock:.4f} V ({100 * v_lock / c['vdd']:.1f}% VDD), K_VCO {k_vco / 1e9:.3f} GHz/V "
         f"over a {1e3 * (RING_SHARES[1] - RING_SHARES[0]) * c['vdd']:.0f} mV step")
    return band, v_lock, k_vco


LOCK_CELLS = [("pfd", "pfd"), ("cp", "cp"), ("vpreset", "vpreset"), ("vmon", "vmon"),
              ("vco_vi", "vco_vi"), ("vco_bias", "vco_bias")]


def fb_pwl(edges, vdd, t_end):
    """PWL text of a 50% clock with rising edges at `edges` (one reference period apart)."""
    pts = [(0.0, 0.0)]
    for te in edges:
        for t, level in ((te - EDGE / 2, 0), (te + EDGE / 2, 1),
                         (te + T_REF / 2 - EDGE / 2, 1), (te + T_REF / 2 + EDGE / 2, 0)):
            pts.append((t, level))
    pts.append((t_end, 0))
    return " ".join(f"{t:.6e} {level * vdd:.6g}" for t, level in pts)


def lock_deck(c, subckts, v_lock, schedule, cycles, tmax=TMAX_LOCK, trim=TRIM_LOCK):
    """schedule: {seed: [fb offset of each reference cycle]}, one copy a seed"""
    t_first = 0.5 * T_REF + 0.5e-9   # the first counted comparison opens half a period before it
    t_stop = t_first + (cycles - 0.5) * T_REF + TAIL

    def fill(seed):
        if seed is None:
            return {"subckts": subckts}
        edges = [t_first + k * T_REF + off for k, off in enumerate(schedule[seed])]
        return {"fbpwl": fb_pwl(edges, c["vdd"], t_stop)}

    text = set_params(deck("lock.sp"), {"tfirst": t_first, "vlock": v_lock, "trim": trim,
                                        "tstop": t_stop, "tmax": tmax})
    return with_header(copies(text, tuple(schedule), fill)), t_first


SOURCE_ONLY = " gminsteps=0 noopiter"


def with_gmin_steps(text):
    """The deck with gmin stepping back ahead of source stepping in its operating point."""
    if text.count(SOURCE_ONLY) != 1:
        raise BenchError("deck: no single source-stepping option to take out")
    return text.replace(SOURCE_ONLY, "")


def run_lock(make, name, folder, retries=1, tmax=TMAX_LOCK):
    """Run the lock deck that make(tmax) writes. On "timestep too small" the deck runs again
    at half the step, at most `retries` times, because at ss and -40 C one seed stopped on
    it at an edge with 20 ps (before the decks' chgtol was set). The droop deck at ff_cold
    stopped at 20 and at 10 ps (node rst_n at a clock edge), so it takes two retries. A
    deck whose operating point source stepping alone cannot find (about half of them at ss
    and -40 C with the PFD's stops) runs once more with gmin stepping first. Each retry is
    printed."""
    source_only = True
    while True:
        text, t_first = make(tmax)
        if not source_only:
            text = with_gmin_steps(text)
        try:
            sim.run(text, name, folder)
            return t_first
        except sim.SimError as err:
            why = str(err).lower()
            if source_only and SOURCE_ONLY in text and ("op failed" in why or "initial timepoint" in why):
                note(f"{name}: no operating point by source stepping, run again with gmin stepping first")
                source_only = False
                continue
            if "timestep too small" not in why or retries == 0:
                raise
        note(f"{name}: timestep too small at a {1e12 * tmax:.0f} ps step, run again at "
             f"{0.5e12 * tmax:.0f} ps")
        tmax *= 0.5
        retries -= 1


def check_start(w, seeds, v_lock):
    """ngspice's fallback can ignore .ic when the operating point fails: every copy's vctrl
    must start where it was set, with UP and DN low."""
    for s in seeds:
        v0 = w[f"v(vctrl_s{s})"][0]
        if abs(v0 - v_lock) > 1e-3:
            raise BenchError(f"seed {s}: vctrl starts at {v0:.4f} V, not at {v_lock:.4f} V")
        if max(w[f"v(up_s{s})"][0], w[f"v(dn_s{s})"][0]) > 0.1 * v_lock:
            raise BenchError(f"seed {s}: the PFD does not start reset")


def lock_a(c, folder, netlist, v_lock, seeds, name):
    """Every seed of the group at each offset of OFFSETS: {seed: (zero offset, slope)}."""
    subckts = mismatch_subckts(netlist, seeds, LOCK_CELLS, c["vtsigma"])
    plan = [0.0] * WARM
    for off in OFFSETS:
        plan += [off] * (SETTLE + COUNT)
    t_first = run_lock(lambda tmax: lock_deck(c, subckts, v_lock, {s: plan for s in seeds},
                                              len(plan), tmax), name, folder)
    w = sim.read_raw_ascii(Path(folder) / name / "lock.raw")
    check_start(w, seeds, v_lock)
    t = w["time"]
    found = {}
    for s in seeds:
        i = w[f"i(vq_s{s})"]
        charges = []
        for k in range(len(OFFSETS)):
            first = WARM + k * (SETTLE + COUNT) + SETTLE
            t0 = t_first + (first - 0.5) * T_REF
            charges.append(net_charge(t, i, t0, t0 + COUNT * T_REF) / COUNT)
        found[s] = zero_charge_offset(OFFSETS, charges)
    return found


def lock_b(c, folder, netlist, v_lock, seed, zero, slope, trim=TRIM_LOCK, name=None):
    """One seed at its zero-charge offset: the ripple there, and the charge left, as an
    offset (a Newton step, because the charge bends between run A's offsets)."""
    subckts = mismatch_subckts(netlist, (seed,), LOCK_CELLS, c["vtsigma"])
    name = name or f"lock_b{seed}"
    t_first = run_lock(lambda tmax: lock_deck(c, subckts, v_lock, {seed: [zero] * (WARM + RIPPLE)},
                                              WARM + RIPPLE, tmax, trim), name, folder)
    w = sim.read_raw_ascii(Path(folder) / name / "lock.raw")
    check_start(w, (seed,), v_lock)
    t = w["time"]
    t0 = t_first + (WARM - 0.5) * T_REF
    ripple = fourier_amplitude(t, w[f"v(vctrl_s{seed})"], t0, F_REF, RIPPLE)
    rest = net_charge(t, w[f"i(vq_s{seed})"], t0, t0 + RIPPLE * T_REF) / RIPPLE / slope
    return ripple, rest


def lock_runs(c, folder, netlist, v_lock, trim):
    """Run A and run B at TRIM_LOCK for every seed; at another trim, runs C and D take each
    seed from its zero-charge offset at TRIM_LOCK to the one at that trim by a Newton step,
    and run D gives the ripple there. Returns {seed: zero}, {seed: rest}, {seed: ripple at
    TRIM_LOCK}, {seed: ripple at trim}, {seed: offset at trim}, {seed: charge left there}."""
    # One seed a deck: copies whose edges differ slow every copy of a deck, and sixteen
    # aligned copies took twice the CPU of sixteen decks of one.
    groups = [SEEDS[k:k + GROUP] for k in range(0, len(SEEDS), GROUP)]
    found = {}
    for part in sim.run_all([lambda g=g, k=k: lock_a(c, folder, netlist, v_lock, g, f"lock_a{k}")
                             for k, g in enumerate(groups)]):
        found.update(part)
    results = sim.run_all([lambda s=s: lock_b(c, folder, netlist, v_lock, s, *found[s]) for s in SEEDS])
    zero = {s: found[s][0] for s in SEEDS}
    ripple = {s: r[0] for s, r in zip(SEEDS, results)}
    rest = {s: r[1] for s, r in zip(SEEDS, results)}
    final = newton(zero, rest)
    if trim == TRIM_LOCK:
        return zero, rest, ripple, dict(ripple), dict(zero), dict(rest)

    slope = {s: trim_slope(found[s][1], trim) for s in SEEDS}
    run_c = sim.run_all([lambda s=s: lock_b(c, folder, netlist, v_lock, s, final[s], slope[s], trim,
                                            f"lock_c{s}") for s in SEEDS])
    at = newton(final, {s: r[1] for s, r in zip(SEEDS, run_c)})
    run_d = sim.run_all([lambda s=s: lock_b(c, folder, netlist, v_lock, s, at[s], slope[s], trim,
                                            f"lock_d{s}") for s in SEEDS])
    return (zero, rest, ripple, {s: r[0] for s, r in zip(SEEDS, run_d)}, at,
            {s: r[1] for s, r in zip(SEEDS, run_d)})


def pick_run(c, folder):
    """The logic's band, trim and lock point at this corner: the RTL and the loop model,
    built as the model bench builds them, on the committed parameter set of the run's
    conditions."""
    corners = tomllib.loads(LIMITS.read_text()).get("corner", [])
    params = PICK_PARAMS / params_name(corners, c)
    if not params.exists():
        raise BenchError(f"no model parameter set for these conditions ({params.name}): "
                         f"make model-params writes one")
    origin = params.read_text().splitlines()[0].lstrip("# ")
    set_vdd = modelbench.read_params(params).get("vdd")
    if set_vdd is None or abs(set_vdd - c["vdd"]) > 1e-6:
        raise BenchError(f"{params.name} is for {set_vdd} V, the corner runs at {c['vdd']} V")
    fields = modelbench.logic_cold_start(params, PICK_N, PICK_N, PICK_CYCLES, Path(folder) / "pick", "run")
    band, trim, v = modelbench.logic_pick(fields, c["vdd"])
    note(f"logic's pick at N {PICK_N}: band {band}, trim {trim}, lock at {v:.4f} V "
         f"({100 * v / c['vdd']:.1f}% VDD), from the RTL and the model on {params.name} ({origin})")
    return band, trim, v


def reference_loss(c, folder, trim, v_lock, high=False):
    """Locked at v_lock, the reference stops low (high with `high`); DN drains the filter
    from the next fb edge until the PFD's own stop ends it, at fb's fall when ref stopped
    low and at fb's next rise when it stopped high, and pump_en falls T_STOP after the last
    reference edge, on the DETECT-th fb edge. Then the holdover deck goes on from the
    droop deck's end state. Returns (droop of C1, its sign, vctrl's droop, holdover
    drift of vctrl, its sign), in volts."""
    level = "high" if high else "low"
    droop_name, hold_name = ("droop_high", "holdover_high") if high else ("droop", "holdover")
    values = {"tref": T_REF, "detect": DETECT, "tstop": T_STOP, "trim": trim, "vlock": v_lock,
              "refhigh": int(high)}
    run_lock(lambda tmax: (with_header(set_params(deck("droop.sp"), dict(values, tmax=tmax))), None),
             droop_name, folder, retries=2, tmax=TMAX_DROOP)
    w = sim.read_raw_ascii(Path(folder) / droop_name / "droop.raw")
    t = w["time"]
    half = 0.5 * c["vdd"]
    refs = rising_edges(t, w["v(ref)"], half)
    fbs = rising_edges(t, w["v(fb)"], half)
    drops = rising_edges(t, c["vdd"] - w["v(pump_en)"], half)
    if len(refs) != 1 or len(fbs) != 1 + DETECT or len(drops) != 1:
        raise BenchError(f"droop: {len(refs)} reference edges, {len(fbs)} fb edges and "
                         f"{len(drops)} falls of pump_en, 1, {1 + DETECT} and 1 expected")
    t_last, t_drop = refs[0], drops[0]
    if abs(t_drop - t_last - T_STOP) > 2 * EDGE:
        raise BenchError(f"droop: pump_en falls {1e9 * (t_drop - t_last):.3f} ns after the last "
                         f"reference edge")
    if abs(w["v(vctrl)"][0] - v_lock) > 1e-3 or max(w["v(up)"][0], w["v(dn)"][0]) > 0.1 * c["vdd"]:
        raise BenchError("droop: the run does not start at the lock point with the PFD reset")
    # DN must be on after the first lost comparison, until the PFD's own stop, and off at
    # the end
    dn_on = samples_above(t, w["v(dn)"], half, [fbs[1] + 0.25 * T_REF])
    dn_end = samples_above(t, w["v(dn)"], half, [t[-1]])
    if dn_on != 1 or dn_end != 0:
        raise BenchError("droop: DN is not on after the first lost comparison, or not off at the end")
    dn_off = [x for x in rising_edges(t, c["vdd"] - w["v(dn)"], half) if x > fbs[1]]
    if not dn_off:
        raise BenchError("droop: DN never falls after the first lost comparison")
    c1_before = level_at(t, w["v(xlpf.n1)"], t_last)
    vctrl_before = level_at(t, w["v(vctrl)"], t_last)

    values = {"trim": trim, "vc1": float(w["v(xlpf.n1)"][-1]), "vctl": float(w["v(vctrl)"][-1]),
              "tsettle": SETTLE_HOLD, "thold": HOLD_SPAN}
    sim.run(with_header(set_params(deck("holdover.sp"), values)), hold_name, folder)
    h = sim.read_raw_ascii(Path(folder) / hold_name / "holdover.raw")
    if abs(h["v(xlpf.n1)"][0] - values["vc1"]) > 1e-4 or abs(h["v(vctrl)"][0] - values["vctl"]) > 1e-4:
        raise BenchError("holdover: the run does not start from the droop run's end state")
    c1_after = level_at(h["time"], h["v(xlpf.n1)"], SETTLE_HOLD)
    vctrl_after = level_at(h["time"], h["v(vctrl)"], SETTLE_HOLD)
    size, change = droop(c1_before, c1_after)
    _, vctrl_change = droop(vctrl_before, vctrl_after)
    drift, moved = holdover_drift(h["time"], h["v(vctrl)"], SETTLE_HOLD, HOLD_SPAN)
    charge = net_charge(t, w["i(vq)"], t_last, t[-1])
    note(f"reference lost {level} at {1e9 * t_last:.2f} ns, DN on from {1e9 * fbs[1]:.2f} to {1e9 * dn_off[0]:.2f} ns "
         f"(fb edges at {', '.join(f'{1e9 * x:.2f}' for x in fbs[1:])} ns), pump_en falls {1e9 * T_STOP:g} "
         f"ns later, trim {trim}: C1 {1e3 * c1_before:.2f} -> {1e3 * c1_after:.2f} mV ({1e3 * change:+.2f} mV), "
         f"vctrl {1e3 * vctrl_change:+.2f} mV, {1e15 * charge:+.1f} fC into the filter; holdover "
         f"over {1e6 * HOLD_SPAN:g} us from {1e3 * vctrl_after:.2f} mV: {1e3 * moved:+.3f} mV")
    return size, change, vctrl_change, drift, moved


def main():
    try:
        c = sim.need_signoff_env()
        folder = c["dir"]
        netlist = Path(c["netlist"]).read_text()
        note(f"corner {c['name']}: {c['process']}, {c['vdd']} V, {c['temp']:g} C, "
             f"rscale {c['rscale']}, cscale {c['cscale']}, cwire {c['cwire']:.3g}, "
             f"vtsigma {c['vtsigma']}; seeds {', '.join(map(str, SEEDS))}")
        dvt_run(c, folder)
        judged = c["name"] == JUDGED

        def loss():
            _, trim, v = pick_run(c, folder)
            return trim, [reference_loss(c, folder, trim, v, high) for high in (False, True)]

        tasks = [lambda: window_run(c, folder), lambda: vmon_run(c, folder, netlist),
                 lambda: start_run(c, folder), loss]
        if judged:
            tasks += [lambda: ring_gain(c, folder), lambda: ripple_case(c, folder, True),
                      lambda: ripple_case(c, folder, False)]
        results = sim.run_all(tasks)
        sim.emit("window_dev_pct", results[0], "{:.3f}")
        sim.emit("vmon_lo_pct", results[1][0], "{:.3f}")
        sim.emit("vmon_hi_pct", results[1][1], "{:.3f}")
        sim.emit("start_err_ps", 1e12 * results[2], "{:.3f}")
        trim, losses = results[3]
        for level, (size, _, _, drift, _) in zip(("low", "high"), losses):
            sim.emit(f"droop_stopped_{level}_mv", 1e3 * size, "{:.3f}")
            sim.emit(f"holdover_stopped_{level}_mv", 1e3 * drift, "{:.3f}")
        sim.emit("droop_mv", 1e3 * max(loss[0] for loss in losses), "{:.3f}")
        sim.emit("holdover_mv", 1e3 * max(loss[3] for loss in losses), "{:.3f}")
        if not judged:
            note(f"static phase error and spur: the seeded lock runs run at {JUDGED} only, "
                 f"where their rows are judged")
            sim.cpu_note("pfdcp")
            return 0

        band, v_lock, k_vco = results[4]
        sim.emit("ripple_hi_peak_pct", results[5][0], "{:.3f}")
        sim.emit("ripple_hi_flags", results[5][1], "{:d}")
        sim.emit("ripple_lo_peak_pct", results[6][0], "{:.3f}")
        sim.emit("ripple_lo_flags", results[6][1], "{:d}")
        zero, rest, ripple, ripple_pick, at, left = lock_runs(c, folder, netlist, v_lock, trim)
        s_spe, spe, final = static_phase_error(zero, rest)
        s_before, spur_before, spurs_before = spur_worst(k_vco, ripple)
        s_spur, spur, spurs = spur_worst(k_vco, ripple_pick)
        for s in SEEDS:
            note(f"seed {s}: zero charge at {1e12 * final[s]:+.2f} ps (run A {1e12 * zero[s]:+.2f} ps, "
                 f"run B there left {1e12 * rest[s]:+.2f} ps of charge), ripple "
                 f"{1e3 * ripple[s]:.4f} mV ({spurs_before[s]:.2f} dBc); at trim {trim} zero charge at "
                 f"{1e12 * at[s]:+.2f} ps (run D there left {1e12 * left[s]:+.2f} ps), ripple "
                 f"{1e3 * ripple_pick[s]:.4f} mV ({spurs[s]:.2f} dBc)")
        note(f"static phase error: worst seed {s_spe} at {1e12 * final[s_spe]:+.2f} ps (fb after ref), "
             f"trim {TRIM_LOCK}, vctrl {v_lock:.4f} V")
        note(f"spur at trim {TRIM_LOCK}: worst seed {s_before}, {spur_before:.2f} dBc")
        note(f"spur at the logic's trim {trim}: worst seed {s_spur}, ripple "
             f"{1e3 * ripple_pick[s_spur]:.4f} mV at 250 MHz, K_VCO {k_vco / 1e9:.3f} GHz/V")
        sim.emit("spe_ps", 1e12 * spe, "{:.3f}")
        sim.emit("spur_dbc", spur, "{:.3f}")
        sim.cpu_note("pfdcp")
        return 0
    except (BenchError, sim.SimError, OSError, KeyError) as e:
        print(f"pfdcp: error: {e}", file=sys.stderr)
        sim.cpu_note("pfdcp")
        return 1


if __name__ == "__main__":
    sys.exit(main())
