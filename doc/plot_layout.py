# Emetra layout plot
#
# Generator of doc/delay_line_layout.png and doc/delay_line_half_layout.png, the drawn line and its
# half-cell as the datasheet and README show them. Run after `make layout`:
#   $PYTHON_EXE doc/plot_layout.py
# It renders build/gds/*.gds with KLayout's layout view and the kit's layer colours.

import os
import sys

import klayout.lay as lay

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"),
                   "libs.tech", "klayout", "tech", "sky130A.lyp")


def render(gds, png, width, height):
    """Draw one GDS file, all levels, into a PNG of the given size in pixels."""
    if not os.path.exists(gds):
        sys.exit(f"plot_layout: {gds} is missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")


render(os.path.join(ROOT, "build", "gds", "delay_line.gds"), os.path.join(ROOT, "doc", "delay_line_layout.png"), 1600, 160)
render(os.path.join(ROOT, "build", "gds", "delay_line_half.gds"), os.path.join(ROOT, "doc", "delay_line_half_layout.png"), 700, 700)
