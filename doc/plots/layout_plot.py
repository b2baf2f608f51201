#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_plot.py  picture of the drawn core
# ----------------------------------------------------------------------------
# Needs the klayout module: $PYTHON_EXE doc/plots/layout_plot.py after
# make layout, from the repository root.

import os
from pathlib import Path

import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[2]
GDS    = ROOT / "build" / "layout" / "dl_core.gds"
OUTPUT = Path(__file__).resolve().parent / "dl_core_layout.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
HIDDEN = ("areaid", "nsdm", "psdm", "pwell", "text", "pin", "label", "boundary")


def layout_plot(width=480, height=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(GDS), str(LAYERS), True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if any(word in properties.source_name.lower() or word in properties.name.lower()
               for word in HIDDEN):
            properties.visible = False
        layer.next()
    view.zoom_fit()
    view.save_image(str(OUTPUT), width, height)


if __name__ == "__main__":
    layout_plot()
