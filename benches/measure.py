#!/usr/bin/env python3
# ============================================================================
#  measure.py : command benches model and loop
# ============================================================================
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
from waves import (load_wrdata, crossings, frequency, counts_between, level_at,  # noqa: E402
                   pair_edges, lock_figures, free_period, correction, correction_turns,
                   lpf_values, comparison_charges, charge_fit, charge_ratio, mean_power,
                   agreement)

# ---------------------------------------------------------------- loop and stimulus

N          = 16             # checked runs: N = 16, 4.0 GHz
M_BITS     = (0, 1)         # m1 m0: M = 7 + 2*m1 + m0 = 8
TRIM       = 8              # pump trim code: I_CP = I(ibias)*(8 + TRIM)/16
F_REF      = sim.F_REF
T_REF      = 1.0 / F_REF
F_TARGET   = N * F_REF
LEAD0      = 0.4e-9         # the phase step of run (i) and loop-full: the reference moves ahead
LEAD_II    = 40e-12         # the phase step of run (ii)
KICK       = (0.95, 0.5)    # ring-only runs: ckp, ckn released from these shares of VDD
R_SRC_REF  = 200            # reference source resistance
R_SRC      = 1000           # every static or stepped control
EDGE       = 20e-12         # every driven edge
RST_AT     = 0.1e-9         # reset released here, as the chip starts
RST_EDGE   = 100e-12        # rst_n edge (the vco bench's en edge)
C_CLKROOT  = 20e-15         # clk_out into the clock root
C_LOGIC_IN = 1e-15          # a logic input (lo, hi, fb into the logic)

# ---------------------------------------------------------------- run lengths (by count)

T_VCO_SETTLE = 1e-9         # ring-only runs: first cycles skipped
T_VCO_COUNT  = 4e-9         # ring-only runs: 16 cycles at 4 GHz counted
T_STOP       = 14e-9        # the pause that places the reference: the V-to-I and the pump's
                            # bias settle within 12 ns of reset release (checked at the pump's enable)
T_DRIFT_FROM = 5e-9         # free-running fb period taken from here to the pause
BIAS_SETTLED = 1e-3         # icpb moves less than this (V) over the last reference cycle before the pump
T_SETTLE_RUN = 320e-9       # run (i): settles in 145-217 ns, then the last 16 cycles
CYCLES_II    = 10           # run (ii): cycles after the step (the power's 16 include K_PUMP)
K_PUMP       = 6            # cycles with the pump on, the reference in phase, before the step:
                            # the pump's legs settle over 8 ns (tt) to 16 ns (ss_hot) after enable
FIRST        = 4            # comparisons after the step in the charge check
FIT_AFTER    = 6            # comparisons after the step in the pump's offset fit
CHARGE_LO    = 0.80         # charge over I_CP times the summed error: a half or
CHARGE_HI    = 1.25         # double pump (or a reversed trim bus) falls outside
T_FULL       = 400e-9       # loop-full: settle plus the last 16 cycles, with margin
LAST         = 16           # the lock definition's window
TMAX_TR      = 2.5e-12      # max step with the ring on transistors (5 ps stops at fb's edge)
TMAX_BEHAV   = 5e-12        # run (i): same error as at 2 ps within 0.3 ps; 10 ps stops

# rshunt puts 100 pS on every node: the operating point with reset held then converges at
# ff_cold, where the bank's MOS capacitors (source, drain and bulk on one node) leave it
# singular; 35 pA on vctrl is 0.04 % of the preset's 100 nA leakage budget. KLU is left
# out: the whole deck's operating point fails under it at ss_hot (timestep too small), and
# run (i) is slower with it.
OPTIONS = ".options method=trap itl1=500 rshunt=1e10 gmin=1e-10\n"


def fail(msg):
    print(f"# FAILED: {msg}")
    sys.stdout.flush()
    sys.exit(1)


def note(msg):
    assert "=" not in msg
    print(f"# {msg}")
    sys.stdout.flush()


# ---------------------------------------------------------------- deck parts

def level(name):
    return sim.ROOT / "netlist" / f"{name}.sp"


def lpf():
    return lpf_values((sim.ROOT / "netlist" / "lpf.sp").read_text())


def check_start(name, v_t0, v_ic):
    # a failed operating point can fall back to a pseudo-transient that ignores .ic
    if abs(v_t0 - v_ic) > 1e-3:
        raise sim.SimError(f"{name}: vctrl starts at {v_t0:.4f} V, not at its .ic {v_ic:.4f} V")


def supplies():
    return ("Vvco vdd_vco 0 {vdd}\nVcp vdd_cp 0 {vdd}\nVdiv vdd_div 0 {vdd}\n"
            "Vobuf vdd_obuf 0 {vdd}\nVlog vdd_log 0 {vdd}\n")


def static(name, value_expr):
    return f"V{name} {name}_s 0 {{{value_expr}}}\nR{name} {name}_s {name} {R_SRC}\n"


def stepped(name, t_on, edge=EDGE):
    return (f"V{name} {name}_s 0 pwl(0 0 {t_on:.6e} 0 {t_on + edge:.6e} {{vdd}})\n"
            f"R{name} {name}_s {name} {R_SRC}\n")


