#!/usr/bin/env python3
# ==============================================================================
# delay_pair.py    Drawn delay pair, stages mirrored, tails in common centroid
# ==============================================================================
# Run under $PYTHON_EXE with a TMPDIR of its own: delay_pair.py [GDS]. The
# stage of each matched device goes beside the GDS, for the plot.

import json
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cells  # noqa: E402
from cells import db, dummy, strap, track  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# Stage A sits left of x = 0 and stage B is its mirror image, so each borders
# the other and the cell edge alike. Stage S and the shared bias devices form
# a second strip above them, which borders both stages along their whole
# width. In each strip an NMOS row and a PMOS row face four Metal2 channels:
# NMOS diffusion below its row, NMOS gates above it, PMOS gates below the PMOS
# row and PMOS diffusion above it. Each net holds one track in each channel it
# uses, and a Metal3 column joins its tracks. The tail array lies below both
# strips, the decoupling PMOS on top.

PITCH      = 0.42    # tracks and columns, Mn.a plus Mn.b
DEVICE_GAP = 0.26    # Activ to Activ in a row, strips 0.56 apart
SELECT_GAP = 0.70    # Activ to Activ where the pSD of two devices stays apart (pSD.b)
GAP_DUMMIES = 4.0    # a gap this wide in a row gets a dummy against each side
BLOCK_GAP  = 1.00    # between the dummies of stages A and B
STRIP_GAP  = 0.80    # ntap Activ of the stage strip to the ptap Activ of the strip above
TRACK_EDGE = 0.45    # outermost track centre to its row or rail
PAD_RISE   = 0.37    # gate contact centre beyond the tallest Activ
TIE_HEIGHT = 0.78    # ptap1 minimum
WELL_TIE   = 1.00    # ntap1 at 1 um keeps its nBuLay at NBL.a
TIE_SPACE  = 0.42    # ptap Activ to NMOS Activ
WELL_SPACE = 0.65    # ntap Activ to PMOS Activ, clear of the PMOS pSD
MIN_TRACK  = 0.80    # Mn.d area on a 0.2 um track
RAIL_PAD   = (0.29, 0.50)   # Mn.d area on a lone via pad
BAR_LINE   = 0.22    # Metal1 over a gate bar, V1.c beside a via
GATE_GAP   = 0.25    # extra between the NMOS and PMOS gate channels, whose drops meet head on (M1.b)
DROP       = 0.21    # gate drops as wide as the via pad, which leaves no notch (M1.b) by the contact

SHARED = {"ND": ["rest"], "NG": ["cascode"], "PG": ["bias_p"], "PD": []}

# ------------------------------------------------------------------------------
# Stage devices, left (outer) to right, with their strips left to right
# ------------------------------------------------------------------------------
# {s} is the stage letter and {out} the stage output: in_a and in_b drive the
# latch, out_s drives the strobe NOR. A PMOS is centred on the NMOS that it
# stands over where the row leaves room, which keeps starved, restore and mid
# short across the two rows.

#   device       w      l     ng  gate           strips
STAGE_NMOS = [
    ("XMk{s}",   8.0,   1.0,  4,  "cascode",     "tail_{s} common_{s} tail_{s} common_{s} tail_{s}"),  # cascode, four 2 um fingers
    ("XMd{s}1",  3.0,   0.13, 2,  "edgen_{s}",   "rest common_{s} rest"),    # dump while the edge is low, two fingers
    ("XMd{s}2",  0.5,   0.13, 1,  "restore_{s}", "rest common_{s}"),         # dump after the trip
    ("XMp{s}",   4.0,   0.13, 2,  "mid_{s}",     "common_{s} y_{s} common_{s}"),  # arm, two fingers
    ("XMo{s}",   4.0,   0.13, 2,  "edge_{s}",    "y_{s} starved_{s} y_{s}"),  # race switch, two fingers
    ("XMh{s}1",  0.3,   0.13, 1,  "restore_{s}", "starved_{s} hold_{s}"),    # hold
    ("XMh{s}2",  0.3,   0.13, 1,  "edge_{s}",    "hold_{s} vss"),            # hold release
    ("XMr{s}n",  0.4,   0.6,  1,  "starved_{s}", "vss restore_{s}"),         # restoring inverter
    ("XMm{s}n",  1.0,   0.2,  1,  "restore_{s}", "vss mid_{s}"),             # mid inverter
    ("XMq{s}n",  1.5,   0.13, 1,  "mid_{s}",     "vss {out}"),               # driver
    ("XMi{s}n",  0.5,   0.2,  1,  "edge_{s}",    "vss edgen_{s}"),           # dump drive
]

