#!/usr/bin/env python3
"""liftring command benches `model` and `loop` (one script, as the architecture fixes).

    python3 benches/measure.py loop      (through: signoff sim signoff/liftring.toml loop --corner tt)

`loop`, at the corner from signoff's environment, in the two-run form that the
specification allows when the whole transistor loop costs over 30 minutes a corner
(DR-9; the whole run is `make loop-full`, this script's `loop-full`):

 (a) its own short VCO measurement: the ring with its real loads (two d2s into div2 and
     obuf, the pump's input diode on itail_cp) at a static control through 1 kOhm; the
     band search at the preset 0.4 VDD (successive approximation over the four bank
     bits, keeping a bit while the frequency is below N*f_ref: the highest code below
     target), the picked band at 0.5 and 0.6 VDD, then the liftring deck (every block,
     pump off, C1 and C2 charged by .ic) at the control voltage for N*f_ref: its
     frequency, the divider's delay, and the fb edges that place the reference in (ii);
 (i)  the settling run: PFD, pump, filter, preset, monitor and the V-to-I with the
     replica bias on transistors (the V-to-I's itail_cp is the pump's bias), the
     oscillator and the dividers behavioural (benches/behav/) and fitted to (a); from
     the picked band and the control voltage for lock, with the reference 0.4 ns ahead
     of its locked phase, run until the phase error has settled;
 (ii) every block on transistors (netlist/liftring.sp) for 20 reference cycles,
     started in lock: vctrl at the settled value, out of reset with the V-to-I and the
     pump's bias settled in the operating point, the ring kicked from its outputs, the
     divider counting from its operating-point state, and the reference placed (from
     the v4 run, the same deck with the pump off) so that its edges lead fb's by a small
     known offset; it must show N ring cycles per fb period and a correction of the
     right sign (net UP charge and vctrl rising over the first comparisons, the phase
     error shrinking); power per block group over its last 16 reference cycles.

`locked` = 1 only when (i) locks by the specification's definition and (ii) shows the
right count and sign. `loop-full` (or `loop` with LIFTRING_LOOP=full in the environment, so
that it runs through signoff: make loop-full) runs the whole transistor loop from the same
start as (i): every block on transistors, the reference 0.4 ns ahead; its result is
recorded in doc/, not judged in CI.

Every figure is printed as "name = number"; the comment line before each group names
the run (folder under $SIGNOFF_DIR) that made it. Any failed simulation or measure
raises and the script exits non-zero; nothing is printed for what did not run.
"""
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

N = 16                      # checked runs: N = 16, 4.0 GHz
M_BITS = (0, 1)             # m1 m0: M = 7 + 2*m1 + m0 = 8, N = 2M
F_REF = sim.F_REF
T_REF = 1.0 / F_REF
F_TARGET = N * F_REF
LEAD0 = 0.4e-9              # the phase step: reference ahead of its locked phase
LEAD_II = 40e-12            # run (ii): reference ahead of fb by this known offset
KICK = (0.95, 0.5)          # the ring's start: ckp and ckn held at these shares of VDD in the
                            # operating point and released at t = 0 (4 GHz from the first cycle)
R_SRC_REF = 200             # reference source resistance
R_SRC_STATIC = 1000         # static controls' source resistance
EDGE = 20e-12               # every driven edge
C_CLKROOT = 20e-15          # clk_out's load: the clock root
C_LOGIC_IN = 1e-15          # a logic input (lo, hi, fb into the logic)

# limits by count: simulated lengths, never wall-clock
T_VCO_SETTLE = 1e-9         # from the kick: the ring's first cycles before counting
T_VCO_COUNT = 4e-9          # frequency window (16 ring cycles at 4 GHz)
T_PRE_FB = 10.6e-9          # the v4 run: two fb edges whatever the divider's starting state (its first
                            # rising edge came at 4.7 ns from one operating point), the second
                            # placing the reference for run (ii)
T_ALIGN_MIN = 3.5e-9        # the aligned fb edge comes after this (the pump is enabled 2 ns before it)
T_SETTLE_RUN = 320e-9       # run (i) length (settles in 190 ns at tt, then the last 16 cycles)
CYCLES_II = 20              # run (ii) reference cycles with the pump on
T_FULL = 400e-9             # loop-full: the whole transistor loop (settle plus 16 cycles, with margin)
LAST = 16                   # the definition's window: last 16 reference cycles
TMAX_TR = 2.5e-12           # max step with the ring on transistors (100 steps a 4 GHz cycle;
                            # at 5 ps the PFD stops the run: timestep too small at fb's edge)
