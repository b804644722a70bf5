#!/usr/bin/env python3
"""Types out the Magic script that draws nikgam_switch against the east edge of nikgam_string."""

import argparse
import sys

import draw_string
import draw_switch_logic
import gen_switch
from draw_switch_logic import outline
from draw_string import Script, snap

ROWS = gen_switch.ROWS
COLUMNS = gen_switch.COLUMNS

# one column of the array, the decoders' output pitch
PITCH = 12.0
FIRST = 36.0

# gate cell, from its lower left: nfet under pfet, strips aligned, body taps under the rails
NFET = (1.0, 0.75)
STRIPS = [NFET[0] + 0.03 + 0.79 * index for index in range(3)]
STRIP_W = 0.23
STRIP_Y = (1.19, 6.45)
GATE_BAR = {"n": (0.8, 1.03), "p": (6.655, 6.885)}
GATE_VIA = {"n": 2.0, "p": 4.0}
RAIL = {"vss": (0.0, 0.48), "vdda": (7.05, 7.53)}
NWELL = (3.05, 7.9)
CELL_H = 7.9

# a via lands on a strip this far inside its ends, and clears other metal2 by this much
LANDING = (STRIP_Y[0] + 0.2, STRIP_Y[1] - 0.16)
CLEAR = 0.44

# metal3 lines
WIRE = 0.3
BUS_PITCH = 0.7
TRUNK_HALF = 0.8

# logic under the array
GAP = 1.5
LOGIC_WEST = 4.2
XOR_STEP = 3.0
JOG_X = 0.4
LINE_X = STRIPS[1] + STRIP_W / 2

TRACK_HALF = draw_string.TRACK_HALF


def strip_x(index):
    return STRIPS[index] + STRIP_W / 2


class Layout(Script):
    """Script with the vias of this block, each painted with the metal around it."""

    def via(self, lower, upper, x, y, net=None):
        """A via stack; each metal reaches past its cuts along x only, so tracks 0.46 um apart stay clear."""
        stack = ["metal1", "metal2", "metal3", "metal4"]
        cuts = {"metal1": ("via1", 0.13, 0.03), "metal2": ("via2", 0.14, 0.045), "metal3": ("via3", 0.16, 0.03)}
        for layer in stack[stack.index(lower):stack.index(upper)]:
            cut, half, extra = cuts[layer]
            for metal in (layer, stack[stack.index(layer) + 1]):
                if metal == "metal3":
                    # a lone metal3 pad on the way to metal4 needs the area rule's 0.24 um2
                    grow = 0.25 if upper == "metal4" else 0.165
                    self.paint(metal, x - grow, y - grow, x + grow, y + grow, net=net)
                else:
                    self.paint(metal, x - half - extra, y - half, x + half + extra, y + half, net=net)
            self.paint(cut, x - half, y - half, x + half, y + half)

    def hline(self, layer, x0, x1, y, half=0.14, net=None):
        self.paint(layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half, net=net)

    def vline(self, layer, x, y0, y1, half=WIRE / 2, net=None):
        self.paint(layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half, net=net)


def gate_cell(script, name, widths, fingers, width):
    """A transmission gate with its rails: outer strips are a, the middle strip b (one finger: a, b)."""
    lines = script.lines
    lines += [f"load {name}", "box values 0 0 0 0"]
    script.box(*NFET, *NFET)
    lines.append(f"magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 {name}_n w {widths['n'] / fingers:g} "
                 f"l {gen_switch.LENGTH} nf {fingers} guard 0 topc 0 botc 1")
    pfet = (NFET[0] - 0.18, GATE_BAR["p"][0] - widths["p"] / fingers - 0.515)
    script.box(*pfet, *pfet)
    lines.append(f"magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 {name}_p w {widths['p'] / fingers:g} "
                 f"l {gen_switch.LENGTH} nf {fingers} guard 0 topc 1 botc 0")

    # body taps under the rails
    for rail, tap, contact in (("vss", "mvpsubdiff", "mvpsubdiffcont"), ("vdda", "mvnsubdiff", "mvnsubdiffcont")):
        low, high = RAIL[rail]
        script.paint(tap, 0.3, low, width - 0.3, high)
        script.paint(contact, 0.5, low + 0.07, width - 0.5, high - 0.07)
        script.paint("locali", 0.42, low + 0.04, width - 0.42, high - 0.04)
        script.paint("viali", 0.5, low + 0.07, width - 0.5, high - 0.07)
        script.paint("metal1", 0, low, width, high)
    script.paint("nwell", -0.4, NWELL[0], width + 0.4, NWELL[1])

    # drains and sources joined from nfet to pfet; the outer pair meets on local interconnect
    for index in range(fingers + 1):
        script.paint("metal1", STRIPS[index], STRIP_Y[0], STRIPS[index] + STRIP_W, STRIP_Y[1])
    if fingers == 2:
        script.paint("locali", STRIPS[0] + 0.03, 2.95, STRIPS[2] + 0.2, 3.12)
        for index in (0, 2):
            x = strip_x(index)
            script.paint("viali", x - 0.085, 2.95, x + 0.085, 3.12)

    # gate bars, the pfet's reaching out to its via column
    reach = {"n": max(NFET[0] + 0.31 + 0.79 * (fingers - 1) + 0.46, GATE_VIA["n"] + 0.16), "p": GATE_VIA["p"] + 0.3}
    for kind, (low, high) in GATE_BAR.items():
        script.paint("metal1", NFET[0] + 0.31, low, max(reach[kind], NFET[0] + 0.77), high)
    lines.append("select top cell")


