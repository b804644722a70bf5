#!/usr/bin/env python3
"""Draws a PNG of the built string layout with KLayout; run it with $PYTHON_EXE."""

import argparse
import os
import sys

from klayout import db, lay

import draw_string

# GDS layer/datatype, colour and dither pattern
LAYERS = {
    "poly": ((66, 20), 0xf0b8b8, 0),
    "metal1": ((68, 20), 0x3050e0, 2),
    "via1": ((68, 44), 0x000000, 0),
    "metal2": ((69, 20), 0x00a000, 9),
    "metal3": ((70, 20), 0xc00000, 0),
    "tap": ((65, 20), 0xe0a000, 0),
}


def plot(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for (layer, datatype), colour, pattern in LAYERS.values():
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # band edges on the east side, where the switch array's rows will face them
    east = view.active_cellview().layout().top_cell().dbbox().right
    for band, (rows, low, high) in enumerate(draw_string.band_ranges()):
        ruler = lay.Annotation()
        ruler.p1 = db.DPoint(east + 2.0, low + 0.3)
        ruler.p2 = db.DPoint(east + 2.0, high - 0.3)
        ruler.fmt = f"band {band}"
        ruler.style = lay.Annotation.StyleArrowBoth
        view.insert_annotation(ruler)
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/string/nikgam_string.gds")
    parser.add_argument("png", nargs="?", default="doc/string_layout.png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=1250)
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        print(f"{arguments.gds}: no such file (make layout)", file=sys.stderr)
        return 1
    plot(arguments.gds, arguments.png, arguments.width, arguments.height)
    print(f"{arguments.png}: {os.path.getsize(arguments.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
