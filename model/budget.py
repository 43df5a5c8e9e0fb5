# ============================================================================
#  budget.py : random jitter from impulse sensitivity and device noise
# ============================================================================
# The figures here are an estimate from simulated sensitivities and device noise, not a
# measurement: ngspice has no periodic noise analysis and its devices are silent in a
# transient. The flicker part rests on BSIM-CMG's default coefficients, because the ASAP7
# cards set none. The divider's and the reference's noise (0.5 ps in the jitter budget)
# and the PFD's own noise are left out.
import math
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import plaindeck  # noqa: E402
import sim  # noqa: E402
from waves import load_wrdata, crossings  # noqa: E402

DECKS = ROOT / "benches" / "noise"

# ---------------------------------------------------------------- charge kicks

KICKS        = 18           # kicks in one run, one at each phase step
KICK_CYCLES  = 3            # whole ring cycles between kicks (plus 1/KICKS)
KICK_CURRENT = 50e-6        # 2 ps at full height: 100 aC, under 1 % of q_max at tt
KICK_WIDTH   = 2e-12        # charge = current x width (1 ps edges, 1 ps top)
SETTLE       = 2            # crossings skipped after a kick
SPAN         = 1            # crossings averaged before and after
FREE_CYCLES  = 2            # unkicked cycles before the first kick
START_MARGIN = 1e-9         # after the ring's measured start-up
STEPS        = 150          # time steps a cycle
C_FIT        = (1e-12, 5e-12)   # the node's step after the kick, fitted back to its centre

# ---------------------------------------------------------------- bias sensitivity

SENSE_CURRENT = 5e-6        # pushed into vbn, then into vbp: 1 to 7 mV on each
SENSE_SETTLE  = 2           # cycles of each window left to the bias's settling
SENSE_CYCLES  = 3           # cycles averaged in each window
KVCO_TOL      = 0.05        # the weighted sum from vctrl must give K_VCO within this

# ---------------------------------------------------------------- noise

BIAS_POINTS  = 16           # .noise bias points over one cycle
NODES        = 8            # ring nodes, each with the kicked node's ISF and noise, shifted
F_FLICKER    = 1e5          # offsets of the white and flicker fit
F_WHITE      = 1e9
F_CHECK      = 1e7          # the fit must hold here within FIT_TOL
FIT_TOL      = 0.10
POLE_FLOOR   = 1e-9         # share of the white under which the pump's rolled-off part is rounding
F_LO, F_HI   = 1e6, 1e8     # jitter band
PUMP_DECADE  = 5            # the pump's .noise points a decade, each one fitted and checked
PUMP_POLES   = np.logspace(7, 10, 61)   # poles tried on the pump's white part, 20 a decade
GRID         = np.logspace(math.log10(F_LO), math.log10(F_HI), 201)

# BSIM-CMG's flicker coefficients, which the kit's cards leave at these defaults; the
# flicker power of every device scales exactly with the three together
FLICKER_DEFAULTS = {"noia": 6.25e39, "noib": 3.125e24, "noic": 8.75e7}
FIN_WIDTH        = 70.5e-9  # a fin's gate width on the cards' triple gate: 2 HFIN + TFIN
DIODE_FINS       = 72       # the replica bias's diode, the flicker figure's reference device
DIODE_L          = 42e-9


class BudgetError(RuntimeError):
    pass


# ==========================================================================
#  Measurements
# ==========================================================================

def kick_shifts(tc_kicked, tc_free, kicks, settle=SETTLE, span=SPAN):
    """Each kick's phase in the cycle (0..1 from the unkicked ring's rising crossing) and the
    time shift it leaves (s, later positive): the change of the kicked run's lag behind the
    unkicked one across the kick, SPAN crossings before it against SPAN after SETTLE more."""
    a = np.asarray(tc_kicked, float)
    b = np.asarray(tc_free, float)
    if len(a) < 4 or len(b) < 4:
        raise BudgetError("too few crossings in the kick runs")
    if abs(len(a) - len(b)) > 1:
        raise BudgetError(f"the kicked and unkicked runs differ by {abs(len(a) - len(b))} cycles")
    m = min(len(a), len(b))
    a, b = a[:m], b[:m]
    lag = a - b
    phases, shifts = [], []
    for t in kicks:
        j = int(np.searchsorted(b, t)) - 1
        if j < span or j + settle + span >= m:
            raise BudgetError(f"kick at {t * 1e9:.3f} ns: not enough crossings around it")
        period = b[j + 1] - b[j]
        phases.append((t - b[j]) / period)
        before = lag[j - span + 1:j + 1].mean()
        after = lag[j + settle + 1:j + settle + span + 1].mean()
        shifts.append(after - before)
    return np.array(phases), np.array(shifts)


def isf(shifts, period, q_kick, q_max):
    """ISF from time shifts: a kick that advances the crossing (negative shift) gives a
    positive value. ISF = 2 pi x (advance / period) x q_max / q_kick."""
    if not (period > 0 and q_kick > 0 and q_max > 0):
        raise BudgetError("period, kick and charge swing must be positive")
    return -2 * math.pi * np.asarray(shifts, float) / period * q_max / q_kick


def node_capacitance(t, v_kicked, v_free, t_kick, q_kick, fit=C_FIT, width=KICK_WIDTH):
    """The kicked node's capacitance, C = q / step: the step is the kicked run's move against
    the unkicked one from the kick's start, fitted by a line over `fit` after the kick's end
    and taken back to the kick's centre (the node's own decay is slow against the kick)."""
    t = np.asarray(t, float)
    dv = np.asarray(v_kicked, float) - np.asarray(v_free, float)
    centre = t_kick + 0.75 * width
    end = t_kick + 1.5 * width
    sel = (t >= end + fit[0]) & (t <= end + fit[1])
    if np.sum(sel) < 3:
        raise BudgetError(f"kick at {t_kick * 1e9:.3f} ns: too few points after it")
    line = np.polyfit(t[sel] - end, dv[sel] - np.interp(t_kick, t, dv), 1)
    step = float(np.polyval(line, centre - end))
    if not step > 0:
        raise BudgetError(f"kick at {t_kick * 1e9:.3f} ns: the node did not step up")
    return q_kick / step