def landing_free(y, tracks):
    return all(abs(y - other) >= CLEAR for other in tracks)


def row_heights(ports, bands):
    """Lower edge of each row of gates: as many of its band's tracks on the strips as possible."""
    heights = []
    floor = -float("inf")
    for row, (_, low, high) in enumerate(bands):
        tracks = [y for name, y in ports[8 * row:8 * row + 8]]
        best = None
        bottom = max(floor, low - 1.0)
        while bottom + CELL_H <= high + 1.0:
            lines = [bottom + sum(GATE_BAR["n"]) / 2, bottom + sum(GATE_BAR["p"]) / 2]
            if all(landing_free(line, tracks) for line in lines):
                landed = sum(bottom + LANDING[0] <= y <= bottom + LANDING[1] for y in tracks)
                centre = abs(bottom + CELL_H / 2 - (low + high) / 2)
                score = (landed, -centre)
                if best is None or score > best[0]:
                    best = (score, bottom)
            bottom = snap(bottom + 0.05)
        if best is None:
            raise ValueError(f"no height for row {row}")
        heights.append(best[1])
        floor = best[1] + CELL_H + 1.0
    return heights


def slot(column):
    """Lower left x of a column; column -1 holds the sel clamp."""
    return snap(FIRST + column * PITCH)


def free_height(low, high, occupied, prefer_high=False):
    """A height in low..high at least CLEAR from every occupied height."""
    candidates = [snap(low + 0.05 * step) for step in range(int(round((high - low) / 0.05)) + 1)]
    if prefer_high:
        candidates.reverse()
    for y in candidates:
        if landing_free(y, occupied):
            return y
    raise ValueError(f"no free height in {low:g} to {high:g}")


