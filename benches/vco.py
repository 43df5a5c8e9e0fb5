#!/usr/bin/env python3
"""Command bench `vco`: the ring VCO's bands, start-up, control path and the divider's margin.

Run through signoff (cell = vco_vi vco_bias vco_stage capbank d2s div2 cnt obuf):
    signoff sim signoff/liftring.toml vco --corner tt

Each deck includes the corner's $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the leaf cells)
and netlist/vco.sp (the level above them) by path. Every input of the VCO (en, vctrl,
band3..band0) is driven through a source resistance, vctrl and the band bits with 20 ps
edges, en (the top's rst_n) with a 100 ps edge; ckp/ckn are
loaded by two d2s instances (their real next stage, one for the divider and one for the
output buffer), itail_cp by an NMOS diode like the pump's input diode. One ngspice
process per group of four band codes runs one transient: start from en = 0 -> 1 with
vctrl at the preset (codes 0 and 15 start their groups: the start-up time), then for each
code vctrl steps to the window's low end, its middle and its high end (and VDD for code
15), and the band bits switch to the next code; each frequency comes from the last three
or more whole periods of a level, after a settle, at 50 or more time steps a cycle (trap).

Prints "name = number" figures:
  f_lo_ghz, f_hi_ghz, overlap_min_pct, step_min_pct   band coverage (specification's rows)
  step_max_pct                                         largest mid-window step between codes
  f_vdd_ghz                                            code 15 with vctrl = VDD
  startup_ns                                           en rising -> frequency within 1 % of final,
                                                       worst of codes 0 and 15 (vctrl = 0.4 VDD)
  vi_pole_mhz, vi_lag_deg                              the V-to-I and replica-bias path: a 10 mV
                                                       vctrl step, instantaneous frequency fitted
                                                       to one pole plus a pure delay; lag at 12 MHz
                                                       (pole and delay both counted)
  power_mw                                             VCO supply (vco_vi, vco_bias, stages,
                                                       banks) at 4 GHz, interpolated in vctrl
  itail_cp_ua                                          the pump's copy at mid-window, in the code
                                                       nearest 4 GHz
  ring_vhigh_v, ring_vlow_v                            ring output levels, code 15 at vwin_hi
  div_fmax_ghz, div_margin_pct, div_margin_vdd_pct,    from benches/divider.py (the divider
  div_unused_fail, div_ratio_change_ok                 designer's functions)
and writes vco_table.csv (code, f at lo/pre/mid/hi in GHz) in $SIGNOFF_DIR, also printed
as plain lines without '='. Any failed simulation or measurement exits non-zero; a missing
divider part exits non-zero after the VCO's own figures.
"""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import sim  # noqa: E402

_trapz = getattr(np, "trapezoid", None) or getattr(np, "trapz")

VCO_SP = sim.ROOT / "netlist" / "vco.sp"
STEPS_PER_CYCLE = 50        # trap, 50 steps a cycle for frequency (known traps)
STEPS_PER_CYCLE_STEP = 200  # the control-path step: period-to-period resolution
R_SRC = 1e3                 # source resistance of every driven input (logic-like driver)
T_EDGE = 20e-12             # edges of vctrl and the band bits
T_EN = 50e-12               # en starts rising here
T_EN_EDGE = 100e-12         # en (the top's rst_n) rises in 100 ps: with 20 ps, ff at -40 C stops
                            # on 'timestep too small' while the V-to-I turns on (a numerical failure)
SETTLE = 0.4e-9             # after each vctrl change (the control path's time constant is ~0.1 ns)
START_SETTLE = 5.0e-9       # after en rises (start-up is measured, and checked to have ended;
                            # a ring still starting is rerun with a longer first level)
START_MAX = 135e-9          # the longest first level tried (the sequencer allows 128 ns)
N_PERIODS = 3               # whole periods measured at each level
F_GUESS_LOW = 2.0e9         # code 0's lowest frequency before anything is measured (sets its segments)
F_GUESS_HIGH = 4.5e9        # code 0's highest frequency before anything is measured (sets its step;
                            # a faster ring reruns with a finer step)
F_TARGET = 4.0e9            # power and the pump copy are quoted at 4 GHz
VI_STEP = 0.010             # control-path step, V
F_LAG = 12e6                # loop bandwidth at which the control path's lag is quoted
# the levels of one band run, as shares of VDD, in the order they are applied
LEVELS = [("pre", sim.VPRESET), ("lo", sim.VWIN_LO), ("mid", 0.5 * (sim.VWIN_LO + sim.VWIN_HI)),
          ("hi", sim.VWIN_HI)]
