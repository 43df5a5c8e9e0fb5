#!/usr/bin/env python3
# ============================================================================
#  divider.py : divider chain limit, unused states, ratio change
# ============================================================================
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

# The ring is stood in for by a differential sine between its high and low levels through
# the ring stage's large-signal output resistance (its swing over its tail current,
# 0.33 V / 0.6 mA at tt in netlist/vco_stage.sp).
RSRC  = 600.0
TEDGE = 20e-12        # logic-driven pins and the counter's bench clock

# fmax: highest passing point of a lattice of 17 between F_LO and F_HI (14 % apart)
F_LO       = 5.0e9
F_HI       = 40.0e9
N_LATTICE  = 16
PTS_PER_CYCLE = 20    # time steps per input cycle (trap) ...
TMAX          = 2e-12 # ... and at most 2 ps: at 5 ps the chain's Newton iteration fails
                      # ("timestep too small", node inp) on these models
SETTLE_CYCLES = 3     # input cycles before rstb rises (d2s and div2 settle)
N_PERIODS     = 3     # fb periods checked after the settle period

# counter alone: unused states and ratio change
F_CNT     = 4.0e9     # counter clock (f_hi x 1.1 / 2 at tt)
CNT_TMAX  = 4e-12     # at 5 ps ff_cold -40 C stops on 'timestep too small' in most states
REC_EDGES = 5         # clock edges observed from each unused state

# 10 Gohm from every node to ground (0.07 nA at VDD, far below the devices' own leakage):
# without it the operating point of the chain (static latches in cnt) fails at ss_hot.
# KLU runs the counter-alone decks about a fifth faster (no gain on the chain).
OPTIONS     = ".options rshunt=1e10\n"
CNT_OPTIONS = ".options rshunt=1e10 klu\n"


def _vdd(c):
    return c["vdd"]


def _run(deck_of, name, folder, tmax, need=()):
    """sim.run with two fallbacks. When the operating point does not converge (the
    counter's latches in reset leave the matrix near-singular, and a 0.1 mV change of
    the ring stand-in decides it), the deck runs once more with the other linear solver.
    When the step collapses ("Timestep too small"), it reruns at half and then a quarter
    of the step: the Newton iteration fails now and then at a gate node driven through a
    resistor (inp, m1)."""
    step, other_solver = tmax, False
    for _ in range(4):
        deck = deck_of(step)
        if other_solver:
            deck = (deck.replace(CNT_OPTIONS, OPTIONS) if CNT_OPTIONS in deck
                    else deck.replace(OPTIONS, CNT_OPTIONS))
        try:
            return sim.run(deck, name, folder, need=need)
        except sim.SimError:
            log = Path(folder) / name / "run.log"
            text = log.read_text(errors="replace") if log.exists() else ""
            if not other_solver and "operating point could not be simulated" in text:
                other_solver = True
                why = "no operating point; rerun with the other solver"
            elif "Timestep too small" in text and step > tmax / 4:
                step /= 2
                why = f"timestep too small; rerun at a max step of {step:.3g} s"
            else:
                raise
            print(f"# {name}: {why}", file=sys.stderr)
    raise sim.SimError(f"{name}: no clean run in four tries")


def _logic_pin(name, src):
    """A pin driven by a logic output stage (inverter of 2/2 fins lvt, about 1 kohm) from
    an ideal source, the pin's complement. A pin driven through a plain resistor made the
    Newton iteration fail at that gate node on these models."""
    return (f"V{name}_s {name}_s 0 {src}\n"
            f"N{name}_p {name} {name}_s vdd vdd pmos_lvt l=21n nfin=2\n"
            f"N{name}_n {name} {name}_s 0 0 nmos_lvt l=21n nfin=2\n"
            f"C{name}_w {name} 0 {{cwire}}\n")


def _fb_load():
    return ("* fb load: a flop's clock pin (inverter 2/2 fins) and 1 fF of route\n"
            "Nfbp fbl fb vdd vdd pmos_lvt l=21n nfin=2\n"
            "Nfbn fbl fb 0 0 nmos_lvt l=21n nfin=2\n"
            "Cfbr fb 0 1f\nCfbl fbl 0 {cwire}\n")


