#!/usr/bin/env python3
# ==============================================================================
# plots.py    Datasheet plots from search bench run folders
# ==============================================================================
"""Writes the datasheet's curves into doc/.

Usage: python3 doc/plots.py OUT_TT OUT_SS_COLD OUT_FF_HOT
where each OUT is the --out folder of `signoff sim signoff/entropy.toml search
--corner C --samples 0 --out OUT`. The latch sweep and the model runs are
simulated here, in a scratch folder under build/plots. The PNG files are
generated; rerun this script after the benches change.
"""

import shutil
import subprocess
import sys
from pathlib import Path
from statistics import NormalDist

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure  # noqa: E402
import model_run  # noqa: E402
from estimator import read_rawbits  # noqa: E402

CORNERS = ["tt", "ss_cold", "ff_hot"]
SCRATCH = ROOT / "build" / "plots"
SWEEP_PS = [0.01, 0.03, 0.1, 0.3, 1, 3, 10, 30]
P1_POINTS = 13
P1_BITS = 4000


def run_folder(out, corner):
    return Path(out) / "spec" / "search" / corner


def printed(folder):
    return measure.read_figures(folder / "command.log")


# ------------------------------------------------------------------------------
# Resolution time over decades of D, latch alone
# ------------------------------------------------------------------------------

def latch_sweep_control(skews_ps):
    """t_res after the later input, one run a source skew about the peak."""
    values = " ".join(f"{value:.6g}e-12" for value in skews_ps)
    return f""".control
foreach skewv {values}
  alterparam skew = $skewv
  reset
  tran 1p 9.9n 0 2p
  let vhalf = 0.5 * v(vdd)[0]
  let vres = 1.2 * vhalf
  let split = abs(v(qb) - v(q))
  meas tran t_a when v(in_a)=$&vhalf rise=1 td=5n
  meas tran t_b when v(in_b)=$&vhalf rise=1 td=5n
  let t_late = (t_a gt t_b) * t_a + (t_a le t_b) * t_b
  let d_ps = (t_b - t_a) * 1e12
  meas tran t_res when split=$&vres rise=1 td=$&t_late
  let t_ns = (t_res - t_late) * 1e9
  echo "sweep $&d_ps $&t_ns"
  destroy all
end
.endc
.end
"""


