#!/usr/bin/env python3
"""Types out the Magic script that draws nikgam_string from the segment list of gen_string.py."""

import argparse
import functools
import sys

import gen_string

COLUMNS = 28
BANDS = 8
TAPS_PER_BAND = 8
GRID = 0.005

# unit, from the kit's generator
UNIT_W = 2.85
UNIT_H = 8.16
HEAD_Y = (1.975, 4.02)
HEAD_HALF = 1.405

# the kit's own finger spacing, 0.48 um of poly, in both directions
PITCH_X = 3.33
PITCH_Y = 8.64

# straps overlap the head metal1 past its edge
STRAP_X = 1.375
STRAP_Y = 4.0
LINK_HALF = 0.5
BAR = (1.375, 2.1)

# substrate tap ring, centred this far outside the dummy ring
RING_X = 2.85
RING_Y = 5.18
RING_HALF = {"psubdiff": 0.5, "psubdiffcont": 0.17, "locali": 0.4, "viali": 0.17, "metal1": 0.4}
EDGE_X = RING_X + RING_HALF["psubdiff"]
EDGE_Y = RING_Y + RING_HALF["psubdiff"]

# Magic grows the p+ implant this far past the ring when it writes the GDS
IMPLANT = 0.125

# eight metal2 tracks over the body of every row, real or dummy
LEVELS = [-1.61 + 0.46 * level for level in range(8)]
TRACK_HALF = 0.14
DUMMY_WEST = BAR[1] + 0.16
DUMMY_EAST = 1.0
REAL_WEST = 1.0

# tap head via, metal2 jog to the column gap, metal3 down the gap to the track
JOG_Y = 3.0
JOG_HALF = 0.185
VIA1_HALF = 0.13
VIA2_HALF = 0.14
METAL3_HALF = 0.165
GAP = PITCH_X / 2

# string ends: via1 grid on every top head under the strap
END_VIA_X = [-0.92, -0.46, 0.0, 0.46, 0.92]
END_VIA_Y = [2.54, 3.0, 3.46]
END_INSIDE = 2.1
END_DUMMY = 3.9


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def x_of(column):
    return snap(EDGE_X + (column + 1) * PITCH_X)


def y_of(row):
    return snap(EDGE_Y + (row + 1) * PITCH_Y)


def band_ends(chain):
    """Index one past the last element of each band; band r ends on tap 8r + 8."""
    ends = []
    for band in range(BANDS):
        last = min(TAPS_PER_BAND * (band + 1), gen_string.CODES - 1)
        ends.append(max(index for index, element in enumerate(chain) if element[0] <= last) + 1)
    return ends


def place(chain, columns=COLUMNS):
    """Rows of (element index, columns in chain order) and each band's (first row, row count).

    Every row holds an odd number of elements, so it leaves on its top heads straight below the
    entry of the next row, and a row never holds two bands. The split into rows is the one with
    fewest rows, taking the fuller row first on a tie.
    """
    sizes = [len(element[3]) for element in chain]
    ends = band_ends(chain)

    @functools.lru_cache(maxsize=None)
    def best(index, start, step):
        if index == len(chain):
            return 0, ()
        end = min(value for value in ends if value > index)
        free = columns - start if step > 0 else start + 1
        options, used = [], 0
        for last in range(index, end):
            used += sizes[last]
            if used > free:
                break
            count = last - index + 1
            if count % 2 == 0:
                continue
            rows, rest = best(last + 1, start + step * (used - 1), -step)
            options.append((rows + 1, -count, (count,) + rest))
        if not options:
            return len(chain) + 1, ()
        rows, _, counts = min(options)
        return rows, counts

    rows_needed, counts = best(0, 0, 1)
    if rows_needed > len(chain):
        raise ValueError(f"the string does not fit in {columns} columns")
    rows, bands = [], []
    index, start, step = 0, 0, 1
    for count in counts:
        band = sum(1 for value in ends if value <= index)
        if band == len(bands):
            bands.append((len(rows), 0))
        row, column = [], start
        for element in range(index, index + count):
            size = sizes[element]
            row.append((element, [column + step * offset for offset in range(size)]))
            column += step * size
        rows.append(row)
        bands[band] = (bands[band][0], bands[band][1] + 1)
        index += count
        start, step = row[-1][1][-1], -step
    return rows, bands


def switch_order():
    """Tap names at the east edge from bottom to top, as the switch array's columns need them."""
    nodes = gen_string.tap_nodes()
    order = []
    for band in range(BANDS):
        for column in range(TAPS_PER_BAND):
            order.append(nodes[TAPS_PER_BAND * band + (column ^ 7 if band % 2 else column)])
    return order