# ============================================================================
#  Measurements
# ============================================================================

def edges(t, v, vdd):
    """Rising edges with hysteresis (below 0.3 VDD, then above 0.7 VDD), timed at 0.5 VDD."""
    lo, hi, mid = 0.3 * vdd, 0.7 * vdd, 0.5 * vdd
    out, armed = [], False
    for i in range(1, len(t)):
        if v[i] < lo:
            armed = True
        elif armed and v[i] > hi:
            j = i
            while j > 0 and v[j - 1] >= mid:
                j -= 1
            if j == 0:
                continue
            t0, t1, v0, v1 = t[j - 1], t[j], v[j - 1], v[j]
            out.append(t0 + (mid - v0) * (t1 - t0) / (v1 - v0))
            armed = False
    return np.array(out)


def load_columns(path, ncols):
    """ngspice wrdata (wr_singlescale, wr_vecnames): time and ncols - 1 vectors."""
    p = Path(path)
    if not p.exists():
        raise sim.SimError(f"waveform file {p} was not written")
    try:
        d = np.loadtxt(p, skiprows=1)
    except Exception as e:
        raise sim.SimError(f"cannot read {p}: {e}")
    if d.ndim != 2 or d.shape[1] != ncols or len(d) < 10:
        raise sim.SimError(f"{p}: expected {ncols} columns of data, got shape {d.shape}")
    return d


def counts_right(fb_edges, t_release, period, t_in):
    """True if fb, after rstb's release at t_release and one settle period, rises exactly
    N_PERIODS + 1 times, every period within 0.4 input periods of the count's."""
    e = np.asarray(fb_edges, float)
    e = e[e > t_release]
    if len(e) < 1:
        return False
    e = e[1:]
    if len(e) != N_PERIODS + 1:
        return False
    return bool(np.all(np.abs(np.diff(e) - period) < 0.4 * t_in))


def lattice(k):
    return F_LO * (F_HI / F_LO) ** (k / N_LATTICE)


def lattice_search(passes, k_start):
    """Highest k in 0..N_LATTICE-1 with passes(k), walking from k_start; with one pass/fail
    edge this is the point that a log-bisection of F_LO..F_HI finds, in two runs when
    k_start is right. k = 0 is tried only when every point above it failed; None if it
    fails too."""
    top = N_LATTICE - 1
    k = min(max(int(k_start), 1), top)
    if passes(k):
        while k < top and passes(k + 1):
            k += 1
        return k
    while k > 1:
        k -= 1
        if passes(k):
            return k
    return 0 if passes(0) else None


def lattice_index(f):
    """The lattice point at or above f, a search start: a start one point high costs no
    extra run (fail, then pass), one point low costs one (pass, pass, fail)."""
    return int(math.ceil(N_LATTICE * math.log(f / F_LO) / math.log(F_HI / F_LO) - 1e-9))


def used_states(m):
    """The count's states (s, t) in order: M-1, M-2, ..., 0 (t = 1 at s = 0)."""
    return [(k, 1 if k == 0 else 0) for k in range(m - 1, -1, -1)]


def successor(m, s, t):
    return (m - 1, 0) if t else ((s - 1) % 16, 1 if s == 1 else 0)


def states_from_samples(vals, vdd):
    """Rows of s3 s2 s1 s0 t fb in volts -> ([(s, t)], [fb]); None if a bit is between levels."""
    vals = np.asarray(vals, float)
    if vals.ndim != 2 or vals.shape[1] != 6:
        raise sim.SimError(f"state samples of shape {vals.shape}, not rows of six bits")
    if (np.abs(vals - vdd / 2) < 0.3 * vdd).any():
        return None
    b = (vals > vdd / 2).astype(int)
    seq = [(int(r[0]) * 8 + int(r[1]) * 4 + int(r[2]) * 2 + int(r[3]), int(r[4])) for r in b]
    return seq, [int(r[5]) for r in b]