def periodic(x, xs, ys):
    """ys(xs), xs in [0, 1) phase, read at x by linear interpolation around the cycle."""
    xs = np.asarray(xs, float) % 1.0
    order = np.argsort(xs)
    xs, ys = xs[order], np.asarray(ys, float)[order]
    xx = np.concatenate([xs - 1, xs, xs + 1])
    yy = np.concatenate([ys, ys, ys])
    return np.interp(np.asarray(x, float) % 1.0, xx, yy)


def white_flicker(freqs, psd, f_flicker=F_FLICKER, f_white=F_WHITE, f_check=F_CHECK, tol=FIT_TOL):
    """S(f) = white + k/f from the PSD at two offsets; the fit must hold at f_check."""
    freqs = np.asarray(freqs, float)
    psd = np.asarray(psd, float)

    def at(f):
        k = np.where(np.isclose(freqs, f, rtol=1e-6))[0]
        if len(k) != 1:
            raise BudgetError(f"no noise figure at {f:.3g} Hz")
        return float(psd[k[0]])
    s_lo, s_hi = at(f_flicker), at(f_white)
    if not (s_lo > 0 and s_hi > 0):
        raise BudgetError("noise spectrum not positive")
    k = (s_lo - s_hi) / (1 / f_flicker - 1 / f_white)
    white = s_hi - k / f_white
    if k < 0 or white <= 0:
        raise BudgetError(f"the spectrum is not white plus 1/f ({s_lo:.3g} at {f_flicker:.3g} Hz, "
                          f"{s_hi:.3g} at {f_white:.3g} Hz)")
    if abs((white + k / f_check) / at(f_check) - 1) > tol:
        raise BudgetError(f"white plus 1/f misses the spectrum at {f_check:.3g} Hz by more than {tol:.0%}")
    return white, k


def pump_fit(freqs, psd, f_lo=F_FLICKER, f_hi=F_HI, per_decade=PUMP_DECADE, tol=FIT_TOL, poles=PUMP_POLES):
    """S(f) = k/f + a + b/(1 + (f/fp)^2), with k, a and b at least 0, fitted to every figure
    from f_lo to f_hi by least squares of the relative error at each pole of `poles`; the
    best fit must hold within tol at each figure. Returns the white level below the pole
    (a + b), k, fp (infinite when no pole is needed) and the signed miss where it is largest."""
    # The pump's replica loop rolls part of its white noise off at 0.2 to 0.9 GHz over the
    # corners, so no single offset in the band reads the white level that the loop sees.
    freqs = np.asarray(freqs, float)
    psd = np.asarray(psd, float)
    if freqs.shape != psd.shape or freqs.ndim != 1 or np.any(np.diff(freqs) <= 0):
        raise BudgetError("noise spectrum: frequencies must rise, one figure each")
    sel = (freqs >= f_lo * (1 - 1e-6)) & (freqs <= f_hi * (1 + 1e-6))
    f, s = freqs[sel], psd[sel]
    need = int(round(per_decade * math.log10(f_hi / f_lo))) + 1
    if len(f) < need or not (math.isclose(f[0], f_lo, rel_tol=1e-6) and math.isclose(f[-1], f_hi, rel_tol=1e-6)):
        raise BudgetError(f"{len(f)} noise figures from {f_lo:.3g} to {f_hi:.3g} Hz, {need} needed")
    if not (np.all(np.isfinite(s)) and np.all(s > 0)):
        raise BudgetError("noise spectrum not positive")

    # every pole, and every subset of the three terms, so that none comes out negative
    best = None
    for pole in poles:
        terms = np.column_stack([1 / f, np.ones(len(f)), 1 / (1 + (f / pole) ** 2)]) / s[:, None]
        for use in ((0, 1, 2), (0, 1), (0, 2), (1, 2), (1,), (2,)):
            x, *_ = np.linalg.lstsq(terms[:, use], np.ones(len(f)), rcond=None)
            if np.any(x < 0):
                continue
            miss = terms[:, use] @ x - 1
            cost = float(np.sum(miss ** 2))
            if best is None or cost < best[0]:
                coef = np.zeros(3)
                coef[list(use)] = x
                best = (cost, pole, coef, miss)
    if best is None:
        raise BudgetError(f"the spectrum from {f_lo:.3g} to {f_hi:.3g} Hz has no white part")
    _, pole, (k, a, b), miss = best
    # On a spectrum with no roll-off every pole fits to rounding, with b at most about 1e-11
    # of the white, and which pole wins then depends on the machine's arithmetic: such a b
    # is no roll-off, so no pole is named.
    if b <= POLE_FLOOR * (a + b):
        pole = math.inf
    worst = int(np.argmax(np.abs(miss)))
    if abs(miss[worst]) > tol:
        raise BudgetError(f"white plus 1/f with a pole misses the spectrum at {f[worst]:.3g} Hz by "
                          f"{miss[worst]:+.1%} (limit {tol:.0%} from {f_lo:.3g} to {f_hi:.3g} Hz)")
    return float(a + b), float(k), float(pole), float(miss[worst])