#   device       w      l     ng  gate           strips                  over
STAGE_PULL_PMOS = [
    ("XMu{s}1",  2.4,   0.5,  1,  "bias_p",      "vdd pull_{s}1",        "XMo{s}"),   # pull-up source
    ("XMg{s}1",  0.3,   0.13, 1,  "edge_{s}",    "pull_{s}1 starved_{s}", "XMh{s}1"),  # pull-up switch
]
STAGE_PMOS = [
    ("XMr{s}p",  3.0,   0.2,  1,  "starved_{s}", "vdd restore_{s}",      "XMr{s}n"),  # restoring inverter
    ("XMm{s}p",  2.0,   0.2,  1,  "restore_{s}", "vdd mid_{s}",          "XMm{s}n"),  # mid inverter
    ("XMq{s}p",  3.0,   0.13, 1,  "mid_{s}",     "vdd {out}",            "XMq{s}n"),  # driver
    ("XMi{s}p",  1.0,   0.2,  1,  "edge_{s}",    "vdd edgen_{s}",        "XMi{s}n"),  # dump drive
]

# Dummy NOR inputs load edge_a and edge_b as the strobe NOR loads edge_s.

#   device       w      l     ng  gate           strips
RACE_NOR_NMOS = [
    ("XMf{s}n2", 0.5,   0.13, 1,  "edge_{s}",    "vss dummy_{s}"),           # as the strobe NOR
    ("XMf{s}n1", 0.5,   0.13, 1,  "vss",         "dummy_{s} vss"),           # dummy input, off
]

#   device       w      l     ng  gate           strips                  over
RACE_NOR_PMOS = [
    ("XMf{s}p1", 2.0,   0.13, 1,  "vss",         "vdd nor_{s}",          "XMf{s}n2"),  # dummy input, on
    ("XMf{s}p2", 2.0,   0.13, 1,  "edge_{s}",    "nor_{s} dummy_{s}",    "XMf{s}n1"),  # as the strobe NOR
]

# ------------------------------------------------------------------------------
# Stage S, the strobe NOR and the shared bias
# ------------------------------------------------------------------------------

#   device       w      l     ng  gate           strips
BIAS_NMOS = [
    ("XMf",      8.0,   0.5,  4,  "rest_g",      "rest vdd rest vdd rest"),  # follower, four 2 um fingers
    ("XMg1",     0.3,   8.0,  1,  "rest_g",      "rest_g rest_m"),           # upper rest diode
    ("XMg2",     0.3,   8.0,  1,  "rest_m",      "rest_m vss"),              # lower rest diode
    ("XMbn",     0.5,   8.0,  1,  "cascode",     "vss cascode"),             # cascode diode
]
STROBE_NMOS = [
    ("XMfsn1",   0.5,   0.13, 1,  "out_s",       "vss strobe"),              # strobe NOR
    ("XMfsn2",   0.5,   0.13, 1,  "edge_s",      "strobe vss"),              # strobe NOR
]

#   device       w      l     ng  gate           strips                  over
BIAS_PMOS = [
    ("XMgp",     1.0,   2.0,  1,  "bias_p",      "rest_g vdd",           "XMg1"),     # rest diode feed
    ("XMbp",     1.0,   2.0,  1,  "bias_p",      "vdd cascode",          "XMbn"),     # cascode feed
]
SECOND_PULL_PMOS = [
    ("XMgs2",    0.3,   0.13, 1,  "edge_s",      "starved_s pull_s2",    ""),         # second pull-up
    ("XMus2",    2.4,   0.5,  1,  "bias_p",      "pull_s2 vdd",          ""),         # second pull-up
]
STROBE_PMOS = [
    ("XMfsp1",   2.0,   0.13, 1,  "out_s",       "vdd nor_s",            "XMfsn1"),   # strobe NOR
    ("XMfsp2",   2.0,   0.13, 1,  "edge_s",      "nor_s strobe",         "XMfsn2"),   # strobe NOR
]

# ------------------------------------------------------------------------------
# Tracks and columns, placed by hand
# ------------------------------------------------------------------------------
# Each channel lists its nets bottom up, the shared ones first. The starved,
# restoring and mid nets sit nearest their rows. {s} is the stage letter of
# A and B, whose drawings are mirror images.