def recovered(seq, fb, m):
    """True if the sampled states reach the count before a second terminal count ends
    and then follow it, with fb = (s >= 4), to the last sample."""
    used = used_states(m)
    tcs = 0
    for k in range(1, len(seq)):
        if seq[k - 1][1]:
            tcs += 1
        if seq[k] in used:
            tail = seq[k:]
            return (tcs <= 2 and len(tail) >= 2
                    and all(tail[j + 1] == successor(m, *tail[j]) for j in range(len(tail) - 1))
                    and all(fb[k + 1 + j] == (1 if tail[j + 1][0] >= 4 else 0)
                            for j in range(len(tail) - 1)))
    return False


def ratio_change_right(fb_edges, t_clock, t_change, old, new):
    """True if fb's periods (in clock cycles) are `old` before the change, at most one
    transitional period of at most 16 + new, then at least two of `new`."""
    e = np.asarray(fb_edges, float)
    if len(e) < 2:
        return False
    per = np.round(np.diff(e) / t_clock).astype(int)
    before = [p for x, p in zip(e[1:], per) if x < t_change]
    after = [p for x, p in zip(e[:-1], per) if x > t_change]
    return (len(before) >= 1 and all(p == old for p in before)
            and len(after) >= 2 and all(p == new for p in after)
            and per.max() <= 16 + new)


# ============================================================================
#  Chain: d2s -> div2 -> cnt, second d2s into obuf
# ============================================================================

def _chain_deck(c, fin, m, vhigh, vlow, tstop, tmax, meas_from=None):
    vdd = _vdd(c)
    vcm, va = (vhigh + vlow) / 2, (vhigh - vlow) / 2
    trel = SETTLE_CYCLES / fin
    m1, m0 = (m - 7) >> 1, (m - 7) & 1
    d = [f"* divider chain at M = {m}, {fin/1e9:.4g} GHz input", sim.header_lines(), OPTIONS]
    d.append("* supplies per block group\n"
             "Vdd vdd 0 {vdd}\nVd2s vdd_d2s 0 {vdd}\nVdv2 vdd_dv2 0 {vdd}\n"
             "Vcnt vdd_cnt 0 {vdd}\nVobf vdd_obf 0 {vdd}\n")
    d.append(f"* ring stand-in: differential sine {vlow:.4g}..{vhigh:.4g} V through {RSRC:g} ohm\n"
             f"Vinp sp 0 SIN({vcm:.6g} {va:.6g} {fin:.8g} 0 0 0)\n"
             f"Vinn sn 0 SIN({vcm:.6g} {va:.6g} {fin:.8g} 0 0 180)\n"
             f"Rinp sp inp {RSRC:g}\nRinn sn inn {RSRC:g}\n"
             "Cwinp inp 0 {cwire}\nCwinn inn 0 {cwire}\n")
    d.append(f"* logic-driven pins, {TEDGE*1e12:g} ps edges; rstb rises after {SETTLE_CYCLES} input cycles\n"
             + _logic_pin("rstb", f"PWL(0 {vdd:.6g} {trel:.6g} {vdd:.6g} {trel+TEDGE:.6g} 0)")
             + _logic_pin("m1", f"{(1-m1)*vdd:.6g}") + _logic_pin("m0", f"{(1-m0)*vdd:.6g}"))
    d.append("* chain\n"
             "Xd2a inp inn ck vdd_d2s 0 d2s\n"
             "Xdv2 ck rstb q qb vdd_dv2 0 div2\n"
             "Xcnt q m1 m0 rstb fb vdd_cnt 0 cnt\n"
             "* output path: second d2s, obuf, 20 fF clock root\n"
             "Xd2b inp inn ob vdd_d2s 0 d2s\n"
             "Xobf ob clk_out vdd_obf 0 obuf\n"
             "Cclk clk_out 0 20f\n")
    d.append(_fb_load())
    d.append("* operating point guide: counter and div2 as their reset holds them\n"
             + _reset_nodeset("xcnt", vdd)
             + f".nodeset v(xdv2.a)={vdd:.4g} v(xdv2.c)={vdd:.4g} v(xdv2.q)=0 v(xdv2.qb)={vdd:.4g}\n")
    d.append(".save v(fb) v(q) v(m1) v(m0) i(vd2s) i(vdv2) i(vcnt) i(vobf)\n")
    d.append(f".tran {tmax:.4g} {tstop:.6g} 0 {tmax:.4g}\n")
    mf = meas_from if meas_from is not None else trel
    d.append(".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
             "wrdata fb.txt v(fb) v(q) v(m1) v(m0)\n"
             f"meas tran i_d2s avg i(vd2s) from={mf:.6g} to={tstop:.6g}\n"
             f"meas tran i_dv2 avg i(vdv2) from={mf:.6g} to={tstop:.6g}\n"
             f"meas tran i_cnt avg i(vcnt) from={mf:.6g} to={tstop:.6g}\n"
             f"meas tran i_obf avg i(vobf) from={mf:.6g} to={tstop:.6g}\n"
             ".endc\n.end\n")
    return "\n".join(d)


