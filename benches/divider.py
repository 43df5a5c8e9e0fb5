"""The divider chain's checks (d2s -> div2 -> cnt), called by the vco bench.

    fmax(c, m, folder, vhigh, vlow) -> Hz   highest input frequency counted correctly at M = m
    recovery(c, folder) -> int              unused counter states that failed to return to the count
    ratio_change(c, folder) -> int          1 if a mid-count change of M (7->10, 10->7) counts right

c is sim.corner(). Every deck includes the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST
(sim.header_lines()) and runs through sim.run() with one thread; a failed simulation, an
unreadable waveform or a state that the deck did not set raises sim.SimError. No figure is
ever made up: a frequency that is not shown to count is not reported as counted.

The ring is stood in for by a differential sine between the ring's high and low levels
(vhigh, vlow) through RSRC = 600 ohm on each side: the ring stage's large-signal output
resistance, its swing over its tail current (0.33 V / 0.6 mA at tt, netlist/vco_stage.sp).
The sine has the ring's own edges (near-sinusoidal at these frequencies). It feeds both
d2s instances as in the ring: the divider's (into div2 and cnt) and the output buffer's
(into obuf and the 20 fF clock root). fb is loaded by a PFD-like input (an inverter of
2/2 fins, a flop's clock pin) and 1 fF of route to the logic's fb counter. Ratio pins and
rstb come from logic output stages (inverters of 2/2 fins) with 20 ps edges at their inputs.

Cost with one thread: fmax about 2-4 min for each M (4 runs of the chain; a chain run
needs steps of at most 2 ps), recovery about 4 min (47 runs of about 5 s), ratio_change
about 1 min: about 10 min a corner and temperature in all, over the 4 min aimed at.

Run: python3 benches/divider.py (needs SIGNOFF_HEADER and SIGNOFF_NETLIST with d2s, div2,
cnt and obuf) prints the stand-alone figures at the corner: block powers at 4 GHz (cnt at
2 GHz), fmax at M = 7 and 10, unused-state failures and the ratio change.
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

RSRC = 600.0          # ring stage output resistance, ohm (see above)
TEDGE = 20e-12        # edges of logic-driven pins and of the counter's bench clock
# fmax search: log-bisection between F_LO and F_HI, a fixed number of steps
F_LO = 5.0e9
F_HI = 40.0e9
N_BISECT = 4          # resolution (F_HI/F_LO)^(1/16): 14 %; each run of the chain costs
                      # 20-50 s (300 BSIM-CMG devices at 2 ps steps), so steps are few
PTS_PER_CYCLE = 20    # time steps per input cycle (trap): max step T/20 ...
TMAX = 2e-12          # ... and at most 2 ps: at 5 ps the chain's Newton iteration fails
                      # ("timestep too small", node inp) on these models
SETTLE_CYCLES = 3     # input cycles before rstb rises (d2s and div2 settle)
N_PERIODS = 3         # fb periods checked after the settle period (brief: at least 3)
# recovery: counter alone, clocked by a bench source through an output stage
F_CNT = 4.0e9         # counter clock in the recovery and ratio-change runs (f_hi x 1.1 / 2
                      # at tt; the chain's runs show the counter's own limit)
CNT_TMAX = 4e-12      # max step for the counter-alone runs
REC_EDGES = 5         # clock edges observed from each unused state


def _vdd(c):
    return c["vdd"]


def _run(deck_of, name, folder, tmax, need=()):
    """sim.run, rerun at half and then a quarter of the step when the step collapses
    ("Timestep too small" in the log): on these models the Newton iteration fails now and
    then at a gate node driven through a resistor (inp, m1), at some time points and
    steps. A third failure raises."""
    for k in range(3):
        try:
            return sim.run(deck_of(tmax / 2 ** k), name, folder, need=need)
        except sim.SimError as e:
            log = Path(folder) / name / "run.log"
            if k == 2 or not log.exists() or "Timestep too small" not in log.read_text(errors="replace"):
                raise
            print(f"# {name}: timestep too small at a max step of {tmax / 2 ** k:.3g} s; "
                  f"rerun at half of it", file=sys.stderr)


# 10 Gohm from every node to ground (0.07 nA at VDD, far below the devices' own leakage):
# without it the operating point of the chain (static latches in cnt) fails at ss_hot
# ("gmin stepping failed ... source stepping failed")
OPTIONS = ".options rshunt=1e10\n"


def _logic_pin(name, src_value_or_wave):
    """A logic-driven pin: an ideal edge into the logic's output stage, an inverter of 2/2
    fins lvt (about 1 kohm of output resistance), which drives the pin. The source is the
    complement of the pin. A pin driven through a plain resistor made the Newton iteration
    fail at that gate node (operating point and transient) on these models."""
    return (f"V{name}_s {name}_s 0 {src_value_or_wave}\n"
            f"N{name}_p {name} {name}_s vdd vdd pmos_lvt l=21n nfin=2\n"
            f"N{name}_n {name} {name}_s 0 0 nmos_lvt l=21n nfin=2\n"
            f"C{name}_w {name} 0 {{cwire}}\n")


def _fb_load():
    return ("* fb's load: a PFD-like input (a flop's clock pin, inverter 2/2 fins) and 1 fF of route\n"
            "Nfbp fbl fb vdd vdd pmos_lvt l=21n nfin=2\n"
            "Nfbn fbl fb 0 0 nmos_lvt l=21n nfin=2\n"
            "Cfbr fb 0 1f\nCfbl fbl 0 {cwire}\n")


def _edges(t, v, vdd):
    """Rising edges with hysteresis (below 0.3 VDD, then above 0.7 VDD), timed at 0.5 VDD."""
    lo, hi, mid = 0.3 * vdd, 0.7 * vdd, 0.5 * vdd
    out, armed = [], False
    for i in range(1, len(t)):
        if v[i] < lo:
            armed = True
        elif armed and v[i] > hi:
            # the 0.5 VDD crossing just before this point
            j = i
            while j > 0 and v[j - 1] >= mid:
                j -= 1
            if j == 0:
                continue
            t0, t1, v0, v1 = t[j - 1], t[j], v[j - 1], v[j]
            out.append(t0 + (mid - v0) * (t1 - t0) / (v1 - v0))
            armed = False
    return np.array(out)


def _load_wr(path, ncols):
    p = Path(path)
    if not p.exists():
        raise sim.SimError(f"waveform file {p} was not written")
    try:
        d = np.loadtxt(p, skiprows=1)
    except Exception as e:  # an unparsed line fails loudly
        raise sim.SimError(f"cannot read {p}: {e}")
    if d.ndim != 2 or d.shape[1] != ncols or len(d) < 10:
        raise sim.SimError(f"{p}: expected {ncols} columns of data, got shape {d.shape}")
    return d


# ---------------------------------------------------------------------------------------
# the chain: d2s -> div2 -> cnt, with the second d2s into obuf

def _chain_deck(c, fin, m, vhigh, vlow, tstop, tmax, mwave=None, meas_from=None):
    vdd = _vdd(c)
    vcm, va = (vhigh + vlow) / 2, (vhigh - vlow) / 2
    trel = SETTLE_CYCLES / fin
    m1, m0 = (m - 7) >> 1, (m - 7) & 1
    d = [f"* divider chain at M = {m}, {fin/1e9:.4g} GHz input", sim.header_lines(), OPTIONS]
    d.append("* supplies per block group (power per block)\n"
             "Vdd vdd 0 {vdd}\nVd2s vdd_d2s 0 {vdd}\nVdv2 vdd_dv2 0 {vdd}\n"
             "Vcnt vdd_cnt 0 {vdd}\nVobf vdd_obf 0 {vdd}\n")
    d.append(f"* the ring stand-in: differential sine {vlow:.4g}..{vhigh:.4g} V through {RSRC:g} ohm\n"
             f"Vinp sp 0 SIN({vcm:.6g} {va:.6g} {fin:.8g} 0 0 0)\n"
             f"Vinn sn 0 SIN({vcm:.6g} {va:.6g} {fin:.8g} 0 0 180)\n"
             f"Rinp sp inp {RSRC:g}\nRinn sn inn {RSRC:g}\n"
             "Cwinp inp 0 {cwire}\nCwinn inn 0 {cwire}\n")
    d.append(f"* logic-driven pins through logic output stages, {TEDGE*1e12:g} ps edges; rstb rises after "
             f"{SETTLE_CYCLES} input cycles\n"
             + _logic_pin("rstb", f"PWL(0 {vdd:.6g} {trel:.6g} {vdd:.6g} {trel+TEDGE:.6g} 0)")
             + _logic_pin("m1", f"{(1-m1)*vdd:.6g}") + _logic_pin("m0", f"{(1-m0)*vdd:.6g}"))
    d.append("* the chain\n"
             "Xd2a inp inn ck vdd_d2s 0 d2s\n"
             "Xdv2 ck rstb q qb vdd_dv2 0 div2\n"
             "Xcnt q m1 m0 rstb fb vdd_cnt 0 cnt\n"
             "* the output path, as in the ring: second d2s, obuf, 20 fF clock root\n"
             "Xd2b inp inn ob vdd_d2s 0 d2s\n"
             "Xobf ob clk_out vdd_obf 0 obuf\n"
             "Cclk clk_out 0 20f\n")
    d.append(_fb_load())
    d.append("* operating point guide: counter and div2 as their reset holds them\n"
             + _reset_nodeset("xcnt", vdd)
             + f".nodeset v(xdv2.a)={vdd:.4g} v(xdv2.c)={vdd:.4g} v(xdv2.q)=0 v(xdv2.qb)={vdd:.4g}\n")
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
    """One run of the chain at fin: True if every fb period after the settle is 2m input periods."""
    T = 1.0 / fin
    P = 2 * m * T
    trel = SETTLE_CYCLES * T
    tstop = trel + (N_PERIODS + 1.6) * P
    name = f"fmax_m{m}_{tag}"
    _run(lambda h: _chain_deck(c, fin, m, vhigh, vlow, tstop, h), name, folder,
         min(T / PTS_PER_CYCLE, TMAX), need=("i_d2s", "i_dv2", "i_cnt", "i_obf"))
    d = _load_wr(Path(folder) / name / "fb.txt", 5)
    e = _edges(d[:, 0], d[:, 1], _vdd(c))
    # rstb held the counter (fb low) through the settle; after its release fb rises at
    # the first edge of q (div2's first period after its own reset is irregular, so the
    # first fb period is part of the settle) and then every P: N_PERIODS + 1 edges after it
    e = e[e > trel]
    if len(e) < 1:
        return False
    e = e[1:]
    if len(e) != N_PERIODS + 1:
        return False
    per = np.diff(e)
    return bool(np.all(np.abs(per - P) < 0.4 * T))


def fmax(c, m, folder, vhigh, vlow):
    """Highest input frequency (Hz) at which d2s+div2+cnt counts correctly at M = m.

    A log-bisection of N_BISECT steps between F_LO and F_HI (first point their geometric
    mean); the last frequency that passed is returned, a lower bound within the search's
    resolution. If no step passed, F_LO itself is run: when it fails too, SimError (the
    divider does not count at all), else F_LO is returned.
    """
    if m not in (7, 8, 9, 10):
        raise ValueError(f"M = {m} is not a ratio of the counter")
    folder = Path(folder)
    lo, hi = math.log(F_LO), math.log(F_HI)
    passed = None
    for k in range(N_BISECT):
        mid = (lo + hi) / 2
        if _counts(c, math.exp(mid), m, folder, vhigh, vlow, f"b{k}"):
            lo, passed = mid, math.exp(mid)
        else:
            hi = mid
    if passed is None:
        if not _counts(c, F_LO, m, folder, vhigh, vlow, "lo"):
            raise sim.SimError(f"divider does not count at M = {m} even at {F_LO/1e9:g} GHz "
                               f"({folder}/fmax_m{m}_lo)")
        passed = F_LO
    return passed


# ---------------------------------------------------------------------------------------
# the counter alone: unused states and ratio changes

# flop instance -> (true output, complement output or None); state bits s3..s0, t, fb flop
_FLOPS = {"fs0": ("s0", "s0b"), "fs1": ("s1", "s1b"), "fs2": ("s2", "s2b"),
          "fs3": ("s3", "s3b"), "ft": ("t", "tb"), "ff": ("fq", None)}


def _ic_lines(inst, s, t, vdd):
    """.ic for counter instance inst in state (s, t), fb flop at 0: master = slave = Q."""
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
    """.nodeset of a counter held in reset (t = 1, s = 0, fb flop 0): guides the operating
    point through the static latches (without it the operating point failed at ss_hot
    -40 C, node rstb)."""
    return _ic_lines(inst, 0, 1, vdd).replace(".ic ", ".nodeset ", 1) + "\n"


def _used(m):
    """The count's states (s, t) in order: M-1, M-2, ..., 0 (t = 1 at s = 0)."""
    return [(k, 1 if k == 0 else 0) for k in range(m - 1, -1, -1)]