def sense_windows(t, tc, v_n, v_p, windows, settle):
    """The ring's mean frequency and the mean vbn and vbp in each window (t0, t1), over the
    whole cycles between the first rising crossing after t0 + settle and the last before t1."""
    t = np.asarray(t, float)
    tc = np.asarray(tc, float)
    freqs, means_n, means_p = [], [], []
    for t0, t1 in windows:
        c = tc[(tc >= t0 + settle) & (tc <= t1)]
        if len(c) < 3:
            raise BudgetError(f"sense window {t0 * 1e9:.3f}-{t1 * 1e9:.3f} ns: {len(c)} crossings")
        sel = (t >= c[0]) & (t <= c[-1])
        if np.sum(sel) < 10:
            raise BudgetError(f"sense window {t0 * 1e9:.3f}-{t1 * 1e9:.3f} ns: too few points")
        span = c[-1] - c[0]
        freqs.append((len(c) - 1) / span)
        means_n.append(float(np.trapezoid(np.asarray(v_n, float)[sel], t[sel]) / (t[sel][-1] - t[sel][0])))
        means_p.append(float(np.trapezoid(np.asarray(v_p, float)[sel], t[sel]) / (t[sel][-1] - t[sel][0])))
    return np.array(freqs), np.array(means_n), np.array(means_p)


def bias_gains(freqs, v_n, v_p):
    """The ring's df/dvbn and df/dvbp (Hz/V) from three windows: the ring as it runs, then
    with current pushed into one bias line, then into the other. Each push against the
    first window is one equation of the two gains."""
    f, n, p = (np.asarray(x, float) for x in (freqs, v_n, v_p))
    if not (len(f) == len(n) == len(p) == 3) or not np.all(np.isfinite(np.concatenate([f, n, p]))):
        raise BudgetError("bias gains need three finite windows")
    steps = np.array([[n[1] - n[0], p[1] - p[0]], [n[2] - n[0], p[2] - p[0]]])
    moves = np.array([f[1] - f[0], f[2] - f[0]])
    det = np.linalg.det(steps)
    if not abs(det) > 0.1 * np.prod(np.max(np.abs(steps), axis=1)):
        raise BudgetError(f"the sense windows do not separate vbn from vbp (steps {steps.ravel()} V)")
    k_n, k_p = np.linalg.solve(steps, moves)
    return float(k_n), float(k_p)


def bias_weights(k_vbn, k_vbp, kvco):
    """The weights of vbn and vbp in the bias chain's noise referred to vctrl: the ring's
    gain to each over its gain to vctrl (K_VCO)."""
    if not (k_vbn > 0 and k_vbp < 0 and kvco > 0):
        raise BudgetError(f"the ring's gains ({k_vbn:.3g} Hz/V to vbn, {k_vbp:.3g} Hz/V to vbp, K_VCO "
                          f"{kvco:.3g} Hz/V) must rise with vbn and fall with vbp")
    return k_vbn / kvco, k_vbp / kvco


def check_referral(gain, tol=KVCO_TOL):
    """The weighted sum's gain from vctrl must be 1 within tol: the two gains through the
    bias chain then give K_VCO."""
    if not (math.isfinite(gain) and abs(gain - 1) <= tol):
        raise BudgetError(f"the ring's gains to vbn and vbp give {gain:.4g} of K_VCO from vctrl "
                          f"(limit {tol:.0%})")
    return gain


def pump_psd(f, duty, white, flicker):
    """The pump's current noise averaged over the reference period (A^2/Hz): it is on for
    the reset pulse only, so its white part is weighted by the pulse's share d of the
    period and its flicker (slow against the period) by d squared."""
    if not (0 < duty < 1) or white < 0 or flicker < 0:
        raise BudgetError(f"pump duty {duty:.3g} or noise out of range")
    return duty * white + duty ** 2 * flicker / np.asarray(f, float)


def output_parts(s_ring, s_bias, s_pump, s_r, h_vco, h_cp, h_r):
    """Each source's phase PSD at the output (rad^2/Hz): the ring's own phase, the bias
    chain's and the resistor's voltage at vctrl, and the pump's current, each through its
    transfer; vco is ring plus bias, total the sum of them all."""
    parts = {"ring": s_ring * np.abs(h_vco) ** 2, "vco_bias": s_bias * np.abs(h_r) ** 2,
             "pump": s_pump * np.abs(h_cp) ** 2, "r": s_r * np.abs(h_r) ** 2}
    parts["vco"] = parts["ring"] + parts["vco_bias"]
    parts["total"] = parts["vco"] + parts["pump"] + parts["r"]
    return parts


def jitter_by_source(f, parts, f_out):
    """rms jitter (s) of each part's phase PSD over the band."""
    return {k: integrate_rj(f, dbc(v), f_out) for k, v in parts.items()}


def svg_wl(freqs, s_vg, fins, length):
    """A device's input-referred flicker as S_vg x W x L x f (V^2 um^2), from its gate
    noise spectrum (V^2/Hz) fitted as white plus 1/f."""
    if not (fins > 0 and length > 0):
        raise BudgetError("fins and length must be positive")
    _, k = white_flicker(freqs, s_vg, 1e3, 1e9, 1e6)
    return k * fins * FIN_WIDTH * length * 1e12


def flicker_scale_for(rj_target, scales, rjs):
    """The flicker scale at which the jitter reaches rj_target, from the jitter at two scales:
    every flicker source's power grows in proportion to the scale, so rj^2 is a line in it."""
    (x1, x2), (r1, r2) = scales, rjs
    if not (x2 > x1 > 0 and r1 > 0 and r2 > 0 and rj_target > 0):
        raise BudgetError("two rising scales and positive jitters are needed")
    slope = (r2 ** 2 - r1 ** 2) / (x2 - x1)
    if not slope > 0:
        raise BudgetError("the jitter does not grow with the flicker scale")
    return x1 + (rj_target ** 2 - r1 ** 2) / slope


