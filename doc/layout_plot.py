#!/usr/bin/env python3
# ==============================================================================
# layout_plot.py -- PNG of a drawn block from its built GDS
# ==============================================================================
"""Draws a built GDS (from `make layout`, build/gds/ilo_ring.gds unless one is
given) with the kit's KLayout layer colours into a PNG (doc/ring_layout.png
unless one is given). Run with the Python that carries the klayout module
($PYTHON_EXE):

    $PYTHON_EXE doc/layout_plot.py [GDS] [PNG]
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                      "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawing layers worth showing, as (layer, datatype)
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (67, 44), (68, 20),
         (68, 44), (69, 20), (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)}


def main(argv):
    gds = Path(argv[1]) if len(argv) > 1 else ROOT / "build/gds/ilo_ring.gds"
    png = Path(argv[2]) if len(argv) > 2 else ROOT / "doc/ring_layout.png"
    if not gds.is_file():
        print("layout_plot: %s is missing (make layout)" % gds, file=sys.stderr)
        return 1
    if not os.path.isfile(LAYERS):
        print("layout_plot: %s is missing" % LAYERS, file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(LAYERS)
    view.max_hier()

    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        shown = info is not None and (info.layer, info.datatype) in SHOWN
        node.visible = shown

    view.zoom_fit()
    top = layout.top_cell().bbox()
    width = 1400
    height = max(300, int(width * top.height() / max(1, top.width())))
    view.save_image(str(png), width, height)
    print("layout_plot: wrote %s (%d x %d)" % (png, width, height))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
