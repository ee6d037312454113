#!/usr/bin/env python3
# ==============================================================================
# nand_latch.py    Drawn NAND SR latch, mirrored, with dummies
# ==============================================================================
# Run under $PYTHON_EXE with a TMPDIR of its own: nand_latch.py [GDS]

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cells  # noqa: E402
from cells import crossed_tracks, dummy, strap  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# Gate A sits left of x = 0 and gate B is its mirror image. Each column's PMOS
# and NMOS share one poly line: qb, in_a, in_b, q from left to right.
# Interdigitated A and B devices would make xa and xb cross, and every
# femtofarad between those floating nodes moves the peak with the previous bit
# (history), so each gate keeps its stack to itself. The output tracks swap
# heights at x = 0 to keep q and qb equal.

COLUMNS    = [-2.295, -1.275, -0.255, 0.255, 1.275, 2.295]   # Act.b, shared pair in the middle
HALF_WIDTH = 2.70                                            # outer dummy Activ edge

TIE_SPACE  = 0.42    # ptap Activ to the lowest NMOS Activ
TIE_HEIGHT = 0.78    # ptap1 minimum
N_TOP      = 2.70    # NMOS Activ tops, aligned on the channel
P_BOTTOM   = 3.38    # PMOS Activ bottoms
P_WIDTH    = 1.0
WELL_TIE   = 5.03    # ntap Activ bottom, clear of the PMOS pSD
WELL_HEIGHT = 1.0    # ntap1 at 1 um keeps its nBuLay at NBL.a

GATE_Y     = 3.04    # poly contacts of all four gate columns
GATE_OUT   = 1.88    # q and qb gate contacts, clear of the dummy poly (Gat.b)
DROP_OUT   = 1.98    # their Metal2 drops, clear of the drain verticals
LOW_P      = 4.72    # output tracks above the PMOS row, clear of the input gates
HIGH_P     = 5.14
N_VIA      = 2.45    # NMOS drains up to the output tracks
STACK_Y    = 2.28    # Metal1 bridge of each stack node
N_PAD      = 1.48    # NMOS dummy gate contacts, below their Activ
P_PAD      = 4.60    # PMOS dummy gate contacts, above their Activ
INPUT_M2   = (0.29, 0.52)   # Mn.d area on a lone pad

# ------------------------------------------------------------------------------
# Devices of ip/nand_latch.spice, in column order
# ------------------------------------------------------------------------------
# XMNA1 and XMNA2 differ in width, so their xa diffusions are drawn apart and
# bridged: abutted, the wider Activ would pass XMNA1's poly end at 0.04 um
# (Gat.d).

#   device    w (um)
PMOS_ROW = [
    ("dummy", 1.0),    # as its neighbour, for an equal edge
    ("XMPA1", 1.0),    # schematic sizes from here on
    ("XMPA2", 1.0),
    ("XMPB2", 1.0),
    ("XMPB1", 1.0),
    ("dummy", 1.0),
]
NMOS_ROW = [
    ("dummy", 1.0),    # as its neighbour, for an equal edge
    ("XMNA1", 1.0),    # schematic sizes from here on
    ("XMNA2", 1.5),
    ("XMNB2", 1.5),
    ("XMNB1", 1.0),
    ("dummy", 1.0),
]


def gate_contact(drawing, device, x, drop, track_y):
    """Gate column to a contact beside it, then on Metal2 from drop up to a
    track."""
    drawing.gate_stub(device, 0, x, GATE_Y)
    drawing.poly_contact(x, GATE_Y)
    drawing.via1(drop, GATE_Y, cells.VIA_M1, (cells.WIRE, 0.29))
    strap(drawing, drop, GATE_Y - cells.VIA_REACH, track_y + cells.WIRE / 2, cells.WIRE, "Metal2")


