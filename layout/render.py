#!/usr/bin/env python3
"""Writes doc/column_layout.png from the drawn column; the PNG is generated, never edited."""
import argparse
import os
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
SCALE = 24


def main():
    parser = argparse.ArgumentParser(description="render the drawn column, lying on its side")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build" / "layout" / "column.gds"))
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc" / "column_layout.png"))
    arguments = parser.parse_args()

    # the column is tall and narrow: turn it a quarter so that the picture is wide
    layout = db.Layout()
    layout.read(arguments.gds)
    column = layout.cell("column")
    if column is None:
        raise SystemExit(f"{arguments.gds} has no cell column")
    turned = layout.create_cell("column_turned")
    turned.insert(db.DCellInstArray(column.cell_index(), db.DTrans(db.DTrans.R90)))
    box = turned.dbbox()

    flat = ROOT / "build" / "layout" / "column_turned.gds"
    flat.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(flat))

    view = lay.LayoutView()
    view.load_layout(str(flat), True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    cellview = view.cellview(0)
    view.select_cell(cellview.layout().cell("column_turned").cell_index(), 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_box(box.enlarged(0.5, 0.5))
    width = int((box.width() + 1) * SCALE)
    height = int((box.height() + 1) * SCALE)
    view.save_image(arguments.png, width, height)


if __name__ == "__main__":
    main()
