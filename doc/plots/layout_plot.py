#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_plot.py  pictures of the drawn cells
# ----------------------------------------------------------------------------
# Needs the klayout module: $PYTHON_EXE doc/plots/layout_plot.py [CELL ...]
# after make layout, from the repository root. Without arguments it draws
# every GDS in build/layout.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT   = Path(__file__).resolve().parents[2]
BUILD  = ROOT / "build" / "layout"
PLOTS  = Path(__file__).resolve().parent
LAYERS = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
HIDDEN = ("areaid", "nsdm", "psdm", "pwell", "text", "pin", "label", "boundary")
LONG_SIDE = 900


def layout_plot(cell):
    gds = BUILD / f"{cell}.gds"
    if not gds.is_file():
        sys.exit(f"layout_plot: {gds} is missing, run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    scale = LONG_SIDE / max(box.width(), box.height())
    width, height = round(box.width() * scale), round(box.height() * scale)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), str(LAYERS), True)
    view.max_hier()
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if any(word in properties.source_name.lower() or word in properties.name.lower()
               for word in HIDDEN):
            properties.visible = False
        layer.next()
    view.zoom_fit()
    view.save_image(str(PLOTS / f"{cell}_layout.png"), max(width, 200), max(height, 200))


if __name__ == "__main__":
    cells = sys.argv[1:] or sorted(path.stem for path in BUILD.glob("*.gds"))
    for cell in cells:
        layout_plot(cell)
