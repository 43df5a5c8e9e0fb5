# ============================================================================
#  waves.py : edge, phase-error, charge and power measurements
# ============================================================================
import re
from pathlib import Path

import numpy as np

import sim
from sim import F_REF

T_REF = 1.0 / F_REF
LAST = 16

_trapezoid = getattr(np, "trapezoid", None) or getattr(np, "trapz")


# ---------------------------------------------------------------- waveforms

def load_wrdata(path, names):
    """ngspice wrdata with several vectors: columns t,v1,t,v2,... -> {name: array}, 't'."""
    p = Path(path)
    if not p.exists():
        raise sim.SimError(f"{p}: no waveform file")
    try:
        d = np.loadtxt(p, ndmin=2)
    except ValueError as e:
        raise sim.SimError(f"{p}: unreadable waveform file ({e})")
    if d.shape[1] != 2 * len(names) or len(d) < 10:
        raise sim.SimError(f"{p}: unexpected waveform shape {d.shape}")
    out = {"t": d[:, 0]}
    for i, n in enumerate(names):
        out[n] = d[:, 2 * i + 1]
    return out


def crossings(t, y, level, rising=True):
    """Times where y crosses level (linear interpolation), rising or falling."""
    s = np.asarray(y) - level
    t = np.asarray(t)
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    f = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


def frequency(tc, t_from=0.0, min_cycles=8, tol=2e-3):
    """Mean frequency from rising crossings after t_from; the two halves must agree to tol."""
    tc = np.asarray(tc)
    tc = tc[tc >= t_from]
    if len(tc) < min_cycles + 1:
        raise sim.SimError(f"only {max(len(tc) - 1, 0)} cycles after {t_from * 1e9:.2f} ns: no oscillation")
    f = (len(tc) - 1) / (tc[-1] - tc[0])
    h = len(tc) // 2
    f1 = (h - 1) / (tc[h - 1] - tc[0])
    f2 = (len(tc) - h - 1) / (tc[-1] - tc[h])
    if abs(f1 / f2 - 1) > tol:
        raise sim.SimError(f"frequency not settled ({f1 / 1e9:.4f} against {f2 / 1e9:.4f} GHz)")
    return f


def counts_between(tck, tfb):
    """Number of clock edges in each interval between successive fb edges."""
    tck = np.asarray(tck)
    return [int(np.sum((tck > a) & (tck <= b))) for a, b in zip(tfb[:-1], tfb[1:])]


def level_at(t, y, when, vdd):
    """Logic level (0 or 1) of y at time when; an undecided level (0.3..0.7 VDD) raises."""
    v = float(np.interp(when, t, y))
    if 0.3 * vdd < v < 0.7 * vdd:
        raise sim.SimError(f"level {v:.3f} V at {when * 1e9:.3f} ns is neither 0 nor 1")
    return int(v > 0.5 * vdd)


# ---------------------------------------------------------------- phase error and lock

def pair_edges(tref, tfb):
    """Phase error at each reference edge: fb's nearest rising edge minus ref's (s).
    Positive: ref leads (the pump should charge UP)."""
    tref = np.asarray(tref)
    tfb = np.asarray(tfb)
    out_t, out_e = [], []
    for tr in tref:
        j = np.searchsorted(tfb, tr)
        cands = [tfb[k] for k in (j - 1, j) if 0 <= k < len(tfb)]
        if not cands:
            continue
        tf = min(cands, key=lambda x: abs(x - tr))
        if abs(tf - tr) < T_REF / 2:
            out_t.append(tr)
            out_e.append(tf - tr)
    return np.array(out_t), np.array(out_e)


def lock_figures(tref, tfb):
    """The specification's lock test over the last 16 reference cycles, and settling."""
    tfb = np.asarray(tfb)
    te, pe = pair_edges(tref, tfb)
    if len(pe) < LAST + 4:
        raise sim.SimError(f"only {len(pe)} paired ref/fb edges: the loop did not run")
    last = pe[-LAST:]
    pp = last.max() - last.min()
    mean = last.mean()
    fbl = tfb[tfb >= te[-LAST] - T_REF / 2]
    if len(fbl) < LAST:
        raise sim.SimError("fewer than 16 fb edges in the last 16 reference cycles")
    f_div = (len(fbl) - 1) / (fbl[-1] - fbl[0])
    ferr = f_div / F_REF - 1
    locked = int(pp <= 10e-12 and abs(mean) <= 100e-12 and abs(ferr) <= 1e-3)
    # settling: the last time the error is outside +-10 ps of its final mean
    out = np.where(np.abs(pe - mean) > 10e-12)[0]
    settle = te[out[-1] + 1] if len(out) and out[-1] + 1 < len(te) else (te[0] if not len(out) else float("nan"))
    return dict(locked=locked, pp=pp, mean=mean, ferr=ferr, settle=settle, te=te, pe=pe)


def free_period(tfb, t_from):
    """Free-running fb period: least-squares slope of fb edge times after t_from."""
    tfb = np.asarray(tfb)
    tfb = tfb[tfb >= t_from]
    if len(tfb) < 2:
        raise sim.SimError(f"only {len(tfb)} fb edges after {t_from * 1e9:.2f} ns: no free-running period")
    k = np.arange(len(tfb))
    return float(np.polyfit(k, tfb, 1)[0])


