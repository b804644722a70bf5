#!/usr/bin/env python3
"""Draws a PNG of the built string layout, alone or with the switch array beside it, with KLayout."""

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


# room between the string's east edge and the switch array's west edge in the picture
SPACE = 12.0


def side_by_side(string_gds, switch_gds, output):
    """One GDS with the switch array placed east of the string, tap ports facing; the two areas."""
    layout = db.Layout()
    layout.read(string_gds)
    string = layout.top_cell()
    other = db.Layout()
    other.read(switch_gds)
    switch = layout.create_cell(other.top_cell().name)
    switch.copy_tree(other.top_cell())
    pair = layout.create_cell("pair")
    offset = string.dbbox().right + SPACE
    pair.insert(db.DCellInstArray(string.cell_index(), db.DTrans()))
    pair.insert(db.DCellInstArray(switch.cell_index(), db.DTrans(db.DVector(offset, 0))))
    layout.write(output)
    return {cell.name: cell.dbbox().area() for cell in (string, switch)}, offset


def plot(gds, png, width, height, areas=None, offset=None):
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

    # band edges on the string's east side, where the switch array's rows face them
    east = draw_string.outline(0)[0]
    for band, (rows, low, high) in enumerate(draw_string.band_ranges()):
        ruler = lay.Annotation()
        ruler.p1 = db.DPoint(east + 2.0, low + 0.3)
        ruler.p2 = db.DPoint(east + 2.0, high - 0.3)
        ruler.fmt = f"band {band}"
        ruler.style = lay.Annotation.StyleArrowBoth
        view.insert_annotation(ruler)

    # block names and bounding-box areas under each block
    bottom = view.active_cellview().layout().top_cell().dbbox().bottom
    for (name, area), x in zip((areas or {}).items(), (0.0, offset)):
        note = lay.Annotation()
        note.p1 = db.DPoint(x, bottom - 8.0)
        note.p2 = db.DPoint(x, bottom - 8.0)
        note.fmt = f"{name}  {area:,.0f} um2"
        note.style = lay.Annotation.StyleLine
        view.insert_annotation(note)
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/string/nikgam_string.gds")
    parser.add_argument("png", nargs="?", default="doc/string_layout.png")
    parser.add_argument("--switch", help="the switch array's GDS, drawn east of the string")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=1250)
    arguments = parser.parse_args()
    for path in (arguments.gds, arguments.switch):
        if path and not os.path.isfile(path):
            print(f"{path}: no such file (make layout)", file=sys.stderr)
            return 1
    if arguments.switch:
        pair = os.path.join(os.path.dirname(arguments.switch), "pair.gds")
        areas, offset = side_by_side(arguments.gds, arguments.switch, pair)
        plot(pair, arguments.png, arguments.width, arguments.height, areas, offset)
        print(", ".join(f"{name} {area:.0f} um2" for name, area in areas.items()))
    else:
        plot(arguments.gds, arguments.png, arguments.width, arguments.height)
    print(f"{arguments.png}: {os.path.getsize(arguments.png)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