def _succ(m, s, t):
    return (m - 1, 0) if t else ((s - 1) % 16, 1 if s == 1 else 0)


def _cnt_clock(c, tfirst):
    vdd, T = _vdd(c), 1.0 / F_CNT
    return (f"* the counter's clock (div2's q in the chain): {F_CNT/1e9:g} GHz, {TEDGE*1e12:g} ps edges, "
            f"through an output stage as div2's\n"
            + _logic_pin("ck", f"PULSE({vdd:.6g} 0 {tfirst:.6g} {TEDGE:.4g} {TEDGE:.4g} {T/2-TEDGE:.6g} {T:.6g})"))


def recovery(c, folder, only=None):
    """Start the counter (.ic) in every unused state at M = 7 and M = 10; count failures.

    Unused: every (s, t) outside the count (s3..s0 any of 16, t either), 25 at M = 7 and
    22 at M = 10, each in a run of its own (a deck with many counters converges slowly).
    The state is read from the flops' outputs half a clock period after each rising edge.
    A state passes when within REC_EDGES edges it is in the count, before a second
    terminal count ends, and follows the count (and fb = s >= 4) from there to the end of the
    run; one not back in the count within the run fails (stricter than two terminal
    counts). The count itself (fb every M cycles) is checked by fmax's runs at that M.
    """
    folder = Path(folder)
    vdd, T = _vdd(c), 1.0 / F_CNT
    tfirst = 0.6 * T
    tstop = tfirst + (REC_EDGES + 0.5) * T
    # sample before the first edge (the .ic) and half a period after each edge
    ts = [tfirst - 0.1 * T] + [tfirst + TEDGE / 2 + (k + 0.5) * T for k in range(REC_EDGES)]
    probes = "v(xc.s3) v(xc.s2) v(xc.s1) v(xc.s0) v(xc.t) v(fb)"
    fails = 0
    for m in (7, 10):
        used = _used(m)
        unused = [(s, t) for t in (0, 1) for s in range(16) if (s, t) not in used]
        m1, m0 = (m - 7) >> 1, (m - 7) & 1
        for s, t in unused:
            if only is not None and (m, s, t) not in only:   # a quick look while designing
                continue
            d = "\n".join([f"* counter from unused state s = {s}, t = {t} at M = {m}", sim.header_lines(), OPTIONS,
                           "Vdd vdd 0 {vdd}\n", _cnt_clock(c, tfirst),
                           _logic_pin("m1", f"{(1-m1)*vdd:.6g}") + _logic_pin("m0", f"{(1-m0)*vdd:.6g}")
                           + _logic_pin("rstb", "0"),
                           "Xc ck m1 m0 rstb fb vdd 0 cnt\n",
                           _fb_load(), _ic_lines("xc", s, t, vdd) + "\n"])
            tail = (".control\nset wr_singlescale\nset wr_vecnames\nrun\n"
                    f"wrdata state.txt {probes}\n.endc\n.end\n")
            name = f"recovery_m{m}_s{s}_t{t}"
            _run(lambda h: d + f".tran {h:.4g} {tstop:.6g} 0 {h:.4g}\n" + tail, name, folder, CNT_TMAX)
            w = _load_wr(folder / name / "state.txt", 7)
            idx = [min(int(np.searchsorted(w[:, 0], x)), len(w) - 1) for x in ts]
            vals = w[idx, 1:7]
            if (np.abs(vals - vdd / 2) < 0.3 * vdd).any():
                fails += 1          # a state bit between levels is not a state
                print(f"# recovery: M = {m}, start {(s, t)}: a state bit between levels", file=sys.stderr)
                continue
            bits = (vals > vdd / 2).astype(int)
            seq = [(int(b[0]) * 8 + int(b[1]) * 4 + int(b[2]) * 2 + int(b[3]), int(b[4])) for b in bits]
            fbv = [int(b[5]) for b in bits]
            if seq[0] != (s, t):
                raise sim.SimError(f"{name}: the counter did not start in state {(s, t)} "
                                   f"but {seq[0]} (.ic not taken)")
            ok, tcs = False, 0
            for k in range(1, len(seq)):
                if seq[k - 1][1]:
                    tcs += 1
                if seq[k] in used:
                    tail_s = seq[k:]
                    ok = (tcs <= 2 and len(tail_s) >= 2
                          and all(tail_s[j + 1] == _succ(m, *tail_s[j]) for j in range(len(tail_s) - 1))
                          and all(fbv[k + 1 + j] == (1 if tail_s[j + 1][0] >= 4 else 0)
                                  for j in range(len(tail_s) - 1)))
                    break
            if not ok:
                fails += 1
                print(f"# recovery: M = {m}, start (s, t) = {(s, t)}: not back in the count: {seq}",
                      file=sys.stderr)
    return fails


