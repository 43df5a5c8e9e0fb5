#!/usr/bin/env python3
# ============================================================================
#  measure.py : command benches model and loop
# ============================================================================
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402
from pfdcp import set_params, with_header  # noqa: E402
from waves import (load_wrdata, crossings, frequency, counts_between, level_at,  # noqa: E402
                   pair_edges, lock_figures, free_period, correction, correction_turns,
                   lpf_values, comparison_charges, charge_fit, charge_ratio, mean_power,
                   agreement, _trapezoid)

# ---------------------------------------------------------------- loop and stimulus

DECKS      = Path(__file__).resolve().parent / "loop"
N          = 16             # checked runs: N = 16, 4.0 GHz
M_BITS     = (0, 1)         # m1 m0: M = 7 + 2*m1 + m0 = 8
F_REF      = sim.F_REF
T_REF      = 1.0 / F_REF
F_TARGET   = N * F_REF
LEAD0      = 0.4e-9         # the phase step of run (i) and loop-full: the reference moves ahead
LEAD_II    = 40e-12         # the phase step of run (ii)
RST_AT     = 0.1e-9         # reset released here, as the chip starts

# ---------------------------------------------------------------- run lengths (by count)

T_VCO_SETTLE = 1e-9         # ring-only runs: first cycles skipped
T_VCO_COUNT  = 4e-9         # ring-only runs: 16 cycles at 4 GHz counted
T_STOP       = 14e-9        # the pause that places the reference: the V-to-I and the pump's
                            # bias settle within 12 ns of reset release (checked at the pump's enable).
                            # The pump enabled a period sooner (15.4 ns at tt) drew vctrl 0.3 mV lower
                            # at its first comparison and left 78 ps at the step in place of 60, so
                            # the time before the enable is not idle
T_DRIFT_FROM = 5e-9         # free-running fb period taken from here to the pause
BIAS_SETTLED = 1e-3         # icpb moves less than this (V) over the last reference cycle before the pump
T_SETTLE_RUN = 320e-9       # run (i) at most: the deck stops once the lock test has held at
                            # eight checks in a row (224 ns at ff_cold, 312 ns at ss_hot)
CYCLES_II    = 10           # run (ii): cycles after the step (the power's 16 include K_PUMP)
K_PUMP       = 6            # cycles with the pump on, the reference in phase, before the step:
                            # the pump's legs settle over 8 ns (tt) to 16 ns (ss_hot) after enable.
                            # Four, with the pump enabled a period sooner, put the step on the
                            # enable's transient (95 ps at the step, charge ratio 0.91 at tt)
FIRST        = 4            # comparisons after the step in the charge check
FIT_AFTER    = 6            # comparisons after the step in the pump's offset fit
CHARGE_LO    = 0.80         # charge over I_CP times the summed error: a half or
CHARGE_HI    = 1.25         # double pump (or a reversed trim bus) falls outside
GAIN_RES_MAX = 0.03         # the ring's gain in run (ii) is judged only this finely resolved
HOLD_LAST    = 4            # run (ii)'s last comparisons judged for the hold. At f_c = 10 MHz the step's
                            # error passes its final value by the 7th or 8th comparison (10th at 8 MHz);
                            # before that the loop is still taking up the step. Not the definition's 16,
                            # because run (ii) stops 10 cycles after the step
PP_MAX       = 10e-12       # the lock definition's bounds: peak to peak,
MEAN_MAX     = 100e-12      # mean phase error
FERR_MAX     = 1e-3         # and divided frequency against F_REF
T_FULL       = 400e-9       # loop-full: settle plus the last 16 cycles, with margin
LAST         = 16           # the lock definition's window
TMAX_TR      = 2.5e-12      # max step with the ring on transistors: 5 ps stops at fb's edge, and
                            # 4 ps slows the ring by 0.06 % (2.3 ps of drift a reference cycle).
                            # With the start control's ring run at 4 ps too, the ring still ran
                            # 0.07 % off the model's table and the agreement rose from 1.65 to 3.08 %
TMAX_BEHAV   = 5e-12        # run (i): same error as at 2 ps within 0.3 ps; 7.5 ps moves edges by
                            # up to 1.3 ps, and 10 ps stops


def fail(msg):
    print(f"# FAILED: {msg}")
    sys.stdout.flush()
    sys.exit(1)


