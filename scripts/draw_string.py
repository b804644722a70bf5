#!/usr/bin/env python3
"""Types out the Magic script that draws nikgam_string from the segment list of gen_string.py."""

import argparse
import sys

import gen_string

COLUMNS = 32
GRID = 0.005

# unit, from the kit's generator
UNIT_W = 2.85
UNIT_H = 8.16
HEAD_Y = (1.975, 4.02)

# the kit's own finger spacing, 0.48 um of poly, in both directions
PITCH_X = 3.33
PITCH_Y = 8.64

# straps overlap the head metal1 past its edge
STRAP_X = 1.375
STRAP_Y = 4.0
LINK_HALF = 0.5
BAR = (1.375, 2.1)

# tap straps on metal2, between the via and the middle of the row
VIA_Y = 3.75
VIA_HALF = 0.13
PAD_HALF = 0.215
TRACK_FIRST = 0.3
TRACK_PITCH = 0.4
TRACK_HALF = 0.1
TRACKS = 8

# substrate tap below the ring
TAP_HALF = {"psubdiff": 0.5, "psubdiffcont": 0.17, "locali": 0.4, "viali": 0.17, "metal1": 0.4}


def place(chain, columns):
    """Rows of (element index, columns in chain order); every row but the last has an odd count."""
    rows = []
    start, step, index = 0, 1, 0
    while index < len(chain):
        free = columns - start if step > 0 else start + 1
        count, used = 0, 0
        while index + count < len(chain) and used + len(chain[index + count][3]) <= free:
            used += len(chain[index + count][3])
            count += 1
        # an even count would leave the row on its bottom heads, away from the next row
        if count % 2 == 0 and index + count < len(chain):
            count -= 1
        if count < 1:
            raise ValueError(f"row {len(rows)} has no room from column {start}")
        row, column = [], start
        for element in range(index, index + count):
            size = len(chain[element][3])
            row.append((element, [column + step * offset for offset in range(size)]))
            column += step * size
        rows.append(row)
        index += count
        start, step = row[-1][1][-1], -step
    return rows


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Script:
    def __init__(self):
        self.lines = []

    def x(self, column):
        return (column + 1) * PITCH_X + UNIT_W / 2

    def y(self, row):
        return (row + 1) * PITCH_Y + UNIT_H / 2

    def box(self, x0, y0, x1, y1):
        corners = [snap(value) for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]
        self.lines.append("box values " + " ".join(f"{value}um" for value in corners))

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")

    def unit(self, name, row, column):
        self.box(self.x(column) - UNIT_W / 2, self.y(row) - UNIT_H / 2,
                 self.x(column) - UNIT_W / 2, self.y(row) - UNIT_H / 2)
        self.lines.append("getcell $unit")
        self.lines.append(f"identify {name}")

    def strap(self, row, first, last, side):
        """Metal1 across the heads of one side, columns first to last."""
        low, high = sorted((first, last))
        for column in range(low, high):
            self.paint("metal1", self.x(column) + STRAP_X, self.y(row) + side * HEAD_Y[0],
                       self.x(column + 1) - STRAP_X, self.y(row) + side * HEAD_Y[1])

    def link(self, row, column):
        """Metal1 from the top heads of a row to the bottom heads of the row above."""
        self.paint("metal1", self.x(column) - LINK_HALF, self.y(row) + STRAP_Y,
                   self.x(column) + LINK_HALF, self.y(row + 1) - STRAP_Y)

    def label(self, name, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"label {name} FreeSans 0.2um 0 0 0 center {layer}")
        self.lines.append("port make")


def draw(columns=COLUMNS):
    chain = gen_string.elements()
    rows = place(chain, columns)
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
    bottom = script.y(-1) - HEAD_Y[1]
    top = script.y(len(rows)) + HEAD_Y[1]
    west = script.x(-1) - BAR[1]
    east = script.x(columns) + BAR[1]
    script.paint("metal1", west, bottom, script.x(-1) - BAR[0], top)
    script.paint("metal1", script.x(columns) + BAR[0], bottom, east, top)
    script.link(-1, rows[0][0][1][0])

    # chain, serpentine, groups joined at both heads
    taps = []
    for row_index, row in enumerate(rows):
        for position, (element, element_columns) in enumerate(row):
            exit_side = 1 if position % 2 == 0 else -1
            script.strap(row_index, element_columns[0], element_columns[-1], 1)
            script.strap(row_index, element_columns[0], element_columns[-1], -1)
            if position + 1 < len(row):
                script.strap(row_index, element_columns[-1], row[position + 1][1][0], exit_side)
            elif row_index + 1 < len(rows):
                script.link(row_index, element_columns[-1])
            high = chain[element][2]
            if not high.startswith("n"):
                taps.append((row_index, exit_side, element_columns[-1], high))

    # tap straps to the east edge
    for row_index in range(len(rows)):
        for side in (-1, 1):
            here = sorted((column, name) for row, where, column, name in taps
                          if row == row_index and where == side)
            # tracks nearer the middle go to taps further west, so no stub crosses a track
            if len(here) > TRACKS:
                raise ValueError(f"row {row_index} has {len(here)} taps on one side")
            for track, (column, name) in enumerate(here):
                x = script.x(column)
                via = script.y(row_index) + side * VIA_Y
                level = script.y(row_index) + side * (TRACK_FIRST + track * TRACK_PITCH)
                script.paint("via1", x - VIA_HALF, via - VIA_HALF, x + VIA_HALF, via + VIA_HALF)
                script.paint("metal2", x - PAD_HALF, via - PAD_HALF, x + PAD_HALF, via + PAD_HALF)
                script.paint("metal2", x - TRACK_HALF, via, x + TRACK_HALF, level)
                script.paint("metal2", x - TRACK_HALF, level - TRACK_HALF, east, level + TRACK_HALF)
                script.label(name, "metal2", east - 0.4, level - TRACK_HALF, east, level + TRACK_HALF)

    # vlow on the east bar, substrate tap below the ring
    middle = (bottom + top) / 2
    script.label("vlow", "metal1", script.x(columns) + BAR[0], middle - 0.3, east, middle + 0.3)
    x = script.x(columns)
    y = bottom - 1.5
    for layer, half in TAP_HALF.items():
        script.paint(layer, x - half, y - half, x + half, y + half)
    script.label("vss", "metal1", x - 0.4, y - 0.4, x + 0.4, y + 0.4)

    lines += ["select top cell", "writeall force", "gds write nikgam_string.gds", "quit -noprompt"]
    return "\n".join(lines) + "\n", len(rows), dummies


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/layout/nikgam_string.tcl")
    parser.add_argument("--columns", type=int, default=COLUMNS)
    arguments = parser.parse_args()
    text, rows, dummies = draw(arguments.columns)
    with open(arguments.output, "w") as handle:
        handle.write(text)
    print(f"{arguments.output}: {rows} rows of {arguments.columns} columns, {dummies} dummies")
    return 0


if __name__ == "__main__":
    sys.exit(main())