TMAX_BEHAV = 5e-12          # max step in run (i) (transistor PFD and pump, no ring): the same
                            # phase error as at 2 ps within 0.3 ps; at 10 ps the run stops


def fail(msg):
    print(f"# FAILED: {msg}")
    sys.stdout.flush()
    sys.exit(1)


def note(msg):
    """A plain comment line (no '=' in it) naming the run behind the figures after it."""
    assert "=" not in msg
    print(f"# {msg}")
    sys.stdout.flush()


from waves import load_wrdata, crossings, pair_edges, lock_figures  # noqa: E402


# ---------------------------------------------------------------- decks

def check_start(name, v_t0, v_ic):
    """The run started from the preset control voltage: a failed operating point can fall
    back to a pseudo-transient that ignores .ic (seen with vpreset and vmon together)."""
    if abs(v_t0 - v_ic) > 1e-3:
        raise sim.SimError(f"{name}: vctrl starts at {v_t0:.4f} V, not at its .ic {v_ic:.4f} V")


def level(name):
    """A level above the leaves (vco, liftring), .include-d by path."""
    return sim.ROOT / "netlist" / f"{name}.sp"


def lpf_inner():
    """The filter's inner node (between R and C1), for .ic: read from netlist/lpf.sp."""
    text = (sim.ROOT / "netlist" / "lpf.sp").read_text()
    for line in text.splitlines():
        w = line.split()
        if w and w[0][0] in "Rr" and len(w) >= 4:
            nodes = [x for x in w[1:3] if x.lower() not in ("vctrl", "vss")]
            if len(nodes) == 1:
                return nodes[0].lower()
    raise sim.SimError("netlist/lpf.sp: found no resistor from vctrl to an inner node")


def supplies(c):
    return ("* one source for each block group's supply: power per block group\n"
            "Vvco vdd_vco 0 {vdd}\nVcp vdd_cp 0 {vdd}\nVdiv vdd_div 0 {vdd}\nVobuf vdd_obuf 0 {vdd}\n"
            "Vlog vdd_log 0 {vdd}\n")


def static(name, value_expr):
    """A static control through 1 kOhm."""
    return f"V{name} {name}_s 0 {{{value_expr}}}\nR{name} {name}_s {name} {R_SRC_STATIC}\n"


def stepped(name, t_on, high=True):
    """A control that switches once at t_on with a 20 ps edge, through 1 kOhm."""
    v1, v2 = ("0", "{vdd}") if high else ("{vdd}", "0")
    return (f"V{name} {name}_s 0 pwl(0 {v1} {t_on:.6e} {v1} {t_on + EDGE:.6e} {v2})\n"
            f"R{name} {name}_s {name} {R_SRC_STATIC}\n")


def ref_source(delay):
    """250 MHz reference, 20 ps edges, through 200 Ohm; mid-edge at delay + 10 ps + k*4 ns."""
    return (f"Vref ref_s 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.1e} {EDGE:.1e} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})\n"
            f"Rref ref_s ref {R_SRC_REF}\n")


def band_controls(code):
    s = ""
    for b in (3, 2, 1, 0):
        s += static(f"band{b}", "vdd" if (code >> b) & 1 else "0")
    return s


def trim_controls(code=8):
    s = ""
    for b in (3, 2, 1, 0):
        s += static(f"trim{b}", "vdd" if (code >> b) & 1 else "0")
    return s


def m_controls():
    return static("m1", "vdd" if M_BITS[0] else "0") + static("m0", "vdd" if M_BITS[1] else "0")