LEVEL_VDD = ("vdd", 1.0)    # code 15 only
# one transient for each group of codes; the first code of a group starts from en = 0 -> 1,
# so codes 0 and 15 (the slowest and fastest) give the start-up time
GROUPS = [(0, 1, 2, 3), (4, 5, 6, 7), (8, 9, 10, 11), (15, 14, 13, 12)]


def fail(msg):
    print(f"vco bench: FAILED: {msg}", file=sys.stderr)
    sys.exit(1)


def bits(code):
    return [(code >> k) & 1 for k in (3, 2, 1, 0)]


def have_d2s(c):
    text = Path(c["netlist"]).read_text(errors="replace").lower()
    return ".subckt d2s" in text


_NOTED = []


def loads(c):
    """ckp/ckn's real next stage: two d2s instances on their own supply (not in the VCO's power)."""
    if have_d2s(c):
        return ("* the ring's real loads: two d2s (divider path and output-buffer path), own supply\n"
                "vddl vddl 0 {vdd}\n"
                "Xd1 ckp ckn dout1 vddl 0 d2s\n"
                "Xd2 ckp ckn dout2 vddl 0 d2s\n"
                "* d2s outputs: the next stages' inputs (div2 clock, obuf first inverter), estimated\n"
                "Cdo1 dout1 0 {0.5f*cscale}\nCdo2 dout2 0 {0.5f*cscale}\n")
    if not _NOTED:
        _NOTED.append(1)
        print("vco bench: note: netlist has no d2s; ckp/ckn loaded by 1 fF each, the estimated input "
              "of two d2s (stand-in until netlist/d2s.sp exists)", file=sys.stderr)
    return ("* STAND-IN: no d2s in the netlist yet; two d2s inputs estimated as 0.5 fF each\n"
            "Cdp ckp 0 {1f*cscale}\nCdn ckn 0 {1f*cscale}\n")


def common(c, title, vctrl_pwl, band_pwl):
    """The deck's fixed part: supplies, driven inputs (through R_SRC), the VCO and its loads.
    vctrl_pwl and band_pwl[bit 3..0] are PWL point lists in volts."""
    s = [f"* liftring vco bench, {title}", sim.header_lines(), f'.include "{VCO_SP}"',
         "vdd vdd 0 {vdd}",
         f"ven enx 0 pwl(0 0 {T_EN:.4g} 0 {T_EN + T_EN_EDGE:.4g} {{vdd}})",
         f"Ren enx en {R_SRC:.4g}",
         f"vvc vcx 0 pwl({vctrl_pwl})",
         f"Rvc vcx vctrl {R_SRC:.4g}"]
    for name, pwl in zip(("band3", "band2", "band1", "band0"), band_pwl):
        s.append(f"v{name} {name}x 0 pwl({pwl})")
        s.append(f"R{name} {name}x {name} {R_SRC:.4g}")
    s += ["* itail_cp into an NMOS diode like the pump's input diode (16 x 2 fins, l = 42 nm)",
          "vicp itail_cp icpd 0",
          "Ncpd icpd icpd 0 0 nmos_lvt nfin=32 l=42n",
          "Xvco vctrl en band3 band2 band1 band0 ckp ckn itail_cp vdd 0 vco",
          loads(c),
          "* trap (50 steps a cycle). rshunt: 100 pS from every node to ground (70 pA at VDD, against",
          "* microamps in every branch) so that the operating point with en = 0, where the ring and",
          "* bank nodes are held only by leakage, converges at ff and -40 C; gmin likewise",
          ".options method=trap rshunt=1e10 gmin=1e-10"]
    return "\n".join(s) + "\n"


def pwl_text(points):
    return " ".join(f"{a:.6g} {b:.6g}" for a, b in points)


def tran_control(tstop, tmax, raw):
    return (f".tran {tmax:.4g} {tstop:.4g} 0 {tmax:.4g}\n"
            ".control\nset filetype=ascii\nrun\n"
            f"write {raw} v(ckp) v(ckn) i(vdd) i(vicp)\n"
            ".endc\n.end\n")


def crossings(t, v):
    """Rising zero crossings of v(t), linearly interpolated."""
    i = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def read_wave(path):
    w = sim.read_raw_ascii(path)
    keys = {k.lower(): k for k in w}
    t = w[keys["time"]]
    vp = w[keys["v(ckp)"]]
    vn = w[keys["v(ckn)"]]
    iv = w[keys["i(vdd)"] if "i(vdd)" in keys else keys["vdd#branch"]]
    icp = w[keys["i(vicp)"] if "i(vicp)" in keys else keys["vicp#branch"]]
    return t, vp, vn, iv, icp


