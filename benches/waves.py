# ============================================================================
#  waves.py : edge, phase-error and lock measurements on waveforms
# ============================================================================
import numpy as np

import sim
from sim import F_REF

T_REF = 1.0 / F_REF
LAST = 16



def load_wrdata(path, names):
    """ngspice wrdata with several vectors: columns t,v1,t,v2,... -> {name: array}, 't'."""
    p = Path(path)
    if not p.exists():
        raise sim.SimError(f"{p}: no waveform file")
    d = np.loadtxt(p)
    if d.ndim != 2 or d.shape[1] != 2 * len(names) or len(d) < 10:
        raise sim.SimError(f"{p}: unexpected waveform shape {d.shape}")
    out = {"t": d[:, 0]}
    for i, n in enumerate(names):
        out[n] = d[:, 2 * i + 1]
    return out


def crossings(t, y, level, rising=True):
    """Times where y crosses level (linear interpolation), rising or falling."""
    s = y - level
    if rising:
        idx = np.where((s[:-1] < 0) & (s[1:] >= 0))[0]
    else:
        idx = np.where((s[:-1] > 0) & (s[1:] <= 0))[0]
    f = s[idx] / (s[idx] - s[idx + 1])
    return t[idx] + f * (t[idx + 1] - t[idx])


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


