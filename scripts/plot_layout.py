#!/usr/bin/env python3
"""PNG of a drawn block from its GDS, in the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell, default the layout's only top cell")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        print(f"plot_layout: {args.gds}: no such file", file=sys.stderr)
        return 1
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if not os.path.isfile(properties):
        print(f"plot_layout: {properties}: no such file", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, 0)
    view.load_layer_props(properties)
    layout = view.cellview(0).layout()
    if args.cell:
        index = layout.cell_by_name(args.cell)
        view.cellview(0).cell_index = index
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    if box.empty():
        print(f"plot_layout: {args.gds}: the top cell is empty", file=sys.stderr)
        return 1
    box = box.enlarged(0.02 * max(box.width(), box.height()))
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} pixels, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