def note(msg):
    assert "=" not in msg
    print(f"# {msg}")
    sys.stdout.flush()


# ---------------------------------------------------------------- deck parts

def lpf():
    return lpf_values((sim.ROOT / "netlist" / "lpf.sp").read_text())


def check_start(name, v_t0, v_ic):
    # a failed operating point can fall back to a pseudo-transient that ignores .ic
    if abs(v_t0 - v_ic) > 1e-3:
        raise sim.SimError(f"{name}: vctrl starts at {v_t0:.4f} V, not at its .ic {v_ic:.4f} V")


def resolve_includes(text, base):
    """The deck with every relative .include path made absolute from base, the deck's own
    folder, since the run writes its copy elsewhere; a file that is not there raises."""
    def absolute(m):
        path = Path(m.group(2))
        if not path.is_absolute():
            path = (Path(base) / path).resolve()
        if not path.is_file():
            raise sim.SimError(f"deck: no file {path} to include")
        return f'{m.group(1)}"{path}"'
    return re.sub(r'^(\.include\s+)"?([^"\s]+)"?[ \t]*$', absolute, text, flags=re.M | re.I)


def loop_deck(name, values):
    """A deck of benches/loop with its parameters set, the corner's header after its title
    line and its includes made absolute."""
    return with_header(resolve_includes(set_params((DECKS / name).read_text(), values), DECKS))


# ---------------------------------------------------------------- step (a): the band and its curve

CURVE_SHARES = (0.40, 0.55, 0.70)   # the band's table levels in the control window


def vco_deck(code, v0, tstop):
    return loop_deck("vco.sp", {"band": code, "vctrl": f"{v0:.6f}", "tstop": tstop, "tmax": TMAX_TR})


def vco_freq(c, code, v0, name):
    sim.run(vco_deck(code, v0, T_VCO_SETTLE + T_VCO_COUNT), name, minutes=30)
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


def logic_pick(folder, params_file, name, vdd):
    """The logic's band and trim at N: the model bench's cold start with the logic (RTL and
    the model from params_file). Returns (band, trim, vctrl at lock)."""
    import modelbench
    fields = modelbench.logic_cold_start(params_file, N, modelbench.N_CHANGE[N],
                                         modelbench.LOCK_CYCLES_MAX, Path(folder) / "pll", name)
    return modelbench.logic_pick(fields, vdd)


def step_a(c):
    """The model bench's block measurements at N = 16, which the agreement's model run
    needs too; the band and trim that the logic picks on the model fitted from them, and
    that band's fit from its table and lock step, scaled to the loop's loads by one ring
    run."""
    import modelbench
    modelbench.PARALLEL = 1     # one ngspice process at a time, as every other run of this bench
    vdd = c["vdd"]
    folder = c["dir"] / "model"
    folder.mkdir(parents=True, exist_ok=True)
    note(f"step (a) under {folder}: the model bench's block measurements at N {N} (ring table, "
         f"lock_n{N}, pump, PFD and bias runs); the logic's cold start on the model fitted from "
         f"them, and the picked band's fit from its levels in the window and its lock step")
    params, extra = modelbench.measure(c, folder, n_list=(N,))
    params_file = folder / "model.params"
    header = [f"model bench functions at corner {c['name']}, for the loop bench"]
    modelbench.write_params(params_file, params, header)
    code, trim, v_pick = logic_pick(folder, params_file, "cold_n16", c["vdd"])
    run = "pll/cold_n16"
    if code != extra["lock"][N]["band"]:
        # the gain at the logic's own lock point, and the logic again on the table with it
        note(f"the logic picked band {code}, not the predicted {extra['lock'][N]['band']}: run "
             f"lock_again_n{N} measures its lock step, then the cold start runs again")
        got = modelbench.lock_points_run(c, f"lock_again_n{N}", [(N, code, v_pick, F_TARGET)], folder,
                                         params["t_ring_start"] + modelbench.START_MARGIN, False)[0]
        k, f_minus, f_plus = got[N]
        extra["lock"][N] = {"band": code, "v": v_pick, "kvco": k}
        extra["steps"] = [x for x in extra["steps"] if x[0] != code or abs(x[1] - v_pick) > 2 * modelbench.GAIN_STEP]
        extra["steps"].append((code, v_pick, f_minus, f_plus))
        modelbench.table_params(params, extra["table"], extra["steps"], vdd)
        modelbench.write_params(params_file, params, header)
        again, trim, v_pick = logic_pick(folder, params_file, "cold_n16_again", c["vdd"])
        run = "pll/cold_n16_again"
        if again != code:
            raise sim.SimError(f"the logic picked band {code}, then band {again} with its lock step measured")
    note(f"band and trim: the logic's cold start at N {N} on the model (run {run} under {folder})")
    sim.emit("band", code, "{:d}")
    sim.emit("trim", trim, "{:d}")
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
    return dict(code=code, trim=trim, fit=fit, range=(pair[0][0], pair[1][0]), v_ring=v4, params=params,
                params_file=params_file, kvco=extra["lock"][N]["kvco"], folder=folder)


