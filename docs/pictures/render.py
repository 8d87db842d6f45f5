#!/usr/bin/env python3
"""Renders a built GDS to a PNG picture for the design notes, with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    args = parser.parse_args(argv)

    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), os.environ.get("PDK", "sky130A"), "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (args.gds, properties):
        if not os.path.isfile(path):
            print(f"render: no file {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(properties)
    view.max_hier()

    # A margin of a twentieth of the cell, and a picture of the cell's own aspect
    box = view.active_cellview().cell.dbbox()
    margin = 0.05 * max(box.width(), box.height())
    box = box.enlarged(margin, margin)
    height = max(1, int(round(args.width * box.height() / box.width())))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, box, False)
    if not os.path.isfile(args.png) or os.path.getsize(args.png) == 0:
        print(f"render: KLayout wrote no picture to {args.png}", file=sys.stderr)
        return 1
    print(f"wrote {args.png}, {args.width} x {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
