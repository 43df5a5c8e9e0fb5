#!/usr/bin/env python3
# ============================================================================
#  plot_tuning.py : VCO tuning curves from the vco bench table
# ============================================================================
import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import sim  # noqa: E402

COLUMNS = [("f_lo_ghz", sim.VWIN_LO), ("f_pre_ghz", sim.VPRESET),
           ("f_mid_ghz", 0.5 * (sim.VWIN_LO + sim.VWIN_HI)), ("f_hi_ghz", sim.VWIN_HI)]


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: plot_tuning.py VCO_TABLE.csv [OUT.png [CAPTION]]")
    table = Path(sys.argv[1])
    out = Path(sys.argv[2]) if len(sys.argv) > 2 else sim.ROOT / "doc" / "img" / "tuning_tt.png"
    caption = sys.argv[3] if len(sys.argv) > 3 else ""
    rows = list(csv.DictReader(table.open()))
    if len(rows) != 16:
        sys.exit(f"plot_tuning: {table} has {len(rows)} codes, not 16")
    fig, ax = plt.subplots(figsize=(7.8, 5.5))
    cmap = plt.get_cmap("viridis")
    for row in rows:
        code = int(row["code"])
        pts = sorted((share, float(row[col])) for col, share in COLUMNS)
        ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, color=cmap(code / 15),
                label=f"{code}")
    for f in (3.5, 5.0):
        ax.axhline(f, color="grey", lw=0.8, ls="--")
    ax.axvspan(sim.VWIN_LO, sim.VWIN_HI, color="0.93", zorder=0)
    ax.set_xlabel("vctrl / VDD")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"VCO tuning, every band code (vco bench, run {table.parent.name})")
    ax.legend(title="code", ncol=1, fontsize=7, title_fontsize=8, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    ax.grid(True, lw=0.3)
    fig.text(0.01, 0.01, caption, fontsize=7, ha="left", va="bottom")
    out.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout(rect=(0, 0.04 if caption else 0, 1, 1))
    fig.savefig(out, dpi=120)
    print(f"plot_tuning: wrote {out}")


if __name__ == "__main__":
    main()
