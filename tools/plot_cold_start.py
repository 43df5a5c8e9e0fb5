#!/usr/bin/env python3
# ============================================================================
#  plot_cold_start.py : model cold start, band search to lock
# ============================================================================
import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
N = 16
PLUSARGS = ["+n=16", "+n_next=14", "+lock_cycles=2500", "+locked_cycles=200"]
SOURCES = (sorted((ROOT / "rtl").glob("*.sv"))
           + [ROOT / "model" / n for n in ("liftring_model.sv", "liftring_check.sv", "liftring_pll.sv")]
           + [ROOT / "benches" / "model_pll_tb.sv"])
VERILATOR = ["verilator", "--binary", "--timing", "-j", "1", "--timescale", "1ps/1fs",
             "-Wno-fatal", "-Wno-lint", "-Wno-style", "-Wno-ZERODLY",
             "-CFLAGS", "-Og", "-MAKEFLAGS", "VM_PARALLEL_BUILDS=0"]
COLUMNS = ["t_s", "vctrl_v", "f_vco_hz", "band", "trim", "hold", "hsel", "pump_en", "lock"]

# The model bench writes only each run's end state, so the trace comes from the same
# testbench and parameter file again, with a probe that samples every reference edge.
PROBE = """\
`timescale 1ps/1fs
module cold_start_trace;
  model_pll_tb tb ();
  int    fd;
  string out;
  initial begin
    if (!$value$plusargs("trace=%s", out)) $fatal(1, "no +trace");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "cannot write the trace");
    $fdisplay(fd, "t_s,vctrl_v,f_vco_hz,band,trim,hold,hsel,pump_en,lock");
  end
  always @(posedge tb.ref_clk)
    $fdisplay(fd, "%.6e,%.6e,%.6e,%0d,%0d,%0d,%0d,%0d,%0d", $realtime * 1.0e-12,
              tb.u_pll.u_model.vctrl, tb.u_pll.u_model.f_vco, tb.u_pll.band, tb.u_pll.trim,
              tb.u_pll.hold, tb.u_pll.hsel, tb.u_pll.pump_en, tb.lock);
  final $fclose(fd);
endmodule
"""

COLD = re.compile(r"^run cold locked:(?P<locked>\d) t_from:(?P<t_from>\S+) t_lock:(?P<t_lock>\S+) "
                  r"band:(?P<band>\d+) trim:(?P<trim>\d+) ")


class PlotError(Exception):
    pass


# ---- the model run ----

def cold_line(text, where):
    """The cold start's result line of a model run log."""
    found = [m for m in map(COLD.match, text.splitlines()) if m]
    if len(found) != 1:
        raise PlotError(f"{where}: {len(found)} cold-start lines, not one")
    m = found[0]
    return {"locked": int(m["locked"]), "t_from": float(m["t_from"]), "t_lock": float(m["t_lock"]),
            "band": int(m["band"]), "trim": int(m["trim"])}


# the jitter budget's noise, written into the parameter file after the bench's cold starts
NOISE_KEYS = ("vco_pn_hz", "cp_in_a2hz", "noise_seed")
COUNT = re.compile(r"^liftring_model: (\d+) parameters from ", re.M)


def noiseless_params(source, target):
    """The parameter file as the bench's cold starts read it: the budget's noise removed, and
    the count of parameters checked against the one the bench's run printed."""
    lines = [line for line in Path(source).read_text().splitlines()
             if not (line.split() and line.split()[0] in NOISE_KEYS)]
    Path(target).write_text("\n".join(lines) + "\n")
    return target


def parameter_count(text, where):
    found = COUNT.findall(text)
    if len(found) != 1:
        raise PlotError(f"{where}: {len(found)} parameter-count lines, not one")
    return int(found[0])


def param(path, name):
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) == 2 and parts[0] == name:
            return float(parts[1])
    raise PlotError(f"{path}: no parameter {name}")


def run_model(params, work):
    """Build the traced testbench and run it with the bench's parameter file."""
    work.mkdir(parents=True, exist_ok=True)
    probe = work / "cold_start_trace.sv"
    probe.write_text(PROBE)
    sources = [str(s) for s in SOURCES + [probe]]
    for cmd, log in ((VERILATOR + ["--top-module", "cold_start_trace", "-Mdir", str(work / "obj")] + sources,
                      work / "build.log"),
                     ([str(work / "obj" / "Vcold_start_trace"), f"+model_params={params}",
                       f"+trace={work / 'trace.csv'}"] + PLUSARGS, work / "run.log")):
        r = subprocess.run(cmd, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                           text=True, errors="replace")
        log.write_text(r.stdout)
        if r.returncode != 0:
            raise PlotError(f"{Path(cmd[0]).name} exited {r.returncode} (log {log})")
    return (work / "run.log").read_text(), work / "trace.csv"


def read_trace(path):
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            raise PlotError(f"{path}: columns {reader.fieldnames}, not {COLUMNS}")
        try:
            rows = [{k: float(v) for k, v in line.items()} for line in reader]
        except (TypeError, ValueError):
            raise PlotError(f"{path}: unreadable sample") from None
    if len(rows) < 100:
        raise PlotError(f"{path}: {len(rows)} samples")
    return {k: [r[k] for r in rows] for k in COLUMNS}