def liftring_deck(c, code, v0, hold, tstop, ref_delay, pump_on=None, saves=(), out="w.dat"):
    """Every block on transistors: netlist/vco.sp and netlist/liftring.sp by path.
    hold = 1: vpreset holds vctrl (v0 is then the preset); pump_on: time the pump is
    enabled (None: off throughout)."""
    inner = lpf_inner()
    d = "* liftring on transistors\n" + sim.header_lines()
    d += f'.include "{level("vco")}"\n.include "{level("liftring")}"\n'
    d += supplies(c)
    d += ref_source(ref_delay)
    # out of reset from the start: the V-to-I and the pump's bias settle in the operating point
    # (as by the end of the sequencer's bias settle; a V-to-I started at t = 0 leaves the pump
    # DN-heavy for about 20 ns), the ring kicked from its outputs, the divider counting from its
    # operating-point state (self-starting, DR-7)
    d += static("rst_n", "vdd")
    d += band_controls(code) + trim_controls() + m_controls()
    d += static("hold", "vdd" if hold else "0")
    d += stepped("pump_en", pump_on) if pump_on is not None else static("pump_en", "0")
    d += ("Xl ref rst_n band3 band2 band1 band0 trim3 trim2 trim1 trim0 m1 m0 hold pump_en lo hi fb vctrl clk_out\n"
          "+ vdd_vco vdd_cp vdd_div vdd_obuf 0 liftring\n")
    d += (f"* the logic's inputs and the clock root\nClo lo 0 {{{C_LOGIC_IN}*cscale}}\nChi hi 0 {{{C_LOGIC_IN}*cscale}}\n"
          f"Cfbl fb 0 {{{C_LOGIC_IN}*cscale}}\nCroot clk_out 0 {{{C_CLKROOT}*cscale}}\n")
    d += (f".ic v(vctrl)={v0:.6f} v(xl.xlpf.{inner})={v0:.6f} "
          f"v(xl.ckp)={{{KICK[0]}*vdd}} v(xl.ckn)={{{KICK[1]}*vdd}}\n")
    vecs = " ".join(saves)
    d += f".save {vecs}\n"
    d += ".options method=trap itl1=500\n"
    d += f".tran 0.1p {tstop:.6e} 0 {TMAX_TR:.1e}\n"
    d += (".control\nset filetype=ascii\nrun\n"
          f"wrdata {out} {vecs}\n"
          ".endc\n.end\n")
    return d


# ---------------------------------------------------------------- step (a): the VCO

VCO_VECS = ["v(ref)", "v(fb)", "v(xl.ckp)", "v(xl.ckn)", "v(vctrl)"]


def vco_deck(c, code, v0, tstop):
    """The ring alone at a static control (through 1 kOhm), with its real loads: the two
    d2s (into div2 and obuf), and the pump's input diode on itail_cp."""
    d = "* the VCO at a static control voltage\n" + sim.header_lines()
    d += f'.include "{level("vco")}"\n'
    d += supplies(c)
    d += static("en", "vdd") + band_controls(code) + static("vctrl", f"{v0:.6f}")
    d += "Xvco vctrl en band3 band2 band1 band0 ckp ckn icpb vdd_vco 0 vco\n"
    d += "* the pump's input diode (cp: 16 units of 2 fins at 42 nm) sinks itail_cp\n"
    d += "Ndcp icpb icpb 0 0 nmos_lvt nfin=32 l=42n\n"
    d += ("Xd2sd ckp ckn ckd vdd_div 0 d2s\nXdiv2 ckd en ck2 ck2b vdd_div 0 div2\n"
          "Xd2so ckp ckn cko vdd_obuf 0 d2s\nXobuf cko clk_out vdd_obuf 0 obuf\n"
          f"Croot clk_out 0 {{{C_CLKROOT}*cscale}}\n")
    d += ("Cw1 ckp 0 {cwire}\nCw2 ckn 0 {cwire}\nCw3 ckd 0 {cwire}\nCw4 ck2 0 {cwire}\n"
          "Cw5 ck2b 0 {cwire}\nCw6 cko 0 {cwire}\nCw7 icpb 0 {cwire}\n")
    d += f".ic v(ckp)={{{KICK[0]}*vdd}} v(ckn)={{{KICK[1]}*vdd}}\n"
    d += ".save v(ckp) v(ckn) v(vctrl)\n.options method=trap itl1=500\n"
    d += f".tran 0.1p {tstop:.6e} 0 {TMAX_TR:.1e}\n"
    d += ".control\nset filetype=ascii\nrun\nwrdata w.dat v(ckp) v(ckn) v(vctrl)\n.endc\n.end\n"
    return d


