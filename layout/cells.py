# ==============================================================================
# cells.py    Drawing helpers over the IHP SG13_dev PCells
# ==============================================================================

import os
import sys
from dataclasses import dataclass
from pathlib import Path

KIT_PYTHON = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [str(KIT_PYTHON), str(KIT_PYTHON / "pycell4klayout-api/source/python")]

import klayout.db as db  # noqa: E402

# The import registers the library SG13_dev. It writes a scratch file into
# $TMPDIR, so two drawing scripts must never share one TMPDIR.
import sg13g2_pycell_lib  # noqa: E402,F401

# ------------------------------------------------------------------------------
# Layers and rules
# ------------------------------------------------------------------------------

LAYERS = {
    "Activ":        (1, 0),
    "GatPoly":      (5, 0),
    "Cont":         (6, 0),
    "Metal1":       (8, 0),
    "Metal2":       (10, 0),
    "pSD":          (14, 0),
    "Via1":         (19, 0),
    "Via2":         (29, 0),
    "Metal3":       (30, 0),
    "Via3":         (49, 0),
    "Metal4":       (50, 0),
    "NWell":        (31, 0),
    "Metal1.label": (8, 25),
    "Metal2.label": (10, 25),
}

GRID       = 0.005
CONT       = 0.16    # Cnt.a
VIA        = 0.19    # V1.a
POLY_PAD   = 0.30    # contact plus Cnt.d on every side
METAL_PAD  = (0.29, 0.32)   # poly contact with a via on top, above M1.d area
VIA_M1     = (0.21, 0.29)   # V1.c on the sides, V1.c1 on the ends
VIA_M2     = (0.29, 0.20)   # along a horizontal Metal2 track
WIRE       = 0.20    # Mn.a
VIA_REACH  = 0.145   # via centre to a wire end, with V1.c1 or Mn.c1 at the end


def snap(value):
    return round(value / GRID) * GRID


@dataclass
class Device:
    """One placed PCell, in the top cell's um."""

    kind:   str
    activ:  db.DBox
    gates:  list
    strips: list
    length: float


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*LAYERS[name])

    def box(self, name, left, bottom, right, top):
        box = db.DBox(snap(left), snap(bottom), snap(right), snap(top))
        self.top.shapes(self.layer(name)).insert(box)
        return box

    def centred(self, name, x, y, width, height):
        return self.box(name, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def label(self, text, name, x, y):
        self.top.shapes(self.layer(name)).insert(db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # --------------------------------------------------------------------------
    # Kit devices
    # --------------------------------------------------------------------------

    def pcell(self, kind, params):
        cell = self.layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            raise RuntimeError(f"SG13_dev has no PCell {kind}")
        return cell

    def device(self, kind, gate_x, edge_y, w, l=0.13, ng=1, top=False):
        """Place nmos or pmos with its first gate centred on gate_x and its
        Activ bottom (or top) on edge_y."""
        cell = self.pcell(kind, {"w": f"{w}u", "l": f"{l}u", "ng": str(ng)})
        activ = cell.dbbox_per_layer(self.layer("Activ"))
        poly = sorted(shape.dbox for shape in cell.shapes(self.layer("GatPoly")).each())
        first = (poly[0].left + poly[0].right) / 2
        shift = db.DVector(snap(gate_x - first), snap(edge_y - (activ.top if top else activ.bottom)))
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))

        gates = [(box.left + box.right) / 2 + shift.x for box in poly]
        strips = sorted({(shape.dbox.left + shape.dbox.right) / 2 + shift.x
                         for shape in cell.shapes(self.layer("Metal1")).each()})
        return Device(kind, activ.moved(shift), gates, strips, l)

    def tie(self, kind, left, bottom, width, height):
        """ptap1 or ntap1 with its Activ at (left, bottom)."""
        cell = self.pcell(kind, {"w": f"{width}u", "l": f"{height}u"})
        activ = cell.dbbox_per_layer(self.layer("Activ"))
        shift = db.DVector(snap(left - activ.left), snap(bottom - activ.bottom))
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(shift)))
        return activ.moved(shift)

    # --------------------------------------------------------------------------
    # Contacts and vias
    # --------------------------------------------------------------------------

    def poly_contact(self, x, y, metal=METAL_PAD):
        self.centred("GatPoly", x, y, POLY_PAD, POLY_PAD)
        self.centred("Cont", x, y, CONT, CONT)
        return self.centred("Metal1", x, y, *metal)

    def via1(self, x, y, metal1=VIA_M1, metal2=VIA_M2):
        self.centred("Via1", x, y, VIA, VIA)
        self.centred("Metal1", x, y, *metal1)
        return self.centred("Metal2", x, y, *metal2)

    def via2(self, x, y, metal2=VIA_M2, metal3=(WIRE, VIA_M1[1])):
        self.centred("Via2", x, y, VIA, VIA)
        self.centred("Metal2", x, y, *metal2)
        return self.centred("Metal3", x, y, *metal3)

    def via3(self, x, y, metal3=(WIRE, VIA_M1[1]), metal4=VIA_M2):
        self.centred("Via3", x, y, VIA, VIA)
        self.centred("Metal3", x, y, *metal3)
        return self.centred("Metal4", x, y, *metal4)

    def gate_stub(self, device, gate, x, y, width=POLY_PAD):
        """Poly from a gate to a contact beside it, at height y. It is as wide
        as the contact pad to leave no notch (Gat.b) between them."""
        centre = device.gates[gate]
        self.box("GatPoly", min(centre, x), y - width / 2, max(centre, x), y + width / 2)

    def gate_bridge(self, upper, lower, gate=0):
        """Poly joining the facing gate ends of two devices in one column."""
        centre, half = upper.gates[gate], upper.length / 2
        self.box("GatPoly", centre - half, lower.activ.top, centre + half, upper.activ.bottom)

    def gate_extension(self, device, gate, y):
        """Poly from a gate's end out to height y."""
        centre, half = device.gates[gate], device.length / 2
        edge = device.activ.top if y > device.activ.top else device.activ.bottom
        self.box("GatPoly", centre - half, min(edge, y), centre + half, max(edge, y))

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    def write(self, path):
        self.top.flatten(True)
        for cell in list(self.layout.each_cell()):
            if cell.cell_index() != self.top.cell_index():
                self.layout.delete_cell(cell.cell_index())
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def strap(drawing, x, bottom, top, width=0.16, layer="Metal1"):
    """Vertical wire centred on x."""
    return drawing.box(layer, x - width / 2, bottom, x + width / 2, top)