def correction(pe, period_free):
    """Phase error less the free-running drift from the first comparison on: with the pump
    off, fb's error would grow by (period_free - T_REF) each reference cycle."""
    pe = np.asarray(pe, dtype=float)
    if len(pe) < 2:
        raise sim.SimError("fewer than two comparisons")
    k = np.arange(len(pe))
    return pe - pe[0] - (period_free - T_REF) * k


def correction_turns(delta, first=2, last=8):
    """The drift-corrected error turns and grows negative: negative from comparison `first`
    on, and more negative at `last` than at `first`."""
    delta = np.asarray(delta)
    if len(delta) <= last:
        raise sim.SimError(f"only {len(delta)} comparisons, need {last + 1}")
    return int(bool(np.all(delta[first:last + 1] < 0) and delta[last] < delta[first]))


# ---------------------------------------------------------------- charge and power

def lpf_values(text):
    """R, C1, C2 (nominal, before rscale and cscale) and the inner node from lpf.sp's text:
    R from vctrl to the inner node, C1 from the inner node to vss, C2 from vctrl to vss."""
    num = r"\{\s*([0-9.]+(?:e-?\d+)?)\s*([a-z]*)\s*\*\s*(rscale|cscale)\s*\}"
    scale = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    parts = {}
    for line in text.splitlines():
        w = line.split()
        if not w or w[0][0] not in "RrCc" or len(w) < 4:
            continue
        m = re.match(num, w[3], re.I)
        if not m:
            continue
        value = float(m.group(1)) * scale[m.group(2).lower()]
        a, b = w[1].lower(), w[2].lower()
        if w[0][0] in "Rr" and "vctrl" in (a, b):
            parts["r"] = value
            parts["inner"] = b if a == "vctrl" else a
        elif w[0][0] in "Cc" and "vss" in (a, b):
            other = b if a == "vss" else a
            parts.setdefault("caps", {})[other] = value
    if "r" not in parts or parts["inner"] in ("vss", "vctrl"):
        raise sim.SimError("lpf: found no resistor from vctrl to an inner node")
    caps = parts.get("caps", {})
    if "vctrl" not in caps or parts["inner"] not in caps:
        raise sim.SimError("lpf: found no C1 at the inner node or no C2 at vctrl")
    return dict(r=parts["r"], c1=caps[parts["inner"]], c2=caps["vctrl"], inner=parts["inner"])


def filter_charge(c1, c2, v_c1_from, v_c1_to, v_ctrl_from, v_ctrl_to):
    """Charge delivered into the filter: C1 and C2 across their voltage moves."""
    return c1 * (v_c1_to - v_c1_from) + c2 * (v_ctrl_to - v_ctrl_from)


def charge_ratio(q, i_cp, errors):
    """Measured charge over the charge that I_CP gives for the summed phase error."""
    expect = i_cp * float(np.sum(errors))
    if not np.isfinite(q) or expect == 0:
        raise sim.SimError("charge check: no expected charge (zero error or current)")
    return q / expect


def comparison_charges(t, v_c1, v_ctrl, c1, c2, te):
    """Charge into the filter at each comparison: from a quarter period before each
    reference edge to three quarters after."""
    t0 = np.asarray(te) - T_REF / 4
    t1 = np.asarray(te) + 3 * T_REF / 4
    if len(t0) == 0 or t0[0] < t[0] or t1[-1] > t[-1]:
        raise sim.SimError("comparison charges: the windows leave the run")
    return (c1 * (np.interp(t1, t, v_c1) - np.interp(t0, t, v_c1))
            + c2 * (np.interp(t1, t, v_ctrl) - np.interp(t0, t, v_ctrl)))


def charge_fit(q, errors):
    """Least-squares q = gain*(error - offset): the pump's current and its timing offset."""
    q = np.asarray(q, dtype=float)
    e = np.asarray(errors, dtype=float)
    if len(q) != len(e) or len(q) < 3 or np.ptp(e) <= 0:
        raise sim.SimError("charge fit: fewer than three comparisons or no spread of error")
    gain, icept = np.polyfit(e, q, 1)
    if gain == 0:
        raise sim.SimError("charge fit: no charge moves with the error")
    return float(gain), float(-icept / gain)


def mean_power(t, i_supply, vdd, t0, t1):
    """Mean power drawn from a supply source between t0 and t1 (ngspice's source current
    is negative when the source delivers)."""
    t = np.asarray(t)
    sel = (t >= t0) & (t <= t1)
    if np.sum(sel) < 10 or t1 <= t0:
        raise sim.SimError(f"power window {t0 * 1e9:.2f}-{t1 * 1e9:.2f} ns holds too few points")
    ts = t[sel]
    return -vdd * _trapezoid(np.asarray(i_supply)[sel], ts) / (ts[-1] - ts[0])


def agreement(te_a, pe_a, te_b, pe_b, step):
    """Largest gap between two phase-error trajectories at the same reference edges (the
    first trajectory's times, the second interpolated), as a share of the step."""
    te_a, pe_a = np.asarray(te_a), np.asarray(pe_a)
    te_b, pe_b = np.asarray(te_b), np.asarray(pe_b)
    if len(pe_a) < 2 or len(pe_b) < 2 or step == 0:
        raise sim.SimError("agreement: a trajectory is empty or the step is zero")
    inside = (te_a >= te_b[0]) & (te_a <= te_b[-1])
    if np.sum(inside) < 2:
        raise sim.SimError("agreement: the trajectories do not overlap in time")
    gap = np.abs(pe_a[inside] - np.interp(te_a[inside], te_b, pe_b))
    return float(gap.max() / abs(step))