TRACKS = {
    "AB": {"ND": "rest hold_{s} tail_{s} edgen_{s} dummy_{s} common_{s} y_{s} in_{s} mid_{s} restore_{s} starved_{s}",
           "NG": "cascode starved_{s} restore_{s} mid_{s} vss edge_{s} edgen_{s}",
           "PG": "bias_p vss edge_{s} mid_{s} restore_{s} starved_{s}",
           "PD": "starved_{s} restore_{s} mid_{s} in_{s} nor_{s} dummy_{s} edgen_{s} pull_{s}1"},
    "S":  {"ND": "rest strobe edgen_s hold_s tail_s cascode rest_m rest_g vdd common_s y_s out_s mid_s restore_s "
                 "starved_s",
           "NG": "cascode starved_s restore_s mid_s out_s rest_g rest_m edgen_s edge_s",
           "PG": "bias_p edge_s out_s mid_s restore_s starved_s",
           "PD": "starved_s restore_s mid_s out_s rest_g cascode pull_s1 pull_s2 edgen_s nor_s strobe"},
}

# Metal3 column x (um) of each net that leaves one channel: stage A's, which
# stage B mirrors, and stage S's, a pair where a column and its mirror image
# carry the net past stages A and B, so that A and B pass under equal Metal3.
# The starved columns keep two slots free each side: beside the dump drive's
# column a starved node carried 2.8 fF of a switching net. The tail columns
# stand between the drain strips of the tail rows.
COLUMNS = {
    "AB": {"vss": -22.16, "dummy_{s}": -22.58, "edgen_{s}": -19.64, "edge_{s}": -15.44, "tail_{s}": -15.02,
           "starved_{s}": -5.36, "restore_{s}": -4.10, "mid_{s}": -3.26, "in_{s}": -2.00},
    "S":  {"vdd": -24.355, "rest_g": -22.675, "rest_m": -13.015, "rest": (-6.715, 6.715), "cascode": (7.145, -7.145),
           "bias_p": (7.985, -7.985), "tail_s": (13.445, -13.445), "starved_s": 15.965, "edgen_s": 17.225,
           "edge_s": 18.065, "restore_s": 20.165, "mid_s": 21.005, "out_s": 23.525, "strobe": 24.365},
}
SUPPLY_COLUMNS = {"vdd": 11.335, "vss": 26.875}   # mirrored pairs through both strips, a free slot each side (M2.b)
BIAS_COLUMN    = -0.835                          # bias_n through the tail rows' gate bars


# Stage S only times the strobe, so its inverters keep the fast minimum sizes.
STROBE_STAGE_SIZES = {"XMr{s}n": (0.4, 0.3), "XMr{s}p": (2.0, 0.15), "XMm{s}n": (1.0, 0.13),
                      "XMm{s}p": (2.0, 0.13), "XMi{s}n": (0.5, 0.13), "XMi{s}p": (1.0, 0.13)}


# Order of stages A and B, outer end first: the racing devices (arm, race
# switch, restoring and mid inverters, driver) stand at the inner end, next
# to their twins across the axis.
RACING_NMOS = ("XMf{s}n1", "XMf{s}n2", "XMi{s}n", "XMd{s}1", "XMk{s}", "XMd{s}2", "XMh{s}2", "XMh{s}1", "XMp{s}",
               "XMo{s}", "XMr{s}n", "XMm{s}n", "XMq{s}n")
RACING_PMOS = ("XMf{s}p2", "XMf{s}p1", "XMi{s}p", "XMu{s}1", "XMg{s}1", "XMr{s}p", "XMm{s}p", "XMq{s}p")


def pick(rows, names):
    by_name = {row[0]: row for row in rows}
    return [by_name[name] for name in names]


def expand(rows, letter, out):
    """Stage device rows with the stage's nets filled in."""
    sized = [(name, *STROBE_STAGE_SIZES[name], *rest) if letter == "s" and name in STROBE_STAGE_SIZES
             else (name, w, l, *rest) for name, w, l, *rest in rows]
    return [(name.format(s=letter), w, l, ng, gate.format(s=letter, out=out),
             strips.format(s=letter, out=out).split(), *(text.format(s=letter) for text in over))
            for name, w, l, ng, gate, strips, *over in sized]


def activ_width(l, ng):
    return ng * (l + 0.38) + 0.30


# ------------------------------------------------------------------------------
# Stage blocks
# ------------------------------------------------------------------------------

