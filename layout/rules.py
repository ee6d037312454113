#!/usr/bin/env python3
# ==============================================================================
# rules.py    LU.b and wide-metal spacing measured on a GDS
# ==============================================================================
# Usage: rules.py GDS... [--top CELL]; the top cell defaults to the file's stem.

import argparse
import bisect
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers and limits (um)
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":       (1, 0),
    "Cont":        (6, 0),
    "pSD":         (14, 0),
    "NWell":       (31, 0),
    "PWell.block": (46, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "Metal3":      (30, 0),
    "Metal4":      (50, 0),
    "Metal5":      (67, 0),
    "TopMetal2":   (134, 0),
}

TIE_REACH = 20.0     # LU.b

#   rule      layer        wider than  run above  space
WIDE_RULES = [
    ("M1.e",   "Metal1",    0.30,       1.0,       0.22),
    ("M1.f",   "Metal1",    10.0,       10.0,      0.60),
    ("M2.e",   "Metal2",    0.39,       1.0,       0.24),
    ("M2.f",   "Metal2",    10.0,       10.0,      0.60),
    ("M3.e",   "Metal3",    0.39,       1.0,       0.24),
    ("M3.f",   "Metal3",    10.0,       10.0,      0.60),
    ("M4.e",   "Metal4",    0.39,       1.0,       0.24),
    ("M4.f",   "Metal4",    10.0,       10.0,      0.60),
    ("M5.e",   "Metal5",    0.39,       1.0,       0.24),
    ("M5.f",   "Metal5",    10.0,       10.0,      0.60),
    ("TM2.bR", "TopMetal2", 5.0,        50.0,      5.0),
]

SEARCH     = 3.0     # spaces are reported out to this multiple of the limit
CIRCLE     = 256     # points of the polygon that stands in for a circle
RESOLUTION = 0.005   # um, bisection of the tie distance


class RulesError(Exception):
    """A GDS that cannot be judged."""


@dataclass
class Finding:
    cell:   str
    rule:   str
    passed: bool
    text:   str
    figure: float = None

    def line(self):
        return f"{self.cell} {self.rule} {'pass' if self.passed else 'violated'}: {self.text}"


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(path, top):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: not a readable GDS ({str(error).splitlines()[0]})") from None
    cell = layout.cell(top)
    if cell is None:
        raise RulesError(f"{path}: no cell named {top}")
    return layout, cell


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    shapes = db.Region(cell.begin_shapes_rec(index))
    shapes.merge()
    return shapes


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def circle(radius):
    return db.Polygon([db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE)),
                                round(radius * math.sin(2 * math.pi * k / CIRCLE))) for k in range(CIRCLE)])


def covered(area, ties, reach):
    """True when every point of area lies within reach (dbu) of ties. The
    circle is inscribed, so the reach errs short by at most 0.01%."""
    if reach <= 0:
        return (area - ties).is_empty()
    grown = ties.minkowski_sum(circle(reach))
    return (area - grown).is_empty()


def farthest_from_ties(area, ties, dbu):
    """Largest distance (um) from a point of area to the nearest tie."""
    if area.is_empty():
        return 0.0
    if ties.is_empty():
        return math.inf
    near, far = 0, 1
    span = area.bbox() + ties.bbox()
    limit = 2 * (span.width() + span.height())
    while not covered(area, ties, far):
        far *= 2
        if far > limit:
            return math.inf
    step = max(1, round(RESOLUTION / dbu))
    while far - near > step:
        middle = (near + far) // 2
        if covered(area, ties, middle):
            far = middle
        else:
            near = middle
    return far * dbu


