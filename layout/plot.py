#!/usr/bin/env python3
# ==============================================================================
# plot.py    Writes a layout PNG from a drawn GDS
# ==============================================================================
# Run under $PYTHON_EXE after make layout: plot.py [GDS] [PNG]

import json
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]

# Layer, colour and stipple; implants and markers only hide the wiring here.
SHOWN = [
    ((31, 0),  0xa0a0a0, 1),    # NWell, hollow
    ((1, 0),   0x30b030, 2),    # Activ
    ((5, 0),   0xd03020, 2),    # GatPoly
    ((6, 0),   0x202020, 0),    # Cont
    ((8, 0),   0x3070ff, 3),    # Metal1
    ((19, 0),  0x202020, 0),    # Via1
    ((10, 0),  0xe09000, 4),    # Metal2
    ((29, 0),  0x202020, 0),    # Via2
    ((30, 0),  0xb020c0, 5),    # Metal3
    ((8, 25),  0x000000, 0),    # labels
    ((10, 25), 0x000000, 0),
]
SIZE = (900, 900)

# Stage overlays from the drawing's .stages.json, in layers that no GDS uses
STAGES = {"A": ((1000, 0), 0xff2020), "B": ((1001, 0), 0x2040ff)}


def overlay(view, stages):
    """Tints every matched device of stage A red and of stage B blue."""
    layout = view.cellview(0).layout()
    top = view.cellview(0).cell
    for item in json.loads(stages.read_text()):
        layer = layout.layer(*STAGES[item["stage"]][0])
        top.shapes(layer).insert(db.DBox(*item["box"]))
    for (layer, datatype), colour in STAGES.values():
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 5
        node.width = 2
        view.insert_layer(view.end_layers(), node)


def plot(gds, png):
    if not gds.is_file():
        sys.exit(f"plot: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.clear_layers()
    for (layer, datatype), colour, stipple in SHOWN:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    stages = gds.with_suffix(".stages.json")
    if stages.is_file():
        overlay(view, stages)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-color", "#000000")
    view.set_config("default-text-size", "0.25")

    view.max_hier()
    view.zoom_fit()
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(png), SIZE[0], SIZE[1], 1, 1, 0, db.DBox(), False)
    print(f"plot: wrote {png} ({png.stat().st_size // 1024} kB)")


if __name__ == "__main__":
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/gds/nand_latch.gds"
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/layout_nand_latch.png"
    plot(gds, png)
