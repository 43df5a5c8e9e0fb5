#!/usr/bin/env python3
# ============================================================================
#  plot_lock.py : lock transient plot, phase error and vctrl
# ============================================================================
# usage: python3 tools/plot_lock.py RUN_DIR [OUT.png] [TITLE]
# RUN_DIR holds lock.csv (phase error at each reference edge, positive while ref leads).
import sys
from pathlib import Path

import numpy as np
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(argv):
    if len(argv) < 2:
        print(__doc__, file=sys.stderr)
        return 2
    run = Path(argv[1])
    out = Path(argv[2]) if len(argv) > 2 else Path(__file__).resolve().parent.parent / "doc/img/lock_tt.png"
    title = argv[3] if len(argv) > 3 else f"liftring lock transient ({run.name})"
    lock = np.loadtxt(run / "lock.csv", delimiter=",", skiprows=1, ndmin=2)
    if len(lock) < 2:
        raise SystemExit(f"{run}/lock.csv: no phase-error samples")
    te, pe, vc = lock[:, 0], lock[:, 1], lock[:, 2]
    # the continuous vctrl from the saved waveforms: the settling run saves v(ref) v(fb)
    # v(vctrl) v(ph) (vctrl in column 5), the transistor runs v(ref) v(fb) v(xl.ckp) v(xl.ckn)
    # v(vctrl) ... (column 9); wrdata writes a time column before each vector
    tv, vv = te, vc
    wd = run / "w.dat"
    if wd.exists():
        with open(wd) as f:
            ncol = len(f.readline().split())
        col = {8: 5, 20: 9}.get(ncol)
        if col is None:
            raise SystemExit(f"{wd}: {ncol} columns, not a layout of benches/measure.py")
        d = np.loadtxt(wd, usecols=(0, col))
        step = max(1, len(d) // 20000)
        tv, vv = d[::step, 0], d[::step, 1]
    fig, (a1, a2) = plt.subplots(2, 1, sharex=True, figsize=(8, 6))
    a1.plot(te * 1e9, pe * 1e12, ".-", ms=3, lw=0.8)
    a1.axhline(0, color="k", lw=0.5)
    mean = pe[-16:].mean()
    a1.axhspan((mean - 10e-12) * 1e12, (mean + 10e-12) * 1e12, color="g", alpha=0.15,
               label="final mean +-10 ps")
    a1.set_ylabel("phase error fb - ref (ps)")
    a1.legend(loc="upper right")
    a1.set_title(title)
    a1.grid(alpha=0.3)
    a2.plot(tv * 1e9, vv, lw=0.6)
    a2.set_ylabel("vctrl (V)")
    a2.set_xlabel("time (ns)")
    a2.grid(alpha=0.3)
    fig.tight_layout()
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(out, dpi=120)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