def _counts(c, fin, m, folder, vhigh, vlow, tag):
    """One run of the chain at fin: True if it counts 2m input periods a fb period."""
    T = 1.0 / fin
    P = 2 * m * T
    trel = SETTLE_CYCLES * T
    tstop = trel + (N_PERIODS + 1.6) * P
    name = f"fmax_m{m}_{tag}"
    _run(lambda h: _chain_deck(c, fin, m, vhigh, vlow, tstop, h), name, folder,
         min(T / PTS_PER_CYCLE, TMAX), need=("i_d2s", "i_dv2", "i_cnt", "i_obf"))
    d = load_columns(Path(folder) / name / "fb.txt", 5)
    # div2's first period after its own reset is irregular, so fb's first period after
    # rstb's release is part of the settle
    return counts_right(edges(d[:, 0], d[:, 1], _vdd(c)), trel, P, T)


def fmax(c, m, folder, vhigh, vlow, f_hint):
    """Highest lattice frequency (Hz) at which d2s, div2 and cnt count right at M = m, the
    next point up failing; the search starts at the point nearest f_hint. SimError if the
    divider does not count even at F_LO."""
    if m not in (7, 8, 9, 10):
        raise ValueError(f"M = {m} is not a ratio of the counter")
    folder = Path(folder)
    k = lattice_search(lambda j: _counts(c, lattice(j), m, folder, vhigh, vlow, f"k{j:02d}"),
                       lattice_index(f_hint))
    if k is None:
        raise sim.SimError(f"divider does not count at M = {m} even at {F_LO/1e9:g} GHz "
                           f"({folder}/fmax_m{m}_k00)")
    return lattice(k)


# ============================================================================
#  Counter alone
# ============================================================================

# flop instance -> (true output, complement or None); state bits s3..s0, t, fb flop
_FLOPS = {"fs0": ("s0", "s0b"), "fs1": ("s1", "s1b"), "fs2": ("s2", "s2b"),
          "fs3": ("s3", "s3b"), "ft": ("t", "tb"), "ff": ("fq", None)}


def _ic_lines(inst, s, t, vdd):
    """.ic of counter inst in state (s, t) with the fb flop at 0: master = slave = Q."""
    q = {"fs0": s & 1, "fs1": (s >> 1) & 1, "fs2": (s >> 2) & 1, "fs3": (s >> 3) & 1,
         "ft": t, "ff": 0}
    out = []
    for f, (qn, qbn) in _FLOPS.items():
        v = q[f] * vdd
        nv = vdd - v
        out.append(f"v({inst}.{f}_m)={v:.4g} v({inst}.{f}_mb)={nv:.4g} v({inst}.{f}_s)={nv:.4g} "
                   f"v({inst}.{qn})={v:.4g}" + (f" v({inst}.{qbn})={nv:.4g}" if qbn else ""))
    return ".ic " + " ".join(out)


def _reset_nodeset(inst, vdd):
    """.nodeset of a counter held in reset (t = 1, s = 0, fb flop 0); without it the
    operating point failed at ss_hot -40 C (node rstb)."""
    return _ic_lines(inst, 0, 1, vdd).replace(".ic ", ".nodeset ", 1) + "\n"


def _cnt_clock(c, tfirst):
    vdd, T = _vdd(c), 1.0 / F_CNT
    return (f"* counter clock (div2's q in the chain): {F_CNT/1e9:g} GHz, {TEDGE*1e12:g} ps edges\n"
            + _logic_pin("ck", f"PULSE({vdd:.6g} 0 {tfirst:.6g} {TEDGE:.4g} {TEDGE:.4g} {T/2-TEDGE:.6g} {T:.6g})"))


