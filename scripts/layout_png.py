#!/usr/bin/env python3
"""Draws each core cell's GDS (build/layout/CELL.gds) as a small PNG in doc/plots/.

    $PYTHON_EXE scripts/layout_png.py [CELL ...]

Needs the klayout module ($PYTHON_EXE has it) and the kit's layer properties.
"""

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout",
                      "tech", "sky130A.lyp")
SIZE = 640


def draw(cell):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    if not os.path.isfile(gds):
        raise SystemExit(f"no {gds}: run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, LAYERS, 0)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    png = os.path.join(ROOT, "doc", "plots", f"layout_{cell}.png")
    view.save_image(png, SIZE, SIZE)
    print(f"wrote {png}")


def main():
    for cell in sys.argv[1:] or ["gm_cell", "cmfb_amp"]:
        draw(cell)


if __name__ == "__main__":
    main()
