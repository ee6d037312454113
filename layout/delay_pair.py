#!/usr/bin/env python3
# ==============================================================================
# delay_pair.py    Drawn delay pair, stages mirrored, tails in common centroid
# ==============================================================================
# Run under $PYTHON_EXE with a TMPDIR of its own: delay_pair.py [GDS]

import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cells  # noqa: E402
from cells import dummy, strap, track  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

# ------------------------------------------------------------------------------
# Floorplan (um)
# ------------------------------------------------------------------------------
# Stage A sits left of x = 0, stage B is its mirror image and stage S, with the
# shared bias devices, lies between them, so it borders both alike. Under each
# stage an NMOS row and a PMOS row face four Metal2 channels: NMOS diffusion
# below its row, NMOS gates above it, PMOS gates below the PMOS row and PMOS
# diffusion above it. Each net holds one track in each channel it uses, and a
# Metal3 column joins its tracks. The tail array lies below, the decoupling
# PMOS on top.

PITCH      = 0.42    # tracks and columns, Mn.a plus Mn.b
DEVICE_GAP = 0.26    # Activ to Activ in a row, strips 0.56 apart
BLOCK_GAP  = 1.00    # between the dummies of neighbouring stages
TRACK_EDGE = 0.45    # outermost track centre to its row or rail
PAD_RISE   = 0.37    # gate contact centre beyond the tallest Activ
TIE_HEIGHT = 0.78    # ptap1 minimum
WELL_TIE   = 1.00    # ntap1 at 1 um keeps its nBuLay at NBL.a
TIE_SPACE  = 0.42    # ptap Activ to NMOS Activ
WELL_SPACE = 0.65    # ntap Activ to PMOS Activ, clear of the PMOS pSD
MIN_TRACK  = 0.80    # Mn.d area on a 0.2 um track
RAIL_PAD   = (0.29, 0.50)   # Mn.d area on a lone via pad
BAR_LINE   = 0.22    # Metal1 over a gate bar, V1.c beside a via

SHARED = {"ND": ["rest"], "NG": ["cascode"], "PG": ["bias_p"], "PD": []}

# ------------------------------------------------------------------------------
# Stage devices, left (outer) to right, with their strips left to right
# ------------------------------------------------------------------------------
# {s} is the stage letter and {out} the stage output: in_a and in_b drive the
# latch, out_s drives the strobe NOR.

#   device       w      l     ng  gate          strips
STAGE_NMOS = [
    ("XMk{s}",   4.0,   1.0,  1,  "cascode",    "tail_{s} common_{s}"),     # cascode
    ("XMd{s}1",  3.0,   0.13, 1,  "edgen_{s}",  "common_{s} rest"),         # dump while the edge is low
    ("XMd{s}2",  0.5,   0.13, 1,  "restore_{s}", "rest common_{s}"),        # dump after the trip
    ("XMp{s}",   2.0,   0.13, 1,  "mid_{s}",    "common_{s} y_{s}"),        # arm
    ("XMo{s}",   2.0,   0.13, 1,  "edge_{s}",   "y_{s} starved_{s}"),       # race switch
    ("XMh{s}1",  0.3,   0.13, 1,  "restore_{s}", "starved_{s} hold_{s}"),   # hold
    ("XMh{s}2",  0.3,   0.13, 1,  "edge_{s}",   "hold_{s} vss"),            # hold release
    ("XMi{s}n",  0.5,   0.13, 1,  "edge_{s}",   "vss edgen_{s}"),           # dump drive
    ("XMr{s}n",  0.4,   0.3,  1,  "starved_{s}", "vss restore_{s}"),        # restoring inverter
    ("XMm{s}n",  1.0,   0.13, 1,  "restore_{s}", "vss mid_{s}"),            # mid inverter
    ("XMq{s}n",  1.5,   0.13, 1,  "mid_{s}",    "vss {out}"),               # driver
]
STAGE_PMOS = [
    ("XMu{s}1",  2.4,   0.5,  1,  "bias_p",     "vdd pull_{s}1"),           # pull-up source
    ("XMg{s}1",  0.3,   0.13, 1,  "edge_{s}",   "pull_{s}1 starved_{s}"),   # pull-up switch
    ("XMi{s}p",  1.0,   0.13, 1,  "edge_{s}",   "vdd edgen_{s}"),           # dump drive
    ("XMr{s}p",  2.0,   0.15, 1,  "starved_{s}", "vdd restore_{s}"),        # restoring inverter
    ("XMm{s}p",  2.0,   0.13, 1,  "restore_{s}", "vdd mid_{s}"),            # mid inverter
    ("XMq{s}p",  3.0,   0.13, 1,  "mid_{s}",    "vdd {out}"),               # driver
]

