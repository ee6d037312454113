#!/usr/bin/env python3
# ==============================================================================
# plots.py    Datasheet plots from search bench run folders
# ==============================================================================
"""Writes doc/resolution_curve.png and doc/search_tt.png.

Usage: python3 doc/plots.py RUN_TT RUN_SS_COLD RUN_FF_HOT
where each RUN is a search bench run folder of `signoff sim ... search`.
The PNG files are generated; rerun this script after the benches change.
"""

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import search  # noqa: E402

VDD = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}


def resolution_curve(folders, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for corner, folder in folders.items():
        codes = sorted(int(p.stem.split("_")[1]) for p in folder.glob("sweep_*.txt"))
        table = search.sweep_figures(folder, codes, VDD[corner])
        d = np.array([table[c]["d"] for c in codes]) * 1e12
        t = np.array([table[c]["t_res"] for c in codes]) * 1e9
        axis.plot(d, t, "o-", label=corner)
    axis.set_xlabel("D at the latch inputs (ps)")
    axis.set_ylabel("t_res to 3/5 VDD (ns)")
    axis.set_title("Resolution time, schematic, search bench sweep")
    axis.grid(True, alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def search_waveforms(folder, out):
    data = measure.read_wrdata(folder / "loop.txt")
    time = data["time"] * 1e9
    code = sum((data[f"v(lcode{k})"] > 0.6).astype(int) << k for k in range(7))
    done = data["v(done)"]
    t_done = float(time[np.argmax(done > 0.6)])

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 5.2))
    upper.step(time, code, where="post")
    upper.axvline(t_done, color="gray", linestyle=":")
    upper.set_ylabel("trim code")
    upper.set_xlabel("time (ns)")
    upper.set_title("Seven-step search on the transistors, tt, schematic")
    upper.grid(True, alpha=0.3)

    window = (time > t_done + 4.9) & (time < t_done + 10.1)
    for name, label in [("v(clk)", "clk"), ("v(xcore.in_a)", "in_a"), ("v(xcore.in_b)", "in_b"),
                        ("v(xcore.q)", "q"), ("v(xcore.qb)", "qb"),
                        ("v(xcore.strobe)", "strobe"), ("v(bit)", "bit")]:
        lower.plot(time[window], data[name][window], label=label)
    lower.set_xlabel("time (ns)")
    lower.set_ylabel("V")
    lower.set_title("One cycle after done")
    lower.legend(ncol=4, fontsize=7)
    lower.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    folders = dict(zip(["tt", "ss_cold", "ff_hot"], (Path(p) for p in sys.argv[1:])))
    resolution_curve(folders, ROOT / "doc" / "resolution_curve.png")
    search_waveforms(folders["tt"], ROOT / "doc" / "search_tt.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