def draw():
    ports = draw_string.port_positions()
    bands = draw_string.band_ranges()
    heights = row_heights(ports, bands)
    script = Layout()
    lines = script.lines
    lines.append("units microns")
    gate_cell(script, "nikgam_switch_tg", gen_switch.TAP_GATE, 2, PITCH)
    gate_cell(script, "nikgam_switch_clamp", gen_switch.CLAMP, 1, PITCH)
    logic_lines, logic_pins = {}, {}
    for cell, function in (("dec3", draw_switch_logic.decoder), ("xor", draw_switch_logic.xor),
                           ("inv", draw_switch_logic.inverter)):
        logic_lines[cell], logic_pins[cell] = function()
        lines += logic_lines[cell]
    lines += ["load nikgam_switch", "box values 0 0 0 0"]

    def place(cell, name, x, y):
        lines.append(f"getcell {cell} child 0 0 parent {snap(x)} {snap(y)}")
        lines.append(f"identify {name}")

    # where each tap's track ends, so later wires keep clear of the tracks still passing
    code_of = {name: (0 if name == "vlow" else 63 if name == "vhigh" else int(name[1:])) for name, _ in ports}
    ends = {}
    for name, y in ports:
        row, level = divmod(code_of[name], COLUMNS)
        column = gen_switch.physical_column(code_of[name])
        bottom = heights[row]
        direct = bottom + LANDING[0] <= y <= bottom + LANDING[1]
        ends[name] = slot(column) + (strip_x(0) if direct else JOG_X)

    def passing(x, exclude=None):
        return [y for name, y in ports if ends[name] > x - 0.6 and name != exclude]

    # tap gates, row r at the height of band r
    line_top = {}
    for code in range(ROWS * COLUMNS):
        row = code // COLUMNS
        column = gen_switch.physical_column(code)
        place("nikgam_switch_tg", f"tap{code}", slot(column), heights[row])

    # each tap track from the west edge onto its gate, directly or by a metal3 jog
    for name, y in ports:
        code = code_of[name]
        row, column = code // COLUMNS, gen_switch.physical_column(code)
        bottom, x = heights[row], slot(column)
        pin = f"t{code}"
        script.hline("metal2", 0, ends[name], y, net=pin)
        script.label(pin, "metal2", 0, y - TRACK_HALF, 0.4, y + TRACK_HALF)
        if ends[name] == x + strip_x(0):
            script.via("metal1", "metal2", ends[name], y, net=pin)
            continue
        landing = free_height(bottom + LANDING[0], bottom + LANDING[1], passing(x, name))
        script.via("metal2", "metal3", x + JOG_X, y, net=pin)
        script.vline("metal3", x + JOG_X, y, landing, net=pin)
        script.via("metal2", "metal3", x + JOG_X, landing, net=pin)
        script.hline("metal2", x + JOG_X, x + strip_x(0), landing, net=pin)
        script.via("metal1", "metal2", x + strip_x(0), landing, net=pin)

    # column lines: a via stack on the middle strip of every gate in the column
    for row in range(ROWS):
        bottom = heights[row]
        for column in range(COLUMNS):
            x = slot(column) + LINE_X
            y = free_height(bottom + LANDING[0], bottom + LANDING[1], passing(x), prefer_high=True)
            script.via("metal1", "metal3", x, y, net=f"line{column}")
            line_top[column] = y

    # column gates and the sel clamp in one row under the array
    gate_row = snap(heights[0] - CELL_H - 1.0)
    sel_y = snap(gate_row + LANDING[0] + 0.3)
    line_bottom = snap(gate_row + LANDING[1] - 0.05)
    for column in range(COLUMNS):
        x = slot(column)
        place("nikgam_switch_tg", f"column{column}", x, gate_row)
        script.via("metal1", "metal3", x + LINE_X, line_bottom, net=f"line{column}")
        script.vline("metal3", x + LINE_X, line_bottom, line_top[column], net=f"line{column}")
        script.via("metal1", "metal2", x + strip_x(0), sel_y, net="sel")
    clamp = slot(-1)
    place("nikgam_switch_clamp", "clamp", clamp, gate_row)
    script.via("metal1", "metal2", clamp + strip_x(1), sel_y, net="sel")
    t0 = dict(ports)["vlow"]
    script.via("metal1", "metal3", clamp + strip_x(0), line_bottom, net="t0")
    script.vline("metal3", clamp + strip_x(0), line_bottom, t0, net="t0")
    script.via("metal2", "metal3", clamp + strip_x(0), t0, net="t0")

    # column and clamp gates take their selects from below
    selects = {}
    for column in range(-1, COLUMNS):
        for kind in ("n", "p"):
            x, y = slot(column) + GATE_VIA[kind], snap(gate_row + sum(GATE_BAR[kind]) / 2)
            script.via("metal1", "metal3", x, y)
            selects[column, kind] = (x, y)

    # decoders under the column gates; the row decoder half a column east, so its selects rise
    # through the free middle of every column
    decoder_h = outline(logic_lines["dec3"])[1]
    column_decoder = (slot(0), snap(gate_row - GAP - decoder_h))
    row_decoder = (slot(0) + PITCH / 2, snap(column_decoder[1] - GAP - decoder_h))
    place("nikgam_switch_dec3", "columns", *column_decoder)
    place("nikgam_switch_dec3", "rows", *row_decoder)

    def pin(cell, origin, name):
        _, x, y = logic_pins[cell][name]
        return snap(origin[0] + x), snap(origin[1] + y)

    # column selects straight up onto the column and clamp gates
    for column in range(COLUMNS):
        for kind, name in (("n", f"s{column}"), ("p", f"s{column}b")):
            x, y = pin("dec3", column_decoder, name)
            script.vline("metal3", x, y, selects[column, kind][1], half=0.2)

    # row selects along their rows
    row_span = (slot(0) + GATE_VIA["n"], slot(COLUMNS - 1) + PITCH / 2 + GATE_VIA["p"])
    for row in range(ROWS):
        bottom = heights[row]
        for kind, name in (("n", f"s{row}"), ("p", f"s{row}b")):
            y = snap(bottom + sum(GATE_BAR[kind]) / 2)
            for code in range(COLUMNS * row, COLUMNS * (row + 1)):
                column = gen_switch.physical_column(code)
                net = gen_switch.tap_gate_nets(code)["np".index(kind)]
                if net == ("vss" if kind == "n" else "vdda"):
                    # gate held off by its own rail
                    rail = RAIL["vss"][1] if kind == "n" else RAIL["vdda"][0]
                    script.paint("metal1", slot(column) + 1.4, bottom + rail, slot(column) + 1.7,
                                 bottom + GATE_BAR[kind]["np".index(kind)])
                    continue
                if net != (f"row{row}" if kind == "n" else f"row{row}b"):
                    raise ValueError(f"tap {code}: no route for gate net {net}")
                script.via("metal1", "metal2", slot(column) + GATE_VIA[kind], y)
            script.hline("metal2", *row_span, y)
            x, low = pin("dec3", row_decoder, name)
            script.vline("metal3", x, low, y, half=0.2)
            script.via("metal2", "metal3", x, y)

    # xors stacked west of the decoders, each a few um east of the one below so its inputs
    # rise past the others; the select driver of the clamp above them
    xor_w, xor_h = outline(logic_lines["xor"])
    inverter_w, inverter_h = outline(logic_lines["inv"])
    driver = (snap(slot(-1) + GATE_VIA["n"] - 1.0 - inverter_w), snap(gate_row - GAP - inverter_h))
    place("nikgam_switch_inv", "driver", *driver)
    xors = []
    top = driver[1] - GAP
    for bit in reversed(range(3)):
        xors.insert(0, (snap(LOGIC_WEST + XOR_STEP * bit), snap(top - xor_h)))
        top = xors[0][1] - GAP
    for bit, origin in enumerate(xors):
        place("nikgam_switch_xor", f"xor{bit}", *origin)

    # xor outputs onto the column decoder's inputs, through a channel of metal3 jogs
    start = max(xors[2][0] + xor_w + 0.6, selects[-1, "p"][0] + 0.8)
    channel = [snap(start + BUS_PITCH * index) for index in range(7)]
    if channel[-1] + 0.8 > slot(0):
        raise ValueError("the xor channel runs into the decoders")
    for index, (bit, suffix) in enumerate((bit, suffix) for bit in range(3) for suffix in ("", "b")):
        x_out, y_out = pin("xor", xors[bit], "x" + suffix)
        x_in, y_in = pin("dec3", column_decoder, f"x{bit}{suffix}")
        script.hline("metal2", x_out, channel[index], y_out)
        script.via("metal2", "metal3", channel[index], y_out)
        script.vline("metal3", channel[index], y_out, y_in)
        script.via("metal2", "metal3", channel[index], y_in)
        script.hline("metal2", channel[index], x_in, y_in)

    # address and enable on a bus along the south edge, facing the interface
    inputs = [f"a{bit}" for bit in range(6)] + [f"a{bit}b" for bit in range(6)] + ["en"]
    bus = {name: snap(xors[0][1] - GAP - BUS_PITCH * index) for index, name in enumerate(inputs)}
    bus_west, bus_east = 0.0, snap(slot(0) + 0.5 + BUS_PITCH * 7)
    for name, y in bus.items():
        script.hline("metal2", bus_west, bus_east, y)
        script.label(name, "metal2", bus_west, y - 0.14, bus_west + 0.4, y + 0.14)

    def rise(name, x, y):
        script.via("metal2", "metal3", x, bus[name])
        script.vline("metal3", x, bus[name], y)

    def feed(name, x, x_in, y_in):
        """Up from the bus at x, then east or west on metal2 onto an input pin."""
        rise(name, x, y_in)
        script.via("metal2", "metal3", x, y_in)
        script.hline("metal2", x, x_in, y_in)

    for bit, origin in enumerate(xors):
        for port, name in zip(("a", "ab", "b", "bb"), gen_switch.xor_inputs(bit)):
            rise(name, *pin("xor", origin, port))
    for index, (port, name) in enumerate(zip(("x0", "x1", "x2", "x0b", "x1b", "x2b", "en"),
                                              ("a3", "a4", "a5", "a3b", "a4b", "a5b", "en"))):
        feed(name, snap(slot(0) + 0.5 + BUS_PITCH * index), *pin("dec3", row_decoder, port))
    feed("en", channel[6], *pin("dec3", column_decoder, "en"))

    # enable onto the driver and the clamp, the driver onto the clamp's other gate
    x_in, y_in = pin("inv", driver, "in")
    feed("en", x_in - 0.8, x_in, y_in)
    x_out, y_out = pin("inv", driver, "out")
    for kind, net in gen_switch.CLAMP_GATES.items():
        x, y = selects[-1, kind]
        if net == "en":
            rise("en", x, y)
        elif net == "enb":
            script.hline("metal2", x_out, x, y_out)
            script.via("metal2", "metal3", x, y_out)
            script.vline("metal3", x, y_out, y)
        else:
            raise ValueError(f"clamp: no route for gate net {net}")

    # rails: the array and decoders onto two metal4 trunks east, the gate row, xors and driver
    # onto two west
    trunks = {"vss": snap(slot(COLUMNS) + 1.6), "vdda": snap(slot(COLUMNS) + 3.6)}
    west = {"vss": 0.8, "vdda": 2.8}
    for bottom in [gate_row] + heights:
        for rail, (low, high) in RAIL.items():
            script.paint("metal1", slot(COLUMNS), bottom + low, trunks[rail] + 0.6, bottom + high)
            script.via("metal1", "metal4", trunks[rail], snap(bottom + (low + high) / 2))
    for rail, (low, high) in RAIL.items():
        script.paint("metal1", west[rail] - 0.6, gate_row + low, slot(-1), gate_row + high)
        script.via("metal1", "metal4", west[rail], snap(gate_row + (low + high) / 2))
    for cell, origin in [("dec3", column_decoder), ("dec3", row_decoder)]:
        for rail in ("vss", "vdda"):
            _, y = pin(cell, origin, rail)
            if origin == column_decoder:
                script.paint("metal1", slot(COLUMNS), y - 0.6, trunks[rail] + 0.6, y + 0.6)
            script.via("metal1", "metal4", trunks[rail], y)
    for cell, origin in [("xor", xors[0]), ("xor", xors[1]), ("xor", xors[2]), ("inv", driver)]:
        for rail in ("vss", "vdda"):
            x, y = pin(cell, origin, rail)
            script.paint("metal1", west[rail] - 0.6, y - 0.6, x + 0.2, y + 0.6)
            script.via("metal1", "metal4", west[rail], y)
    top = snap(heights[-1] + CELL_H)
    for rail in ("vss", "vdda"):
        script.paint("metal4", trunks[rail] - TRUNK_HALF, row_decoder[1], trunks[rail] + TRUNK_HALF, top)
        script.paint("metal4", west[rail] - TRUNK_HALF, xors[0][1], west[rail] + TRUNK_HALF, gate_row + CELL_H)
        script.label(rail, "metal4", trunks[rail] - TRUNK_HALF, top - 1.0, trunks[rail] + TRUNK_HALF, top)

    # sel leaves east, facing the buffer
    east = snap(trunks["vdda"] + TRUNK_HALF + 1.0)
    script.hline("metal2", clamp + strip_x(1), east, sel_y, net="sel")
    script.label("sel", "metal2", east - 0.4, sel_y - 0.14, east, sel_y + 0.14)

    lines += ["select top cell", "writeall force", "gds write nikgam_switch.gds", "quit -noprompt"]
    return script, ports, heights, gate_row, selects


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/layout/switch/nikgam_switch.tcl")
    arguments = parser.parse_args()
    script, ports, heights, gate_row, _ = draw()
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(script.lines) + "\n")
    print(f"{arguments.output}: {ROWS} rows of {COLUMNS} tap gates at a pitch of {PITCH:g} um, "
          f"first column at x {FIRST:g} um")
    for row, ((_, low, high), bottom) in enumerate(zip(draw_string.band_ranges(), heights)):
        print(f"row {row}: gates at y {bottom:.2f} to {bottom + CELL_H:.2f} um, band {low:.2f} to {high:.2f} um")
    print(f"column gates and sel clamp at y {gate_row:.2f} to {gate_row + CELL_H:.2f} um")
    print("west edge, bottom to top: " + " ".join(
        "t0" if name == "vlow" else "t63" if name == "vhigh" else name for name, _ in ports))
    return 0


if __name__ == "__main__":
    sys.exit(main())
