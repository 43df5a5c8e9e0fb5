#!/usr/bin/env python3
# ============================================================================
#  plot_phase_noise.py : output phase noise by source
# ============================================================================
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CURVES = [("l_vco_free_dbc", "VCO free running", "0.6", ":"),
          ("l_vco_dbc", "VCO in the loop", "C0", "-"),
          ("l_pump_dbc", "pump", "C1", "-"),
          ("l_r_dbc", "filter resistor", "C2", "-"),
          ("l_total_dbc", "total", "k", "-")]


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: plot_phase_noise.py PHASE_NOISE.csv OUT.png CAPTION")
    table, out, caption = Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3]
    rows = list(csv.DictReader(table.open()))
    if len(rows) < 10 or any(name not in rows[0] for name, *_ in CURVES) or "f_hz" not in rows[0]:
        sys.exit(f"plot_phase_noise: {table} is not the budget's phase noise table")
    f = [float(r["f_hz"]) for r in rows]

    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for name, label, color, style in CURVES:
        ax.semilogx(f, [float(r[name]) for r in rows], style, color=color, lw=1.4, label=label)
    ax.set_xlabel("offset from 4 GHz (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_xlim(f[0], f[-1])
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8)
    fig.text(0.01, 0.01, caption, fontsize=6.5, ha="left", va="bottom", wrap=True)
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    fig.savefig(out, dpi=100)
    print(f"plot_phase_noise: wrote {out}")


if __name__ == "__main__":
    main()
