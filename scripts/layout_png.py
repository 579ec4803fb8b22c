#!/usr/bin/env python3
"""Picture of drawn cells from their GDS, side by side, with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args()

    # ONE LAYOUT WITH EACH CELL PLACED IN A ROW
    layout = db.Layout()
    top = layout.create_cell("core_leaves")
    x = 0
    for path in args.gds:
        if not os.path.isfile(path):
            sys.exit(f"layout_png: no GDS at {path}")
        source = db.Layout()
        source.read(path)
        cell = source.top_cell()
        if cell is None:
            sys.exit(f"layout_png: {path} has no single top cell")
        target = layout.create_cell(cell.name)
        target.copy_tree(cell)
        box = target.dbbox()
        offset = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), offset))
        x += box.width() + 5.0

    # RENDER
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout_from(layout) if hasattr(view, "load_layout_from") else None
    if index is None:
        view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
