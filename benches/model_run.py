# ==============================================================================
# model_run.py    Model parameters from block decks, and model runs
# ==============================================================================
"""Part of the search bench: the real-number model against the transistors.

The trim law comes from the trim path at a few codes, the latch's peak and
regeneration from the latch deck, and the noise from the noise deck, each
simulated here at the bench's corner. The model then runs in Icarus.
"""

import math
import os
import re
import subprocess
import sys
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import measure  # noqa: E402
import noise_post  # noqa: E402

MODEL_CODES = [0, 32, 64, 96, 127]
FRESH_HZ = 100e6                      # half the clock rate: slower noise stays from bit to bit
CONVERGENCE_OFFSETS_PS = [-30, -15, 15, 30]
PEAK_FRACTIONS = [0.0, 0.25, 0.5, 0.75, 1.0]
ENTROPY_SEEDS = range(1, 21)
STREAM_BITS = 20000
KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = [KIT_VERILOG / "sg13g2_udp.v", KIT_VERILOG / "sg13g2_stdcell.v"]
MODEL_SOURCES = [ROOT / "rtl" / "trim_search.sv", ROOT / "model" / "entropy_model.sv",
                 ROOT / "model" / "model_loop.sv", ROOT / "model" / "model_search.sv"] + CELL_MODELS
MODEL_LINES = ["model_code", "model_peak_code", "model_search_cycles", "model_misses",
               "model_ones", "model_p1", "model_min_entropy"]
MODEL_PARAMETERS = ["d_mid_ps", "step_ps", "cubic_ps", "d_peak_ps", "sigma_ps", "offset_ps",
                    "t0_ns", "tau_ps", "window_ns", "seed"]
PEAK_RANGE = (1, 126)                 # a search pinned at code 0 or 127 would pass at an end peak


# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

def block_deck(name, header, netlist, control=None):
    """A bench deck of benches/ with the corner's models and cells, and with
    its control section replaced where control is given."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace(".include benches/", f".include {ROOT / 'benches'}/")
    if control is not None:
        body = body.split(".control", 1)[0] + control
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def latch_deck(header, netlist):
    """The latch deck with a bisection of 8 steps in place of 12, which
    brackets the peak within 0.08 ps and saves a third of its runs."""
    deck = block_deck("latch", header, netlist)
    full = "let steps    = 12\n"
    if deck.count(full) != 1:
        raise measure.MeasureError("the latch deck has no single bisection setting")
    return deck.replace(full, "let steps    = 8\n")


def trim_control(codes):
    """D at the second rising edge of benches/trim_codes.sp, for a few codes."""
    return f""".control
set supply = "$&vdd_cs"
let half = $supply / 2
foreach codev {' '.join(str(code) for code in codes)}
  alterparam code = $codev
  reset
  tran 20p 6.9n
  meas tran skew trig v(in_a) val=half rise=2 targ v(in_b) val=half rise=2
  let d_ps = skew * 1e12
  echo "model_d_$codev = $&d_ps"
  destroy all