def ref_source(delay):
    # 250 MHz, mid-edge at delay + 10 ps + k*4 ns at the source
    return (f"Vref ref_s 0 pulse(0 {{vdd}} {delay:.6e} {EDGE:.1e} {EDGE:.1e} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})\n"
            f"Rref ref_s ref {R_SRC_REF}\n")


def bus(prefix, code, bits):
    return "".join(static(f"{prefix}{b}", "vdd" if (code >> b) & 1 else "0") for b in reversed(range(bits)))


def controls(code, hold=0):
    return (bus("band", code, 4) + bus("trim", TRIM, 5) + static("m1", "vdd" if M_BITS[0] else "0")
            + static("m0", "vdd" if M_BITS[1] else "0") + static("hold", "vdd" if hold else "0")
            + static("hsel", "0"))


def includes(*levels):
    return sim.header_lines() + "".join(f'.include "{level(x)}"\n' for x in levels)


def tran(tstop, tmax, files):
    s = OPTIONS + f".tran 0.1p {tstop:.6e} 0 {tmax:.1e}\n.control\nset filetype=ascii\nrun\n"
    for name, vecs in files:
        s += f"wrdata {name} {' '.join(vecs)}\n"
    return s + ".endc\n.end\n"


# ---------------------------------------------------------------- step (a): the band and its curve

CURVE_SHARES = (0.40, 0.55, 0.70)   # the band's table levels in the control window


def vco_deck(c, code, v0, tstop):
    d = "* the VCO at a static control voltage\n" + includes("vco")
    d += supplies()
    d += static("en", "vdd") + bus("band", code, 4) + static("vctrl", f"{v0:.6f}")
    d += "Xvco vctrl en band3 band2 band1 band0 ckp ckn icpb vdd_vco 0 vco\n"
    d += "* the pump's input diode (16 units of 2 fins at 42 nm) sinks itail_cp\n"
    d += "Ndcp icpb icpb 0 0 nmos_lvt nfin=32 l=42n\n"
    d += ("Xd2sd ckp ckn ckd vdd_div 0 d2s\nXdiv2 ckd en ck2 ck2b vdd_div 0 div2\n"
          "Xd2so ckp ckn cko vdd_obuf 0 d2s\nXobuf cko clk_out vdd_obuf 0 obuf\n"
          f"Croot clk_out 0 {{{C_CLKROOT}*cscale}}\n")
    d += f".ic v(ckp)={{{KICK[0]}*vdd}} v(ckn)={{{KICK[1]}*vdd}}\n"
    d += ".save v(ckp) v(ckn)\n"
    return d + tran(tstop, TMAX_TR, [("w.dat", ["v(ckp)", "v(ckn)"])])


def vco_freq(c, code, v0, name):
    sim.run(vco_deck(c, code, v0, T_VCO_SETTLE + T_VCO_COUNT), name, minutes=30)
    w = load_wrdata(c["dir"] / name / "w.dat", ["ckp", "ckn"])
    return frequency(crossings(w["t"], w["ckp"] - w["ckn"], 0.0, True), T_VCO_SETTLE)


def fit_root(fit, f_t, v_lo, v_hi):
    """Control voltage for f_t on a polynomial fit, the root in [v_lo - 0.1, v_hi + 0.1]
    nearest the middle of [v_lo, v_hi]."""
    deg = len(fit) - 1
    roots = np.roots(np.asarray(fit, dtype=float) - np.array([0] * deg + [f_t]))
    roots = [r.real for r in roots if abs(r.imag) < 1e-9 and v_lo - 0.1 <= r.real <= v_hi + 0.1]
    if not roots:
        raise sim.SimError(f"no control voltage gives {f_t / 1e9} GHz on the band's fit")
    return min(roots, key=lambda r: abs(r - 0.5 * (v_lo + v_hi)))


def band_points(levels, steps, code, vdd):
    """The band's table levels at CURVE_SHARES (levels: {share: f}) and its lock step's two
    levels (steps: [(code, v, f_minus, f_plus)], GAIN_STEP either side of v), as sorted
    (v, f) lists."""
    import modelbench
    table = sorted((round(s * vdd, 9), f) for s, f in levels.items() if s in CURVE_SHARES)
    step = [x for x in steps if x[0] == code]
    if len(step) != 1:
        raise sim.SimError(f"band {code}: {len(step)} lock steps measured, one needed")
    _, v, f_minus, f_plus = step[0]
    pair = [(v - modelbench.GAIN_STEP, f_minus), (v + modelbench.GAIN_STEP, f_plus)]
    if len(table) + 2 < 3:
        raise sim.SimError(f"band {code}: {len(table)} table levels in the control window")
    return table, pair


def band_fit(table, pair):
    """Quadratic through the lock step's two levels, with the curvature of a quadratic fit
    of every point. The table's levels are counted over two periods and the step's over
    six, so the step sets the level and the slope and the table the bend only."""
    (v1, f1), (v2, f2) = sorted(pair)
    if not v2 > v1:
        raise sim.SimError(f"lock step levels {v1:.4f} and {v2:.4f} V are not apart")
    pts = list(table) + [(v1, f1), (v2, f2)]
    k2 = np.polyfit([p[0] for p in pts], [p[1] for p in pts], 2)[0]
    h, vm = 0.5 * (v2 - v1), 0.5 * (v1 + v2)
    slope = (f2 - f1) / (2 * h)
    fm = 0.5 * (f1 + f2) - k2 * h * h
    return np.array([k2, slope - 2 * k2 * vm, fm - slope * vm + k2 * vm * vm])