class Block:
    """One stage's two rows in its own frame: x runs from its outer end, and
    side = -1 mirrors the frame about x = 0."""

    def __init__(self, nmos, pmos, gap_dummies=True):
        self.rows = {"nmos": self.place(nmos)}
        self.rows["pmos"] = self.place(pmos, {dev["name"]: dev for dev in self.rows["nmos"]}, gap_dummies)
        self.width = max(row[-1]["left"] + activ_width(row[-1]["l"], 1) for row in self.rows.values())
        self.terminals = []
        for kind, row in self.rows.items():
            for device in row:
                if device["name"] == "dummy":
                    continue
                pitch = device["l"] + 0.38
                first = device["left"] + 0.34 + device["l"] / 2
                for index in range(device["ng"]):
                    channel = "NG" if kind == "nmos" else "PG"
                    self.terminals.append((channel, device["gate"], first + index * pitch, device, index))
                for index, net in enumerate(device["strips"]):
                    x = device["left"] + 0.15 + index * pitch
                    if kind == "nmos":
                        channel = "PTAP" if net == "vss" else "ND"
                    else:
                        channel = "NTAP" if net == "vdd" else "PD"
                    self.terminals.append((channel, net, x, device, index))

    @staticmethod
    def place(devices, below=None, gap_dummies=True):
        """Devices left to right, with a dummy as its neighbour at each end of
        the row and at each side of a gap, each over its NMOS where one is
        named."""
        def dummy_of(device):
            return {"name": "dummy", "w": device[1] / device[3], "l": device[2], "ng": 1, "gate": "", "strips": []}

        placed, left = [dict(dummy_of(devices[0]), left=0.0)], activ_width(devices[0][2], 1) + DEVICE_GAP
        for device in devices:
            name, w, l, ng, gate, strips, *over = device
            width = activ_width(l, ng)
            if over and over[0]:
                under = below[over[0]]
                centred = under["left"] + (activ_width(under["l"], under["ng"]) - width) / 2
                before = placed[-1]
                pair = activ_width(before["l"], 1) + activ_width(l, 1) + 2 * DEVICE_GAP + SELECT_GAP
                if gap_dummies and centred - left >= max(GAP_DUMMIES, pair):
                    placed.append(dict(dummy_of((0, before["w"] / before["ng"], before["l"], 1)), left=left))
                    placed.append(dict(dummy_of(device), left=centred - activ_width(l, 1) - DEVICE_GAP))
                    left = centred
                elif centred - left >= SELECT_GAP - DEVICE_GAP:
                    left = centred
            placed.append({"name": name, "w": w, "l": l, "ng": ng, "gate": gate, "strips": strips, "left": left})
            left += width + DEVICE_GAP
        placed.append(dict(dummy_of(devices[-1]), left=left))
        return placed


# ------------------------------------------------------------------------------
# Tail array, bottom to top
# ------------------------------------------------------------------------------
# Ten rows of 9 um long fingers in five pairs, each pair sharing its gate
# bar. An A B row is one ng=4 device whose first two fingers drain into tail_a
# and last two into tail_b; a B A row swaps them. Two pairs of A B and B A
# rows stand below stage S's pair and their mirror image above it, so A and
# B share one centroid with S, and every row holds both tails. A dummy stands
# at both ends of every row. Each tail has a Metal3 column on either side of
# x = 0, mirrored by the other tail's, joined on Metal4, and each takes the
# drain lines on its own side. The fingers keep the widths of the
# earlier drawing, within 12%, since the width sets a finger's current
# against the DAC's 0.3 um units.

TAIL_PAIRS = (("AB", "BA"), ("AB", "BA"), ("S", "S"), ("BA", "AB"), ("BA", "AB"))
TAIL_NETS  = {"A": "tail_a", "B": "tail_b", "S": "tail_s"}
TAIL_UNIT  = {"AB": (5.4, 9.0, 4),   # w, l, ng: 1.35 um fingers, sixteen a tail over eight rows
              "BA": (5.4, 9.0, 4),
              "S":  (2.7, 9.0, 3)}   # 0.9 um fingers, six over two rows, 5.4 um
TAIL_DUMMY = 1.0     # dummy gate length, the finger width of its row
BAR_GAP    = 0.66    # Activ to Activ across a shared gate bar
LINE_GAP   = 0.30    # half-row drain line end to x = 0
TWIN_SHIFT = 2.52    # a tail's second column stands this much nearer x = 0 than its first, mirrored
TWIN_JOIN  = 0.40    # Metal4 join above a drain line, clear of its via