# ---------------------------------------------------------------- the whole loop on transistors

# the columns of liftring.sp's w.dat and pfd.dat
TR_NAMES  = ["ref", "fb", "ckp", "ckn", "vctrl", "c1", "ivco", "icp", "idiv", "iobuf"]
PFD_NAMES = ["up", "dn", "icpb"]


def liftring_deck(code, trim, v0, lead, cycles):
    """Every block on transistors (netlist/liftring.sp), started as the chip starts: reset
    held through the operating point and released at RST_AT, the filter charged to v0,
    the reference held low and the pump off. The deck places the reference from fb's
    edges at T_STOP, and after K_PUMP cycles in phase moves it `lead` earlier for
    `cycles` cycles."""
    inner = lpf()["inner"]
    text = loop_deck("liftring.sp", {"band": code, "trim": trim, "m1": M_BITS[0], "m0": M_BITS[1],
                                     "vstart": f"{v0:.6f}", "lead": lead, "cycles": cycles,
                                     "kpump": K_PUMP, "tpause": T_STOP, "tdrift": T_DRIFT_FROM,
                                     "tmax": TMAX_TR, "tref": T_REF, "trst": RST_AT})
    if f"v(xl.xctl.xlpf.{inner})" not in text:
        raise sim.SimError(f"liftring.sp: the filter's inner node is {inner}, which the deck does not save")
    return text