def scaled_fit(fit, v_at, f_at):
    """The band's fit scaled to pass through (v_at, f_at): its shape at the loop's own
    frequency."""
    at = np.polyval(fit, v_at)
    if not (np.isfinite(f_at) and f_at > 0 and at > 0):
        raise sim.SimError(f"no scale for the band's fit: {f_at:.4g} Hz measured, {at:.4g} Hz on the fit")
    return np.asarray(fit) * (f_at / at)


def step_a(c):
    """The model bench's block measurements at N = 16, which the agreement's model run
    needs too: the band search on their preset table, and the picked band's fit from its
    table and lock step, scaled to the loop's loads by one ring run."""
    import modelbench
    modelbench.PARALLEL = 1     # one ngspice process at a time, as every other run of this bench
    vdd = c["vdd"]
    folder = c["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    note(f"step (a) under {folder}: the model bench's block measurements at N {N} (ring table, "
         f"lock_n{N}, pump, PFD and bias runs); band search on the table at the preset, and the "
         f"picked band's fit from its levels in the window and its lock step")
    params, extra = modelbench.measure(c, folder, n_list=(N,))
    f_pre = extra["f_pre"]
    code = 0
    for b in (3, 2, 1, 0):
        trial = code | (1 << b)
        sim.emit(f"f_pre_code{trial:02d}_ghz", f_pre[trial] / 1e9, "{:.5f}")
        if f_pre[trial] < F_TARGET:
            code = trial
    if f_pre[code] >= F_TARGET:
        raise sim.SimError(f"band search: code {code} is at {f_pre[code] / 1e9:.4f} GHz at the preset, not below target")
    if code != extra["lock"][N]["band"]:
        raise sim.SimError(f"band search: code {code}, the model bench's lock point is in band {extra['lock'][N]['band']}")
    sim.emit("band", code, "{:d}")
    table, pair = band_points(extra["table"][code], extra["steps"], code, vdd)
    for v, f in sorted(table + pair):
        sim.emit(f"f_band_{int(round(v * 1000)):03d}mv_ghz", f / 1e9, "{:.5f}")
    # the table's ring carries the model bench's loads, not the loop's: one run with the
    # loop's loads at the fit's control scales the fit to them
    fit = band_fit(table, pair)
    v_fit = fit_root(fit, F_TARGET, pair[0][0], pair[1][0])
    name = f"vco_v{int(round(v_fit * 1e4)):04d}"
    f_loads = vco_freq(c, code, v_fit, name)
    note(f"run {name}: band {code} with the loop's loads at {v_fit:.4f} V, the fit's control")
    sim.emit("f_loads_ghz", f_loads / 1e9, "{:.5f}")
    fit = scaled_fit(fit, v_fit, f_loads)
    v4 = fit_root(fit, F_TARGET, pair[0][0], pair[1][0])
    if not (sim.VWIN_LO * vdd <= v4 <= sim.VWIN_HI * vdd):
        raise sim.SimError(f"control voltage for {F_TARGET / 1e9} GHz is {v4:.4f} V, outside the window")
    return dict(code=code, fit=fit, range=(pair[0][0], pair[1][0]), v_ring=v4, params=params,
                folder=folder)


# ---------------------------------------------------------------- the whole loop on transistors

TR_VECS = ["v(ref)", "v(fb)", "v(xl.ckp)", "v(xl.ckn)", "v(vctrl)", "v(xl.xctl.xlpf.{inner})",
           "i(vvco)", "i(vcp)", "i(vdiv)", "i(vobuf)"]
TR_NAMES = ["ref", "fb", "ckp", "ckn", "vctrl", "c1", "ivco", "icp", "idiv", "iobuf"]
PFD_VECS = ["v(xl.xctl.up)", "v(xl.xctl.dn)", "v(xl.xctl.icpb)"]
PFD_NAMES = ["up", "dn", "icpb"]