def vco_run(c, code, v0, name, tstop, full=False):
    """Ring frequency at code and v0: the ring alone (full = False, vctrl by a source) or
    the liftring deck with the pump off (full = True, C1 and C2 charged to v0 by .ic)."""
    if full:
        deck = liftring_deck(c, code, v0, 0, tstop, ref_delay=2e-9, saves=VCO_VECS)
        sim.run(deck, name, minutes=30)
        w = load_wrdata(c["dir"] / name / "w.dat", ["ref", "fb", "ckp", "ckn", "vctrl"])
        check_start(name, w["vctrl"][0], v0)
    else:
        sim.run(vco_deck(c, code, v0, tstop), name, minutes=30)
        w = load_wrdata(c["dir"] / name / "w.dat", ["ckp", "ckn", "vctrl"])
    t = w["t"]
    dif = w["ckp"] - w["ckn"]
    tc = crossings(t, dif, 0.0, True)
    t0 = T_VCO_SETTLE
    tc = tc[tc >= t0]
    if len(tc) < 8:
        raise sim.SimError(f"{name}: the ring gave {len(tc)} cycles after {t0 * 1e9:.1f} ns: no oscillation")
    f = (len(tc) - 1) / (tc[-1] - tc[0])
    # the ring must be settled: first and second halves agree to 0.2%
    h = len(tc) // 2
    f1 = (h - 1) / (tc[h - 1] - tc[0]) if h > 2 else f
    f2 = (len(tc) - h - 1) / (tc[-1] - tc[h]) if len(tc) - h > 2 else f
    if abs(f1 / f2 - 1) > 2e-3:
        raise sim.SimError(f"{name}: ring not settled ({f1 / 1e9:.4f} vs {f2 / 1e9:.4f} GHz)")
    return f, w


def step_a(c):
    vdd = c["vdd"]
    vpre = sim.VPRESET * vdd
    t_a = T_VCO_SETTLE + T_VCO_COUNT
    note(f"step (a): the ring with its loads at a static control, runs vco_b<code> (band search at "
         f"the preset) and vco_v<mV>, then the liftring deck with the pump off at the control "
         f"for {F_TARGET / 1e9:.1f} GHz, run vco_v4, under {c['dir']}")
    # band search at the preset: successive approximation, as the logic's band SAR
    code = 0
    fpre = {}
    for b in (3, 2, 1, 0):
        trial = code | (1 << b)
        f, _ = vco_run(c, trial, vpre, f"vco_b{trial:02d}", t_a)
        fpre[trial] = f
        sim.emit(f"f_pre_code{trial:02d}_ghz", f / 1e9, "{:.5f}")
        if f < F_TARGET:
            code = trial
    if code not in fpre:
        f, _ = vco_run(c, code, vpre, f"vco_b{code:02d}", t_a)
        fpre[code] = f
        sim.emit(f"f_pre_code{code:02d}_ghz", f / 1e9, "{:.5f}")
    if fpre[code] >= F_TARGET:
        raise sim.SimError(f"band search: code {code} is at {fpre[code] / 1e9:.4f} GHz at the preset, not below target")
    sim.emit("band", code, "{:d}")
    # the picked band across the upper part of the window, then the control voltage for N*f_ref
    pts = [(vpre, fpre[code])]
    for share in (0.5, 0.6):
        v = share * vdd
        f, _ = vco_run(c, code, v, f"vco_v{int(round(v * 1000)):03d}", t_a)
        pts.append((v, f))
    v4 = solve_v(pts, F_TARGET)
    if not (sim.VWIN_LO * vdd <= v4 <= sim.VWIN_HI * vdd):
        raise sim.SimError(f"control voltage for {F_TARGET / 1e9} GHz is {v4:.4f} V, outside the window")
    # the run at v4: the frequency there, the divider's delay and the fb edges for run (ii)
    f4, w = vco_run(c, code, v4, "vco_v4", T_PRE_FB, full=True)
    v_pre = v4
    pts.append((v4, f4))
    v4 = solve_v(pts, F_TARGET)
    for v, f in pts:
        sim.emit(f"f_band_{int(round(v * 1000)):03d}mv_ghz", f / 1e9, "{:.5f}")
    fit = np.polyfit([p[0] for p in pts], [p[1] for p in pts], 2)
    kv = np.polyval(np.polyder(fit), v4)
    sim.emit("v_lock_v", v4, "{:.5f}")
    sim.emit("kvco_ghz_per_v", kv / 1e9, "{:.4f}")
    # the divider in the v4 run: N ring cycles per fb period, and its delay
    t = w["t"]
    half = vdd / 2
    tck = crossings(t, w["ckp"] - w["ckn"], 0.0, True)
    tfb = crossings(t, w["fb"], half, True)
    if len(tfb) < 2:
        raise sim.SimError(f"vco_v4: only {len(tfb)} fb edges: the divider did not count")
    counts = [int(np.sum((tck > a) & (tck <= b))) for a, b in zip(tfb[:-1], tfb[1:])]
    if any(k != N for k in counts):
        raise sim.SimError(f"vco_v4: ring cycles per fb period {counts}, not {N}")
    # delay from the ring's last rising crossing before each fb edge (modulo a ring period)
    lags = []
    for e in tfb:
        prev = tck[tck < e]
        if len(prev):
            lags.append(e - prev[-1])
    td = float(np.median(lags))
    sim.emit("div_delay_ps", td * 1e12, "{:.2f}")
    return dict(code=code, v4=v4, v_pre=v_pre, fit=fit, td=td, f4=f4, tfb=tfb, w=w, fpre=fpre)