def ratio_change(c, folder):
    """1 if a mid-count change 7->10 and 10->7 gives at most one transitional fb period,
    then the new ratio, with fb never stopped; else 0. Counter alone, clocked as in recovery,
    two instances side by side; rstb released at the start, m changed mid-count after two
    periods at the old ratio."""
    folder = Path(folder)
    vdd, T = _vdd(c), 1.0 / F_CNT
    tfirst = 2.6 * T
    trel = 1.0 * T
    # fb rises at the first edge (cycle 0); the change at cycle 17.5 is mid-count for both
    # (7: 14..21, 10: 10..20); two periods at the new ratio end by cycle 41 (7 -> 10)
    tchg = tfirst + 17.5 * T
    tstop = tfirst + 43.5 * T
    d = ["* counter ratio change mid-count: 7 -> 10 (instance a) and 10 -> 7 (instance b)",
         sim.header_lines(), OPTIONS, "Vdd vdd 0 {vdd}\n", _cnt_clock(c, tfirst),
         _logic_pin("rstb", f"PWL(0 {vdd:.6g} {trel:.6g} {vdd:.6g} {trel+TEDGE:.6g} 0)"),
         "* M 7 -> 10: m1 m0 from 00 to 11 (instance a); M 10 -> 7: from 11 to 00 (instance b)\n",
         _logic_pin("mu", f"PWL(0 {vdd:.6g} {tchg:.6g} {vdd:.6g} {tchg+TEDGE:.6g} 0)"),
         _logic_pin("md", f"PWL(0 0 {tchg:.6g} 0 {tchg+TEDGE:.6g} {vdd:.6g})"),
         "Xca ck mu mu rstb fba vdd 0 cnt\nXcb ck md md rstb fbb vdd 0 cnt\n",
         "Cfba fba 0 2f\nCfbb fbb 0 2f\n",
         _reset_nodeset("xca", vdd) + _reset_nodeset("xcb", vdd)]
    tail = ".control\nset wr_singlescale\nset wr_vecnames\nrun\nwrdata fb.txt v(fba) v(fbb)\n.endc\n.end\n"
    name = "ratio_change"
    _run(lambda h: "\n".join(d) + f".tran {h:.4g} {tstop:.6g} 0 {h:.4g}\n" + tail, name, folder, CNT_TMAX)
    w = _load_wr(folder / name / "fb.txt", 3)
    ok = 1
    for col, (old, new) in ((1, (7, 10)), (2, (10, 7))):
        e = _edges(w[:, 0], w[:, col], vdd)
        per = np.round(np.diff(e) / T).astype(int)
        before = [p for x, p in zip(e[1:], per) if x < tchg]
        after = [p for x, p in zip(e[:-1], per) if x > tchg]   # periods that start after the change
        # the period in progress at the change is the transitional one; then the new ratio
        good = (len(before) >= 1 and all(p == old for p in before)
                and len(after) >= 2 and all(p == new for p in after)
                and len(per) >= 1 and per.max() <= 16 + new)
        if not good:
            ok = 0
            print(f"# ratio change {old} -> {new}: periods (clock cycles) {per.tolist()}, change at "
                  f"{tchg*1e9:.3f} ns, edges {np.round(e*1e9, 3).tolist()}", file=sys.stderr)
    return ok