# Dummy NOR inputs load edge_a and edge_b as the strobe NOR loads edge_s.
RACE_NOR_NMOS = [
    ("XMf{s}n2", 0.5,   0.13, 1,  "edge_{s}",   "vss dummy_{s}"),           # as the strobe NOR
    ("XMf{s}n1", 0.5,   0.13, 1,  "vss",        "dummy_{s} vss"),           # dummy input, off
]
RACE_NOR_PMOS = [
    ("XMf{s}p1", 2.0,   0.13, 1,  "vss",        "vdd nor_{s}"),             # dummy input, on
    ("XMf{s}p2", 2.0,   0.13, 1,  "edge_{s}",   "nor_{s} dummy_{s}"),       # as the strobe NOR
]

# ------------------------------------------------------------------------------
# Stage S, the strobe NOR and the shared bias
# ------------------------------------------------------------------------------

#   device       w      l     ng  gate          strips
BIAS_NMOS = [
    ("XMbn",     2.0,   2.0,  1,  "cascode",    "cascode vss"),             # cascode diode
    ("XMg2",     1.0,   2.0,  1,  "rest_m",     "vss rest_m"),              # lower rest diode
    ("XMg1",     1.0,   2.0,  1,  "rest_g",     "rest_m rest_g"),           # upper rest diode
    ("XMf",      8.0,   0.5,  4,  "rest_g",     "rest vdd rest vdd rest"),  # follower, four 2 um fingers
]
STROBE_NMOS = [
    ("XMfsn1",   0.5,   0.13, 1,  "out_s",      "vss strobe"),              # strobe NOR
    ("XMfsn2",   0.5,   0.13, 1,  "edge_s",     "strobe vss"),              # strobe NOR
]
BIAS_PMOS = [
    ("XMbp",     2.0,   0.5,  1,  "bias_p",     "vdd cascode"),             # cascode feed
    ("XMgp",     2.0,   0.5,  1,  "bias_p",     "rest_g vdd"),              # rest diode feed
]
SECOND_PULL_PMOS = [
    ("XMus2",    2.4,   0.5,  1,  "bias_p",     "vdd pull_s2"),             # second pull-up
    ("XMgs2",    0.3,   0.13, 1,  "edge_s",     "pull_s2 starved_s"),       # second pull-up
]
STROBE_PMOS = [
    ("XMfsp1",   2.0,   0.13, 1,  "out_s",      "vdd nor_s"),               # strobe NOR
    ("XMfsp2",   2.0,   0.13, 1,  "edge_s",     "nor_s strobe"),            # strobe NOR
]

# ------------------------------------------------------------------------------
# Tail array, bottom to top
# ------------------------------------------------------------------------------
# Every row is one ng=6 device of 0.5 um by 15 um fingers. The A and B rows
# run ABBA above stage S's rows and BAAB below, so both tails share one
# centroid, and S borders a B row below and an A row above. A dummy row closes
# each end. Each row's drain line spans the same width whichever tail it
# carries.

TAIL_ROWS  = "D" + "BAAB" * 3 + "S" * 6 + "ABBA" * 3 + "D"
TAIL_NETS  = {"A": "tail_a", "B": "tail_b", "S": "tail_s"}
TAIL_UNIT  = (3.0, 15.0, 6)   # w, l, ng: six 0.5 um fingers a row, 12 rows for A and B, 6 for S
BAR_GAP    = 0.66    # Activ to Activ across a shared gate bar
OUTER_BAR  = 0.90    # Activ to the next ptap across an outward dummy bar