DECOUPLING = (10.0, 5.0, 4)   # w, l, ng: four 2.5 um fingers, within the stage S strip


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class DelayPair:
    def __init__(self):
        self.drawing = cells.Drawing("delay_pair")
        self.stage_boxes = []

    # --------------------------------------------------------------------------
    # Tail array
    # --------------------------------------------------------------------------

    def tail_array(self, reach):
        """Tail rows; every ptap spans at least -reach..reach, the widest strip."""
        d = self.drawing
        width, l, ng = TAIL_UNIT["AB"]
        half = activ_width(l, ng) / 2
        self.edge_x = half + DEVICE_GAP + activ_width(TAIL_DUMMY, 1) + 0.50
        self.tie_half = max(self.edge_x + 0.60, reach)
        strips = {kind: [-activ_width(l, TAIL_UNIT[kind][2]) / 2 + 0.15 + index * (l + 0.38)
                         for index in range(TAIL_UNIT[kind][2] + 1)] for kind in ("AB", "S")}
        self.tail_strips = sorted(strips["AB"] + strips["S"])
        self.rails = [d.tie("ptap1", -self.tie_half, 0.0, 2 * self.tie_half, TIE_HEIGHT)]
        self.tail_lines = {net: [] for net in TAIL_NETS.values()}
        self.bias_bars = []
        top = TIE_HEIGHT
        for pair_index, pair in enumerate(TAIL_PAIRS):
            if pair_index:
                self.rails.append(d.tie("ptap1", -self.tie_half, top + TIE_SPACE, 2 * self.tie_half, TIE_HEIGHT))
                top = self.rails[-1].top
            lower = top + TIE_SPACE
            bar = lower + TAIL_UNIT[pair[0]][0] / TAIL_UNIT[pair[0]][2] + BAR_GAP / 2
            for index, kind in enumerate(pair):
                self.tail_row(kind, lower if index == 0 else bar + BAR_GAP / 2, index == 0, bar)
                top = bar + BAR_GAP / 2 + TAIL_UNIT[kind][0] / TAIL_UNIT[kind][2]
            self.bias_bars.append(bar)
        self.array_top = top + TIE_SPACE

    def tail_row(self, kind, bottom, rail_below, bar):
        """One tail row with its end dummies, source straps, drain lines and
        half of its gate bar."""
        d = self.drawing
        width, l, ng = TAIL_UNIT[kind]
        finger = width / ng
        half = activ_width(l, ng) / 2
        device = d.device("nmos", -half + 0.34 + l / 2, bottom, width, l, ng)
        top = device.activ.top
        if kind != "S":
            box = device.activ
            self.stage_boxes += [(kind[0], db.DBox(box.left, box.bottom, 0.0, box.top)),
                                 (kind[1], db.DBox(0.0, box.bottom, box.right, box.top))]
        rail_y = bottom - TIE_SPACE - 0.09 if rail_below else top + TIE_SPACE + 0.09

        def to_rail(x):
            strap(d, x, min(rail_y, bottom + 0.05), max(rail_y, top - 0.05))

        # Sources to the rail, drains to lines along the row centre: one line
        # across a row of stage S, one a half row for A and B, whose length
        # keeps the tail node's capacitance, which speeds the start of a race
        for index, x in enumerate(device.strips):
            if index % 2 == 0:
                to_rail(x)
        centre = (bottom + top) / 2
        reach = max(self.tail_strips) + cells.VIA_REACH
        for x, letter in zip(device.strips[1::2], kind if kind != "S" else "SS"):
            d.via1(x, centre)
            side = 0 if kind == "S" else (1 if x > 0 else -1)
            if kind != "S" or x < 0:
                track(d, centre, *sorted((side * reach, side * LINE_GAP)) if side else (-reach, reach))
                self.tail_lines[TAIL_NETS[letter]].append((side, centre))

        # Gate bar, drawn with the lower row of the pair
        if rail_below:
            d.box("GatPoly", device.gates[0] - l / 2, bar - 0.15, device.gates[-1] + l / 2, bar + 0.15)
            for x in device.gates:
                d.centred("Cont", x, bar, cells.CONT, cells.CONT)
            d.box("Metal1", device.gates[0] - 0.30, bar - BAR_LINE / 2, device.gates[-1] + 0.30, bar + BAR_LINE / 2)

        # End dummies, gate and diffusions on vss
        for sign in (-1, 1):
            left = half + DEVICE_GAP if sign > 0 else -half - DEVICE_GAP - activ_width(TAIL_DUMMY, 1)
            dummy_device = d.device("nmos", left + 0.34 + TAIL_DUMMY / 2, bottom, finger, TAIL_DUMMY, 1)
            for x in dummy_device.strips:
                to_rail(x)
            gate_x = dummy_device.gates[0]
            d.gate_extension(dummy_device, 0, bar)
            if not rail_below:
                continue
            d.poly_contact(gate_x, bar)
            d.box("Metal1", min(gate_x, sign * self.edge_x), bar - BAR_LINE / 2,
                  max(gate_x, sign * self.edge_x), bar + BAR_LINE / 2)

    def tie_straps(self, top_rail):
        """Metal1 beside both ends of the tail rows, from the lowest tie up to
        top_rail."""
        for x in (-self.edge_x, self.edge_x):
            strap(self.drawing, x, self.rails[0].bottom + 0.09, top_rail.top - 0.09, 0.30)

    # --------------------------------------------------------------------------
    # Columns
    # --------------------------------------------------------------------------

    def column(self, x, ys):
        strap(self.drawing, x, min(ys) - cells.VIA_REACH, max(ys) + cells.VIA_REACH, cells.WIRE, "Metal3")

    def stacked_via(self, x, y, metal1=cells.VIA_M1):
        self.drawing.via1(x, y, metal1, RAIL_PAD)
        self.drawing.via2(x, y, RAIL_PAD)

    # --------------------------------------------------------------------------
    # Stage rows and channels
    # --------------------------------------------------------------------------

    def stages(self, blocks, base):
        d = self.drawing
        orders = {name: {channel: nets.format(s=name.lower()).split() for channel, nets in
                         TRACKS["S" if name == "S" else "AB"].items()} for name in blocks}
        depth = {channel: max(len(order[channel]) for order in orders.values()) for channel in SHARED}
        nmos_height = max(dev["w"] / dev["ng"] for block, _, _ in blocks.values() for dev in block.rows["nmos"])
        pmos_height = max(dev["w"] / dev["ng"] for block, _, _ in blocks.values() for dev in block.rows["pmos"])

        # Heights
        tie = d.tie("ptap1", -self.tie_half, base, 2 * self.tie_half, TIE_HEIGHT)
        tie_m1 = (tie.bottom + 0.09, tie.top - 0.09)
        nd0 = tie_m1[1] + TRACK_EDGE
        n_bottom = nd0 + (depth["ND"] - 1) * PITCH + TRACK_EDGE
        n_pad = n_bottom + nmos_height + PAD_RISE
        ng0 = n_pad + PITCH
        pg0 = ng0 + depth["NG"] * PITCH + GATE_GAP
        p_pad = pg0 + depth["PG"] * PITCH
        p_bottom = p_pad + PAD_RISE
        pd0 = p_bottom + pmos_height + TRACK_EDGE
        well_bottom = pd0 + (depth["PD"] - 1) * PITCH + TRACK_EDGE
        first = {"ND": nd0, "NG": ng0, "PG": pg0, "PD": pd0}

        left = min(origin + min(0, side * block.width) for block, origin, side in blocks.values())
        right = max(origin + max(0, side * block.width) for block, origin, side in blocks.values())
        well = d.tie("ntap1", left - 0.5, well_bottom, right - left + 1.0, WELL_TIE)
        well_m1 = (well.bottom + 0.03, well.top - 0.03)
        d.box("NWell", left - 0.80, p_bottom - 0.31, right + 0.80, well.top + 0.24)
        rails = {"PTAP": (tie.bottom + tie.top) / 2, "NTAP": (well.bottom + well.top) / 2}

        # Devices and their drops
        tracks, columns = {}, {}
        for name, (block, origin, side) in blocks.items():
            table = {net.format(s=name.lower()): x for net, x in COLUMNS["S" if name == "S" else "AB"].items()}
            at = lambda x, origin=origin, side=side: origin + side * x  # noqa: E731
            order = orders[name]
            slot_y = {(channel, net): first[channel] + index * PITCH
                      for channel, nets in order.items() for index, net in enumerate(nets)}
            placed = {}
            for kind, row in block.rows.items():
                for dev in row:
                    pitch = dev["l"] + 0.38
                    lead = dev["left"] + 0.34 + dev["l"] / 2
                    gate_x = at(lead if side > 0 else lead + (dev["ng"] - 1) * pitch)
                    edge = n_bottom if kind == "nmos" else p_bottom
                    device = d.device(kind, gate_x, edge, dev["w"], dev["l"], dev["ng"])
                    placed[id(dev)] = device
                    if name in "AB" and dev["name"] != "dummy":
                        self.stage_boxes.append((name, device.activ))
                    if dev["name"] == "dummy":
                        if kind == "nmos":
                            dummy(d, device, tie_m1[1], n_bottom - 0.35)
                        else:
                            dummy(d, device, well_m1[0], device.activ.top + 0.35)
            for channel, net, x_local, dev, index in block.terminals:
                device, x = placed[id(dev)], at(x_local)
                near = device.gates if channel in ("NG", "PG") else device.strips
                assert min(abs(x - point) for point in near) < 0.01, (dev["name"], channel, net)
                if channel == "PTAP":
                    strap(d, x, tie_m1[1] - 0.05, device.activ.bottom + 0.05)
                    continue
                if channel == "NTAP":
                    strap(d, x, device.activ.top - 0.05, well_m1[0] + 0.05)
                    continue
                y = slot_y[(channel, net)]
                gate = min(range(len(device.gates)), key=lambda k: abs(device.gates[k] - x))
                if channel == "ND":
                    strap(d, x, y - cells.VIA_REACH, device.activ.bottom + 0.05)
                elif channel == "PD":
                    strap(d, x, device.activ.top - 0.05, y + cells.VIA_REACH)
                elif channel == "NG":
                    d.gate_extension(device, gate, n_pad)
                    d.poly_contact(x, n_pad)
                    strap(d, x, n_pad, y + cells.VIA_REACH, DROP)
                else:
                    d.gate_extension(device, gate, p_pad)
                    d.poly_contact(x, p_pad)
                    strap(d, x, y - cells.VIA_REACH, p_pad, DROP)
                d.via1(x, y)
                key = ("shared" if net in SHARED[channel] else name, channel, net)
                tracks.setdefault(key, {"y": y, "xs": []})["xs"].append(x)

            # Columns of nets that leave one channel
            used = {}
            for channel, net, x_local, *_ in block.terminals:
                if channel in SHARED and not (net in SHARED[channel] and name != "S"):
                    used.setdefault(net, {}).setdefault(channel, []).append(x_local)
            for net, x in table.items():
                extra = []
                if net == "vss":
                    extra.append(("PTAP", rails["PTAP"]))
                if net == "vdd":
                    extra.append(("NTAP", rails["NTAP"]))
                if net in self.tail_lines:
                    extra.append(("TAIL", None))
                if net == "rest":
                    extra.append(("TOP", None))
                xs = [cells.snap(side * point) for point in (x if isinstance(x, tuple) else (x,))]
                columns[(name, net)] = {"net": net, "xs": xs, "ys": [], "extra": extra}
                for channel in used[net]:
                    key = (name, channel, net) if net not in SHARED[channel] else ("shared", channel, net)
                    tracks.setdefault(key, {"y": slot_y[(channel, net)], "xs": []})["xs"].extend(xs)
                    columns[(name, net)]["ys"].append(slot_y[(channel, net)])
                    for x in xs:
                        d.via2(x, slot_y[(channel, net)])

        # Tracks, the shared ones across every stage
        for (name, channel, net), wire in tracks.items():
            if name == "shared":
                low, high = left, right
            else:
                low, high = min(wire["xs"]) - 0.145, max(wire["xs"]) + 0.145
                if high - low < MIN_TRACK:
                    middle = (low + high) / 2
                    low, high = middle - MIN_TRACK / 2, middle + MIN_TRACK / 2
            track(d, wire["y"], low, high)
            wire["span"] = (low, high)

        return {"tie": tie, "well": well, "left": left, "right": right,
                "rails": rails, "tracks": tracks, "columns": columns}

    def draw_column(self, column, top_bar=None):
        d = self.drawing
        for x in column["xs"]:
            net, ys = column["net"], list(column["ys"])
            for kind, y in column["extra"]:
                if kind == "TAIL":
                    # Every tail column runs down to the lowest drain, so that
                    # tail_a and tail_b carry equal Metal3.
                    ys.append(min(y for drains in self.tail_lines.values() for _, y in drains))
                    for side, line in self.tail_lines[net]:
                        if side * x >= 0:
                            d.via2(x, line)
                            ys.append(line)
                elif kind == "TOP":
                    self.stacked_via(x, top_bar, (0.29, BAR_LINE))
                    ys.append(top_bar)
                elif kind == "VIA2":
                    d.via2(x, y)
                    ys.append(y)
                else:
                    self.stacked_via(x, y)
                    ys.append(y)
            self.column(x, ys)


