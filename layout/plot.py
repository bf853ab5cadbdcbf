"""Render a GDS to a PNG with the kit's KLayout layer colours.
Usage: $PYTHON_EXE layout/plot.py IN.gds OUT.png [width_px]"""
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
width = int(sys.argv[3]) if len(sys.argv) > 3 else 1400
lyp = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, lyp if os.path.exists(lyp) else None, True)
view.max_hier()
bbox = view.active_cellview().cell.dbbox()
height = max(200, int(width * bbox.height() / bbox.width()))
view.resize(width, height)
view.zoom_box(bbox.enlarged(2.0, 2.0))
view.save_image(png, width, height)
