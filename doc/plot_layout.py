#!/usr/bin/env python3
"""Generates doc/layout_CELL.png from build/layout/CELL.gds for the drawn cells.

Run with a Python that has the klayout module ($PYTHON_EXE), after make layout.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

CELLS = ["dac", "sink_core", "aux_n", "aux_p", "sink_return", "source_return", "source_core"]
SIZE = 1600

# active, poly, n-well, MIM and the metals; implants and markers hide the drawing
SHOWN = {1, 5, 31, 36, 8, 10, 30, 50, 67, 126}


def plot(gds, png, properties):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN and layer.source_datatype == 0
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2, 2)
    # the longer side is SIZE pixels, so that a tall cell stays small
    scale = SIZE / max(box.width(), box.height())
    width = max(200, round(box.width() * scale))
    height = max(200, round(box.height() * scale))
    view.zoom_box(box)
    view.save_image_with_options(str(png), width, height, 0, 0, 0, box, False)


def main():
    root = Path(__file__).resolve().parent.parent
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"
    for cell in sys.argv[1:] or CELLS:
        gds = root / "build/layout" / f"{cell}.gds"
        if not gds.exists():
            sys.exit(f"{gds} is missing: run make layout first")
        png = root / "doc" / f"layout_{cell}.png"
        plot(gds, png, properties)
        print(f"generated {png.relative_to(root)}")


if __name__ == "__main__":
    main()