def draw(path):
    pair = DelayPair()
    d = pair.drawing

    # Stage blocks
    nmos = pick(STAGE_NMOS + RACE_NOR_NMOS, RACING_NMOS)
    pmos = pick(STAGE_PULL_PMOS + STAGE_PMOS + RACE_NOR_PMOS, RACING_PMOS)
    stage_a = Block(expand(nmos, "a", "in_a"), expand(pmos, "a", "in_a"))
    stage_b = Block(expand(nmos, "b", "in_b"), expand(pmos, "b", "in_b"))
    # Stage S matches nothing, so its gaps keep no dummies, which would move
    # the strobe's timing.
    stage_s = Block(expand(BIAS_NMOS + STAGE_NMOS + STROBE_NMOS, "s", "out_s"),
                    expand(BIAS_PMOS + STAGE_PULL_PMOS + SECOND_PULL_PMOS + STAGE_PMOS + STROBE_PMOS,
                           "s", "out_s"), gap_dummies=False)
    half_a = BLOCK_GAP / 2 + stage_a.width

    # Tails
    pair.tail_array(max(half_a, stage_s.width / 2) + 1.30)

    # Stage strips
    lower = pair.stages({"A": (stage_a, -half_a, 1), "B": (stage_b, half_a, -1)}, pair.array_top)

    # Second tail columns, each mirroring the other tail's first, joined to
    # the first on Metal4 across the lowest rows
    first = lower["columns"][("A", "tail_a")]["xs"][0]
    second = -first - TWIN_SHIFT
    rows = sorted({y for drains in pair.tail_lines.values() for _, y in drains})
    for net, ends, y in (("tail_a", (first, second), rows[0]), ("tail_b", (-first, -second), rows[1])):
        pair.draw_column({"net": net, "xs": [ends[1]], "ys": [], "extra": [("TAIL", None)]})
        for x in ends:
            d.via3(x, y + TWIN_JOIN)
        track(d, y + TWIN_JOIN, min(ends) - cells.VIA_REACH, max(ends) + cells.VIA_REACH, layer="Metal4")

    upper = pair.stages({"S": (stage_s, -stage_s.width / 2, 1)}, lower["well"].top + STRIP_GAP)
    pair.tie_straps(lower["tie"])
    well = upper["well"]

    # Decoupling PMOS
    w, l, ng = DECOUPLING
    width = activ_width(l, ng)
    cap = d.device("pmos", -width / 2 + 0.34 + l / 2, well.top + WELL_SPACE, w, l, ng)
    for x in sorted(set(round(x, 3) for x in cap.strips)):
        strap(d, x, well.top - 0.10, cap.activ.bottom + 0.05)
    bar = cap.activ.top + BAR_GAP / 2
    d.box("GatPoly", cap.gates[0] - l / 2, bar - 0.15, cap.gates[-1] + l / 2, bar + 0.15)
    for x in sorted(set(round(x, 3) for x in cap.gates)):
        d.centred("Cont", x, bar, cells.CONT, cells.CONT)
    d.box("Metal1", cap.gates[0] - 0.30, bar - BAR_LINE / 2, cap.gates[-1] + 0.30, bar + BAR_LINE / 2)
    d.box("NWell", min(cap.activ.left, well.left) - 0.31, well.bottom, max(cap.activ.right, well.right) + 0.31,
          cap.activ.top + 0.31)

    # Shared nets between the strips, and the supply columns
    lower_tracks = lower["tracks"]
    for net in ("cascode", "rest", "bias_p"):
        channel = next(channel for channel, nets in SHARED.items() if net in nets)
        upper["columns"][("S", net)]["extra"].append(("VIA2", lower_tracks[("shared", channel, net)]["y"]))
    for net, rail in (("vdd", "NTAP"), ("vss", "PTAP")):
        x = SUPPLY_COLUMNS[net]
        pair.draw_column({"net": net, "xs": [-x, x], "ys": [],
                          "extra": [(rail, lower["rails"][rail]), (rail, upper["rails"][rail])]})

    # Columns of both strips
    for strip in (lower, upper):
        for column in strip["columns"].values():
            pair.draw_column(column, bar)

    # Tail bias column
    for y in pair.bias_bars:
        pair.stacked_via(BIAS_COLUMN, y, (0.29, BAR_LINE))
    pair.column(BIAS_COLUMN, pair.bias_bars)

    # Port labels
    for strip, name, channel, net in ((lower, "A", "NG", "edge_a"), (lower, "B", "NG", "edge_b"),
                                      (upper, "S", "NG", "edge_s"), (lower, "A", "ND", "tail_a"),
                                      (lower, "B", "ND", "tail_b"), (lower, "A", "ND", "in_a"),
                                      (lower, "B", "ND", "in_b"), (upper, "S", "ND", "strobe"),
                                      (lower, "shared", "PG", "bias_p")):
        wire = strip["tracks"][(name, channel, net)]
        d.label(net, "Metal2.label", (wire["span"][0] + wire["span"][1]) / 2, wire["y"])
    d.label("bias_n", "Metal1.label", 0.0, pair.bias_bars[len(pair.bias_bars) // 2])
    d.label("vdd", "Metal1.label", 0.0, lower["rails"]["NTAP"])
    d.label("vss", "Metal1.label", 0.0, lower["rails"]["PTAP"])
    # Stage of each matched device, for the layout plot
    path = d.write(path)
    boxes = [{"stage": stage, "box": [box.left, box.bottom, box.right, box.top]} for stage, box in pair.stage_boxes]
    path.with_suffix(".stages.json").write_text(json.dumps(boxes) + "\n")
    return path


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/delay_pair.gds"
    print(f"delay_pair: wrote {draw(target)}")