def tap_heads(chain, rows, bands):
    """Each tap as name: (band, row, side, column), at the head where it is taken off."""
    heads = {}
    for band, (first, count) in enumerate(bands):
        element, columns = rows[first][0]
        heads[chain[element][1]] = (band, first, -1, columns[0])
        for row_index in range(first, first + count):
            for position, (element, columns) in enumerate(rows[row_index]):
                high = chain[element][2]
                last_of_band = row_index == first + count - 1 and position == len(rows[row_index]) - 1
                if high.startswith("n") or (last_of_band and high != "vhigh"):
                    continue
                heads[high] = (band, row_index, 1 if position % 2 == 0 else -1, columns[-1])
    return heads


def assign_tracks(heads, bands):
    """Track (row, level) of every tap: rising with the switch order, nearest its head in y."""
    order = switch_order()
    tracks = {}
    for band, (first, count) in enumerate(bands):
        names = order[TAPS_PER_BAND * band:TAPS_PER_BAND * (band + 1)]
        slots = [(row, level) for row in range(first, first + count) for level in range(len(LEVELS))]
        wanted = [y_of(heads[name][1]) + heads[name][2] * JOG_Y for name in names]

        @functools.lru_cache(maxsize=None)
        def cost(tap, slot):
            if tap == len(names):
                return 0.0, ()
            if len(slots) - slot < len(names) - tap:
                return float("inf"), ()
            row, level = slots[slot]
            here = abs(y_of(row) + LEVELS[level] - wanted[tap])
            taken, rest = cost(tap + 1, slot + 1)
            skipped = cost(tap, slot + 1)
            if taken + here <= skipped[0]:
                return taken + here, (slot,) + rest
            return skipped

        _, chosen = cost(0, 0)
        for name, slot in zip(names, chosen):
            tracks[name] = slots[slot]
    return tracks


def port_positions(columns=COLUMNS):
    """East-edge ports as (name, y in um) from bottom to top."""
    chain = gen_string.elements()
    rows, bands = place(chain, columns)
    tracks = assign_tracks(tap_heads(chain, rows, bands), bands)
    return sorted(((name, snap(y_of(row) + LEVELS[level])) for name, (row, level) in tracks.items()),
                  key=lambda port: port[1])


def band_ranges(columns=COLUMNS):
    """Each band's (unit rows, y bottom, y top) in um."""
    rows, bands = place(gen_string.elements(), columns)
    return [(count, snap(y_of(first) - PITCH_Y / 2), snap(y_of(first + count - 1) + PITCH_Y / 2))
            for first, count in bands]


def unit_positions(columns=COLUMNS):
    """Centre of every unit as number: (x, y) in um."""
    chain = gen_string.elements()
    rows, _ = place(chain, columns)
    positions = {}
    for row_index, row in enumerate(rows):
        for element, element_columns in row:
            for unit, column in zip(chain[element][3], element_columns):
                positions[unit] = (x_of(column), y_of(row_index))
    return positions


def outline(row_count, columns=COLUMNS):
    return snap(x_of(columns) + EDGE_X), snap(y_of(row_count) + EDGE_Y)


def area_split(columns=COLUMNS):
    """Cell area in um2 and its parts: units, padding dummies, ring dummies, the rest."""
    chain = gen_string.elements()
    rows, _ = place(chain, columns)
    width, height = outline(len(rows), columns)
    width, height = width + 2 * IMPLANT, height + 2 * IMPLANT
    slot = PITCH_X * PITCH_Y
    units = sum(len(element[3]) for element in chain)
    padding = len(rows) * columns - units
    ring = 2 * (columns + 2) + 2 * len(rows)
    total = width * height
    return {"total": total, "units": units * slot, "padding": padding * slot, "ring_dummies": ring * slot,
            "straps_and_tap_ring": total - (units + padding + ring) * slot}


class Script:
    def __init__(self):
        self.lines = []
        self.shapes = {"metal2": [], "metal3": []}

    def box(self, x0, y0, x1, y1):
        corners = [snap(value) for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]
        self.lines.append("box values " + " ".join(f"{value}um" for value in corners))
        return corners

    def paint(self, layer, x0, y0, x1, y1, net=None):
        corners = self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")
        if layer in self.shapes:
            self.shapes[layer].append((corners, net))

    def unit(self, name, row, column):
        self.box(x_of(column) - UNIT_W / 2, y_of(row) - UNIT_H / 2,
                 x_of(column) - UNIT_W / 2, y_of(row) - UNIT_H / 2)
        self.lines.append("getcell $unit")
        self.lines.append(f"identify {name}")

    def strap(self, row, first, last, side):
        """Metal1 across the heads of one side, columns first to last."""
        low, high = sorted((first, last))
        for column in range(low, high):
            self.paint("metal1", x_of(column) + STRAP_X, y_of(row) + side * HEAD_Y[0],
                       x_of(column + 1) - STRAP_X, y_of(row) + side * HEAD_Y[1])

    def link(self, row, column):
        """Metal1 from the top heads of a row to the bottom heads of the row above."""
        self.paint("metal1", x_of(column) - LINK_HALF, y_of(row) + STRAP_Y,
                   x_of(column) + LINK_HALF, y_of(row + 1) - STRAP_Y)

    def label(self, name, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"label {name} FreeSans 0.2um 0 0 0 center {layer}")
        self.lines.append("port make")