def resolution_curve(out_tt, out):
    folder = run_folder(out_tt, "tt")
    peak_ps = printed(folder)["model_d_peak_ps"]
    skews = sorted({peak_ps + sign * value for value in SWEEP_PS for sign in (-1, 1)})
    scratch = SCRATCH / "latch_sweep"
    scratch.mkdir(parents=True, exist_ok=True)
    shutil.copy(Path(out_tt) / "spice" / ".spiceinit", scratch / ".spiceinit")
    deck = model_run.block_deck("latch", str(folder / "header.spice"), str(folder / "cells.spice"),
                                latch_sweep_control(skews))
    (scratch / "sweep.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=scratch, capture_output=True, text=True)
    rows = [line.split()[1:] for line in result.stdout.splitlines() if line.startswith("sweep ")]
    if result.returncode != 0 or len(rows) != len(skews):
        raise SystemExit(f"plots: the latch sweep failed, see {scratch}")
    d_ps = np.array([float(row[0]) for row in rows])
    t_ns = np.array([float(row[1]) for row in rows])

    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    for side, marker in ((d_ps > peak_ps, "o-"), (d_ps < peak_ps, "s-")):
        order = np.argsort(np.abs(d_ps[side] - peak_ps))
        axis.semilogx(np.abs(d_ps[side] - peak_ps)[order], t_ns[side][order], marker,
                      label="in_a first" if marker == "o-" else "in_b first")
    axis.set_xlabel("|D - D_peak| at the latch inputs (ps)")
    axis.set_ylabel("t_res to 3/5 VDD (ns)")
    axis.set_title(f"Latch alone, tt, extracted, peak at D = {peak_ps:.3f} ps")
    axis.grid(True, which="both", alpha=0.3)
    axis.legend()
    figure.tight_layout()
    figure.savefig(out, dpi=100)


# ------------------------------------------------------------------------------
# D against code at the three corners
# ------------------------------------------------------------------------------

def trim_curves(outs, out):
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    codes = np.arange(128)
    for corner, out_folder in zip(CORNERS, outs):
        folder = run_folder(out_folder, corner)
        figures = printed(folder)
        measured = measure.read_figures(folder / "model_trim.log")
        points = [(code, measured[f"model_d_{code}"]) for code in model_run.MODEL_CODES]
        law = model_run.law_d(codes, figures["model_d_mid_ps"], figures["model_step_ps"],
                              figures["model_cubic_ps"])
        line, = axis.plot(codes, law, label=f"{corner}, step {figures['model_step_ps']:.3f} ps")
        axis.plot(*zip(*points), "o", color=line.get_color())
    axis.set_xlabel("trim code")
    axis.set_ylabel("D at the latch inputs (ps)")
    axis.set_title("Trim law, points simulated and the model's fit")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


# ------------------------------------------------------------------------------
# Search trace on the transistors
# ------------------------------------------------------------------------------

def search_waveforms(out_tt, out):
    folder = run_folder(out_tt, "tt")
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
    upper.set_title("Seven-step search on the transistors, tt, extracted core")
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


# ------------------------------------------------------------------------------
# P(1) against D, model
# ------------------------------------------------------------------------------

def p1_curve(out_tt, out):
    folder = run_folder(out_tt, "tt")
    figures = printed(folder)
    sigma = figures["model_sigma_ps"]
    step = figures["model_step_ps"]
    scratch = SCRATCH / "p1"
    scratch.mkdir(parents=True, exist_ok=True)
    vvp = model_run.build_model(scratch)
    base = {name: figures[f"model_{name}"] for name in
            ("d_mid_ps", "step_ps", "cubic_ps", "d_peak_ps", "sigma_ps", "t0_ns", "tau_ps")}
    base["window_ns"] = figures["model_window_ns"]

    # The search leaves the code within a step of the peak, so an added
    # offset of the peak sweeps D - D_peak at the converged code.
    margins, p_ones = [], []
    for index, offset in enumerate(np.linspace(-3 * sigma, 3 * sigma, P1_POINTS)):
        rawfile = scratch / f"stream_{index}.bits"
        run = model_run.run_model(vvp, scratch, {**base, "offset_ps": float(offset), "seed": index + 1},
                                  P1_BITS, rawfile)
        code = run["model_code"]
        margin = model_run.law_d(code, base["d_mid_ps"], base["step_ps"], base["cubic_ps"]) \
            + offset - base["d_peak_ps"]
        bits = read_rawbits(rawfile)
        margins.append(margin)
        p_ones.append(bits.mean())

    axis_d = np.linspace(-4 * sigma, 4 * sigma, 200)
    figure, axis = plt.subplots(figsize=(5.5, 3.6))
    axis.plot(axis_d, [NormalDist(0, sigma).cdf(value) for value in axis_d],
              label=f"Gaussian, sigma {sigma:.2f} ps")
    axis.plot(margins, p_ones, "o", label=f"model streams of {P1_BITS} bits")
    axis.axvspan(-step / 2, step / 2, color="gray", alpha=0.15, label="half a step each side")
    axis.set_xlabel("D - D_peak at the converged code (ps)")
    axis.set_ylabel("P(1)")
    axis.set_title("P(1) against D, real-number model at tt")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out, dpi=100)


def main():
    if len(sys.argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    outs = sys.argv[1:]
    resolution_curve(outs[0], ROOT / "doc" / "resolution_curve.png")
    trim_curves(outs, ROOT / "doc" / "trim_law.png")
    search_waveforms(outs[0], ROOT / "doc" / "search_tt.png")
    p1_curve(outs[0], ROOT / "doc" / "p1_model.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