def run_tr(c, a, lead, cycles, name):
    """The whole deck from reset to `cycles` reference cycles after the phase step."""
    vdd = c["vdd"]
    v0 = a["v_ring"]
    vals = sim.run(liftring_deck(a["code"], a["trim"], v0, lead, cycles), name,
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

def ibias_deck(v0, trim):
    """The V-to-I at a held control voltage, its pump copy into the pump's own input
    (pump enabled, both switches off) through a 0 V meter."""
    return loop_deck("ibias.sp", {"vctrl": f"{v0:.6f}", "trim": trim})


def ibias(c, v0, trim):
    vals = sim.run(ibias_deck(v0, trim), "loop_ibias", minutes=10, need=["ibias_a"])
    if not vals["ibias_a"] > 0:
        raise sim.SimError(f"loop_ibias: no current into the pump's bias ({vals['ibias_a']:.3e} A)")
    return vals["ibias_a"]


# ---------------------------------------------------------------- run (i): the settling run

def settle_deck(a, td, tstop):
    """loopctl on transistors, ring and dividers behavioural from the band's fit at the lock
    control, the reference LEAD0 ahead of fb."""
    inner = lpf()["inner"]
    v0 = a["v_set"]
    fit = a["fit"]
    text = loop_deck("settle.sp", {"trim": a["trim"], "vset": f"{v0:.6f}",
                                   "f0": f"{np.polyval(fit, v0):.6e}",
                                   "k1": f"{np.polyval(np.polyder(fit), v0):.6e}",
                                   "k2": f"{fit[0]:.6e}", "n": N, "td": f"{td:.6e}",
                                   "lead": LEAD0, "tstop": tstop, "tmax": TMAX_BEHAV, "fref": F_REF})
    if f"v(xctl.xlpf.{inner})" not in text:
        raise sim.SimError(f"settle.sp: the filter's inner node is {inner}, which the deck does not set")
    return text


def run_i(c, a, td):
    name = "loop_settle"
    vals = sim.run(settle_deck(a, td, T_SETTLE_RUN), name, minutes=60, need=["t_end"], stopped="t_stopped")
    w = load_wrdata(c["dir"] / name / "w.dat", ["ref", "fb", "vctrl", "ph"])
    if w["t"][-1] < vals["t_end"] - 1e-12:
        raise sim.SimError(f"{name}: the run ended at {w['t'][-1] * 1e9:.2f} ns, not at {vals['t_end'] * 1e9:.2f} ns")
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
    lf["t_end"] = vals["t_end"]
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

ALONE_SV = [sim.ROOT / "model" / "liftring_model.sv", sim.ROOT / "benches" / "model_alone_tb.sv"]


def model_trajectory(a, vctrl0, vc1_0, step, cycles, name):
    """The real-number model alone from a state, with step (a)'s parameter file: the
    model's phase error at each of `cycles` reference edges from a phase step `step`
    (positive: the reference leads). These runs are a few hundred reference cycles, so
    Icarus runs them and the bench's one Verilator build serves the logic's cold start."""
    import modelbench
    folder = a["folder"] / name
    folder.mkdir(parents=True, exist_ok=True)
    compiled = a["folder"] / "alone.vvp"
    if not compiled.exists():
        modelbench.run_cmd(["iverilog", "-g2012", "-o", compiled] + ALONE_SV, a["folder"] / "alone_build.log",
                           a["folder"])
    out = folder / "pe.txt"
    modelbench.run_cmd(["vvp", "-n", compiled, f"+model_params={a['params_file']}", f"+band={a['code']}",
                        f"+trim={a['trim']}", f"+n={N}", f"+cycles={cycles}", f"+out={out}",
                        f"+model_vctrl0={vctrl0:.9g}", f"+model_vc10={vc1_0:.9g}",
                        f"+model_fb_first={2e-9 + step:.9g}"], folder / "run.log", folder)
    pe = alone_errors(out.read_text(), cycles)
    if abs(pe[0] - step) > 0.05 * abs(step):
        raise sim.SimError(f"model: first phase error {pe[0] * 1e12:.1f} ps, not the step {step * 1e12:.1f} ps")
    return pe


def alone_errors(text, cycles):
    """The phase errors of the model-alone testbench's output; a failed assertion, a stop
    by count or a short list raises."""
    lines = text.splitlines()
    bad = [l for l in lines if (l.startswith("# assert_failures") and l.split()[-1] != "0")
           or l.startswith("# stopped")]
    if bad:
        raise sim.SimError(f"model alone: {bad[0]}")
    if not any(l.startswith("# assert_failures") for l in lines):
        raise sim.SimError("model alone: the run did not report its assertions")
    rows = [l.split() for l in lines if l.strip() and not l.startswith("#")]
    try:
        pe = np.array([float(r[1]) for r in rows])
    except (IndexError, ValueError):
        raise sim.SimError("model alone: an unreadable phase-error line")
    if len(pe) != cycles:
        raise sim.SimError(f"model alone: {len(pe)} phase errors, {cycles} asked")
    return pe


def agree_pct(pe_tr, pe_model, step):
    """Largest gap of the two trajectories, comparison by comparison, over the step (%)."""
    n = min(len(pe_tr), len(pe_model))
    k = np.arange(n)
    return 100 * agreement(k, np.asarray(pe_tr)[:n], k, np.asarray(pe_model)[:n], step)


def model_period(params, band, v, n=N):
    """The model's free-running fb period at a held control: its band table read as the
    model reads it (linear between levels, flat past the ends)."""
    try:
        count = int(params[f"vco_nv_{band}"])
        vs = [params[f"vco_v_{band}_{j}"] for j in range(count)]
        fs = [params[f"vco_f_{band}_{j}"] for j in range(count)]
    except KeyError as e:
        raise sim.SimError(f"model period: no {e.args[0]} in the parameters")
    f = float(np.interp(v, vs, fs))
    if count < 2 or not np.all(np.diff(vs) > 0) or not f > 0:
        raise sim.SimError(f"model period: band {band}'s table does not read")
    return n / f


def model_control_for(params, band, period, n=N):
    """The control at which the model's ring gives fb the period `period`: its band table
    read backwards."""
    try:
        count = int(params[f"vco_nv_{band}"])
        vs = np.array([params[f"vco_v_{band}_{j}"] for j in range(count)])
        fs = np.array([params[f"vco_f_{band}_{j}"] for j in range(count)])
    except KeyError as e:
        raise sim.SimError(f"model control: no {e.args[0]} in the parameters")
    f = n / period
    if count < 2 or not np.all(np.diff(fs) > 0) or not fs[0] <= f <= fs[-1]:
        raise sim.SimError(f"model control: band {band} does not give {f / 1e9:.5f} GHz on a rising table")
    return float(np.interp(f, fs, vs))


def agree_corrected_pct(pe_tr, pe_model, period_tr, step):
    """Transistors against the model from the same state, each less its error at the step
    and the transistors' free-running drift (as the charge check takes them out), as a
    share of the applied step (%). The model's own drift is left in: its ring runs at its
    table's frequency, and a frequency that differs from the ring's is a model error.
    Taking each run's own open-loop drift out instead would count the part of it that the
    closed loop corrects."""
    return agree_pct(correction(pe_tr, period_tr), correction(pe_model, period_tr), step)


def worse_agreement(agree_ii, agree_i):
    """The row's figure: the larger gap of the two comparisons (%)."""
    for x in (agree_ii, agree_i):
        if x is None or not np.isfinite(x) or x < 0:
            raise sim.SimError(f"agreement: {x} is not a gap")
    return max(agree_ii, agree_i)


def charge_ok(ratio):
    """1 when the charge ratio lies in [CHARGE_LO, CHARGE_HI]: a pump at half or double its
    current falls outside."""
    if ratio is None or not np.isfinite(ratio):
        raise sim.SimError(f"charge check: ratio {ratio} is not a number")
    return int(CHARGE_LO <= ratio <= CHARGE_HI)


def hold_figures(te, pe, step, count=HOLD_LAST):
    """The lock definition's three bounds over run (ii)'s last `count` comparisons, every one
    after the step: the phase error's peak to peak and mean, and fb's mean period over them
    as a divided-frequency error. Each fb edge is its reference edge plus its error."""
    te = np.asarray(te, dtype=float)
    pe = np.asarray(pe, dtype=float)
    if count < 3 or len(te) != len(pe) or step < 0:
        raise sim.SimError(f"hold: {len(te)} edges and {len(pe)} errors, step {step}, window {count}")
    after = len(pe) - step - 1
    if after < count:
        raise sim.SimError(f"hold: {after} comparisons after the step, {count} needed")
    t_win, e_win = te[-count:], pe[-count:]
    if not (np.all(np.isfinite(t_win)) and np.all(np.isfinite(e_win))):
        raise sim.SimError("hold: an edge or an error that is not a number")
    fb = t_win + e_win
    if np.any(np.diff(fb) <= 0):
        raise sim.SimError("hold: fb edges out of order")

    pp = float(e_win.max() - e_win.min())
    mean = float(e_win.mean())
    ferr = float((count - 1) / (fb[-1] - fb[0]) / F_REF - 1)
    held = int(pp <= PP_MAX and abs(mean) <= MEAN_MAX and abs(ferr) <= FERR_MAX)
    return dict(pp=pp, mean=mean, ferr=ferr, held=held, first=after - count + 1)


def locked_verdict(settled, count_ok, turns, charge, hold):
    """The loop's locked figure: run (i) settles and locks, and run (ii) on transistors shows
    the right count, the turn of the corrected error, the charge within its band and the
    hold over its last comparisons."""
    parts = (settled, count_ok, turns, charge, hold)
    if any(p not in (0, 1) for p in parts):
        raise sim.SimError(f"locked: parts {parts} are not each 0 or 1")
    return int(all(parts))


def period_controls(tfb, t, vctrl, t_from, lag):
    """Each fb period from t_from on, with the mean control over it moved `lag` earlier
    (the control path's delay and pole, so that the ring's response falls in the period
    it belongs to). Returns (periods, controls)."""
    tfb = np.asarray(tfb)
    edges = tfb[tfb >= t_from]
    t = np.asarray(t)
    periods, volts = [], []
    for a, b in zip(edges[:-1], edges[1:]):
        lo, hi = a - lag, b - lag
        sel = (t > lo) & (t < hi)
        if lo < t[0] or hi > t[-1] or np.sum(sel) < 4:
            raise sim.SimError(f"period {a * 1e9:.2f} ns: its control window leaves the run")
        ts = np.concatenate([[lo], t[sel], [hi]])
        vs = np.interp(ts, t, vctrl)
        periods.append(b - a)
        volts.append(float(_trapezoid(vs, ts) / (hi - lo)))
    return np.array(periods), np.array(volts)


def ring_gain_ratio(periods, volts, n, kvco):
    """The ring's gain from fb periods against their controls, dT/dv fitted by least
    squares and turned into df/dv = -n/T^2 dT/dv, over the model's K_VCO. Returns (ratio,
    resolution), the resolution being the slope's standard error over the slope."""
    periods, volts = np.asarray(periods, dtype=float), np.asarray(volts, dtype=float)
    if len(periods) != len(volts) or len(periods) < 4:
        raise sim.SimError("ring gain: fewer than four periods")
    if not np.all(np.isfinite(periods)) or not np.all(np.isfinite(volts)) or np.ptp(volts) <= 0:
        raise sim.SimError("ring gain: no spread of control or a period that is not a number")
    if not (np.isfinite(kvco) and kvco > 0):
        raise sim.SimError(f"ring gain: the model's K_VCO {kvco} is not a gain")
    (slope, icept), cov = np.polyfit(volts, periods, 1, cov="unscaled")
    resid = periods - (slope * volts + icept)
    sigma2 = float(np.sum(resid ** 2)) / (len(periods) - 2)
    se = np.sqrt(cov[0, 0] * sigma2)
    t_mean = float(np.mean(periods))
    gain = -n / t_mean ** 2 * slope
    return float(gain / kvco), float(se / abs(slope)) if slope != 0 else float("inf")


def judged_gain(ratio, resolution):
    """The gain ratio when resolved to GAIN_RES_MAX, else None: an unresolved ratio is no
    figure."""
    if not (np.isfinite(ratio) and resolution >= 0):
        raise sim.SimError(f"ring gain: ratio {ratio} at resolution {resolution}")
    return ratio if resolution <= GAIN_RES_MAX else None


def step_for(resolution, step, target=GAIN_RES_MAX):
    """The phase step that resolves the gain to `target`: the control's spread, and with it
    the slope, grows with the step while the periods' scatter stays."""
    if not (resolution > 0 and np.isfinite(resolution)):
        raise sim.SimError(f"ring gain: resolution {resolution}")
    return step * resolution / target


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
    trim = a["trim"]

    r2 = run_tr(c, a, LEAD_II, CYCLES_II, "loop_tr")
    i_cp = ibias(c, r2["v0"], trim) * (8 + trim) / 16
    cf = correction_figures(r2, i_cp)
    note(f"run (ii) loop_tr under {c['dir']}: every block on transistors (netlist/liftring.sp), band "
         f"{a['code']} and trim {trim} from the logic's cold start (step (a)), reset released at "
         f"{RST_AT * 1e9:.1f} ns with vctrl at {r2['v0']:.4f} V and the pump off; fb free running "
         f"from {T_DRIFT_FROM * 1e9:.0f} to {T_STOP * 1e9:.0f} ns")
    emit_free(r2)
    note(f"run (ii) loop_tr: the pump enabled at {r2['t_pump'] * 1e9:.2f} ns with the PFD idle, the reference "
         f"in phase with fb for {K_PUMP} cycles, then {LEAD_II * 1e12:.0f} ps earlier for {CYCLES_II} cycles")
    print("# ring cycles per fb period: " + " ".join(str(k) for k in r2["counts"]))
    print("# phase error from the step (ps): " + " ".join(f"{x * 1e12:.2f}" for x in r2["pe"][r2["step"]:]))
    print("# phase error from the step, less drift (ps): " + " ".join(f"{x * 1e12:.2f}" for x in cf["delta"]))
    sim.emit("count_ok", r2["count_ok"], "{:d}")
    sim.emit("pe_before_step_ps", r2["pe"][r2["step"] - 1] * 1e12, "{:.2f}")
    sim.emit("pe_step_ps", r2["pe"][r2["step"]] * 1e12, "{:.2f}")
    sim.emit("correction_8_ps", cf["delta"][8] * 1e12, "{:.2f}")
    sim.emit("correction_ok", cf["turns"], "{:d}")
    sim.emit(f"q_first{FIRST}_fc", cf["q"] * 1e15, "{:.3f}")
    sim.emit("pump_gain_ua", cf["gain"] * 1e6, "{:.3f}")
    sim.emit("pump_offset_ps", cf["offset"] * 1e12, "{:.3f}")
    note(f"step (a)'s PFD run: the model's pump offset at the corner, against run (ii)'s fit above")
    sim.emit("model_pump_offset_ps", a["params"]["cp_offset"] * 1e12, "{:.3f}")
    note(f"loop_ibias under {c['dir']}: the V-to-I's pump copy at run (ii)'s control, times (8 + {trim})/16")
    sim.emit("icp_ua", i_cp * 1e6, "{:.3f}")
    note(f"run (ii) loop_tr against loop_ibias: charge of the first {FIRST} comparisons after the step over "
         f"I_CP times their summed error less the pump's offset")
    sim.emit("charge_ratio", cf["ratio"], "{:.4f}")
    charge = charge_ok(cf["ratio"])
    sim.emit("charge_ok", charge, "{:d}")
    note(f"run (ii) loop_tr: power over its last {LAST} reference cycles")
    emit_power(r2["pw"])

    hold = hold_figures(r2["te"], r2["pe"], r2["step"])
    note(f"run (ii) loop_tr: the hold, the lock definition's bounds ({PP_MAX * 1e12:.0f} ps peak to peak, "
         f"{MEAN_MAX * 1e12:.0f} ps mean, {FERR_MAX * 100:.1f}% on fb) over comparisons {hold['first']} to "
         f"{hold['first'] + HOLD_LAST - 1} after the step, the last {HOLD_LAST} of the run and not the "
         f"definition's {LAST} cycles; raw errors, no drift taken out")
    sim.emit("hold_pp_ps", hold["pp"] * 1e12, "{:.3f}")
    sim.emit("hold_mean_ps", hold["mean"] * 1e12, "{:.3f}")
    sim.emit("hold_ferr_ppm", hold["ferr"] * 1e6, "{:.1f}")
    sim.emit("hold_ii", hold["held"], "{:d}")

    # the ring's gain in run (ii): fb periods from the free run on against their controls
    params = a["params"]
    lag = params["vco_delay"] + 1 / (2 * np.pi * params["vco_pole_hz"])
    periods, volts = period_controls(r2["tfb"], r2["w"]["t"], r2["w"]["vctrl"], T_DRIFT_FROM, lag)
    ratio, resolution = ring_gain_ratio(periods, volts, N, a["kvco"])
    note(f"run (ii) loop_tr: the ring's gain from {len(periods)} fb periods against their mean control "
         f"({np.ptp(volts) * 1e3:.2f} mV spread, {lag * 1e12:.0f} ps control lag), over the model's K_VCO "
         f"{a['kvco'] / 1e9:.4f} GHz/V at band {a['code']}'s lock point (step (a))")
    sim.emit("ring_gain_res_pct", 100 * resolution, "{:.2f}")
    judged = judged_gain(ratio, resolution)
    if judged is not None:
        sim.emit("ring_gain_ratio", judged, "{:.4f}")
    else:
        note(f"ring gain not resolved: {100 * resolution:.1f}% (ratio {ratio:.3f} unjudged); a step of "
             f"{step_for(resolution, LEAD_II) * 1e12:.0f} ps would resolve it to {100 * GAIN_RES_MAX:.0f}%")

    # run (i) takes the divider's delay and the ring's frequency at the control from run (ii):
    # the band's fit from step (a), scaled through run (ii)'s free-running frequency, holds
    # the loop's own loads on the ring
    a["fit"] = scaled_fit(a["fit"], r2["v0"], r2["f_free"])
    a["v_set"] = fit_root(a["fit"], F_TARGET, *a["range"])
    r1 = run_i(c, a, r2["td"])
    note(f"run (i) loop_settle under {c['dir']}: loopctl (PFD, pump, filter, preset, monitor, V-to-I, "
         f"bias) on transistors at trim {trim}, ring and dividers behavioural fitted by step (a) scaled to "
         f"run (ii), from a {LEAD0 * 1e12:.0f} ps reference lead until its last {LAST} cycles pass the "
         f"lock test (at most {T_SETTLE_RUN * 1e9:.0f} ns)")
    sim.emit("run_i_ns", r1["t_end"] * 1e9, "{:.2f}")
    sim.emit("v_lock_v", a["v_set"], "{:.5f}")
    sim.emit("kvco_ghz_per_v", np.polyval(np.polyder(a["fit"]), a["v_set"]) / 1e9, "{:.4f}")
    sim.emit("pe_start_ps", r1["pe"][0] * 1e12, "{:.2f}")
    sim.emit("locked_settle", r1["locked"], "{:d}")
    sim.emit("pe_mean_ps", r1["mean"] * 1e12, "{:.3f}")
    sim.emit("pe_pp_ps", r1["pp"] * 1e12, "{:.3f}")
    sim.emit("fdiv_err_ppm", r1["ferr"] * 1e6, "{:.2f}")
    sim.emit("settle_ns", r1["settle"] * 1e9, "{:.2f}")
    sim.emit("vctrl_lock_v", r1["vctrl_end"], "{:.5f}")

    note(f"locked: the settling from the {LEAD0 * 1e9:.1f} ns lead rests on run (i) loop_settle (its last {LAST} "
         f"cycles); the hold on transistors rests on run (ii) loop_tr (hold_ii, its last {HOLD_LAST} "
         f"comparisons), with its count, turn and charge")
    sim.emit("locked", locked_verdict(r1["locked"], r2["count_ok"], cf["turns"], charge, hold["held"]), "{:d}")

    # the model against run (ii)'s transistors, from its state a quarter period before the step
    k = r2["step"]
    t_step = r2["te"][k] - T_REF / 4
    v_step = float(np.interp(t_step, r2["w"]["t"], r2["w"]["vctrl"]))
    c1_step = float(np.interp(t_step, r2["w"]["t"], r2["w"]["c1"]))
    pe_tr = r2["pe"][k:]
    # the model's ring at run (ii)'s free-running frequency: its table carries the model
    # bench's loads, not the loop's, so vctrl and C1 move together by the control that
    # makes up the difference, as run (i)'s fit is scaled through the same frequency
    period_model = model_period(params, a["code"], r2["v0"])
    shift = model_control_for(params, a["code"], r2["period"]) - r2["v0"]
    pe_ii = model_trajectory(a, v_step + shift, c1_step + shift, pe_tr[0], len(pe_tr), "alone_ii")
    agree_ii = agree_corrected_pct(pe_tr, pe_ii, r2["period"], LEAD_II)
    note(f"model from run (ii)'s state at the step (vctrl {v_step:.4f} V, C1 {c1_step:.4f} V, step "
         f"{pe_tr[0] * 1e12:.1f} ps, {len(pe_tr)} comparisons; run model/alone_ii) against run (ii) loop_tr, "
         f"each less its error at the step and run (ii)'s free-running drift, over the "
         f"{LEAD_II * 1e12:.0f} ps step; the model's own fb period at {r2['v0']:.4f} V is "
         f"{period_model * 1e12:.3f} ps against run (ii)'s {r2['period'] * 1e12:.3f} ps, so the model starts "
         f"{shift * 1e3:+.2f} mV from run (ii)'s vctrl and C1")
    sim.emit("agree_ii_pct", agree_ii, "{:.2f}")

    pe_i = model_trajectory(a, a["v_set"], a["v_set"], r1["pe"][0], len(r1["pe"]), "alone_i")
    agree_i = agree_pct(r1["pe"], pe_i, r1["pe"][0])
    note(f"model from run (i)'s start (band {a['code']}, vctrl {a['v_set']:.4f} V, step "
         f"{r1['pe'][0] * 1e12:.1f} ps, {len(r1['pe'])} reference edges; run model/alone_i) "
         f"against run (i) loop_settle")
    sim.emit("agree_i_pct", agree_i, "{:.2f}")
    note("agreement: the worse of the model against run (ii) loop_tr and against run (i) loop_settle")
    sim.emit("agree_pct", worse_agreement(agree_ii, agree_i), "{:.2f}")

    # figure of merit, judged at tt: the jitter budget at the model's N = 16 lock point and
    # the logic's trim, with run (ii)'s power
    if c["name"] != "tt":
        note(f"figure of merit: judged at tt only, so the jitter budget does not run at {c['name']}")
        return
    import modelbench
    import budget
    params = modelbench.read_params(a["params_file"])
    loop16, band16, v16 = budget.loop_from_params(params, N, trim)
    r = budget.report(c, c["dir"] / "budget", band16, v16, trim, loop16, params, modelbench.open_loop)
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
    pe_model = model_trajectory(a, v_step, c1_step, pe_tr[0], len(pe_tr), "alone_full")
    note(f"model from loop_full's state at the step (band {a['code']}, vctrl {v_step:.4f} V, C1 {c1_step:.4f} V, "
         f"step {pe_tr[0] * 1e12:.1f} ps, {len(pe_tr)} reference edges; run model/alone_full) "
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