def track(drawing, y, left, right, width=0.20, layer="Metal2"):
    """Horizontal wire centred on y."""
    return drawing.box(layer, left, y - width / 2, right, y + width / 2)


def dummy(drawing, device, rail_y, pad_y, metal=METAL_PAD):
    """Tie a dummy's gate and both diffusions to the rail edge at rail_y. The
    gate contact sits at pad_y, between the rail and the Activ."""
    drawing.gate_extension(device, 0, pad_y)
    drawing.poly_contact(device.gates[0], pad_y, metal)
    below = rail_y < device.activ.bottom
    edge = device.activ.bottom + 0.05 if below else device.activ.top - 0.05
    drawing.box("Metal1", min(device.strips) - 0.08, min(rail_y, edge),
                max(device.strips) + 0.08, max(rail_y, edge))


def crossed_tracks(drawing, upper, lower, first, second, centre=0.0, bridged="second"):
    """Two Metal2 tracks that swap heights at x = centre, so that each net
    spends equal lengths on each track. first runs high on the left and low on
    the right, second the other way; each is (left end, right end). The net
    named by bridged crosses over on Metal3, the other jogs on Metal2."""
    half = WIRE / 2
    step = half + 0.21 + VIA_M2[0] / 2          # clear of the jog by Mn.b
    middle = (upper + lower) / 2
    heights = {"first": (upper, lower), "second": (lower, upper)}
    ends = {"first": first, "second": second}
    jogged = "first" if bridged == "second" else "second"

    left_y, right_y = heights[jogged]
    track(drawing, left_y, ends[jogged][0], centre + half)
    track(drawing, right_y, centre - half, ends[jogged][1])
    strap(drawing, centre, lower - half, upper + half, WIRE, "Metal2")

    left_y, right_y = heights[bridged]
    track(drawing, left_y, ends[bridged][0], centre - step + VIA_M2[0] / 2)
    track(drawing, right_y, centre + step - VIA_M2[0] / 2, ends[bridged][1])
    drawing.via2(centre - step, left_y)
    drawing.via2(centre + step, right_y)
    for x, y in ((centre - step, left_y), (centre + step, right_y)):
        strap(drawing, x, min(y, middle) - (VIA_REACH if y < middle else half),
              max(y, middle) + (VIA_REACH if y > middle else half), WIRE, "Metal3")
    track(drawing, middle, centre - step - half, centre + step + half, WIRE, "Metal3")