end
.endc
.end
"""


# ------------------------------------------------------------------------------
# Fits
# ------------------------------------------------------------------------------

def trim_law(codes, d_values):
    """Least-squares D = d_mid + step x + cubic x^3 with x = code - 64.

    Returns d_mid, step, cubic and the largest misfit, all in the unit of D.
    """
    codes = np.asarray(codes, dtype=float)
    d_values = np.asarray(d_values, dtype=float)
    if codes.size < 4 or codes.size != d_values.size or not np.all(np.isfinite(d_values)):
        raise measure.MeasureError("the trim law needs four or more finite points")
    x = codes - 64
    basis = np.column_stack([np.ones_like(x), x, x ** 3])
    coefficients, *_ = np.linalg.lstsq(basis, d_values, rcond=None)
    misfit = float(np.max(np.abs(basis @ coefficients - d_values)))
    d_mid, step, cubic = (float(value) for value in coefficients)
    if step <= 0:
        raise measure.MeasureError(f"the trim law falls with the code (step {step:.4g})")
    return d_mid, step, cubic, misfit


def law_d(code, d_mid, step, cubic):
    x = code - 64
    return d_mid + step * x + cubic * x ** 3


def law_error_steps(codes, d_values, d_mid, step, cubic):
    """Largest distance of measured D from the trim law, in steps of the law."""
    codes = list(codes)
    d_values = [float(value) for value in d_values]
    if not codes or len(codes) != len(d_values) or not all(map(math.isfinite, d_values)):
        raise measure.MeasureError("the law comparison needs a finite D at each code")
    if not step > 0:
        raise measure.MeasureError(f"the trim law has no rising step ({step:.4g})")
    return max(abs(value - law_d(code, d_mid, step, cubic)) / step
               for code, value in zip(codes, d_values))


def law_peak(d_mid, step, cubic, d_peak, offset):
    """Code, as a real number, where d_mid + step x + cubic x^3 + offset meets d_peak.

    Without the cubic term this is 64 - (offset + d_mid - d_peak) / step.
    Raises where the law does not rise over the codes or the peak lies
    outside codes 1 to 126.
    """
    low, high = 0 - 64, 127 - 64
    slopes = [step + 3 * cubic * x ** 2 for x in (low, 0, high)]
    if not min(slopes) > 0:
        raise measure.MeasureError("the trim law does not rise over every code")

    def margin(x):
        return d_mid + step * x + cubic * x ** 3 + offset - d_peak

    first, last = PEAK_RANGE[0] - 64, PEAK_RANGE[1] - 64
    if margin(first) > 0 or margin(last) < 0:
        linear = 64 - (offset + d_mid - d_peak) / step
        raise measure.MeasureError(f"the peak at offset {offset:+g} ps lies near code {linear:.1f},"
                                   f" outside codes {PEAK_RANGE[0]} to {PEAK_RANGE[1]}")
    for _ in range(60):
        middle = (first + last) / 2
        if margin(middle) > 0:
            last = middle
        else:
            first = middle
    return 64 + (first + last) / 2


def nearest_code(peak):
    """Code nearest a real peak, the lower one on a tie as in the model."""
    return math.ceil(peak - 0.5)


def noise_split(frequency, voltage_density, ramp, slew, current, temperature_c, split_hz):
    """Sigma of D (s) fresh each bit and slow, from the starved-stage noise.

    The current noise above split_hz and the kT/C noise of the node are fresh
    each bit. The current noise below split_hz changes little from one bit to
    the next and moves the peak as a drift.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.square(np.asarray(voltage_density, dtype=float))
    fast = frequency >= split_hz
    if fast.sum() < 2 or (~fast).sum() < 2:
        raise measure.MeasureError("the spectrum does not span the split frequency")
    total, _, reset_part, _ = noise_post.sigma_d(frequency, voltage_density, ramp, slew, current,
                                                 temperature_c)
    fresh_charge = math.sqrt(noise_post.window_integral(frequency[fast], density[fast], ramp))
    slow_charge = math.sqrt(noise_post.window_integral(frequency[~fast], density[~fast], ramp))
    fresh = math.sqrt(2) * math.hypot(fresh_charge / current, reset_part)
    slow = math.sqrt(2) * slow_charge / current
    return fresh, slow, total


def window_after(time, in_a, in_b, strobe, vdd, after):
    """Strobe rise after the later latch input rise, in one cycle after `after`."""
    rise_a = measure.first_crossing(time, in_a, vdd / 2, "rise", after)
    rise_b = measure.first_crossing(time, in_b, vdd / 2, "rise", after)
    later = max(rise_a, rise_b)
    return measure.first_crossing(time, strobe, vdd / 2, "rise", later) - later


# ------------------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------------------

def build_model(folder, sources=None):
    target = folder / "model_search.vvp"
    result = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(target)]
                            + [str(source) for source in sources or MODEL_SOURCES],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"iverilog failed on the model: {result.stderr.strip()}")
    return target


def parse_model(text):
    """The figures of one model run; a missing or garbled line raises."""
    figures = {}
    for name in MODEL_LINES:
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"the model printed {len(found)} lines of {name}")
        try:
            value = float(found[0])
        except ValueError as error:
            raise measure.MeasureError(f"the model printed {name} = {found[0]!r}") from error
        if not math.isfinite(value):
            raise measure.MeasureError(f"the model printed {name} = {found[0]}")
        figures[name] = value
    return figures