def solve_v(pts, f_t):
    """Control voltage for f_t from a quadratic (or linear) fit of the band's points."""
    v = np.array([p[0] for p in pts])
    f = np.array([p[1] for p in pts])
    deg = 2 if len(pts) >= 3 else 1
    fit = np.polyfit(v, f, deg)
    roots = np.roots(fit - np.array([0] * deg + [f_t]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and v.min() - 0.1 <= r.real <= v.max() + 0.1]
    if not roots:
        raise sim.SimError(f"no control voltage gives {f_t / 1e9} GHz in the band (points {pts})")
    return min(roots, key=lambda r: abs(r - v.mean()))


# ---------------------------------------------------------------- run (i): the settling run

SETTLE_VECS = ["v(ref)", "v(fb)", "v(vctrl)"]


def settle_deck(c, a, tstop):
    vdd = c["vdd"]
    inner = lpf_inner()
    fit = a["fit"]
    v0 = a["v4"]
    # f(v) = f0 + k1 (v - v0) + k2 (v - v0)^2 from the step-(a) fit
    f0 = np.polyval(fit, v0)
    k1 = np.polyval(np.polyder(fit), v0)
    k2 = fit[0]
    # ref and fb both low at t = 0 (the PFD's operating point is then its idle state:
    # with fb high at t = 0 the flip-flops' DC solution does not converge)
    ref_delay = 1.2e-9
    t_ref_edge = ref_delay + EDGE / 2
    # fb rises where fref*t + ph - td*fref is an integer: place it LEAD0 after ref's edge
    ph0 = -F_REF * (t_ref_edge + LEAD0 - a["td"])
    ph0 -= math.floor(ph0 + 0.5)
    d = "* run (i): the settling run, behavioural ring and dividers fitted at the corner\n" + sim.header_lines()
    d += f'.include "{sim.ROOT}/benches/behav/vco_ph.sp"\n.include "{sim.ROOT}/benches/behav/div_ph.sp"\n'
    d += supplies(c)
    d += ref_source(ref_delay)
    # out of reset from the start: the V-to-I, the pump's bias and the monitor settle in the
    # operating point, as they have by the end of the sequencer's 32-cycle bias settle
    d += static("rst_n", "vdd")
    d += trim_controls() + static("hold", "0") + static("pump_en", "vdd")
    d += "* on transistors: phase detector, pump, filter, preset, monitor, V-to-I and replica bias\n"
    d += "Xpfd ref fb up upb dn dnb vdd_cp 0 pfd\n"
    d += "Xcp up upb dn dnb icpb trim3 trim2 trim1 trim0 pump_en vctrl vdd_cp 0 cp\n"
    d += "Xlpf vctrl 0 lpf\nXpre hold vctrl vdd_cp 0 vpreset\nXmon vctrl rst_n lo hi vdd_cp 0 vmon\n"
    d += "Xvi vctrl rst_n itail icpb vdd_vco 0 vco_vi\nXbias itail vbp vbn vdd_vco 0 vco_bias\n"
    d += ("* the bias lines' real load: the ring's four stages (tail and load gates), here\n"
          "* held static (inputs at the ring's high and low levels) as the ring is behavioural\n")
    for k in range(4):
        d += f"Xsl{k} vdd_vco vbp slp{k} sln{k} vbp vbn vdd_vco 0 vco_stage\n"
    d += ("Cw1 up 0 {cwire}\nCw2 upb 0 {cwire}\nCw3 dn 0 {cwire}\nCw4 dnb 0 {cwire}\nCw5 icpb 0 {cwire}\n"
          "Cw6 itail 0 {cwire}\nCw7 vbp 0 {cwire}\nCw8 vbn 0 {cwire}\n")
    d += f"Clo lo 0 {{{C_LOGIC_IN}*cscale}}\nChi hi 0 {{{C_LOGIC_IN}*cscale}}\nCfbl fb 0 {{{C_LOGIC_IN}*cscale}}\n"
    d += "* behavioural: the ring (phase integrator fitted to step (a)) and the dividers (delay td)\n"
    d += (f"Xv vctrl ph 0 vco_ph f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} v0={v0:.6f} n={N} fref={F_REF:.6e}\n"
          f"Xd ph fb vdd_log 0 div_ph td={a['td']:.6e} fref={F_REF:.6e}\n")
    d += f".ic v(vctrl)={v0:.6f} v(xlpf.{inner})={v0:.6f} v(ph)={ph0:.6f}\n"
    d += f".save {' '.join(SETTLE_VECS)} v(ph)\n.options method=trap itl1=500\n"
    d += f".tran 0.1p {tstop:.6e} 0 {TMAX_BEHAV:.1e}\n"
    d += (".control\nset filetype=ascii\nrun\n"
          f"wrdata w.dat {' '.join(SETTLE_VECS)} v(ph)\n"
          ".endc\n.end\n")
    return d


def run_i(c, a):
    name = "loop_settle"
    sim.run(settle_deck(c, a, T_SETTLE_RUN), name, minutes=60)
    w = load_wrdata(c["dir"] / name / "w.dat", ["ref", "fb", "vctrl", "ph"])
    check_start(name, w["vctrl"][0], a["v4"])
    half = c["vdd"] / 2
    tref = crossings(w["t"], w["ref"], half, True)
    tfb = crossings(w["t"], w["fb"], half, True)
    lf = lock_figures(tref, tfb)
    # the waveform for tools/plot_lock.py: phase error at each reference edge and vctrl
    vct = np.interp(lf["te"], w["t"], w["vctrl"])
    np.savetxt(c["dir"] / name / "lock.csv", np.column_stack([lf["te"], lf["pe"], vct]),
               delimiter=",", header="t_s,phase_error_s,vctrl_v", comments="")
    tail = w["t"] >= lf["te"][-LAST]
    lf["vctrl_end"] = float(np.mean(w["vctrl"][tail]))
    lf["pe0"] = lf["pe"][0]
    return lf


# ---------------------------------------------------------------- run (ii): transistors, in lock

LOCK_VECS = ["v(ref)", "v(fb)", "v(xl.ckp)", "v(xl.ckn)", "v(vctrl)", "v(xl.xlpf.{inner})",
             "i(vvco)", "i(vcp)", "i(vdiv)", "i(vobuf)"]


def run_ii(c, a, v_start):
    """Every block on transistors for CYCLES_II reference cycles, started in lock."""
    return run_tr(c, a, v_start, LEAD_II, CYCLES_II, "loop_tr")


def run_tr(c, a, v_start, lead, cycles, name):
    """Every block on transistors from the v4 run's state, the reference `lead` ahead of fb,
    the pump on half a period before the first comparison, for `cycles` reference cycles."""
    inner = lpf_inner()
    vdd = c["vdd"]
    # fb edges of the v4 run (same deck until the pump acts): settled period, then the
    # reference placed LEAD_II ahead of one of them, the pump on half a period before it
    tfb = a["tfb"]
    per = np.diff(tfb)
    cand = [tfb[i] for i in range(1, len(tfb))
            if abs(per[i - 1] / T_REF - 1) < 5e-3 and tfb[i] >= T_ALIGN_MIN]
    if not cand:
        raise sim.SimError("vco_v4: no settled fb edge to align the reference to")
    t_align = cand[0]
    # ref's mid-edge at the PFD input lags its source's mid-edge by the 200 Ohm RC: take it from the v4 run
    w = a["w"]
    tref_v4 = crossings(w["t"], w["ref"], vdd / 2, True)
    rc_lag = float(np.median(tref_v4 - (2e-9 + EDGE / 2 + T_REF * np.round((tref_v4 - 2e-9) / T_REF))))
    t_edge = t_align - lead
    k = math.floor((t_edge - 1e-9) / T_REF)
    ref_delay = t_edge - k * T_REF - EDGE / 2 - rc_lag
    t_pump = t_edge - T_REF / 2
    tstop = t_edge + (cycles + 0.5) * T_REF
    vecs = [v.format(inner=inner) for v in LOCK_VECS]
    deck = liftring_deck(c, a["code"], v_start, 0, tstop, ref_delay, pump_on=t_pump, saves=vecs)
    sim.run(deck, name, minutes=60 if cycles <= CYCLES_II else 24 * 60)
    w = load_wrdata(c["dir"] / name / "w.dat", ["ref", "fb", "ckp", "ckn", "vctrl", "c1", "ivco", "icp", "idiv", "iobuf"])
    check_start(name, w["vctrl"][0], v_start)
    t = w["t"]
    tref = crossings(t, w["ref"], vdd / 2, True)
    tfb = crossings(t, w["fb"], vdd / 2, True)
    tck = crossings(t, w["ckp"] - w["ckn"], 0.0, True)
    tref = tref[tref >= t_edge - T_REF / 4]
    te, pe = pair_edges(tref, tfb)
    if len(pe) < LAST + 2:
        raise sim.SimError(f"{name}: only {len(pe)} paired edges")
    # count: N ring cycles in every fb period while the pump acts
    fbw = tfb[tfb >= t_edge - T_REF / 4]
    counts = [int(np.sum((tck > x) & (tck <= y))) for x, y in zip(fbw[:-1], fbw[1:])]
    count_ok = int(len(counts) >= cycles - 2 and all(k == N for k in counts))
    # sign: with ref leading, the first comparisons give net UP charge into the filter and
    # vctrl rises; the error then shrinks (a type-II loop returns the charge later, so the
    # charge is taken over the first four comparisons, where the error is still of one sign)
    cs = c["cscale"]
    c1, c2 = 13e-12 * cs, 0.37e-12 * cs
    i0 = np.searchsorted(t, t_pump)
    i4 = np.searchsorted(t, te[0] + 4 * T_REF - T_REF / 2)
    q = c1 * (w["c1"][i4] - w["c1"][i0]) + c2 * (w["vctrl"][i4] - w["vctrl"][i0])
    dv = float(np.mean(w["vctrl"][i0:i4]) - w["vctrl"][i0])
    shrink = abs(pe[-4:].mean()) < 0.5 * abs(pe[0])
    sign_ok = int(pe[0] > 0 and all(x > 0 for x in pe[:4]) and q > 0 and dv > 0 and shrink)
    # power over the last 16 reference cycles
    t_p1 = t[-1]
    t_p0 = t_p1 - LAST * T_REF
    sel = (t >= t_p0) & (t <= t_p1)
    pw = {}
    for k in ("ivco", "icp", "idiv", "iobuf"):
        pw[k] = -vdd * np.trapezoid(w[k][sel], t[sel]) / (t[sel][-1] - t[sel][0])
    np.savetxt(c["dir"] / name / "lock.csv",
               np.column_stack([te, pe, np.interp(te, t, w["vctrl"])]),
               delimiter=",", header="t_s,phase_error_s,vctrl_v", comments="")
    return dict(count_ok=count_ok, counts=counts, sign_ok=sign_ok, q=q, dv=dv, pe=pe, te=te,
                pw=pw, window=(t_p0, t_p1), tref=tref, tfb=tfb)


# ---------------------------------------------------------------- main

def loop():
    c = sim.need_signoff_env()
    note(f"corner {c['name']}: {c['process']} models, {c['vdd']} V, {c['temp']} C, R x{c['rscale']}, C x{c['cscale']}")
    a = step_a(c)

    r1 = run_i(c, a)
    note(f"run (i) loop_settle under {c['dir']}: PFD, pump, filter, preset, monitor, V-to-I and bias on "
         f"transistors, ring and dividers behavioural fitted by step (a); band {a['code']}, N {N}, "
         f"{T_SETTLE_RUN * 1e9:.0f} ns from a {LEAD0 * 1e12:.0f} ps reference lead")
    sim.emit("pe_start_ps", r1["pe0"] * 1e12, "{:.2f}")
    sim.emit("locked_settle", r1["locked"], "{:d}")
    sim.emit("pe_mean_ps", r1["mean"] * 1e12, "{:.3f}")
    sim.emit("pe_pp_ps", r1["pp"] * 1e12, "{:.3f}")
    sim.emit("fdiv_err_ppm", r1["ferr"] * 1e6, "{:.2f}")
    sim.emit("settle_ns", r1["settle"] * 1e9, "{:.2f}")
    sim.emit("vctrl_lock_v", r1["vctrl_end"], "{:.5f}")

    # run (ii) starts from the v4 run's own control voltage, to the last digit: the same deck
    # then has the same operating point (the ring's and divider's state, so the same fb edges);
    # it differs from the settled value of run (i) by well under a millivolt (printed above)
    r2 = run_ii(c, a, a["v_pre"])
    note(f"run (ii) loop_tr under {c['dir']}: every block on transistors (netlist/liftring.sp), "
         f"{CYCLES_II} reference cycles from lock with the reference {LEAD_II * 1e12:.0f} ps ahead of fb")
    print("# ring cycles per fb period: " + " ".join(str(k) for k in r2["counts"]))
    sim.emit("count_ok", r2["count_ok"], "{:d}")
    sim.emit("pe_tr_start_ps", r2["pe"][0] * 1e12, "{:.2f}")
    sim.emit("pe_tr_end_ps", r2["pe"][-4:].mean() * 1e12, "{:.2f}")
    sim.emit("q_first4_fc", r2["q"] * 1e15, "{:.3f}")
    sim.emit("dvctrl_first4_mv", r2["dv"] * 1e3, "{:.4f}")
    sim.emit("sign_ok", r2["sign_ok"], "{:d}")
    pw = r2["pw"]
    sim.emit("power_vco_mw", pw["ivco"] * 1e3, "{:.4f}")
    sim.emit("power_pfdcp_mw", pw["icp"] * 1e3, "{:.4f}")
    sim.emit("power_div_mw", pw["idiv"] * 1e3, "{:.4f}")
    sim.emit("power_obuf_mw", pw["iobuf"] * 1e3, "{:.4f}")
    sim.emit("power_mw", sum(pw.values()) * 1e3, "{:.4f}")

    note("locked: run (i) locks by the specification's definition, and run (ii) shows the right count and sign")
    sim.emit("locked", int(r1["locked"] and r2["count_ok"] and r2["sign_ok"]), "{:d}")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("loop", "model", "loop-full"):
        print("usage: measure.py loop | model | loop-full", file=sys.stderr)
        return 2
    try:
        if argv[1] == "loop" and os.environ.get("LIFTRING_LOOP") == "full":
            loop_full()      # make loop-full: the same bench through signoff, whole loop
        elif argv[1] == "loop":
            loop()
        elif argv[1] == "loop-full":
            loop_full()
        else:
            import modelbench  # noqa: E402
            return modelbench.main()
    except sim.SimError as e:
        fail(str(e))
    except Exception as e:  # a script fault is a failed bench, never a figure
        fail(f"{type(e).__name__}: {e}")
    return 0


def loop_full():
    """The whole loop on transistors from the same start as run (i) (make loop-full):
    step (a), then every block on transistors with the reference LEAD0 ahead, T_FULL long."""
    c = sim.need_signoff_env()
    note("loop-full: the whole loop on transistors (a recorded make target, not the CI form)")
    note(f"corner {c['name']}: {c['process']} models, {c['vdd']} V, {c['temp']} C, R x{c['rscale']}, C x{c['cscale']}")
    a = step_a(c)
    cycles = int(round(T_FULL / T_REF))
    r = run_tr(c, a, a["v_pre"], LEAD0, cycles, "loop_full")
    lf = lock_figures(r["tref"], r["tfb"])
    note(f"loop_full under {c['dir']}: every block on transistors, {cycles} reference cycles from a "
         f"{LEAD0 * 1e12:.0f} ps reference lead, band {a['code']}, N {N}")
    print("# ring cycles per fb period: " + " ".join(str(k) for k in r["counts"]))
    sim.emit("count_ok", r["count_ok"], "{:d}")
    sim.emit("pe_start_ps", r["pe"][0] * 1e12, "{:.2f}")
    sim.emit("pe_mean_ps", lf["mean"] * 1e12, "{:.3f}")
    sim.emit("pe_pp_ps", lf["pp"] * 1e12, "{:.3f}")
    sim.emit("fdiv_err_ppm", lf["ferr"] * 1e6, "{:.2f}")
    sim.emit("settle_ns", lf["settle"] * 1e9, "{:.2f}")
    pw = r["pw"]
    sim.emit("power_vco_mw", pw["ivco"] * 1e3, "{:.4f}")
    sim.emit("power_pfdcp_mw", pw["icp"] * 1e3, "{:.4f}")
    sim.emit("power_div_mw", pw["idiv"] * 1e3, "{:.4f}")
    sim.emit("power_obuf_mw", pw["iobuf"] * 1e3, "{:.4f}")
    sim.emit("power_mw", sum(pw.values()) * 1e3, "{:.4f}")
    note("locked: the whole transistor loop by the specification's definition, with the right count")
    sim.emit("locked", int(lf["locked"] and r["count_ok"]), "{:d}")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