def liftring_deck(code, v0, lead, cycles, vdd):
    """Every block on transistors (netlist/liftring.sp), started as the chip starts: reset
    held through the operating point and released at RST_AT, the preset off and the filter
    charged to v0, the reference held low and the pump off.

    At T_STOP the run pauses and places the reference from fb's edges so far: fb's period P
    from its edges after T_DRIFT_FROM, and f1, the first fb edge after the pause. With no
    reference yet, every fb edge has latched DN; one lone reference edge at f1 + P/4 clears
    it, the pump is enabled at f1 + P/2, and the regular reference starts in phase with fb
    at f2, so that the PFD pairs each reference edge with the fb edge after it. After
    K_PUMP cycles, when the pump's legs have settled, a second pause moves the reference
    `lead` earlier: the phase step. The run then goes on for `cycles` cycles."""
    inner = lpf()["inner"]
    d = "* liftring on transistors\n" + includes("vco", "loopctl", "liftring")
    d += supplies()
    d += ("* the lone edge and the regular reference, in series, both placed at the pause\n"
          "Vrefa refa 0 pwl(0 0 1 0)\n"
          f"Vrefb ref_s refa pulse(0 {{vdd}} 1 {EDGE:.1e} {EDGE:.1e} {T_REF / 2 - EDGE:.6e} {T_REF:.6e})\n"
          f"Rref ref_s ref {R_SRC_REF}\n")
    d += stepped("rst_n", RST_AT, RST_EDGE) + controls(code)
    d += f"Vpump_en pump_en_s 0 pwl(0 0 1 0)\nRpump_en pump_en_s pump_en {R_SRC}\n"
    d += ("Xl ref rst_n band3 band2 band1 band0 trim4 trim3 trim2 trim1 trim0 m1 m0 hold hsel\n"
          "+ pump_en lo hi fb vctrl clk_out vdd_vco vdd_cp vdd_div vdd_obuf 0 liftring\n")
    d += (f"Clo lo 0 {{{C_LOGIC_IN}*cscale}}\nChi hi 0 {{{C_LOGIC_IN}*cscale}}\n"
          f"Cfbl fb 0 {{{C_LOGIC_IN}*cscale}}\nCroot clk_out 0 {{{C_CLKROOT}*cscale}}\n")
    d += f".ic v(vctrl)={v0:.6f} v(xl.xctl.xlpf.{inner})={v0:.6f}\n"
    vecs = [v.format(inner=inner) for v in TR_VECS]
    d += f".save {' '.join(vecs + PFD_VECS)}\n"
    d += OPTIONS + f".tran 0.1p {T_STOP + (K_PUMP + cycles + 2.5) * T_REF:.6e} 0 {TMAX_TR:.1e}\n"
    e = EDGE
    d += f""".control
set filetype=ascii
stop when time = {T_STOP:.6e}
run
meas tran fb_last when v(fb)={vdd / 2:.6f} rise=last
meas tran fb_from when v(fb)={vdd / 2:.6f} rise=1 from={T_DRIFT_FROM:.6e}
let fb_count = floor((fb_last - fb_from)/{T_REF:.6e} + 0.5)
let fb_period = (fb_last - fb_from)/fb_count
let f1 = fb_last + fb_period
let ta0 = f1 + fb_period/4 - {e / 2:.6e}
let ta1 = ta0 + {e:.6e}
let ta2 = ta0 + {T_REF / 4:.6e}
let ta3 = ta2 + {e:.6e}
let t_pump = f1 + fb_period/2
let t_pump1 = t_pump + {e:.6e}
let t_ref0 = f1 + fb_period
let tb = t_ref0 - {e / 2:.6e}
let t_edge = t_ref0 + {K_PUMP}*{T_REF:.6e} - {lead:.6e}
let t_step = t_ref0 + {K_PUMP - 1}*{T_REF:.6e} + {0.7 * T_REF:.6e}
let tb_step = tb - {lead:.6e}
alter @vrefa[pwl] = [ 0 0 $&ta0 0 $&ta1 {vdd:.6f} $&ta2 {vdd:.6f} $&ta3 0 ]
alter @vrefb[pulse] = [ 0 {vdd:.6f} $&tb {e:.1e} {e:.1e} {T_REF / 2 - e:.6e} {T_REF:.6e} ]
alter @vpump_en[pwl] = [ 0 0 $&t_pump 0 $&t_pump1 {vdd:.6f} ]
stop when time = $&t_step
resume
alter @vrefb[pulse] = [ 0 {vdd:.6f} $&tb_step {e:.1e} {e:.1e} {T_REF / 2 - e:.6e} {T_REF:.6e} ]
resume
print fb_period t_pump t_ref0 t_edge t_step
wrdata w.dat {' '.join(vecs)}
wrdata pfd.dat {' '.join(PFD_VECS)}
.endc
.end
"""
    return d