DECOUPLING = (10.0, 5.0, 8)   # w, l, ng: eight 1.25 um fingers


def expand(rows, letter, out):
    """Stage device rows with the stage's nets filled in."""
    return [(name.format(s=letter), w, l, ng, gate.format(s=letter, out=out),
             strips.format(s=letter, out=out).split()) for name, w, l, ng, gate, strips in rows]


def activ_width(l, ng):
    return ng * (l + 0.38) + 0.30


# ------------------------------------------------------------------------------
# Stage blocks
# ------------------------------------------------------------------------------

class Block:
    """One stage's two rows in its own frame: x runs from its outer end, and
    side = -1 mirrors the frame about x = 0."""

    def __init__(self, nmos, pmos):
        self.rows = {"nmos": self.place(nmos), "pmos": self.place(pmos)}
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
    def place(devices):
        """Devices left to right, with a dummy as its neighbour at each end."""
        first, last = devices[0], devices[-1]
        row = [("dummy", first[1], first[2], 1, "", [])] + devices + [("dummy", last[1], last[2], 1, "", [])]
        placed, left = [], 0.0
        for name, w, l, ng, gate, strips in row:
            placed.append({"name": name, "w": w, "l": l, "ng": ng, "gate": gate, "strips": strips, "left": left})
            left += activ_width(l, ng) + DEVICE_GAP
        return placed

    def slots(self):
        """Track order in each channel: shared nets first, then by first use."""
        order = {channel: list(nets) for channel, nets in SHARED.items()}
        for channel, net, *_ in self.terminals:
            if channel in order and net not in order[channel]:
                order[channel].append(net)
        return order


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class DelayPair:
    def __init__(self):
        self.drawing = cells.Drawing("delay_pair")
        self.used_columns = []

    # --------------------------------------------------------------------------
    # Tail array
    # --------------------------------------------------------------------------

    def tail_array(self):
        d = self.drawing
        w, l, ng = TAIL_UNIT
        half = activ_width(l, ng) / 2
        self.tie_half = half + 1.10
        self.tail_strips = [-half + 0.15 + index * (l + 0.38) for index in range(ng + 1)]
        gates = [-half + 0.34 + l / 2 + index * (l + 0.38) for index in range(ng)]
        self.rails = [d.tie("ptap1", -self.tie_half, 0.0, 2 * self.tie_half, TIE_HEIGHT)]
        self.tail_lines = {net: [] for net in TAIL_NETS.values()}
        self.bias_bars = []
        top = TIE_HEIGHT
        bars = []
        for index, kind in enumerate(TAIL_ROWS):
            if index == 0:
                bottom = top + OUTER_BAR
                bars.append((bottom - BAR_GAP / 2, "vss"))
            elif index % 2:
                rail = d.tie("ptap1", -self.tie_half, top + TIE_SPACE, 2 * self.tie_half, TIE_HEIGHT)
                self.rails.append(rail)
                bottom = rail.top + TIE_SPACE
            else:
                bottom = top + BAR_GAP
                bars.append((top + BAR_GAP / 2, "bias_n"))
            device = d.device("nmos", gates[0], bottom, w, l, ng)
            top = device.activ.top
            rail_above = index % 2 == 0
            rail_y = (top + TIE_SPACE + 0.09) if rail_above else (bottom - TIE_SPACE - 0.09)
            for strip, x in enumerate(self.tail_strips):
                if kind == "D" or strip % 2 == 0:
                    low, high = (top - 0.05, rail_y + 0.05) if rail_above else (rail_y - 0.05, bottom + 0.05)
                    strap(d, x, low, high)
            if kind != "D":
                centre = (bottom + top) / 2
                for x in self.tail_strips[1::2]:
                    d.via1(x, centre)
                track(d, centre, -half + 0.20, half - 0.20)
                self.tail_lines[TAIL_NETS[kind]].append(centre)
        bars.append((top + BAR_GAP / 2, "vss"))

        # Gate bars
        for y, net in bars:
            d.box("GatPoly", gates[0] - l / 2, y - 0.15, gates[-1] + l / 2, y + 0.15)
            for x in gates:
                d.centred("Cont", x, y, cells.CONT, cells.CONT)
            reach = self.tie_half - 0.25 if net == "vss" else gates[-1] + 0.30
            d.box("Metal1", -reach, y - BAR_LINE / 2, reach, y + BAR_LINE / 2)
            if net == "bias_n":
                self.bias_bars.append(y)

        # Ties joined at both ends
        self.array_top = top + OUTER_BAR
        self.edge_x = half + 0.70
        return gates

    def tie_straps(self, top_rail):
        for x in (-self.edge_x, self.edge_x):
            strap(self.drawing, x, self.rails[0].bottom + 0.09, top_rail.top - 0.09, 0.30)

    # --------------------------------------------------------------------------
    # Columns
    # --------------------------------------------------------------------------

    def column_x(self, target, width, at, avoid=()):
        """The free column slot nearest target (local) across a block of this
        width, in the block's own frame, so that mirrored blocks get mirrored
        columns."""
        count = int((width - 0.20) / PITCH)
        slots = sorted((0.20 + k * PITCH for k in range(count)), key=lambda x: abs(x - target))
        for local in slots:
            x = cells.snap(at(local))
            if all(abs(x - used) > PITCH - 0.01 for used in self.used_columns) and \
               all(abs(x - point) > 0.45 for point in avoid):
                self.used_columns.append(x)
                return x
        raise RuntimeError(f"no column slot near {target:.2f}")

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
        orders = {name: block.slots() for name, (block, _, _) in blocks.items()}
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
        pg0 = ng0 + depth["NG"] * PITCH
        p_pad = pg0 + depth["PG"] * PITCH
        p_bottom = p_pad + PAD_RISE
        pd0 = p_bottom + pmos_height + TRACK_EDGE
        well_bottom = pd0 + (depth["PD"] - 1) * PITCH + TRACK_EDGE
        first = {"ND": nd0, "NG": ng0, "PG": pg0, "PD": pd0}

        left = min(origin + min(0, side * block.width) for block, origin, side in blocks.values())
        right = max(origin + max(0, side * block.width) for block, origin, side in blocks.values())
        well = d.tie("ntap1", left - 0.5, well_bottom, right - left + 1.0, WELL_TIE)
        well_m1 = (well.bottom + 0.03, well.top - 0.03)
        rails = {"PTAP": (tie.bottom + tie.top) / 2, "NTAP": (well.bottom + well.top) / 2}

        # Devices and their drops
        tracks, columns = {}, {}
        for name, (block, origin, side) in blocks.items():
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
                    strap(d, x, n_pad, y + cells.VIA_REACH)
                else:
                    d.gate_extension(device, gate, p_pad)
                    d.poly_contact(x, p_pad)
                    strap(d, x, y - cells.VIA_REACH, p_pad)
                d.via1(x, y)
                key = ("shared" if net in SHARED[channel] else name, channel, net)
                tracks.setdefault(key, {"y": y, "xs": []})["xs"].append(x)

            # Columns of nets in more than one channel
            used = {}
            for channel, net, x_local, *_ in block.terminals:
                if channel in SHARED and not (net in SHARED[channel] and name != "S"):
                    used.setdefault(net, {}).setdefault(channel, []).append(x_local)
            for net, where in used.items():
                extra = []
                if net == "vss":
                    extra.append(("PTAP", rails["PTAP"]))
                if net == "vdd":
                    extra.append(("NTAP", rails["NTAP"]))
                if net in self.tail_lines:
                    extra.append(("TAIL", None))
                if net == "rest":
                    extra.append(("TOP", None))
                if len(where) + len(extra) < 2:
                    continue
                xs = [x for points in where.values() for x in points]
                avoid = self.tail_strips if net in self.tail_lines else ()
                x = self.column_x(statistics.median(xs), block.width, at, avoid)
                columns[(name, net)] = {"net": net, "x": x, "ys": [], "extra": extra}
                for channel in where:
                    key = (name, channel, net) if net not in SHARED[channel] else ("shared", channel, net)
                    tracks.setdefault(key, {"y": slot_y[(channel, net)], "xs": []})["xs"].append(x)
                    columns[(name, net)]["ys"].append(slot_y[(channel, net)])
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

        self.layout = {"tie": tie, "well": well, "left": left, "right": right,
                       "p_bottom": p_bottom, "rails": rails, "tracks": tracks, "columns": columns}
        return self.layout