def parse_parameters(text):
    """The parameters that the model printed as used; a doubled or garbled line raises."""
    used = {}
    for name, value in re.findall(r"^model parameter (\w+) = (\S+)\s*$", text, re.M):
        if name in used:
            raise measure.MeasureError(f"the model printed {name} twice")
        try:
            used[name] = float(value)
        except ValueError as error:
            raise measure.MeasureError(f"the model printed {name} = {value!r}") from error
    return used


def check_parameters(given, used):
    """Each parameter the model used must be the one given, to nine digits."""
    for name in MODEL_PARAMETERS:
        if name not in used:
            raise measure.MeasureError(f"the model did not print its {name}")
        if not math.isclose(used[name], float(given[name]), rel_tol=1e-8, abs_tol=1e-12):
            raise measure.MeasureError(f"the model used {name} = {used[name]:.9g}, "
                                       f"not {float(given[name]):.9g}")


def run_model(vvp, folder, parameters, stream=0, rawfile=None):
    if sorted(parameters) != sorted(MODEL_PARAMETERS):
        raise measure.MeasureError("the model runs with exactly these parameters: "
                                   + ", ".join(MODEL_PARAMETERS))
    arguments = [f"+{name}={value:.9g}" if isinstance(value, float) else f"+{name}={value}"
                 for name, value in parameters.items()]
    arguments.append(f"+stream={stream}")
    if rawfile is not None:
        arguments.append(f"+rawfile={rawfile}")
    result = subprocess.run(["vvp", "-n", str(vvp)] + arguments, cwd=folder,
                            capture_output=True, text=True, timeout=600)
    if result.returncode != 0:
        raise measure.MeasureError(f"the model run failed: {result.stdout[-300:]} {result.stderr[-300:]}")
    check_parameters(parameters, parse_parameters(result.stdout))
    return parse_model(result.stdout)


def worst_residual(runs):
    """Largest distance of a converged code from the code nearest its law peak."""
    if not runs:
        raise measure.MeasureError("no model runs")
    return max(abs(run["model_code"] - nearest_code(run["law_peak"])) for run in runs)


def residual_counts(runs):
    """Number of runs at each residual, in codes."""
    return dict(sorted(Counter(int(abs(run["model_code"] - nearest_code(run["law_peak"])))
                               for run in runs).items()))


def worst_entropy(runs):
    if not runs:
        raise measure.MeasureError("no model runs")
    return min(run["model_min_entropy"] for run in runs)


def read_estimator(text):
    """Figures that `python3 -m estimator FILE` printed."""
    figures = {}
    for name in ("count", "p1", "min_entropy_mcv"):
        found = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(found) != 1:
            raise measure.MeasureError(f"the estimator printed {len(found)} lines of {name}")
        figures[name] = float(found[0])
    return figures


# ------------------------------------------------------------------------------
# Bench stage
# ------------------------------------------------------------------------------

