#!/usr/bin/env python3
"""Draws doc/tg8t_cell.png and doc/tg8t_array_corner.png from the built array GDS."""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build" / "layout" / "tg8t_array.gds"
PROPERTIES = Path("/opt/pdk/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (14, 0), (19, 0), (29, 0), (30, 0), (31, 0)}

# (file, cell, window in um, image size in pixels)
PLOTS = [
    ("tg8t_cell.png", "tg8t_bit", (-0.3, -0.3, 4.37, 2.5), (900, 480)),
    ("tg8t_array_corner.png", "tg8t_array", (-1.6, -1.0, 9.0, 5.4), (900, 540)),
]


def render(name, cell, window, size):
    view = lay.LayoutView()
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(PROPERTIES))
    layout = view.cellview(0).layout()
    view.select_cell(layout.cell(cell).cell_index(), 0)
    for node in view.each_layer():
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_box(db.DBox(*window))
    view.save_image(str(ROOT / "doc" / name), *size)


def main():
    if not GDS.is_file():
        print(f"{GDS} is missing: run make layout first", file=sys.stderr)
        return 1
    for plot in PLOTS:
        render(*plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