def _recovery_one(c, folder, m, s, t):
    """One unused state in a run of its own: None if it recovers, else the reason."""
    vdd, T = _vdd(c), 1.0 / F_CNT
    tfirst = 0.6 * T
    # sample before the first edge (the .ic) and half a period after each edge; the run
    # ends just after the last sample
    ts = [tfirst - 0.1 * T] + [tfirst + TEDGE / 2 + (k + 0.5) * T for k in range(REC_EDGES)]
    tstop = ts[-1] + 0.1 * T
    m1, m0 = (m - 7) >> 1, (m - 7) & 1
    d = "\n".join([f"* counter from unused state s = {s}, t = {t} at M = {m}", sim.header_lines(),
                   CNT_OPTIONS, "Vdd vdd 0 {vdd}\n", _cnt_clock(c, tfirst),
                   _logic_pin("m1", f"{(1-m1)*vdd:.6g}") + _logic_pin("m0", f"{(1-m0)*vdd:.6g}")
                   + _logic_pin("rstb", "0"),
                   "Xc ck m1 m0 rstb fb vdd 0 cnt\n",
                   _fb_load(), _ic_lines("xc", s, t, vdd) + "\n",
                   ".save v(xc.s3) v(xc.s2) v(xc.s1) v(xc.s0) v(xc.t) v(fb)\n"])
    tail = (".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
            "wrdata state.txt v(xc.s3) v(xc.s2) v(xc.s1) v(xc.s0) v(xc.t) v(fb)\n.endc\n.end\n")
    name = f"recovery_m{m}_s{s}_t{t}"
    _run(lambda h: d + f".tran {h:.4g} {tstop:.6g} 0 {h:.4g}\n" + tail, name, folder, CNT_TMAX)
    w = load_columns(Path(folder) / name / "state.txt", 7)
    if w[-1, 0] < ts[-1]:
        raise sim.SimError(f"{name}: the run ended before the last sample")
    idx = [min(int(np.searchsorted(w[:, 0], x)), len(w) - 1) for x in ts]
    got = states_from_samples(w[idx, 1:7], vdd)
    if got is None:
        return "a state bit between levels"
    seq, fb = got
    if seq[0] != (s, t):
        raise sim.SimError(f"{name}: the counter did not start in state {(s, t)} "
                           f"but {seq[0]} (.ic not taken)")
    return None if recovered(seq, fb, m) else f"not back in the count: {seq}"


def recovery(c, folder, only=None):
    """Unused counter states at M = 7 and 10 (25 and 22) that fail to recover.

    Each state is set by .ic in a run of its own, because a deck with several counters
    costs more than their runs apart. A state must be back in the count within REC_EDGES
    edges, before a second terminal count ends, and follow it from there (recovered());
    fmax's runs check the count itself at that M. only: a set of (m, s, t) to run alone.
    """
    folder = Path(folder)
    cases = []
    for m in (7, 10):
        used = used_states(m)
        cases += [(m, s, t) for t in (0, 1) for s in range(16) if (s, t) not in used]
    if only is not None:
        cases = [x for x in cases if x in only]
    why = sim.run_all([lambda x=x: _recovery_one(c, folder, *x) for x in cases])
    fails = 0
    for (m, s, t), reason in zip(cases, why):
        if reason is not None:
            fails += 1
            print(f"# recovery: M = {m}, start (s, t) = {(s, t)}: {reason}", file=sys.stderr)
    return fails