def block_parameters(run_ngspice, header, netlist, folder, temperature_c):
    """Model parameters from the trim path, the latch and the noise deck.

    The three decks run side by side, one ngspice thread each, so that the
    stage can overlap the whole-circuit run.
    """
    folder = Path(folder).resolve()
    decks = {
        "trim":  (folder, block_deck("trim_codes", header, netlist, trim_control(MODEL_CODES))),
        "latch": (folder / "model_latch", latch_deck(header, netlist)),
        "noise": (folder / "model_noise", block_deck("noise", header, netlist)),
    }

    def simulate(name):
        place, text = decks[name]
        place.mkdir(exist_ok=True)
        deck = place / f"model_{name}.sp"
        deck.write_text(text)
        run_ngspice(deck, place / f"model_{name}.log")
        return place / f"model_{name}.log"

    with ThreadPoolExecutor(len(decks)) as pool:
        logs = dict(zip(decks, pool.map(simulate, decks)))

    printed = measure.read_figures(logs["trim"])
    try:
        d_values = [printed[f"model_d_{code}"] for code in MODEL_CODES]
    except KeyError as error:
        raise measure.MeasureError(f"the trim deck printed no D for code {error}") from error
    d_mid, step, cubic, misfit = trim_law(MODEL_CODES, d_values)

    latch_figures = measure.read_figures(logs["latch"])
    for name in ("d_peak_ps", "tau_ps", "t0_ns", "unbracketed"):
        if name not in latch_figures:
            raise measure.MeasureError(f"the latch deck printed no {name}")
    if latch_figures["unbracketed"] != 0:
        raise measure.MeasureError("the latch deck did not bracket its peak")

    noise_folder = decks["noise"][0]
    ramp = measure.read_figures(noise_folder / "ramp.txt")
    spectrum = measure.read_wrdata(noise_folder / "spectrum.txt", ["onoise_spectrum"])
    for name in ("ramp_s", "slew_v_per_s", "i_tail_a"):
        if name not in ramp:
            raise measure.MeasureError(f"the noise deck wrote no {name}")
    fresh, slow, total = noise_split(spectrum["frequency"], spectrum["onoise_spectrum"],
                                     ramp["ramp_s"], ramp["slew_v_per_s"], ramp["i_tail_a"],
                                     temperature_c, FRESH_HZ)

    return {
        "d_mid_ps":   d_mid,
        "step_ps":    step,
        "cubic_ps":   cubic,
        "law_misfit_ps": misfit,
        "d_peak_ps":  latch_figures["d_peak_ps"],
        "tau_ps":     latch_figures["tau_ps"],
        "t0_ns":      latch_figures["t0_ns"],
        "sigma_ps":   fresh * 1e12,
        "drift_ps":   slow * 1e12,
        "noise_total_ps": total * 1e12,
    }


def convergence_runs(vvp, folder, base):
    """Noisy searches from each added offset and seed, each with its law peak.

    The peak comes from the parameters given to the model, not from the
    model's own trim law, so a slip in that law shows as a residual.
    """
    runs = []
    for offset in CONVERGENCE_OFFSETS_PS:
        peak = law_peak(base["d_mid_ps"], base["step_ps"], base["cubic_ps"], base["d_peak_ps"],
                        float(offset))
        for seed in ENTROPY_SEEDS:
            run = run_model(vvp, folder, {**base, "offset_ps": float(offset), "seed": seed})
            runs.append({**run, "offset_ps": float(offset), "seed": seed, "law_peak": peak})
    return runs


def model_stage(parameters, window_ns, folder, sources=None):
    """Model runs: noiseless search, searches from added offsets, the
    min-entropy over peak positions and seeds, and a stream for the estimator."""
    vvp = build_model(folder, sources)
    base = {name: float(parameters[name]) for name in
            ("d_mid_ps", "step_ps", "cubic_ps", "d_peak_ps", "sigma_ps", "t0_ns", "tau_ps")}
    base["window_ns"] = float(window_ns)

    noiseless = run_model(vvp, folder, {**base, "sigma_ps": 0.0, "offset_ps": 0.0, "seed": 1})
    converging = convergence_runs(vvp, folder, base)
    spread = [run_model(vvp, folder, {**base, "offset_ps": fraction * base["step_ps"], "seed": seed})
              for fraction in PEAK_FRACTIONS for seed in ENTROPY_SEEDS]
    rawfile = folder / "model_stream.bits"
    stream = run_model(vvp, folder, {**base, "offset_ps": 0.0, "seed": 1}, STREAM_BITS, rawfile)

    result = subprocess.run([sys.executable, "-m", "estimator", str(rawfile)], cwd=ROOT,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise measure.MeasureError(f"the estimator refused the model stream: {result.stderr.strip()}")
    estimate = read_estimator(result.stdout)
    if estimate["count"] != STREAM_BITS:
        raise measure.MeasureError("the estimator read another count than the model wrote")

    return {
        "noiseless": noiseless,
        "worst_residual": worst_residual(converging),
        "residual_counts": residual_counts(converging),
        "convergence": converging,
        "min_entropy": worst_entropy(spread),
        "stream": stream,
        "estimate": estimate,
    }
