#!/usr/bin/env python3
"""Draws docs/cdac_array_layout.png from build/layout/cdac_array.gds with KLayout's own renderer
and the kit's layer colours.

    $PYTHON_EXE layout/plot.py [WIDTH_PX]      (after make layout)
"""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "cdac_array.gds")
PNG = os.path.join(ROOT, "docs", "cdac_array_layout.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
width = int(sys.argv[1]) if len(sys.argv) > 1 else 1400

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(GDS)
view.load_layer_props(LYP)
view.max_hier()
bbox = view.active_cellview().cell.dbbox().enlarged(2.0, 2.0)
height = int(width * bbox.height() / bbox.width())
view.resize(width, height)
view.zoom_box(bbox)
view.save_image(PNG, width, height)
print(f"wrote {PNG}: {width} x {height} px, {os.path.getsize(PNG)} bytes")