# ---------------------------------------------------------------------------------------

def _main():
    c = sim.need_signoff_env()
    folder = c["dir"] / "divider"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = c["vdd"]
    # the ring's smallest swing (ff, 125 C: 0.625 / 0.413 V at 0.735 V, VCO status 16:10):
    # 0.21 V, 0.11 V below VDD at the top; the vco bench passes the measured levels instead
    vhigh, vlow = vdd - 0.11, vdd - 0.32
    print(f"# corner {c['name']}, {c['temp']:g} C, VDD {vdd:g} V; ring stand-in {vlow:.3f}..{vhigh:.3f} V")
    # power: the chain at 4 GHz, M = 8 (N = 16), over the counted periods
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
    f7 = fmax(c, 7, folder, vhigh, vlow)
    sim.emit("div_fmax_m7_ghz", f7 / 1e9)
    f10 = fmax(c, 10, folder, vhigh, vlow)
    sim.emit("div_fmax_m10_ghz", f10 / 1e9)
    sim.emit("div_unused_fail", recovery(c, folder), "{:d}")
    sim.emit("div_ratio_change_ok", ratio_change(c, folder), "{:d}")


if __name__ == "__main__":
    try:
        _main()
    except sim.SimError as e:
        print(f"divider: {e}", file=sys.stderr)
        sys.exit(1)