def _ratio_one(c, folder, old, new):
    vdd, T = _vdd(c), 1.0 / F_CNT
    tfirst = 2.6 * T
    trel = 1.0 * T
    # fb rises at the first edge (cycle 0); the change at cycle 17.5 is mid-count for both
    # (7: 14..21, 10: 10..20); two periods at the new ratio end by cycle 41 (7 -> 10)
    tchg = tfirst + 17.5 * T
    tstop = tfirst + 43.5 * T
    v_old, v_new = (0.0, vdd) if old == 7 else (vdd, 0.0)     # m1 = m0 = 0 at 7, 1 at 10
    d = [f"* counter ratio change mid-count: {old} -> {new}",
         sim.header_lines(), CNT_OPTIONS, "Vdd vdd 0 {vdd}\n", _cnt_clock(c, tfirst),
         _logic_pin("rstb", f"PWL(0 {vdd:.6g} {trel:.6g} {vdd:.6g} {trel+TEDGE:.6g} 0)"),
         _logic_pin("m", f"PWL(0 {vdd - v_old:.6g} {tchg:.6g} {vdd - v_old:.6g} "
                         f"{tchg+TEDGE:.6g} {vdd - v_new:.6g})"),
         "Xc ck m m rstb fb vdd 0 cnt\n",
         "Cfb fb 0 2f\n",
         _reset_nodeset("xc", vdd),
         ".save v(fb)\n"]
    tail = ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata fb.txt v(fb)\n.endc\n.end\n"
    name = f"ratio_{old}_{new}"
    _run(lambda h: "\n".join(d) + f".tran {h:.4g} {tstop:.6g} 0 {h:.4g}\n" + tail, name, folder, CNT_TMAX)
    w = load_columns(Path(folder) / name / "fb.txt", 2)
    e = edges(w[:, 0], w[:, 1], vdd)
    if ratio_change_right(e, T, tchg, old, new):
        return True
    per = np.round(np.diff(e) / T).astype(int) if len(e) > 1 else np.array([], int)
    print(f"# ratio change {old} -> {new}: periods (clock cycles) {per.tolist()}, change at "
          f"{tchg*1e9:.3f} ns, edges {np.round(e*1e9, 3).tolist()}", file=sys.stderr)
    return False


def ratio_change(c, folder):
    """1 if a mid-count change 7 -> 10 and 10 -> 7 counts right (ratio_change_right()),
    else 0: a counter released from reset, m changed after two periods at the old ratio.
    The two directions run apart, because one deck with both counters costs more."""
    ok = sim.run_all([lambda: _ratio_one(c, folder, 7, 10), lambda: _ratio_one(c, folder, 10, 7)])
    return int(all(ok))


# ============================================================================
#  Stand-alone figures
# ============================================================================

def _main():
    c = sim.need_signoff_env()
    folder = c["dir"] / "divider"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = c["vdd"]
    # the ring's smallest swing (ff, 125 C, 0.735 V): 0.21 V, its top 0.11 V below VDD; the
    # vco bench passes the measured levels instead
    vhigh, vlow = vdd - 0.11, vdd - 0.32
    print(f"# corner {c['name']}, {c['temp']:g} C, VDD {vdd:g} V; ring stand-in {vlow:.3f}..{vhigh:.3f} V")

    # block power: the chain at 4 GHz, M = 8, over the counted periods
    fin, m = 4.0e9, 8
    T = 1 / fin
    P = 2 * m * T
    trel = SETTLE_CYCLES * T
    tstop = trel + 3 * P
    v = _run(lambda h: _chain_deck(c, fin, m, vhigh, vlow, tstop, h, meas_from=trel + P),
             "power_4g", folder, min(T / PTS_PER_CYCLE, TMAX), need=("i_d2s", "i_dv2", "i_cnt", "i_obf"))
    sim.emit("power_d2s_each_mw", -v["i_d2s"] * vdd / 2 * 1e3)
    sim.emit("power_div2_mw", -v["i_dv2"] * vdd * 1e3)
    sim.emit("power_cnt_mw", -v["i_cnt"] * vdd * 1e3)
    sim.emit("power_obuf_mw", -v["i_obf"] * vdd * 1e3)

    # limits, 3 x 8 GHz as the search start
    f7 = fmax(c, 7, folder, vhigh, vlow, 24e9)
    sim.emit("div_fmax_m7_ghz", f7 / 1e9)
    f10 = fmax(c, 10, folder, vhigh, vlow, f7)
    sim.emit("div_fmax_m10_ghz", f10 / 1e9)
    sim.emit("div_unused_fail", recovery(c, folder), "{:d}")
    sim.emit("div_ratio_change_ok", ratio_change(c, folder), "{:d}")
    sim.cpu_note("divider")


if __name__ == "__main__":
    try:
        _main()
    except sim.SimError as e:
        print(f"divider: {e}", file=sys.stderr)
        sys.exit(1)