def draw(path):
    drawing = cells.Drawing("nand_latch")

    # Rows
    pmos = [drawing.device("pmos", x, P_BOTTOM, w) for x, (_, w) in zip(COLUMNS, PMOS_ROW)]
    nmos = [drawing.device("nmos", x, N_TOP, w, top=True) for x, (_, w) in zip(COLUMNS, NMOS_ROW)]
    pa1, pa2, pb2, pb1 = pmos[1:5]
    na1, na2, nb2, nb1 = nmos[1:5]
    n_bottom = min(device.activ.bottom for device in nmos)

    # Ties and rails
    tie_bottom = n_bottom - TIE_SPACE - TIE_HEIGHT
    drawing.tie("ptap1", -HALF_WIDTH, tie_bottom, 2 * HALF_WIDTH, TIE_HEIGHT)
    vss = drawing.box("Metal1", -HALF_WIDTH, tie_bottom + 0.09, HALF_WIDTH, tie_bottom + TIE_HEIGHT - 0.09)
    drawing.tie("ntap1", -HALF_WIDTH, WELL_TIE, 2 * HALF_WIDTH, WELL_HEIGHT)
    vdd = drawing.box("Metal1", -HALF_WIDTH, WELL_TIE + 0.03, HALF_WIDTH, WELL_TIE + WELL_HEIGHT - 0.03)
    drawing.box("NWell", -HALF_WIDTH - 0.31, P_BOTTOM - 0.31, HALF_WIDTH + 0.31, WELL_TIE + WELL_HEIGHT + 0.24)

    # Dummies
    for row, rail, pad in ((pmos, vdd.bottom, P_PAD), (nmos, vss.top, N_PAD)):
        dummy(drawing, row[0], rail, pad)
        dummy(drawing, row[-1], rail, pad)

    # Supplies
    for x in (pa1.strips[0], pa2.strips[1], pb1.strips[1]):
        strap(drawing, x, P_BOTTOM + P_WIDTH - 0.05, vdd.bottom)
    strap(drawing, na2.strips[1], vss.top, n_bottom + 0.05)

    # Gate columns
    for upper, lower in zip(pmos[1:5], nmos[1:5]):
        drawing.gate_bridge(upper, lower)

    # Inputs
    for device, name in ((pa2, "in_a"), (pb2, "in_b")):
        x = device.gates[0]
        drawing.poly_contact(x, GATE_Y)
        drawing.via1(x, GATE_Y, cells.METAL_PAD, INPUT_M2)
        drawing.label(name, "Metal2.label", x, GATE_Y)

    # Stack nodes
    drawing.box("Metal1", na1.strips[1] - 0.08, STACK_Y - 0.08, na2.strips[0] + 0.08, STACK_Y + 0.08)
    drawing.box("Metal1", nb2.strips[1] - 0.08, STACK_Y - 0.08, nb1.strips[0] + 0.08, STACK_Y + 0.08)

    # Outputs and cross-coupling
    for pmos_drains, nmos_drain in (((pa1.strips[1], pa2.strips[0]), na1.strips[0]),
                                    ((pb2.strips[1], pb1.strips[0]), nb1.strips[1])):
        for x in pmos_drains:
            strap(drawing, x, P_BOTTOM + P_WIDTH - 0.05, LOW_P)
            drawing.via1(x, LOW_P)
        drawing.via1(nmos_drain, N_VIA)
        strap(drawing, nmos_drain, N_VIA - cells.VIA_REACH, LOW_P + cells.WIRE / 2, cells.WIRE, "Metal2")
    gate_contact(drawing, pa1, -GATE_OUT, -DROP_OUT, HIGH_P)
    gate_contact(drawing, pb1, GATE_OUT, DROP_OUT, HIGH_P)
    half = cells.WIRE / 2
    crossed_tracks(drawing, HIGH_P, LOW_P,
                   (-DROP_OUT - half, nb1.strips[1] + half),
                   (na1.strips[0] - half, DROP_OUT + half))

    # Port labels
    drawing.label("q", "Metal2.label", pa1.strips[1], LOW_P)
    drawing.label("qb", "Metal2.label", pb1.strips[0], LOW_P)
    drawing.label("vdd", "Metal1.label", 0, (vdd.bottom + vdd.top) / 2)
    drawing.label("vss", "Metal1.label", 0, (vss.bottom + vss.top) / 2)
    return drawing.write(path)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/nand_latch.gds"
    print(f"nand_latch: wrote {draw(target)}")