def latch_up(layout, cell):
    activ, cont, psd, well, block = (region(layout, cell, name)
                                     for name in ("Activ", "Cont", "pSD", "NWell", "PWell.block"))
    n_plus = activ - psd - well

    # A P+ island counts whole once a Cont lands on it, since its silicided
    # Activ carries the contact's potential along the island. Islands with no
    # Cont float and are left out.
    ties = ((activ & psd) - well - block).overlapping(cont)

    if n_plus.is_empty():
        return Finding(cell.name, "LU.b", True, "no N+ Activ outside NWell")
    if ties.is_empty():
        return Finding(cell.name, "LU.b", False, "N+ Activ outside NWell but no contacted substrate tie", math.inf)
    distance = farthest_from_ties(n_plus, ties, layout.dbu)
    passed = distance <= TIE_REACH
    return Finding(cell.name, "LU.b", passed,
                   f"farthest N+ Activ from a contacted substrate tie {distance:.3f} um (at most {TIE_REACH:g} um)",
                   distance)


# ------------------------------------------------------------------------------
# Wide-metal spacing
# ------------------------------------------------------------------------------

def closest_beside_wide(metal, width, run, window, dbu):
    """Smallest space (um) that other metal keeps to a part of metal wider
    than width along a stretch of its edge longer than run, looked for out to
    window; None when there is no wide part, inf when no stretch is found."""
    half = round(width / dbu) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None

    # Facing pieces projected onto the wide edges. The projection metric keeps
    # a run to the parallel overlap, which a Euclidian reach past a corner
    # would lengthen. Unshielded, so two wide lines facing each other are
    # measured as well.
    pairs = metal.separation_check(wide, round(window / dbu), False, db.Region.Projection,
                                   None, None, None, False)
    pieces = [(pair.distance(), pair.second) for pair in pairs.each()]
    limit = round(run / dbu)

    # Pieces within a trial space are merged along the wide edge, so a
    # neighbour broken up by pads or steps is judged over its whole run.
    def outruns(space):
        stretches = db.Edges([edge for distance, edge in pieces if distance <= space]).merged()
        return any(edge.length() > limit for edge in stretches.each())

    # The figure is the smallest trial space whose stretch outruns the limit,
    # so a stretch at 0.23 um and 0.235 um reports 0.235 um.
    spaces = sorted({distance for distance, _ in pieces})
    first = bisect.bisect_left(spaces, True, key=outruns)
    return spaces[first] * dbu if first < len(spaces) else math.inf


def wide_spacing(layout, cell, rule, layer, width, run, space):
    metal = region(layout, cell, layer)
    window = SEARCH * space
    closest = closest_beside_wide(metal, width, run, window, layout.dbu)
    bound = f"(at least {space:g} um beside lines wider than {width:g} um over runs above {run:g} um)"
    if closest is None:
        return Finding(cell.name, rule, True, f"no {layer} wider than {width:g} um")
    if math.isinf(closest):
        return Finding(cell.name, rule, True, f"space over a long run none within {window:g} um {bound}", closest)
    return Finding(cell.name, rule, closest >= space - 1e-9, f"space over a long run {closest:.3f} um {bound}", closest)


# ------------------------------------------------------------------------------
# Command
# ------------------------------------------------------------------------------

def check(path, top=None):
    layout, cell = read(path, top or Path(path).stem)
    findings = [latch_up(layout, cell)]
    findings += [wide_spacing(layout, cell, *rule) for rule in WIDE_RULES]
    return findings


def main(argv=None):
    parser = argparse.ArgumentParser(description="LU.b and wide-metal spacing on GDS files")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--top", help="top cell, for a single GDS")
    options = parser.parse_args(argv)
    if options.top and len(options.gds) > 1:
        parser.error("--top needs exactly one GDS")

    violations = 0
    for path in options.gds:
        try:
            findings = check(path, options.top)
        except RulesError as error:
            print(f"rules: {error}", file=sys.stderr)
            return 2
        for finding in findings:
            print(finding.line())
        violations += sum(not finding.passed for finding in findings)
    print(f"rules: {violations} violation(s) in {len(options.gds)} GDS file(s)")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
