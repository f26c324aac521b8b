#!/usr/bin/env python3
"""Render a drawn block's GDS to a small PNG (KLayout in batch).

Generates docs/layout_CELL.png from build/layout/CELL.gds (`make pngs` runs
it for every drawn block, the Makefile's DRAWN list):
    $PYTHON_EXE layout/gds_png.py CELL [WIDTH]
Layers drawn (SKY130 GDS numbers), lowest first: n-well (outline),
diffusion, poly, li, met1 to met5 and the MIM's capm, each in its own colour.
"""
import sys

import klayout.db as db
import klayout.lay as lay

if len(sys.argv) < 2:
    sys.exit("usage: gds_png.py CELL [WIDTH]")
cell = sys.argv[1]
gds = f"build/layout/{cell}.gds"
png = f"docs/layout_{cell}.png"
width = int(sys.argv[2]) if len(sys.argv) > 2 else 480

# (layer, datatype, name, colour, dither pattern: 0 solid, 1 hollow, 5 sparse)
LAYERS = [
    (64, 20, "nwell", 0x7fb07f, 1),
    (65, 20, "diff", 0x2e8b57, 0),
    (65, 44, "tap", 0x2e8b57, 0),
    (66, 20, "poly", 0xd03030, 0),
    (67, 20, "li", 0x9a6fb0, 5),
    (68, 20, "met1", 0x3060d0, 5),
    (69, 20, "met2", 0xc040c0, 5),
    (70, 20, "met3", 0x20a0a0, 5),
    (89, 44, "capm", 0x806000, 0),
    (71, 20, "met4", 0xe08020, 5),
    (72, 20, "met5", 0x808080, 1),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cv = view.load_layout(gds, 0)
view.clear_layers()
for layer, dtype, name, colour, dither in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{dtype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.width = 1
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.cellview(cv).layout().top_cell().dbbox()
height = max(100, int(width * box.height() / max(box.width(), 1e-3)))
view.save_image(png, width, height)
print(f"wrote {png} ({width} x {height})")
