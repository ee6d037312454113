#!/usr/bin/env python3
# ==============================================================================
# net_caps.py    Wiring capacitance on the delay_pair twin nets
# ==============================================================================

import argparse
import re
import sys
from collections import defaultdict

STEMS  = ["in", "starved", "common", "tail", "mid", "restore"]
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE  = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([fpnum]?)", re.IGNORECASE)


class NetCapsError(Exception):
    pass


def parse_value(text):
    match = VALUE.fullmatch(text)
    if not match:
        raise ValueError(text)
    return float(match.group(1)) * SCALES[match.group(2).lower()]


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read_capacitors(path):
    try:
        with open(path) as netlist:
            lines = netlist.read().splitlines()
    except FileNotFoundError:
        raise NetCapsError(f"{path}: no such netlist") from None
    except (OSError, UnicodeDecodeError) as error:
        raise NetCapsError(f"{path}: not a readable netlist ({error})") from None
    if not any(line.lower().split()[:1] == [".subckt"] for line in lines):
        raise NetCapsError(f"{path}: no .subckt line")

    capacitors = []
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0][0] not in "Cc":
            continue
        if len(fields) < 4:
            raise NetCapsError(f"{path}:{number}: capacitor {fields[0]} has {len(fields)} fields, needs 4")
        try:
            value = parse_value(fields[3])
        except ValueError:
            raise NetCapsError(f"{path}:{number}: capacitor {fields[0]} value '{fields[3]}' does not parse") from None

        # A capacitor from a net to itself is shorted, so it is dropped before
        # its net is recorded as present.
        if fields[1] != fields[2]:
            capacitors.append((fields[1], fields[2], value))
    return capacitors


# ------------------------------------------------------------------------------
# Twin figures (fF)
# ------------------------------------------------------------------------------

def twin_figures(capacitors, stem, path="netlist"):
    totals = defaultdict(float)
    for first, second, value in capacitors:
        totals[first] += value
        totals[second] += value
    net_a, net_b = f"{stem}_a", f"{stem}_b"
    for net in (net_a, net_b):
        if net not in totals:
            raise NetCapsError(f"{path}: net {net} appears in no capacitor line")

    between = sum(value for first, second, value in capacitors if {first, second} == {net_a, net_b})
    total_a, total_b = totals[net_a] * 1e15, totals[net_b] * 1e15
    return total_a, total_b, total_a - total_b, between * 1e15


def main(argv=None):
    parser = argparse.ArgumentParser(description="Wiring capacitance on the delay_pair twin nets")
    parser.add_argument("netlist")
    parser.add_argument("stems", nargs="*", default=STEMS, metavar="stem")
    options = parser.parse_args(argv)

    try:
        capacitors = read_capacitors(options.netlist)
        rows = [(stem, *twin_figures(capacitors, stem, options.netlist)) for stem in options.stems]
    except NetCapsError as error:
        print(f"net_caps: {error}", file=sys.stderr)
        return 2

    # Adding zero after rounding prints a tiny negative difference as 0.00
    print(f"{'stem':<10}{'A (fF)':>10}{'B (fF)':>10}{'A-B (fF)':>10}{'A to B (fF)':>13}")
    for stem, *figures in rows:
        total_a, total_b, difference, between = (round(figure, 2) + 0.0 for figure in figures)
        print(f"{stem:<10}{total_a:>10.2f}{total_b:>10.2f}{difference:>10.2f}{between:>13.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