def ring_phase_psd(f, kick_phases, gamma, q_max, bias_phases, white, flicker, nodes=NODES):
    """Free-running phase PSD (rad^2/Hz, single-sided) of the ring from the kicked node's ISF
    and the noise current into it at each bias point, times `nodes`."""
    # Every node has the kicked node's ISF and noise a share of the cycle later, and the
    # nodes are taken as independent. A stage's tail noise reaches both of its outputs, in
    # common mode, so it is counted twice here and the estimate errs high.
    x = (np.arange(512) + 0.5) / 512
    g = periodic(x, kick_phases, gamma)
    s_w = periodic(x, bias_phases, white)
    k_f = periodic(x, bias_phases, flicker)
    # white noise is cyclostationary: the ISF weights its PSD point by point over the cycle
    white_eff = np.mean(g ** 2 * s_w)
    # flicker is slow against the cycle, so only the ISF's mean upconverts it, each point's
    # amplitude weighted by its own bias
    flicker_eff = np.mean(g * np.sqrt(k_f)) ** 2
    f = np.asarray(f, float)
    return nodes * (white_eff + flicker_eff / f) / (q_max ** 2 * (2 * math.pi * f) ** 2)


def control_path(f, loop):
    """vctrl to the ring's frequency: the V-to-I and bias pole and delay."""
    s = 2j * math.pi * np.asarray(f, float)
    return np.exp(-s * loop["delay"]) / (1 + s / (2 * math.pi * loop["pole"]))


def vco_gain(f, loop):
    """vctrl to the ring's phase, open loop (rad/V)."""
    return 2 * math.pi * loop["kvco"] * control_path(f, loop) / (2j * math.pi * f)


def transfers(f, loop, open_loop):
    """Output phase per unit of each source at f: the ring's own phase through 1/(1 + G),
    the pump's current (rad/A) and the noise voltage on vctrl with the pump open (rad/V)."""
    out = []
    for x in np.atleast_1d(f):
        s = 2j * math.pi * x
        g = open_loop(x, loop)
        vco = vco_gain(x, loop)
        r, c1, c2 = loop["r"], loop["c1"], loop["c2"]
        z = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        out.append((1 / (1 + g), z * vco / (1 + g), vco / (1 + g)))
    return np.array(out).T


def integrate_rj(f, l_dbc, f_out, f_lo=F_LO, f_hi=F_HI):
    """rms jitter (s) of a phase noise L(f) in dBc/Hz: sqrt(2 x integral L df) / (2 pi f_out)."""
    f = np.asarray(f, float)
    l_dbc = np.asarray(l_dbc, float)
    if len(f) < 2 or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(l_dbc)):
        raise BudgetError("phase noise must be finite on rising offsets")
    if f[0] > f_lo * (1 + 1e-9) or f[-1] < f_hi * (1 - 1e-9):
        raise BudgetError(f"phase noise from {f[0]:.3g} to {f[-1]:.3g} Hz does not cover the band")
    sel = (f >= f_lo * (1 - 1e-9)) & (f <= f_hi * (1 + 1e-9))
    lin = 10 ** (l_dbc[sel] / 10)
    area = float(np.sum(0.5 * (lin[1:] + lin[:-1]) * np.diff(f[sel])))
    return math.sqrt(2 * area) / (2 * math.pi * f_out)


def fom_db(rj_s, power_w):
    """10 log10((rj / 1 s)^2 x (P / 1 mW))."""
    if not (rj_s > 0 and power_w > 0):
        raise BudgetError("jitter and power must be positive")
    return 10 * math.log10(rj_s ** 2 * power_w / 1e-3)


def dbc(s_phi):
    """L(f) in dBc/Hz from a single-sided phase PSD."""
    return 10 * np.log10(np.asarray(s_phi, float) / 2)


def read_spectrum(path):
    """wrdata of onoise_spectrum: (f, PSD), PSD in unit^2/Hz."""
    p = Path(path)
    if not p.exists():
        raise BudgetError(f"{p}: no noise spectrum")
    try:
        d = np.loadtxt(p, ndmin=2)
    except ValueError as e:
        raise BudgetError(f"{p}: unreadable ({e})")
    if d.shape[1] != 2 or len(d) < 3 or not np.all(np.isfinite(d)):
        raise BudgetError(f"{p}: unexpected noise spectrum shape {d.shape}")
    return d[:, 0], d[:, 1] ** 2


# ==========================================================================
#  Decks
# ==========================================================================

def flicker_lines(scale, models):
    """altermod lines that scale the flicker coefficients of `models` by `scale`."""
    if not (isinstance(scale, (int, float)) and math.isfinite(scale) and scale > 0):
        raise BudgetError(f"flicker scale {scale!r} is not a positive number")
    if not models:
        raise BudgetError("no device model to scale")
    # One parameter a line: an altermod line with all three set only part of them here.
    return [f"altermod {model} {name}={value * scale:.6g}"
            for model in sorted(models) for name, value in FLICKER_DEFAULTS.items()]