def run_tr(c, a, lead, cycles, name):
    """The whole deck from reset to `cycles` reference cycles after the phase step."""
    vdd = c["vdd"]
    v0 = a["v_ring"]
    vals = sim.run(liftring_deck(a["code"], v0, lead, cycles, vdd), name,
                   minutes=60 if cycles <= CYCLES_II else 24 * 60,
                   need=["fb_period", "t_pump", "t_ref0", "t_edge", "t_step"])
    w = load_wrdata(c["dir"] / name / "w.dat", TR_NAMES)
    p = load_wrdata(c["dir"] / name / "pfd.dat", PFD_NAMES)
    check_start(name, w["vctrl"][0], v0)
    t = w["t"]
    t_pump, t_ref0, t_edge = vals["t_pump"], vals["t_ref0"], vals["t_edge"]
    if t[-1] < t_edge + (cycles + 0.5) * T_REF - 1e-12:
        raise sim.SimError(f"{name}: the run ended at {t[-1] * 1e9:.2f} ns, {cycles} cycles not reached")

    # the start: bias settled and the PFD idle when the pump is enabled
    icpb_move = abs(float(np.interp(t_pump, p["t"], p["icpb"]) - np.interp(t_pump - T_REF, p["t"], p["icpb"])))
    if icpb_move > BIAS_SETTLED:
        raise sim.SimError(f"{name}: the pump's bias still moves {icpb_move * 1e3:.2f} mV a cycle at the pump's enable")
    if not pfd_idle(p, t_pump, vdd):
        raise sim.SimError(f"{name}: the PFD holds UP or DN when the pump is enabled")

    # before the pause: fb free running, the ring's frequency, the divider's delay
    tref = crossings(t, w["ref"], vdd / 2, True)
    tfb = crossings(t, w["fb"], vdd / 2, True)
    tck = crossings(t, w["ckp"] - w["ckn"], 0.0, True)
    free = tfb[(tfb >= T_DRIFT_FROM) & (tfb <= T_STOP)]
    counts_free = counts_between(tck, free)
    if len(counts_free) < 1 or any(k != N for k in counts_free):
        raise sim.SimError(f"{name}: ring cycles per fb period before the pump {counts_free}, not {N}")
    f_free = frequency(tck[tck <= T_STOP], T_DRIFT_FROM)
    period = free_period(free, T_DRIFT_FROM)
    td = float(np.median([e - tck[tck < e][-1] for e in free]))

    # every comparison from the regular reference's first edge; the step's index
    tref = tref[tref >= t_ref0 - T_REF / 4]
    te, pe = pair_edges(tref, tfb)
    step = int(np.argmin(np.abs(te - t_edge)))
    if len(pe) < step + min(cycles, LAST + 1) or abs(te[step] - t_edge) > T_REF / 4:
        raise sim.SimError(f"{name}: only {len(pe)} paired edges, the step's among them: {step}")
    fbw = tfb[tfb >= t_ref0 - T_REF / 4]
    counts = counts_between(tck, fbw)
    count_ok = int(len(counts) >= K_PUMP + cycles - 2 and all(k == N for k in counts))
    t_p1 = t[-1]
    t_p0 = t_p1 - LAST * T_REF
    if t_p0 < t_pump:
        raise sim.SimError(f"{name}: the power window starts before the pump's enable")
    pw = {k: mean_power(t, w[k], vdd, t_p0, t_p1) for k in ("ivco", "icp", "idiv", "iobuf")}
    np.savetxt(c["dir"] / name / "lock.csv", np.column_stack([te, pe, np.interp(te, t, w["vctrl"])]),
               delimiter=",", header="t_s,phase_error_s,vctrl_v", comments="")
    return dict(w=w, te=te, pe=pe, step=step, tref=tref, tfb=tfb, counts=counts, count_ok=count_ok,
                pw=pw, t_edge=t_edge, t_pump=t_pump, f_free=f_free, period=period, td=td, v0=v0)


def pfd_idle(p, t_when, vdd):
    """UP and DN both low: the PFD's state when the pump is enabled."""
    return int(level_at(p["t"], p["up"], t_when, vdd) == 0 and level_at(p["t"], p["dn"], t_when, vdd) == 0)


# ---------------------------------------------------------------- the pump's bias current

def ibias_deck(v0):
    """The V-to-I at a held control voltage, its pump copy into the pump's own input
    (pump enabled, both switches off) through a 0 V meter."""
    d = "* the pump's bias current at the control voltage\n" + includes()
    d += supplies() + static("en", "vdd") + bus("trim", TRIM, 5) + f"Vvc vctrl 0 {v0:.6f}\n"
    d += "Xvi vctrl en itail icpb vdd_vco 0 vco_vi\nXbias itail vbp vbn vdd_vco 0 vco_bias\n"
    d += "Vmeter icpb icpm 0\n"
    d += "Xcp 0 vdd_cp 0 vdd_cp icpm trim4 trim3 trim2 trim1 trim0 en vctrl vdd_cp 0 cp\n"
    d += (OPTIONS + ".op\n.control\nrun\n"
          "let ibias_a = i(vmeter)\nprint ibias_a\n.endc\n.end\n")
    return d


def ibias(c, v0):
    vals = sim.run(ibias_deck(v0), "loop_ibias", minutes=10, need=["ibias_a"])
    if not vals["ibias_a"] > 0:
        raise sim.SimError(f"loop_ibias: no current into the pump's bias ({vals['ibias_a']:.3e} A)")
    return vals["ibias_a"]


# ---------------------------------------------------------------- run (i): the settling run

SETTLE_VECS = ["v(ref)", "v(fb)", "v(vctrl)", "v(ph)"]


