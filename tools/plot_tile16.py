#!/usr/bin/env python3
# ==============================================================================
# plot_tile16.py -- layout picture of the drawn tile
# ==============================================================================
"""Writes doc/plots/tile16.png from build/layout/tile16.gds (make layout).

Runs under the Python that carries the klayout module ($PYTHON_EXE).
"""

import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "layout" / "tile16.gds"
PNG = ROOT / "doc" / "plots" / "tile16.png"
LAYER_PROPERTIES = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# picture size in pixels
WIDTH, HEIGHT = 1000, 540


def main():
    if not GDS.exists():
        sys.exit(f"missing {GDS}: run make layout first")
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")

    # two cells wide and two rows high, from the tile's corner; pairs of cells
    # are placed on a grid of two steps, read from the placements because the
    # cell's rails and straps reach past its step
    layout = view.cellview(0).layout()
    places = [instance.dcplx_trans.disp for instance in layout.cell("tile16").each_inst()]
    width = min(place.x for place in places if place.x > 0.01)
    height = min(place.y for place in places if place.y > 0.01)
    view.zoom_box(db.DBox(-0.5, -0.5, width + 0.5, height + 0.5))
    PNG.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(PNG), WIDTH, HEIGHT)
    print(f"wrote {PNG.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