def clashes(shapes, layer, candidate):
    """True when a shape of another net sits closer than the layer's spacing."""
    (x0, y0, x1, y1), net = candidate
    for (a0, b0, a1, b1), other in shapes[layer]:
        if other == net:
            continue
        if layer == "metal3":
            space = 0.3
        else:
            wide = min(x1 - x0, y1 - y0) > 3.0 or min(a1 - a0, b1 - b0) > 3.0
            space = 0.28 if wide else 0.14
        if x0 < a1 + space and a0 < x1 + space and y0 < b1 + space and b0 < y1 + space:
            return True
    return False


def end_strap(script, name, row, columns, inner, edge):
    """Wide metal2 from the top heads of columns in a row straight out of the cell, on a via grid."""
    west = x_of(min(columns)) - HEAD_HALF
    east = x_of(max(columns)) + HEAD_HALF
    script.paint("metal2", west, inner, east, edge, net=name)
    vias = 0
    for column in columns:
        for dx in END_VIA_X:
            for dy in END_VIA_Y:
                x, y = x_of(column) + dx, y_of(row) + dy
                script.paint("via1", x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)
                vias += 1
    outward = 1 if edge > inner else -1
    script.label(name, "metal2", west, edge - outward * 0.4, east, edge)
    return snap(east - west), vias