def settle_deck(c, a, td, tstop):
    inner = lpf()["inner"]
    v0 = a["v_set"]
    fit = a["fit"]
    f0 = np.polyval(fit, v0)
    k1 = np.polyval(np.polyder(fit), v0)
    k2 = fit[0]
    # ref and fb both low at t = 0: the PFD's operating point is then its idle state
    ref_delay = 1.2e-9
    t_ref_edge = ref_delay + EDGE / 2
    ph0 = -F_REF * (t_ref_edge + LEAD0 - td)
    ph0 -= math.floor(ph0 + 0.5)
    d = "* run (i): the settling run, ring and dividers behavioural, fitted at the corner\n"
    d += includes("loopctl")
    d += f'.include "{sim.ROOT}/benches/behav/vco_ph.sp"\n.include "{sim.ROOT}/benches/behav/div_ph.sp"\n'
    d += supplies() + ref_source(ref_delay)
    # out of reset from the start: the bias is settled in the operating point, as it is at
    # the end of the sequencer's 32-cycle bias settle
    d += static("rst_n", "vdd") + controls(a["code"]) + static("pump_en", "vdd")
    d += ("Xctl ref fb rst_n trim4 trim3 trim2 trim1 trim0 hold hsel pump_en lo hi vctrl vbp vbn\n"
          "+ vdd_vco vdd_cp 0 loopctl\n")
    # the ring's four stages load the bias lines, held static as the ring is behavioural
    for k in range(4):
        d += f"Xsl{k} vdd_vco vbp slp{k} sln{k} vbp vbn vdd_vco 0 vco_stage\n"
    d += f"Clo lo 0 {{{C_LOGIC_IN}*cscale}}\nChi hi 0 {{{C_LOGIC_IN}*cscale}}\nCfbl fb 0 {{{C_LOGIC_IN}*cscale}}\n"
    d += (f"Xv vctrl ph 0 vco_ph f0={f0:.6e} k1={k1:.6e} k2={k2:.6e} v0={v0:.6f} n={N} fref={F_REF:.6e}\n"
          f"Xd ph fb vdd_log 0 div_ph td={td:.6e} fref={F_REF:.6e}\n")
    d += f".ic v(vctrl)={v0:.6f} v(xctl.xlpf.{inner})={v0:.6f} v(ph)={ph0:.6f}\n"
    d += f".save {' '.join(SETTLE_VECS)} v(xctl.up) v(xctl.dn)\n"
    return d + tran(tstop, TMAX_BEHAV, [("w.dat", SETTLE_VECS), ("pfd.dat", ["v(xctl.up)", "v(xctl.dn)"])])


def run_i(c, a, td):
    name = "loop_settle"
    sim.run(settle_deck(c, a, td, T_SETTLE_RUN), name, minutes=60)
    w = load_wrdata(c["dir"] / name / "w.dat", ["ref", "fb", "vctrl", "ph"])
    p = load_wrdata(c["dir"] / name / "pfd.dat", ["up", "dn"])
    check_start(name, w["vctrl"][0], a["v_set"])
    if not pfd_idle(p, 0.0, c["vdd"]):
        raise sim.SimError(f"{name}: the PFD does not start idle")
    half = c["vdd"] / 2
    lf = lock_figures(crossings(w["t"], w["ref"], half, True), crossings(w["t"], w["fb"], half, True))
    vct = np.interp(lf["te"], w["t"], w["vctrl"])
    np.savetxt(c["dir"] / name / "lock.csv", np.column_stack([lf["te"], lf["pe"], vct]),
               delimiter=",", header="t_s,phase_error_s,vctrl_v", comments="")
    lf["vctrl_end"] = float(np.mean(w["vctrl"][w["t"] >= lf["te"][-LAST]]))
    return lf


# ---------------------------------------------------------------- run (ii): the correction

def correction_figures(r, i_cp):
    """From the phase step on: the error less fb's free-running drift, and the charge of the
    first comparisons against I_CP times their summed error. The pump's timing offset x (PFD
    and pump skew, up to about 12 ps at ss_hot) comes from a fit of each comparison's charge
    against its error over the first comparisons after the step."""
    f = lpf()
    cs = sim.corner()["cscale"]
    w, te, pe, k = r["w"], r["te"], r["pe"], r["step"]
    delta = correction(pe[k:], r["period"])
    fit = slice(k, k + FIT_AFTER)
    q = comparison_charges(w["t"], w["c1"], w["vctrl"], f["c1"] * cs, f["c2"] * cs, te[fit])
    gain, offset = charge_fit(q, pe[fit])
    q_first = float(np.sum(q[:FIRST]))
    return dict(delta=delta, q=q_first, gain=gain, offset=offset,
                ratio=charge_ratio(q_first, i_cp, pe[k:k + FIRST] - offset), turns=correction_turns(delta))


# ---------------------------------------------------------------- the model from the same start

def model_trajectory(c, a, vctrl0, vc1_0, step, cycles):
    """The real-number model alone from a state (the model bench's functions): the
    parameters that step (a) measured at the corner into model/model.params, then the
    model's phase error at each of `cycles` reference edges from a phase step `step`
    (positive: the reference leads)."""
    import modelbench
    folder = a["folder"]
    params_file = folder / "model.params"
    modelbench.write_params(params_file, a["params"], [f"model bench functions at corner {c['name']}, "
                                                       f"for the loop bench's agreement"])
    _, pe = modelbench.run_alone(a["code"], TRIM, N, vctrl0, vc1_0, step, cycles, params_file, folder / "alone")
    if abs(pe[0] - step) > 0.05 * abs(step):
        raise sim.SimError(f"model: first phase error {pe[0] * 1e12:.1f} ps, not the step {step * 1e12:.1f} ps")
    return pe


def agree_pct(pe_tr, pe_model, step):
    """Largest gap of the two trajectories, comparison by comparison, over the step (%)."""
    n = min(len(pe_tr), len(pe_model))
    k = np.arange(n)
    return 100 * agreement(k, np.asarray(pe_tr)[:n], k, np.asarray(pe_model)[:n], step)


# ---------------------------------------------------------------- main

def corner_note(c):
    note(f"corner {c['name']}: {c['process']} models, {c['vdd']} V, {c['temp']} C, "
         f"R x{c['rscale']}, C x{c['cscale']}")