def window_freq(tc, t0, t1, what):
    """Mean frequency of the whole periods inside [t0, t1]; at least N_PERIODS - 1 >= 3."""
    inside = tc[(tc >= t0) & (tc <= t1)]
    if len(inside) < N_PERIODS + 1:
        raise sim.SimError(f"{what}: only {max(len(inside) - 1, 0)} whole periods in the window")
    per = np.diff(inside)
    f = (len(per)) / (inside[-1] - inside[0])
    spread = (per.max() - per.min()) / per.mean()
    if spread > 0.01:
        raise sim.SimError(f"{what}: periods spread by {100 * spread:.2f} % in the window: not settled")
    return f, len(per)


def group_run(c, codes, f_low, f_high, folder, start_settle=START_SETTLE):
    """One transient for a group of band codes: start from en = 0 -> 1 at the first code with
    vctrl at the preset, then every level of each code in turn (the band bits switch through
    R_SRC with 20 ps edges). Returns {code: {level: {f, vctrl, idd, icp, vhigh, vlow}}}, and
    the first code's start-up time under "startup_ns"."""
    tmax = 1.0 / (STEPS_PER_CYCLE * f_high)
    t_per = 1.0 / f_low
    vdd = c["vdd"]
    seg0 = start_settle + (N_PERIODS + 1.3) * t_per
    seg = SETTLE + (N_PERIODS + 1.3) * t_per
    sched = []                      # (code, level, share, t0, t1, settle)
    vpts = []
    bpts = [[], [], [], []]
    t = 0.0
    for i, code in enumerate(codes):
        levels = list(LEVELS) + ([LEVEL_VDD] if code == 15 else [])
        for j, (lev, share) in enumerate(levels):
            v = share * vdd
            if i == 0 and j == 0:
                vpts.append((0.0, v))
                for k, bit in enumerate(bits(code)):
                    bpts[k].append((0.0, bit * vdd))
                sched.append((code, lev, share, 0.0, seg0, start_settle + T_EN))
                t = seg0
                continue
            vpts += [(t, vpts[-1][1]), (t + T_EDGE, v)]
            if j == 0:
                for k, bit in enumerate(bits(code)):
                    bpts[k] += [(t, bpts[k][-1][1]), (t + T_EDGE, bit * vdd)]
            sched.append((code, lev, share, t, t + seg, SETTLE + T_EDGE))
            t += seg
    name = "band" + "_".join(f"{k:02d}" for k in codes)
    deck = common(c, f"codes {codes}", pwl_text(vpts), [pwl_text(p) for p in bpts]) + \
        tran_control(t, tmax, "wave.raw")
    sim.run(deck, name, folder)
    tw, vp, vn, iv, icp = read_wave(Path(folder) / name / "wave.raw")
    tc = crossings(tw, vp - vn)
    out = {code: {} for code in codes}
    for code, lev, share, t0, t1, settle in sched:
        f, n = window_freq(tc, t0 + settle, t1, f"code {code} at {lev}")
        if f * tmax * STEPS_PER_CYCLE > 1.0 + 1e-9:
            raise sim.SimError(f"code {code} at {lev}: {f / 1e9:.3f} GHz is above the step's "
                               f"{1 / (tmax * STEPS_PER_CYCLE) / 1e9:.3f} GHz (50 steps a cycle)")
        m = (tw >= t0 + settle) & (tw <= t1)
        i_avg = -_trapz(iv[m], tw[m]) / (tw[m][-1] - tw[m][0])
        i_cp = _trapz(icp[m], tw[m]) / (tw[m][-1] - tw[m][0])
        out[code][lev] = {"f": f, "vctrl": share * vdd, "idd": i_avg, "icp": i_cp,
                          "vhigh": float(vp[m].max()), "vlow": float(vp[m].min())}
    # start-up of the first code: en's 50 % point to the end of the last period outside 1 %
    # of the settled frequency at the preset
    first = codes[0]
    f_final = out[first]["pre"]["f"]
    t_en = T_EN + T_EN_EDGE / 2
    c0 = tc[tc <= seg0]
    if len(c0) < 2:
        raise sim.SimError(f"code {first}: the ring did not start in the first {seg0 * 1e9:.1f} ns")
    per_f = 1.0 / np.diff(c0)
    bad = np.where(np.abs(per_f / f_final - 1) > 0.01)[0]
    t_ok = c0[bad[-1] + 1] if len(bad) else c0[0]
    if t_ok > seg0 - N_PERIODS / f_final:
        raise sim.SimError(f"code {first}: the ring had not settled by the end of the start-up "
                           f"segment ({seg0 * 1e9:.2f} ns)")
    out["startup_ns"] = (t_ok - t_en) * 1e9
    return out