def draw(path):
    pair = DelayPair()
    d = pair.drawing

    # Tails
    pair.tail_array()

    # Stage blocks
    stage_a = Block(expand(STAGE_NMOS + RACE_NOR_NMOS, "a", "in_a"),
                    expand(STAGE_PMOS + RACE_NOR_PMOS, "a", "in_a"))
    stage_b = Block(expand(STAGE_NMOS + RACE_NOR_NMOS, "b", "in_b"),
                    expand(STAGE_PMOS + RACE_NOR_PMOS, "b", "in_b"))
    stage_s = Block(expand(BIAS_NMOS + STAGE_NMOS + STROBE_NMOS, "s", "out_s"),
                    expand(BIAS_PMOS + STAGE_PMOS[:2] + SECOND_PULL_PMOS + STAGE_PMOS[2:] + STROBE_PMOS,
                           "s", "out_s"))
    centre = stage_s.width / 2
    outer = centre + BLOCK_GAP + stage_a.width
    blocks = {"A": (stage_a, -outer, 1), "S": (stage_s, -centre, 1), "B": (stage_b, outer, -1)}
    layout = pair.stages(blocks, pair.array_top)
    pair.tie_straps(layout["tie"])
    well = layout["well"]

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
    d.box("NWell", layout["left"] - 0.80, layout["p_bottom"] - 0.31, layout["right"] + 0.80, cap.activ.top + 0.31)

    # Columns into the tails, the rails and the decoupling gate
    for column in layout["columns"].values():
        net, ys = column["net"], list(column["ys"])
        for kind, y in column["extra"]:
            if kind == "TAIL":
                for line in pair.tail_lines[net]:
                    d.via2(column["x"], line)
                    ys.append(line)
            elif kind == "TOP":
                pair.stacked_via(column["x"], bar, (0.29, BAR_LINE))
                ys.append(bar)
            else:
                pair.stacked_via(column["x"], y)
                ys.append(y)
        pair.column(column["x"], ys)

    # Tail bias column
    x = pair.column_x(centre, stage_s.width, lambda local: local - centre, pair.tail_strips)
    for y in pair.bias_bars:
        pair.stacked_via(x, y, (0.29, BAR_LINE))
    pair.column(x, pair.bias_bars)

    # Port labels
    tracks = layout["tracks"]
    for name, channel, net in (("A", "NG", "edge_a"), ("B", "NG", "edge_b"), ("S", "NG", "edge_s"),
                               ("A", "ND", "tail_a"), ("B", "ND", "tail_b"), ("A", "ND", "in_a"),
                               ("B", "ND", "in_b"), ("S", "ND", "strobe"), ("shared", "PG", "bias_p")):
        wire = tracks[(name, channel, net)]
        d.label(net, "Metal2.label", (wire["span"][0] + wire["span"][1]) / 2, wire["y"])
    d.label("bias_n", "Metal1.label", 0.0, pair.bias_bars[len(pair.bias_bars) // 2])
    d.label("vdd", "Metal1.label", 0.0, layout["rails"]["NTAP"])
    d.label("vss", "Metal1.label", 0.0, layout["rails"]["PTAP"])
    return d.write(path)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/delay_pair.gds"
    print(f"delay_pair: wrote {draw(target)}")