def emit_power(pw):
    sim.emit("power_vco_mw", pw["ivco"] * 1e3, "{:.4f}")
    sim.emit("power_pfdcp_mw", pw["icp"] * 1e3, "{:.4f}")
    sim.emit("power_div_mw", pw["idiv"] * 1e3, "{:.4f}")
    sim.emit("power_obuf_mw", pw["iobuf"] * 1e3, "{:.4f}")
    sim.emit("power_mw", sum(pw.values()) * 1e3, "{:.4f}")


def emit_free(r):
    sim.emit("f_free_ghz", r["f_free"] / 1e9, "{:.5f}")
    sim.emit("fb_period_free_ps", r["period"] * 1e12, "{:.3f}")
    sim.emit("div_delay_ps", r["td"] * 1e12, "{:.2f}")


def loop():
    c = sim.need_signoff_env()
    corner_note(c)
    a = step_a(c)

    r2 = run_tr(c, a, LEAD_II, CYCLES_II, "loop_tr")
    i_cp = ibias(c, r2["v0"]) * (8 + TRIM) / 16
    cf = correction_figures(r2, i_cp)
    note(f"run (ii) loop_tr under {c['dir']}: every block on transistors (netlist/liftring.sp), band "
         f"{a['code']}, reset released at {RST_AT * 1e9:.1f} ns with vctrl at {r2['v0']:.4f} V and the pump off; "
         f"fb free running from {T_DRIFT_FROM * 1e9:.0f} to {T_STOP * 1e9:.0f} ns")
    emit_free(r2)
    note(f"run (ii) loop_tr: the pump enabled at {r2['t_pump'] * 1e9:.2f} ns with the PFD idle, the reference "
         f"in phase with fb for {K_PUMP} cycles, then {LEAD_II * 1e12:.0f} ps earlier for {CYCLES_II} cycles")
    print("# ring cycles per fb period: " + " ".join(str(k) for k in r2["counts"]))
    print("# phase error from the step, less drift (ps): " + " ".join(f"{x * 1e12:.2f}" for x in cf["delta"]))
    sim.emit("count_ok", r2["count_ok"], "{:d}")
    sim.emit("pe_before_step_ps", r2["pe"][r2["step"] - 1] * 1e12, "{:.2f}")
    sim.emit("pe_step_ps", r2["pe"][r2["step"]] * 1e12, "{:.2f}")
    sim.emit("correction_8_ps", cf["delta"][8] * 1e12, "{:.2f}")
    sim.emit("correction_ok", cf["turns"], "{:d}")
    sim.emit(f"q_first{FIRST}_fc", cf["q"] * 1e15, "{:.3f}")
    sim.emit("pump_gain_ua", cf["gain"] * 1e6, "{:.3f}")
    sim.emit("pump_offset_ps", cf["offset"] * 1e12, "{:.3f}")
    note(f"loop_ibias under {c['dir']}: the V-to-I's pump copy at run (ii)'s control, times (8 + {TRIM})/16")
    sim.emit("icp_ua", i_cp * 1e6, "{:.3f}")
    note(f"run (ii) loop_tr against loop_ibias: charge of the first {FIRST} comparisons after the step over "
         f"I_CP times their summed error less the pump's offset")
    sim.emit("charge_ratio", cf["ratio"], "{:.4f}")
    charge_ok = int(CHARGE_LO <= cf["ratio"] <= CHARGE_HI)
    sim.emit("charge_ok", charge_ok, "{:d}")
    note(f"run (ii) loop_tr: power over its last {LAST} reference cycles")
    emit_power(r2["pw"])

    # run (i) takes the divider's delay and the ring's frequency at the control from run (ii):
    # the band's fit from step (a), scaled through run (ii)'s free-running frequency, holds
    # the loop's own loads on the ring
    a["fit"] = scaled_fit(a["fit"], r2["v0"], r2["f_free"])
    a["v_set"] = fit_root(a["fit"], F_TARGET, *a["range"])
    r1 = run_i(c, a, r2["td"])
    note(f"run (i) loop_settle under {c['dir']}: loopctl (PFD, pump, filter, preset, monitor, V-to-I, "
         f"bias) on transistors, ring and dividers behavioural fitted by step (a) scaled to run (ii), "
         f"{T_SETTLE_RUN * 1e9:.0f} ns from a {LEAD0 * 1e12:.0f} ps reference lead")
    sim.emit("v_lock_v", a["v_set"], "{:.5f}")
    sim.emit("kvco_ghz_per_v", np.polyval(np.polyder(a["fit"]), a["v_set"]) / 1e9, "{:.4f}")
    sim.emit("pe_start_ps", r1["pe"][0] * 1e12, "{:.2f}")
    sim.emit("locked_settle", r1["locked"], "{:d}")
    sim.emit("pe_mean_ps", r1["mean"] * 1e12, "{:.3f}")
    sim.emit("pe_pp_ps", r1["pp"] * 1e12, "{:.3f}")
    sim.emit("fdiv_err_ppm", r1["ferr"] * 1e6, "{:.2f}")
    sim.emit("settle_ns", r1["settle"] * 1e9, "{:.2f}")
    sim.emit("vctrl_lock_v", r1["vctrl_end"], "{:.5f}")

    note("locked: run (i) locks, and run (ii) shows the right count, the turn and the charge")
    sim.emit("locked", int(r1["locked"] and r2["count_ok"] and cf["turns"] and charge_ok), "{:d}")

    pe_model = model_trajectory(c, a, a["v_set"], a["v_set"], r1["pe"][0], len(r1["pe"]))
    note(f"model from run (i)'s start (band {a['code']}, vctrl {a['v_set']:.4f} V, step "
         f"{r1['pe'][0] * 1e12:.1f} ps, {len(r1['pe'])} reference edges; runs under {c['dir'] / 'model'}) "
         f"against run (i) loop_settle")
    sim.emit("agree_pct", agree_pct(r1["pe"], pe_model, r1["pe"][0]), "{:.2f}")

    # figure of merit, judged at tt: the jitter budget at the model's N = 16 lock point and
    # run (ii)'s trim, with run (ii)'s power
    if c["name"] != "tt":
        note(f"figure of merit: judged at tt only, so the jitter budget does not run at {c['name']}")
        return
    import modelbench
    import budget
    params = modelbench.read_params(c["dir"] / "model" / "model.params")
    loop16, band16, v16 = budget.loop_from_params(params, N, TRIM)
    r = budget.report(c, c["dir"] / "budget", band16, v16, TRIM, loop16, params, modelbench.open_loop)
    power = sum(r2["pw"].values())
    note(f"figure of merit from the budget's rj_ps above and run (ii) loop_tr's power {power * 1e3:.4f} mW")
    sim.emit("fom_db", budget.fom_db(r["rj"]["total"], power), "{:.2f}")