def group_run_checked(c, codes, f_low, f_high, folder):
    """Rerun with a finer step if a level ran faster than the step allows, and with a longer
    first level (up to START_MAX) if the ring was still starting; a count of tries, not a time."""
    start = START_SETTLE
    for _ in range(4):
        try:
            return group_run(c, codes, f_low, f_high, folder, start)
        except sim.SimError as e:
            msg = str(e)
            if "50 steps a cycle" in msg:
                f_high *= 1.5
            elif (f"code {codes[0]} at pre" in msg or "start-up segment" in msg
                  or "did not start" in msg) and 3 * start <= START_MAX:
                start *= 3
            else:
                raise
    raise sim.SimError(f"codes {codes}: no clean run in four tries")


def vi_step(c, code, f_mid, t_started, folder):
    """10 mV vctrl step at mid-window; instantaneous frequency fitted to one pole plus a delay."""
    vdd = c["vdd"]
    v0 = 0.5 * (sim.VWIN_LO + sim.VWIN_HI) * vdd
    t_step = max(2.5e-9, t_started + 2.5e-9)
    t_stop = t_step + 2.0e-9
    f_guess = 1.1 * f_mid
    pwl = f"0 {v0:.6g} {t_step:.6g} {v0:.6g} {t_step + 10e-12:.6g} {v0 + VI_STEP:.6g}"
    tmax = 1.0 / (STEPS_PER_CYCLE_STEP * f_guess)
    band = [f"0 {bit * vdd:.6g}" for bit in bits(code)]
    deck = common(c, f"control-path step, code {code}", pwl, band) + \
        tran_control(t_stop, tmax, "wave.raw")
    sim.run(deck, "vistep", folder)
    tw, vp, vn, _, _ = read_wave(Path(folder) / "vistep" / "wave.raw")
    tc = crossings(tw, vp - vn)
    a, b = tc[:-1], tc[1:]
    f = 1.0 / (b - a)
    sel = a > t_step - 1.5e-9
    a, b, f = a[sel], b[sel], f[sel]
    pre = f[b < t_step]
    if len(f) < 8 or len(pre) < 3:
        raise sim.SimError("vi step: too few periods around the step")
    if (pre.max() - pre.min()) / pre.mean() > 0.002:
        raise sim.SimError("vi step: the ring had not settled before the step")
    best = None
    for td in np.linspace(0.0, 100e-12, 21):
        for tau in np.logspace(-12, -8.5, 351):
            x0 = np.clip(a - t_step - td, 0, None)
            x1 = np.clip(b - t_step - td, 0, None)
            g = ((x1 - x0) - tau * (np.exp(-x0 / tau) - np.exp(-x1 / tau))) / (b - a)
            A = np.vstack([np.ones_like(g), g]).T
            coef = np.linalg.lstsq(A, f, rcond=None)[0]
            r = float(np.sum((A @ coef - f) ** 2))
            if best is None or r < best[0]:
                best = (r, tau, td, coef)
    r, tau, td, coef = best
    df = coef[1]
    rms = math.sqrt(r / len(f))
    if df <= 0 or rms > 0.1 * abs(df):
        raise sim.SimError(f"vi step: no single-pole fit (step {df / 1e6:.3g} MHz, rms {rms / 1e6:.3g} MHz)")
    if tau >= 10 ** -8.5 * 0.99 or tau <= 1e-12 * 1.01:
        raise sim.SimError(f"vi step: pole at the edge of the fitted range (tau {tau:.3g} s)")
    fp = 1.0 / (2 * math.pi * tau)
    lag = math.degrees(math.atan(F_LAG / fp)) + 360.0 * F_LAG * td
    return fp, lag, td, df