def models_used(text):
    """The device models that a deck's circuit instantiates, through its subcircuits and
    those of the files it includes (model cards left out). ngspice refuses an altermod of
    a model that no device uses."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    library, top = {}, []
    for line in lines:
        m = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.I)
        if m and not m.group(1).lower().endswith(".pm"):
            path = Path(m.group(1))
            if not path.is_file():
                raise BudgetError(f"included file {path} is missing")
            for sub_name, body in _subckts(path.read_text()).items():
                library.setdefault(sub_name, body)
    for sub_name, body in _subckts("\n".join(lines)).items():
        library[sub_name] = body
    depth = 0
    for line in lines:
        low = line.strip().lower()
        if low.startswith(".subckt"):
            depth += 1
        elif low.startswith(".ends"):
            depth -= 1
        elif depth == 0:
            top.append(line)
    found, seen = set(), set()

    def walk(body):
        for line in body:
            words = line.split()
            if not words:
                continue
            kind = words[0][0].lower()
            if kind == "n":
                found.update(w.lower() for w in words[1:] if re.fullmatch(r"[np]mos_\w+", w, re.I))
            elif kind == "x":
                sub = [w for w in words[1:] if "=" not in w][-1].lower()
                if sub not in library:
                    raise BudgetError(f"subcircuit {sub} is not defined")
                if sub not in seen:
                    seen.add(sub)
                    walk(library[sub])
    walk(top)
    return found


def _subckts(text):
    """Each subcircuit's lines (continuations joined) by its name, in lower case."""
    out, name, body = {}, None, []
    for line in text.splitlines():
        if line.startswith("+") and body:
            body[-1] += " " + line[1:]
            continue
        low = line.strip().lower()
        if low.startswith(".subckt"):
            name, body = low.split()[1], []
        elif low.startswith(".ends"):
            if name:
                out[name] = body
            name, body = None, []
        elif name:
            body.append(line)
    return out


def deck(name, values, flicker=1.0):
    """A deck of benches/noise with its .param values set and the corner's header after its
    title line; every value given must name a parameter of the deck. A flicker scale other
    than 1 scales the flicker coefficients of every device model the deck uses before the
    analyses."""
    lines = (DECKS / name).read_text().splitlines()
    left = dict(values)
    for k, line in enumerate(lines):
        m = re.match(r"\.param\s+(\w+)\s*=\s*\S+(.*)$", line)
        if m and m.group(1) in left:
            lines[k] = f".param {m.group(1):<8} = {left.pop(m.group(1)):.9g}{m.group(2)}"
    if left:
        raise BudgetError(f"{name}: no parameter {', '.join(left)}")
    text = plaindeck.with_header("\n".join(lines) + "\n")
    if flicker == 1.0:
        return text
    lines = text.splitlines()
    at = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(at) != 1:
        raise BudgetError(f"{name}: no single .control section for the flicker scale")
    lines[at[0] + 1:at[0] + 1] = flicker_lines(flicker, models_used(text))
    return "\n".join(lines) + "\n"


def band_bits(code, prefix, width):
    return {f"{prefix}{k}_b": (code >> k) & 1 for k in range(width)}


def kick_runs(folder, band, v_lock, f_lock, t_start):
    """The kicked ring and its unkicked twin. The twin then runs on with current pushed
    into vbn, then into vbp. Returns both waveforms, the kick times, the three sense
    windows (the twin's last unkicked cycles, then each push) and the kicked run's end."""
    period = 1 / f_lock
    t_kick = t_start + START_MARGIN + FREE_CYCLES * period
    spacing = (KICK_CYCLES + 1 / KICKS) * period
    t_stop = t_kick + (KICKS - 1) * spacing + (SETTLE + SPAN + 2) * period
    t_window = (SENSE_SETTLE + SENSE_CYCLES + 1) * period
    windows = [(t_stop + k * t_window, t_stop + (k + 1) * t_window) for k in (-1, 0, 1)]
    values = dict(vctrl_v=v_lock, t_kick=t_kick, t_space=spacing, t_step=period / STEPS,
                  t_sense=t_stop, t_window=t_window, i_sense=SENSE_CURRENT, **band_bits(band, "band", 4))
    runs = (("kicks", dict(values, i_kick=KICK_CURRENT, t_stop=t_stop)),
            ("kicks_free", dict(values, i_kick=0.0, t_stop=windows[-1][1] + period / 2)))
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(sim.run, deck("kicks.sp", v), name, folder) for name, v in runs]
        for j in jobs:
            j.result()
    names = ["ckp", "ckn", "p2", "n2", "vbp", "vbn"]
    kicked = load_wrdata(Path(folder) / "kicks" / "w.dat", names)
    free = load_wrdata(Path(folder) / "kicks_free" / "w.dat", names)
    return kicked, free, t_kick + spacing * np.arange(KICKS), windows, t_stop


def noise_runs(folder, bias, vctrl, trim, weights, flicker=1.0):
    """.noise of the ring stage at each bias point, of the pump with both sources on, of
    the filter with the pump open, and of the ring's bias chain as the weighted sum of vbn
    and vbp. Returns the stage's and the pump's (white, flicker), the filter's and the bias
    chain's spectra and the weighted sum's gain from vctrl."""
    stage = []
    w_vbn, w_vbp = weights
    with ThreadPoolExecutor(2) as pool:
        jobs = [pool.submit(sim.run, deck("stage.sp", point, flicker), f"stage{k:02d}", folder)
                for k, point in enumerate(bias)]
        pump = pool.submit(sim.run, deck("pump.sp", dict(vctrl_v=vctrl, **band_bits(trim, "trim", 5)), flicker),
                           "pump", folder)
        lpf = pool.submit(sim.run, deck("lpf.sp", {}), "lpf", folder)
        bias_line = pool.submit(sim.run, deck("bias.sp", dict(vctrl_v=vctrl, w_vbn=w_vbn, w_vbp=w_vbp), flicker),
                                "bias_noise", folder, need=("sum_gain",))
        for j in jobs + [pump, lpf, bias_line]:
            j.result()
    for k in range(len(bias)):
        stage.append(white_flicker(*read_spectrum(Path(folder) / f"stage{k:02d}" / "noise.dat")))
    f_cp, s_cp = read_spectrum(Path(folder) / "pump" / "noise.dat")
    cp = pump_fit(f_cp, s_cp)
    f_r, s_r = read_spectrum(Path(folder) / "lpf" / "noise.dat")
    f_b, s_b = read_spectrum(Path(folder) / "bias_noise" / "noise.dat")
    return stage, cp, (f_r, s_r), (f_b, s_b), bias_line.result()["sum_gain"]