def draw(columns=COLUMNS):
    chain = gen_string.elements()
    rows, bands = place(chain, columns)
    heads = tap_heads(chain, rows, bands)
    tracks = assign_tracks(heads, bands)
    width, height = outline(len(rows), columns)
    script = Script()
    lines = script.lines
    lines += ["load nikgam_string", "box values 0 0 0 0",
              "magic::gencell sky130::sky130_fd_pr__res_high_po_2p85 first "
              f"w {gen_string.UNIT_W} l {gen_string.UNIT_L} guard 0",
              "set unit [instance list celldef first]",
              'if {$unit eq ""} {error "the kit generator drew no unit"}',
              "select cell first", "delete"]

    # units and dummies
    active = {}
    for row_index, row in enumerate(rows):
        for element, element_columns in row:
            for unit, column in zip(chain[element][3], element_columns):
                active[row_index, column] = unit
    dummies = 0
    for row_index in range(-1, len(rows) + 1):
        for column in range(-1, columns + 1):
            if (row_index, column) in active:
                script.unit(f"R{active[row_index, column]}", row_index, column)
            else:
                dummies += 1
                script.unit(f"D{dummies}", row_index, column)

    # dummies to vlow through the ring
    for side in (-1, 1):
        script.strap(-1, -1, columns, side)
        script.strap(len(rows), -1, columns, side)
    for row_index in range(len(rows)):
        used = [column for column in range(columns) if (row_index, column) in active]
        for side in (-1, 1):
            script.strap(row_index, -1, used[0] - 1, side)
            script.strap(row_index, used[-1] + 1, columns, side)
    bottom = y_of(-1) - HEAD_Y[1]
    top = y_of(len(rows)) + HEAD_Y[1]
    script.paint("metal1", x_of(-1) - BAR[1], bottom, x_of(-1) - BAR[0], top)
    script.paint("metal1", x_of(columns) + BAR[0], bottom, x_of(columns) + BAR[1], top)

    # vlow group joined across its width to the dummy heads below, where its strap takes it
    first_columns = rows[0][0][1]
    script.paint("metal1", x_of(min(first_columns)) - HEAD_HALF, y_of(-1) + STRAP_Y,
                 x_of(max(first_columns)) + HEAD_HALF, y_of(0) - STRAP_Y)

    # chain, serpentine, groups joined at both heads
    for row_index, row in enumerate(rows):
        for position, (element, element_columns) in enumerate(row):
            exit_side = 1 if position % 2 == 0 else -1
            script.strap(row_index, element_columns[0], element_columns[-1], 1)
            script.strap(row_index, element_columns[0], element_columns[-1], -1)
            if position + 1 < len(row):
                script.strap(row_index, element_columns[-1], row[position + 1][1][0], exit_side)
            elif row_index + 1 < len(rows):
                script.link(row_index, element_columns[-1])

    # string ends on wide metal2, out of the south and north edges
    last_columns = rows[-1][-1][1]
    ends = {"vlow": end_strap(script, "vlow", -1, first_columns, y_of(-1) + END_DUMMY, 0.0),
            "vhigh": end_strap(script, "vhigh", len(rows) - 1, last_columns,
                               y_of(len(rows) - 1) + END_INSIDE, height)}

    # tracks, eight over every row; the dummies go to the west bar
    east = width
    for row_index in range(len(rows)):
        for level, offset in enumerate(LEVELS):
            y = y_of(row_index) + offset
            owner = [name for name, slot in tracks.items() if slot == (row_index, level)]
            if owner:
                script.paint("metal2", x_of(-1) - REAL_WEST, y - TRACK_HALF, east, y + TRACK_HALF, net=owner[0])
                script.label(owner[0], "metal2", east - 0.4, y - TRACK_HALF, east, y + TRACK_HALF)
            else:
                x = x_of(-1) - (BAR[0] + BAR[1]) / 2
                script.paint("metal2", x_of(-1) - DUMMY_WEST, y - TRACK_HALF,
                             x_of(columns) + DUMMY_EAST, y + TRACK_HALF, net="vlow")
                script.paint("via1", x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)

    # each tap: via on its head, jog to a free column gap, metal3 down to its track
    for name in switch_order():
        band, row_index, side, column = heads[name]
        track_row, level = tracks[name]
        x, y = x_of(column), y_of(row_index) + side * JOG_Y
        target = y_of(track_row) + LEVELS[level]
        for direction in (1, -1, 3, -3):
            gap = x + direction * GAP
            jog = ([min(x - direction * 0.2, gap + direction * JOG_HALF), y - JOG_HALF,
                    max(x - direction * 0.2, gap + direction * JOG_HALF), y + JOG_HALF], name)
            drop = ([gap - METAL3_HALF, min(y, target) - METAL3_HALF,
                     gap + METAL3_HALF, max(y, target) + METAL3_HALF], name)
            if not clashes(script.shapes, "metal2", jog) and not clashes(script.shapes, "metal3", drop):
                break
        else:
            raise ValueError(f"no free column gap for {name}")
        script.paint("via1", x - VIA1_HALF, y - VIA1_HALF, x + VIA1_HALF, y + VIA1_HALF)
        script.paint("metal2", *jog[0], net=name)
        script.paint("via2", gap - VIA2_HALF, y - VIA2_HALF, gap + VIA2_HALF, y + VIA2_HALF)
        script.paint("metal3", *drop[0], net=name)
        script.paint("via2", gap - VIA2_HALF, target - VIA2_HALF, gap + VIA2_HALF, target + VIA2_HALF)

    # substrate tap ring outside the dummy ring, on its own vss metal1
    west, south = EDGE_X - RING_X, EDGE_Y - RING_Y
    ring_east, north = width - west, height - south
    for layer, half in RING_HALF.items():
        script.paint(layer, west - half, south - half, ring_east + half, south + half)
        script.paint(layer, west - half, north - half, ring_east + half, north + half)
        script.paint(layer, west - half, south - half, west + half, north + half)
        script.paint(layer, ring_east - half, south - half, ring_east + half, north + half)
    middle = height / 2
    script.label("vss", "metal1", ring_east - 0.4, middle - 0.4, ring_east + 0.4, middle + 0.4)

    lines += ["select top cell", "writeall force", "gds write nikgam_string.gds", "quit -noprompt"]
    return "\n".join(lines) + "\n", len(rows), dummies, ends


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/layout/string/nikgam_string.tcl")
    parser.add_argument("--columns", type=int, default=COLUMNS)
    arguments = parser.parse_args()
    text, rows, dummies, ends = draw(arguments.columns)
    with open(arguments.output, "w") as handle:
        handle.write(text)
    width, height = outline(rows, arguments.columns)
    print(f"{arguments.output}: {rows} rows of {arguments.columns} columns, {dummies} dummies, "
          f"{width:.2f} x {height:.2f} um")
    for band, (count, low, high) in enumerate(band_ranges(arguments.columns)):
        print(f"band {band}: {count} unit rows, {high - low:.2f} um, y {low:.2f} to {high:.2f} um")
    print("east edge, bottom to top: " + " ".join(name for name, _ in port_positions(arguments.columns)))
    for name, (strap_width, vias) in ends.items():
        print(f"{name}: metal2 strap {strap_width:.2f} um wide, {vias} via1")
    split = area_split(arguments.columns)
    print("area " + ", ".join(f"{part} {value:.0f}" for part, value in split.items()) + " um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