def phases(trace, t_release):
    """Start times (s from the release of reset) of the sequence's steps, from its outputs."""
    t = [x - t_release for x in trace["t_s"]]

    def first(test, after=0.0):
        for i, x in enumerate(t):
            if x >= after and test(i):
                return x
        raise PlotError("the trace never reaches a step of the calibration")
    gain_hi = first(lambda i: trace["hsel"][i] == 1)
    gain_lo = first(lambda i: trace["hsel"][i] == 0, gain_hi)
    closed = first(lambda i: trace["pump_en"][i] == 1 and trace["hold"][i] == 0, gain_lo)
    lock = first(lambda i: trace["lock"][i] == 1, closed)
    return {"search": 0.0, "gain 0.70": gain_hi, "gain 0.40": gain_lo, "closed": closed, "lock": lock}


# ---- the plot ----

def plot(trace, steps, t_release, vdd, out, caption, t_end):
    # matplotlib only here, so that the tests of the trace run without it
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = [(x - t_release) * 1e6 for x in trace["t_s"]]
    keep = [i for i, x in enumerate(t) if -0.05 <= x <= t_end * 1e6]
    t = [t[i] for i in keep]
    pick = {k: [v[i] for i in keep] for k, v in trace.items()}

    fig, axes = plt.subplots(3, 1, sharex=True, figsize=(7.0, 5.6),
                             gridspec_kw={"height_ratios": [3, 2, 1.6]})
    f_ax, v_ax, c_ax = axes
    f_ax.plot(t, [f / 1e9 for f in pick["f_vco_hz"]], color="C0", lw=1.2)
    f_ax.axhline(N * 0.25, color="k", lw=0.6, ls=":")
    f_ax.set_ylabel("f_VCO (GHz)")
    f_ax.set_ylim(3.4, 5.2)
    v_ax.plot(t, [v / vdd for v in pick["vctrl_v"]], color="C1", lw=1.2)
    v_ax.axhspan(0.30, 0.70, color="0.9", lw=0)
    v_ax.set_ylabel("vctrl / VDD")
    v_ax.set_ylim(0.2, 0.8)
    c_ax.step(t, pick["band"], where="post", color="C2", lw=1.2, label="band")
    c_ax.step(t, pick["trim"], where="post", color="C3", lw=1.2, label="trim")
    c_ax.set_ylabel("code")
    c_ax.set_ylim(-1, 32)
    c_ax.legend(fontsize=7, loc="upper right")
    c_ax.set_xlabel("time from reset release (µs)")
    c_ax.set_xlim(t[0], t[-1])

    names = list(steps)
    for k, name in enumerate(names):
        x = steps[name] * 1e6
        for ax in axes:
            ax.axvline(x, color="0.5", lw=0.6, ls="--")
        f_ax.text(x + 0.02, 0.97, name, transform=f_ax.get_xaxis_transform(), fontsize=7, va="top")
    for ax in axes:
        ax.grid(True, lw=0.3)
    fig.text(0.01, 0.01, caption, fontsize=6.5, ha="left", va="bottom", wrap=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out, dpi=100)


def main(argv=None):
    parser = argparse.ArgumentParser(description="cold start of the loop model at N = 16")
    parser.add_argument("run", help="the model bench's folder at one corner (model.params, pll/run_n16.log)")
    parser.add_argument("out", help="the PNG to write")
    parser.add_argument("caption")
    parser.add_argument("--work", default=str(ROOT / "build" / "cold-start"))
    args = parser.parse_args(argv)
    run = Path(args.run)
    params, bench_log = run / "model.params", run / "pll" / f"run_n{N}.log"
    try:
        for path in (params, bench_log):
            if not path.is_file():
                raise PlotError(f"no {path}")
        bench_text = bench_log.read_text()
        bench = cold_line(bench_text, bench_log)
        work = Path(args.work)
        work.mkdir(parents=True, exist_ok=True)
        quiet = noiseless_params(params, work / "model_noiseless.params")
        text, trace_file = run_model(quiet.resolve(), work)
        if parameter_count(text, work / "run.log") != parameter_count(bench_text, bench_log):
            raise PlotError(f"the traced run read {parameter_count(text, work / 'run.log')} parameters, "
                            f"the model bench's {parameter_count(bench_text, bench_log)}")
        again = cold_line(text, work / "run.log")
        if again != bench:
            raise PlotError(f"the traced run differs from the model bench's: {again} against {bench}")
        if not bench["locked"]:
            raise PlotError(f"{bench_log}: the cold start did not lock")
        trace = read_trace(trace_file)
        steps = phases(trace, bench["t_from"])
        if abs(steps["lock"] - (bench["t_lock"] - bench["t_from"])) > 4.1e-9:
            raise PlotError(f"lock in the trace at {steps['lock']:.4e} s, in the bench's log at "
                            f"{bench['t_lock'] - bench['t_from']:.4e} s")
        plot(trace, steps, bench["t_from"], param(params, "vdd"), Path(args.out), args.caption,
             steps["lock"] + 0.4e-6)
    except (PlotError, OSError) as err:
        sys.exit(f"plot_cold_start: {err}")
    print(f"plot_cold_start: band {bench['band']}, trim {bench['trim']}, lock "
          f"{(bench['t_lock'] - bench['t_from']) * 1e6:.3f} us after reset release; wrote {args.out}")


if __name__ == "__main__":
    main()