# ==========================================================================
#  The budget
# ==========================================================================

def ring_sensitivity(folder, band, v_lock, loop, t_start):
    """The ring's ISF at ckp from the kicks, its bias points over one cycle, and its
    frequency's gains to vbn and vbp from the sense windows."""
    f_out = loop["n"] * sim.F_REF
    kicked, free, kicks, windows, t_end = kick_runs(folder, band, v_lock, f_out, t_start)
    tc_k = crossings(kicked["t"], kicked["ckp"] - kicked["ckn"], 0.0, True)
    tc_all = crossings(free["t"], free["ckp"] - free["ckn"], 0.0, True)
    tc_f = tc_all[tc_all <= t_end]
    phases, shifts = kick_shifts(tc_k, tc_f, kicks)
    period = float(np.median(np.diff(tc_f[tc_f > kicks[0] - FREE_CYCLES / f_out])))
    q_kick = KICK_CURRENT * KICK_WIDTH
    cap = float(np.median([node_capacitance(kicked["t"], kicked["ckp"], np.interp(kicked["t"], free["t"], free["ckp"]),
                                            t, q_kick) for t in kicks]))
    cycle = (free["t"] >= kicks[0] - 2 * period) & (free["t"] < kicks[0])
    swing = float(free["ckp"][cycle].max() - free["ckp"][cycle].min())
    q_max = cap * swing
    gamma = isf(shifts, period, q_kick, q_max)

    # bias points over the unkicked cycle before the first kick
    j = int(np.searchsorted(tc_f, kicks[0])) - 2
    times = tc_f[j] + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    at = {k: np.interp(times, free["t"], free[k]) for k in ("p2", "n2", "ckp", "ckn", "vbp", "vbn")}
    bias = [dict(vinp_v=at["p2"][i], vinn_v=at["n2"][i], voutp_v=at["ckp"][i], voutn_v=at["ckn"][i],
                 vbp_v=at["vbp"][i], vbn_v=at["vbn"][i]) for i in range(BIAS_POINTS)]

    # the ring's gains to its bias lines
    f_win, v_n, v_p = sense_windows(free["t"], tc_all, free["vbn"], free["vbp"], windows, SENSE_SETTLE * period)
    k_vbn, k_vbp = bias_gains(f_win, v_n, v_p)
    return {"phases": phases, "shifts": shifts, "gamma": gamma, "period": period, "cap": cap,
            "swing": swing, "q_max": q_max, "q_kick": q_kick, "bias": bias,
            "bias_phases": np.arange(BIAS_POINTS) / BIAS_POINTS, "k_vbn": k_vbn, "k_vbp": k_vbp,
            "sense_steps": (v_n[1] - v_n[0], v_p[2] - v_p[0])}