def main():
    try:
        c = sim.need_signoff_env()
    except sim.SimError as e:
        fail(str(e))
    folder = c["dir"]
    res = {}
    startup = {}
    f_low, f_high = F_GUESS_LOW, F_GUESS_HIGH
    try:
        for codes in GROUPS:
            r = group_run_checked(c, codes, f_low, f_high, folder)
            startup[codes[0]] = r.pop("startup_ns")
            res.update(r)
            # the next group: its slowest level is above this group's fastest code's slowest,
            # its fastest below this group's top times the per-code growth to the power of its size
            lows = {k: min(v["f"] for v in r[k].values()) for k in codes}
            highs = {k: max(v["f"] for v in r[k].values()) for k in codes}
            ks = sorted(codes)
            growth = (highs[ks[-1]] / highs[ks[0]]) ** (1.0 / (len(ks) - 1))
            f_low = lows[ks[-1]]
            f_high = 1.05 * highs[ks[-1]] * growth ** 4 * 1.10
    except sim.SimError as e:
        fail(str(e))
    table = [(code, dict(res[code], startup_ns=startup.get(code))) for code in range(16)]

    lo = [r["lo"]["f"] for _, r in table]
    hi = [r["hi"]["f"] for _, r in table]
    mid = [r["mid"]["f"] for _, r in table]
    f_lo = lo[0]
    f_hi = hi[15]
    overlap = [100.0 * (hi[k] - lo[k + 1]) / lo[k + 1] for k in range(15)]
    step = [100.0 * (mid[k + 1] / mid[k] - 1) for k in range(15)]
    r15 = table[15][1]
    f_vdd = r15["vdd"]["f"]
    startup_ns = max(startup[0], startup[15])

    # the code whose mid-window frequency is nearest 4 GHz: power and the pump's copy there
    k4 = int(np.argmin([abs(m - F_TARGET) for m in mid]))
    r4 = table[k4][1]
    pts = sorted((r4[k]["f"], r4[k]["idd"], r4[k]["vctrl"]) for k in ("lo", "pre", "mid", "hi"))
    fs = np.array([p[0] for p in pts])
    ids = np.array([p[1] for p in pts])
    if not fs[0] <= F_TARGET <= fs[-1]:
        print(f"vco bench: note: 4 GHz is outside code {k4}'s band; power extrapolated",
              file=sys.stderr)
    i4 = float(np.interp(F_TARGET, fs, ids, left=None, right=None)) if fs[0] <= F_TARGET <= fs[-1] \
        else float(np.polyval(np.polyfit(fs, ids, 1), F_TARGET))
    power_mw = i4 * c["vdd"] * 1e3

    lines = ["code,f_lo_ghz,f_pre_ghz,f_mid_ghz,f_hi_ghz"]
    for code, r in table:
        lines.append(f"{code},{r['lo']['f'] / 1e9:.4f},{r['pre']['f'] / 1e9:.4f},"
                     f"{r['mid']['f'] / 1e9:.4f},{r['hi']['f'] / 1e9:.4f}")
    (folder / "vco_table.csv").write_text("\n".join(lines) + "\n")
    print("band table (GHz): code, vctrl at vwin_lo, vpre, mid-window, vwin_hi")
    for ln in lines:
        print("  " + ln.replace(",", "  "))

    sim.emit("f_lo_ghz", f_lo / 1e9)
    sim.emit("f_hi_ghz", f_hi / 1e9)
    sim.emit("overlap_min_pct", min(overlap))
    sim.emit("step_min_pct", min(step))
    sim.emit("step_max_pct", max(step))
    sim.emit("f_vdd_ghz", f_vdd / 1e9)
    sim.emit("startup_ns", startup_ns)
    sim.emit("power_mw", power_mw)
    sim.emit("itail_cp_ua", r4["mid"]["icp"] * 1e6)
    sim.emit("ring_vhigh_v", r15["hi"]["vhigh"])
    sim.emit("ring_vlow_v", r15["hi"]["vlow"])

    try:
        fp, lag, td, df = vi_step(c, k4, mid[k4], max(startup.values()) * 1e-9 + T_EN, folder)
    except sim.SimError as e:
        fail(str(e))
    sim.emit("vi_pole_mhz", fp / 1e6)
    sim.emit("vi_lag_deg", lag)

    # the divider designer's functions (benches/divider.py)
    try:
        import divider  # noqa: E402
    except ImportError as e:
        fail(f"benches/divider.py is missing or broken ({e}): no divider figures")
    try:
        fmax = min(divider.fmax(c, 7, folder, r15["hi"]["vhigh"], r15["hi"]["vlow"]),
                   divider.fmax(c, 10, folder, r15["hi"]["vhigh"], r15["hi"]["vlow"]))
        unused = divider.recovery(c, folder)
        change = divider.ratio_change(c, folder)
    except sim.SimError as e:
        fail(f"divider: {e}")
    if not (fmax > 0 and math.isfinite(fmax)):
        fail(f"divider: fmax {fmax} is not a frequency")
    sim.emit("div_fmax_ghz", fmax / 1e9)
    sim.emit("div_margin_pct", 100.0 * (fmax / f_hi - 1))
    sim.emit("div_margin_vdd_pct", 100.0 * (fmax / f_vdd - 1))
    sim.emit("div_unused_fail", unused, "{:d}")
    sim.emit("div_ratio_change_ok", change, "{:d}")


if __name__ == "__main__":
    main()