def loop_full():
    c = sim.need_signoff_env()
    note("loop-full: the whole loop on transistors (a recorded make target, not the CI form)")
    corner_note(c)
    a = step_a(c)
    cycles = int(round(T_FULL / T_REF))
    r = run_tr(c, a, LEAD0, cycles, "loop_full")
    lf = lock_figures(r["tref"], r["tfb"])
    note(f"loop_full under {c['dir']}: every block on transistors, band {a['code']}, N {N}, reset released at "
         f"{RST_AT * 1e9:.1f} ns with vctrl at {r['v0']:.4f} V and the pump off; fb free running from "
         f"{T_DRIFT_FROM * 1e9:.0f} to {T_STOP * 1e9:.0f} ns")
    emit_free(r)
    note(f"loop_full: the pump enabled at {r['t_pump'] * 1e9:.2f} ns with the PFD idle, the reference in phase "
         f"with fb for {K_PUMP} cycles, then {LEAD0 * 1e12:.0f} ps earlier for {cycles} cycles")
    print("# ring cycles per fb period: " + " ".join(str(k) for k in r["counts"]))
    sim.emit("count_ok", r["count_ok"], "{:d}")
    sim.emit("pe_before_step_ps", r["pe"][r["step"] - 1] * 1e12, "{:.2f}")
    sim.emit("pe_step_ps", r["pe"][r["step"]] * 1e12, "{:.2f}")
    sim.emit("pe_mean_ps", lf["mean"] * 1e12, "{:.3f}")
    sim.emit("pe_pp_ps", lf["pp"] * 1e12, "{:.3f}")
    sim.emit("fdiv_err_ppm", lf["ferr"] * 1e6, "{:.2f}")
    sim.emit("settle_ns", (lf["settle"] - r["t_edge"]) * 1e9, "{:.2f}")
    emit_power(r["pw"])
    k = r["step"]
    t_step = r["te"][k] - T_REF / 4
    v_step = float(np.interp(t_step, r["w"]["t"], r["w"]["vctrl"]))
    c1_step = float(np.interp(t_step, r["w"]["t"], r["w"]["c1"]))
    pe_tr = r["pe"][k:]
    pe_model = model_trajectory(c, a, v_step, c1_step, pe_tr[0], len(pe_tr))
    note(f"model from loop_full's state at the step (band {a['code']}, vctrl {v_step:.4f} V, C1 {c1_step:.4f} V, "
         f"step {pe_tr[0] * 1e12:.1f} ps, {len(pe_tr)} reference edges; runs under {c['dir'] / 'model'}) "
         f"against loop_full")
    sim.emit("agree_pct", agree_pct(pe_tr, pe_model, pe_tr[0]), "{:.2f}")
    note("locked: the whole transistor loop by the specification's definition, with the right count")
    sim.emit("locked", int(lf["locked"] and r["count_ok"]), "{:d}")


def main(argv):
    if len(argv) < 2 or argv[1] not in ("loop", "model", "loop-full"):
        print("usage: measure.py loop | model | loop-full", file=sys.stderr)
        return 2
    try:
        if argv[1] == "loop-full" or (argv[1] == "loop" and os.environ.get("LIFTRING_LOOP") == "full"):
            loop_full()
        elif argv[1] == "loop":
            loop()
        else:
            import modelbench  # noqa: E402
            return modelbench.main()
    except sim.SimError as e:
        fail(str(e))
    except Exception as e:  # a script fault is a failed bench, never a figure
        fail(f"{type(e).__name__}: {e}")
    finally:
        sim.cpu_note(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