def spectra(folder, ring, v_lock, trim, loop, t_rst, open_loop, flicker=1.0):
    """The noise runs at the ring's bias points and every source's phase noise at the
    output, with the models' flicker scaled by `flicker`."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    f_out = loop["n"] * sim.F_REF
    weights = bias_weights(ring["k_vbn"], ring["k_vbp"], loop["kvco"])
    stage, (cp_white, cp_flicker, cp_pole, cp_miss), (f_r, s_r), (f_b, s_b), gain = noise_runs(
        folder, ring["bias"], v_lock, trim, weights, flicker)
    check_referral(gain)
    white = np.array([x[0] for x in stage])
    flick = np.array([x[1] for x in stage])

    # sources at the output
    s_ring = ring_phase_psd(GRID, ring["phases"], ring["gamma"], ring["q_max"], ring["bias_phases"], white, flick)
    d = t_rst * sim.F_REF
    s_cp = pump_psd(GRID, d, cp_white, cp_flicker)
    s_vr = np.exp(np.interp(np.log(GRID), np.log(f_r), np.log(s_r)))
    # the bias lines' noise is common to every stage: it moves the frequency as vctrl does
    s_vb = np.exp(np.interp(np.log(GRID), np.log(f_b), np.log(s_b)))
    h_vco, h_cp, h_r = transfers(GRID, loop, open_loop)
    parts = output_parts(s_ring, s_vb, s_cp, s_vr, h_vco, h_cp, h_r)
    s_free = s_ring + s_vb * np.abs(vco_gain(GRID, loop)) ** 2
    return {"parts": parts, "rj": jitter_by_source(GRID, parts, f_out), "s_ring": s_ring, "s_vb": s_vb,
            "s_free": s_free, "white": white, "flicker": flick, "cp_white": cp_white,
            "cp_flicker": cp_flicker, "cp_pole": cp_pole, "cp_miss": cp_miss, "duty": d, "gain": gain,
            "f_b": f_b, "s_b": s_b}


def run(folder, band, v_lock, trim, loop, t_rst, t_start, open_loop):
    """Every run and figure of the budget at the corner, for the loop `loop` (the model
    bench's fitted loop at N = 16). Writes phase_noise.csv in folder; returns the figures
    and the ring's sensitivities."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    ring = ring_sensitivity(folder, band, v_lock, loop, t_start)
    r = spectra(folder, ring, v_lock, trim, loop, t_rst, open_loop)
    parts, s_free = r["parts"], r["s_free"]
    table = np.column_stack([GRID, dbc(s_free)] + [dbc(parts[k]) for k in ("vco", "pump", "r", "total")])
    np.savetxt(folder / "phase_noise.csv", table, delimiter=",", fmt="%.6g",
               header="f_hz,l_vco_free_dbc,l_vco_dbc,l_pump_dbc,l_r_dbc,l_total_dbc", comments="")
    np.savetxt(folder / "isf.csv", np.column_stack([ring["phases"], ring["shifts"], ring["gamma"]]),
               delimiter=",", fmt="%.6g", header="phase,shift_s,isf", comments="")

    x = (np.arange(512) + 0.5) / 512
    g = periodic(x, ring["phases"], ring["gamma"])
    f10 = int(np.argmin(np.abs(r["f_b"] - 1e7)))
    white, flick, d = r["white"], r["flicker"], r["duty"]
    return {
        "rj": r["rj"], "period": ring["period"], "cap": ring["cap"], "swing": ring["swing"],
        "q_max": ring["q_max"], "q_kick": ring["q_kick"],
        "isf_rms": float(np.sqrt(np.mean(g ** 2))), "isf_dc": float(np.mean(g)),
        "isf_max": float(np.max(np.abs(ring["gamma"]))),
        "k_vbn": ring["k_vbn"], "k_vbp": ring["k_vbp"], "sense_steps": ring["sense_steps"],
        "bias_gain": r["gain"],
        "bias_1mhz_v2hz": float(r["s_vb"][0]), "bias_10mhz_v2hz": float(r["s_b"][f10]),
        "bias_100mhz_v2hz": float(r["s_vb"][-1]),
        "white_mean": float(np.mean(white)), "flicker_mean": float(np.mean(flick)),
        "corner_hz": float(np.mean(flick) / np.mean(white)),
        "cp_white": r["cp_white"], "cp_flicker": r["cp_flicker"], "cp_pole": r["cp_pole"], "cp_miss": r["cp_miss"], "duty": d,
        "l_1mhz_free": float(dbc(r["s_ring"])[0]),
        "vco_pn_hz": float(s_free[-1] / 2 * GRID[-1] ** 2),
        "cp_in_a2hz": float(d * r["cp_white"]),
        "ring": ring,
    }


FLICKER_TARGET = 4e-12      # the random jitter row's limit, for the scale that reaches it


def diode_flicker(folder, vbn):
    """The models' default flicker on the replica bias's diode at vbn, as S_vg x W x L x f."""
    sim.run(deck("device.sp", dict(vbn_v=vbn)), "device", folder)
    return svg_wl(*read_spectrum(Path(folder) / "device" / "noise.dat"), DIODE_FINS, DIODE_L)


def flicker_sensitivity(folder, ring, v_lock, trim, loop, t_rst, open_loop, rj_default, scales):
    """The total jitter with the models' flicker scaled by each of `scales`, then the scale
    that reaches FLICKER_TARGET (from the default and the first scale) and the jitter
    there. Returns [(scale, rj)], the default's first."""
    out = [(1.0, rj_default)]
    for x in scales:
        r = spectra(Path(folder) / f"flicker_x{x:g}", ring, v_lock, trim, loop, t_rst, open_loop, x)
        out.append((x, r["rj"]["total"]))
    x4 = flicker_scale_for(FLICKER_TARGET, (1.0, out[1][0]), (rj_default, out[1][1]))
    r = spectra(Path(folder) / "flicker_target", ring, v_lock, trim, loop, t_rst, open_loop, x4)
    out.append((x4, r["rj"]["total"]))
    return out


def flicker_scales_asked():
    """The flicker scales of LIFTRING_FLICKER (commas between them), none when it is unset;
    the budget then reruns its noise at each, outside CI."""
    text = os.environ.get("LIFTRING_FLICKER", "").strip()
    if not text:
        return []
    try:
        scales = [float(x) for x in text.split(",")]
    except ValueError:
        raise BudgetError(f"LIFTRING_FLICKER = {text!r} is not a list of scales")
    if not all(math.isfinite(x) and x > 1 for x in scales):
        raise BudgetError(f"LIFTRING_FLICKER = {text!r}: every scale must be above 1")
    return scales


def report(c, folder, band, v_lock, trim, loop, params, open_loop, prefix=""):
    """The budget's runs at the corner and its printed figures; returns the result."""
    note = lambda msg: print("# " + msg.replace("=", ":"), flush=True)  # noqa: E731
    scales = flicker_scales_asked()
    note(f"jitter budget under {folder}: runs kicks and kicks_free (the ring in band {band} at "
         f"{v_lock:.4f} V, {KICKS} kicks of {KICK_CURRENT * KICK_WIDTH * 1e18:.0f} aC into ckp against the "
         f"unkicked ring, which then takes {SENSE_CURRENT * 1e6:.0f} uA into vbn and into vbp for the "
         f"ring's gains to them), stage00..stage{BIAS_POINTS - 1:02d} (.noise at {BIAS_POINTS} bias points "
         f"of the cycle), bias_noise (vbn and vbp weighted by those gains, referred to vctrl), pump (UP "
         f"and DN on, trim {trim}), lpf; loop at N {loop['n']} as fitted")
    note("random jitter is an estimate from simulated sensitivities and device noise; its flicker "
         "part rests on BSIM-CMG's default coefficients (the ASAP7 cards set none); the divider's, "
         "the reference's and the PFD's noise are left out (the jitter budget gives them 0.5 ps)")
    r = run(folder, band, v_lock, trim, loop, params["t_rst"], params["t_ring_start"], open_loop)
    emit = lambda name, value, fmt="{:.6g}": sim.emit(prefix + name, value, fmt)  # noqa: E731
    emit("isf_c_node_ff", r["cap"] * 1e15)
    emit("isf_swing_v", r["swing"])
    emit("isf_q_max_fc", r["q_max"] * 1e15)
    emit("isf_rms", r["isf_rms"])
    emit("isf_dc", r["isf_dc"])
    emit("ring_kvbn_ghz_v", r["k_vbn"] * 1e-9)
    emit("ring_kvbp_ghz_v", r["k_vbp"] * 1e-9)
    emit("ring_sense_dvbn_mv", r["sense_steps"][0] * 1e3)
    emit("ring_sense_dvbp_mv", r["sense_steps"][1] * 1e3)
    emit("vco_bias_kvco_ratio", r["bias_gain"])
    emit("stage_white_a2hz", r["white_mean"])
    emit("stage_flicker_corner_mhz", r["corner_hz"] * 1e-6)
    emit("pump_white_a2hz", r["cp_white"])
    note(f"pump noise: white plus 1/f with a pole on the white part, fitted from {F_FLICKER:.3g} to "
         f"{F_HI:.3g} Hz: pole {r['cp_pole'] * 1e-6:.4g} MHz, largest miss {r['cp_miss'] * 100:+.2f}% "
         f"(limit {FIT_TOL:.0%}); the white level below the pole is used")
    emit("pump_duty", r["duty"])
    emit("l_ring_free_1mhz_dbc", r["l_1mhz_free"])
    emit("vco_bias_vn_1mhz_nv", math.sqrt(r["bias_1mhz_v2hz"]) * 1e9)
    emit("vco_bias_vn_10mhz_nv", math.sqrt(r["bias_10mhz_v2hz"]) * 1e9)
    emit("rj_ring_ps", r["rj"]["ring"] * 1e12)
    emit("rj_vco_bias_ps", r["rj"]["vco_bias"] * 1e12)
    emit("rj_vco_ps", r["rj"]["vco"] * 1e12)
    emit("rj_pump_ps", r["rj"]["pump"] * 1e12)
    emit("rj_r_ps", r["rj"]["r"] * 1e12)
    emit("rj_ps", r["rj"]["total"] * 1e12)
    if scales:
        vbn = float(np.mean([point["vbn_v"] for point in r["ring"]["bias"]]))
        note(f"flicker reference: the replica bias's diode ({DIODE_FINS} fins, L {DIODE_L * 1e9:.0f} nm) at "
             f"{vbn:.4f} V gives S_vg W L f of {diode_flicker(folder, vbn):.3g} V^2 um^2 with the models' "
             f"default coefficients (run device)")
        note(f"flicker sensitivity (LIFTRING_FLICKER): the noise runs again with every model's flicker "
             f"coefficients times {', '.join(f'{x:g}' for x in scales)}, then at the scale that reaches "
             f"{FLICKER_TARGET * 1e12:g} ps, under {folder}/flicker_*")
        for x, rj in flicker_sensitivity(folder, r["ring"], v_lock, trim, loop, params["t_rst"], open_loop,
                                         r["rj"]["total"], scales)[1:]:
            note(f"flicker x{x:.4g}: random jitter {rj * 1e12:.3f} ps")
    return r


NOISE_SEED = 20261221       # the model's noise generator starts here


def model_params(r):
    """The model's noise: the ring's white phase diffusion L(f) f^2 (cycles^2/s) and the
    pump's weighted white current noise (A^2/Hz, single-sided)."""
    return {"vco_pn_hz": r["vco_pn_hz"], "cp_in_a2hz": r["cp_in_a2hz"], "noise_seed": NOISE_SEED}


def loop_from_params(params, n, trim, gain_step=0.010):
    """The fitted loop at N = n and the given trim, read back from a model parameter file:
    the band the search picks, its lock point, the gain between the lock point's two step
    levels, and the pump's mean current there. Returns (loop, band, v_lock)."""
    import modelbench as mb
    vdd, f_target = params["vdd"], n * sim.F_REF
    table = {}
    for code in range(16):
        count = int(params[f"vco_nv_{code}"])
        table[code] = [(params[f"vco_v_{code}_{j}"], params[f"vco_f_{code}_{j}"]) for j in range(count)]
    f_pre = {code: float(np.interp(sim.VPRESET * vdd, *zip(*table[code]))) for code in range(16)}
    band = mb.sar_band(f_pre, f_target)
    v_lock = mb.control_for(table[band], f_target)
    if v_lock is None:
        raise BudgetError(f"band {band} does not reach {f_target / 1e9:.2f} GHz")
    pts = sorted(table[band])
    steps = [(a, b) for a, b in zip(pts[:-1], pts[1:])
             if abs(b[0] - a[0] - 2 * gain_step) < 1e-3 and a[0] <= v_lock <= b[0]]
    if len(steps) != 1:
        raise BudgetError(f"no gain step levels around {v_lock:.4f} V in band {band}")
    (v_minus, f_minus), (v_plus, f_plus) = steps[0]
    kvco = mb.gain_from_step(v_minus, f_minus, v_plus, f_plus)
    count = int(params["cp_nt"])
    trims = [int(params[f"cp_trim_{k}"]) for k in range(count)]
    volts = np.array([params[f"cp_v_{j}"] for j in range(int(params["cp_nv"]))])
    pump = {trims[k]: (volts, np.array([params[f"cp_up_{k}_{j}"] for j in range(len(volts))]),
                       np.array([params[f"cp_dn_{k}_{j}"] for j in range(len(volts))])) for k in range(count)}
    icp = mb.pump_at({"trims": trims, "pump": pump}, trim, v_lock)
    loop = {"icp": icp, "kvco": kvco, "n": n, "r": params["r_lpf"], "c1": params["c1_lpf"],
            "c2": params["c2_lpf"], "pole": params["vco_pole_hz"], "delay": params["vco_delay"],
            "t_div": params["t_div"]}
    return loop, band, v_lock
