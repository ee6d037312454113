#!/usr/bin/env python3
# ==============================================================================
# judge_search.py    Verdict of the main run from its printed figures
# ==============================================================================
"""Main-run verdict from the figures in a search bench command log.

`signoff sim` exits 1 when any row of the search bench misses, a model row
too, so the main job judges the circuit by the limits of its own rows.
"""

import argparse
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "entropy.limits.toml"
FIGURES = ("converged_code", "residual_codes", "stream_faults", "raw_rate_mbps")
ROWS = {"residual_codes": "search_residual", "stream_faults": "function_corners",
        "raw_rate_mbps": "function_typical"}
RAW_BITS = "raw bits after the search:"


def limits(path):
    """min and max of each judged figure, from the rows that name it."""
    try:
        specs = tomllib.loads(Path(path).read_text()).get("spec", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise measure.MeasureError(f"cannot read {path}: {error}") from error
    found = {}
    for figure, row in ROWS.items():
        matches = [spec for spec in specs if spec.get("name") == row]
        if len(matches) != 1 or matches[0].get("figure") != f"search.{figure}":
            raise measure.MeasureError(f"{path}: no row {row} on search.{figure}")
        found[figure] = (matches[0].get("min"), matches[0].get("max"))
    return found


def judge(log_path, limits_path=LIMITS):
    """Lines to print and the list of failures."""
    figures = measure.read_figures(log_path)
    text = Path(log_path).read_text()
    bits = [line for line in text.splitlines() if line.startswith(RAW_BITS)]
    failures = [f"no figure {name} in {log_path}" for name in FIGURES if name not in figures]
    if len(bits) != 1:
        failures.append(f"no single line '{RAW_BITS}' in {log_path}")

    for figure, (low, high) in limits(limits_path).items():
        if figure not in figures:
            continue
        value = figures[figure]
        if low is not None and not value >= low:
            failures.append(f"{figure} = {value:g} is below {low:g} ({ROWS[figure]})")
        if high is not None and not value <= high:
            failures.append(f"{figure} = {value:g} is above {high:g} ({ROWS[figure]})")

    shown = [f"{name} = {figures[name]:g}" for name in FIGURES if name in figures] + bits
    return shown, failures


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("log", help="command.log of one search bench run")
    parser.add_argument("--limits", default=str(LIMITS))
    arguments = parser.parse_args()
    try:
        shown, failures = judge(arguments.log, arguments.limits)
    except measure.MeasureError as error:
        print(f"judge_search: {error}", file=sys.stderr)
        return 1
    for line in shown:
        print(line)
    for failure in failures:
        print(f"judge_search: {failure}", file=sys.stderr)
    print("search run: " + ("failed" if failures else "converged and streamed"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
