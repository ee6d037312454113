# ==============================================================================
# resolution_post.py    Peak, resolution and strobe figures of one run
# ==============================================================================
"""Figures of the resolution bench, from the tables its deck wrote.

Run in the deck's run folder (SIGNOFF_DIR) after ngspice. Exits non-zero when
a table is missing or a figure cannot be measured.
"""

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

WINDOW_START = 5.9e-9       # second clock cycle
COLUMNS = ["v(xcore.in_a)", "v(xcore.in_b)", "v(xcore.q)", "v(xcore.qb)",
           "v(xcore.strobe)", "v(bit)"]


# ------------------------------------------------------------------------------
# One code
# ------------------------------------------------------------------------------

def code_figures(path, vdd):
    data = measure.read_wrdata(path, COLUMNS)
    time = data["time"]
    in_a, in_b = data["v(xcore.in_a)"], data["v(xcore.in_b)"]
    strobe = data["v(xcore.strobe)"]
    half = vdd / 2

    rise_a = measure.first_crossing(time, in_a, half, "rise", WINDOW_START)
    rise_b = measure.first_crossing(time, in_b, half, "rise", WINDOW_START)
    fall_a = measure.first_crossing(time, in_a, half, "fall", rise_a)
    fall_b = measure.first_crossing(time, in_b, half, "fall", rise_b)
    strobe_fall = measure.first_crossing(time, strobe, half, "fall", WINDOW_START)
    strobe_rise = measure.first_crossing(time, strobe, half, "rise", strobe_fall)

    return {
        "d": rise_b - rise_a,
        "t_res": measure.resolution_time(time, in_a, in_b, data["v(xcore.q)"],
                                         data["v(xcore.qb)"], vdd, WINDOW_START,
                                         strobe_rise),
        "window": strobe_rise - max(rise_a, rise_b),
        "lead": min(fall_a, fall_b) - strobe_rise,
        "precharge": min(rise_a, rise_b) - strobe_fall,
    }


def read_codes(path):
    bits = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    if not lines or lines[0].split() != ["code", "bit"]:
        raise measure.MeasureError(f"{path}: no header line")
    for line in lines[1:]:
        words = line.split()
        if len(words) != 2:
            raise measure.MeasureError(f"{path}: unparsed line {line!r}")
        try:
            bits[int(words[0])] = float(words[1])
        except ValueError as error:
            raise measure.MeasureError(f"{path}: unparsed line {line!r}") from error
    return bits


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def figures(folder):
    folder = Path(folder)
    vdd = measure.read_figures(folder / "supply.txt")["vdd"]
    bits = read_codes(folder / "codes.txt")
    runs = {code: code_figures(folder / f"run_{code}.txt", vdd) for code in sorted(bits)}

    ones = [code for code, level in bits.items() if level > vdd / 2]
    if not ones or min(ones) == 0:
        raise measure.MeasureError("the bit does not change across the code range")
    flip = min(ones)

    # peak by a fit of the curve on both sides of the flip
    near = [code for code in range(flip - 2, flip + 2) if code in runs]
    finite = [code for code in near if math.isfinite(runs[code]["t_res"])]
    notes = []
    if len(finite) >= 3:
        d_peak, tau, _ = measure.fit_peak([runs[c]["d"] for c in finite],
                                          [runs[c]["t_res"] for c in finite])
    else:
        d_peak = (runs[flip - 1]["d"] + runs[flip]["d"]) / 2
        tau = math.nan
        notes.append("note: fewer than three resolved codes beside the flip, "
                     "peak taken midway between the flip codes")

    peak_code = min(runs, key=lambda code: abs(runs[code]["d"] - d_peak))
    beside = [peak_code - 1, peak_code + 1]
    missing = [code for code in beside if code not in runs]
    if missing:
        raise measure.MeasureError(f"no run at codes {missing} beside the peak")

    strobe_codes = [code for code in (0, 64, 127) if code in runs]
    if len(strobe_codes) != 3:
        raise measure.MeasureError("codes 0, 64 and 127 were not all run")

    result = {
        "peak_code": peak_code,
        "flip_code": flip,
        "d_mid_ps": runs[64]["d"] * 1e12,
        "peak_d_ps": d_peak * 1e12,
        "peak_offset_ps": (d_peak - runs[64]["d"]) * 1e12,
        "peak_abs_d_ps": abs(d_peak) * 1e12,
        "tau_ps": tau * 1e12,
        "t_peak_ns": runs[peak_code]["t_res"] * 1e9,
        "t_one_step_ns": measure.worst(runs[c]["t_res"] for c in beside) * 1e9,
        "strobe_window_ns": measure.worst((runs[c]["window"] for c in strobe_codes), min) * 1e9,
        "strobe_lead_ns": measure.worst((runs[c]["lead"] for c in strobe_codes), min) * 1e9,
        "precharge_lead_ns": measure.worst((runs[c]["precharge"] for c in strobe_codes), min) * 1e9,
    }
    return result, notes


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        result, notes = figures(folder)
    except measure.MeasureError as error:
        print(f"resolution_post: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(note)
    failed = False
    for name, value in result.items():
        if name == "tau_ps" and not math.isfinite(value):
            continue
        if isinstance(value, float) and not math.isfinite(value):
            print(f"resolution_post: {name} could not be measured (latch unresolved)",
                  file=sys.stderr)
            failed = True
            continue
        print(f"{name} = {value:.6g}")

    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
