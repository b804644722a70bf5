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

# one column of the array, one slice of a decoder
PITCH = draw_switch_logic.PITCH
FIRST = 0.4

# gate cell, from its lower left: nfet under pfet, strips aligned, body taps under the rails
NFET = (1.0, 0.75)
STRIPS = [NFET[0] + 0.03 + 0.79 * index for index in range(3)]
STRIP_W = 0.23
STRIP_Y = (1.19, 6.45)
GATE_BAR = {"n": (0.8, 1.03), "p": (6.655, 6.885)}
GATE_VIA = {"n": 2.0, "p": 4.0}
BAR_END = {"n": 4.2, "p": 4.3}
RAIL = {"vss": (0.0, 0.48), "vdda": (7.05, 7.53)}
NWELL = (3.05, 7.9)
CELL_H = 7.9

# a via lands on a strip this far inside its ends, and clears other metal2 by this much
LANDING = (STRIP_Y[0] + 0.2, STRIP_Y[1] - 0.16)
CLEAR = 0.44

# metal3 and metal4 lines
WIRE = 0.3
TRUNK_HALF = 0.5
TRUNK_X = {"vss": 0.7, "vdda": 2.2}
JOG_X = 0.4
LINE_X = STRIPS[1] + STRIP_W / 2

# offsets in a column: the decoders, whose outputs clear the column lines, and the address lanes east of
# the selects
COLUMN_DECODER_X = 1.0
ROW_DECODER_X = 2.7
LANES = [6.1, 6.8, 7.5, 8.2, 8.9]
XOR_X = LANES[0] - draw_switch_logic.XOR_STUB_X[0]

# logic in the widest gaps between gate rows that no tap track crosses
ROW_DECODER_ABOVE = 3
COLUMN_LOGIC_ABOVE = 5
GAP = 1.5

# sel clamp east of the last column gate, under the lanes where en meets the driver's input and enb its output
CLAMP_X = 4.0
DRIVER_IN = 0.7
DRIVER_OUT = 0.6

TRACK_HALF = draw_string.TRACK_HALF


def strip_x(index):
    return STRIPS[index] + STRIP_W / 2


class Layout(Script):
    """Script with the vias of this block, each painted with the metal around it."""

    def via(self, lower, upper, x, y, net=None):
        """A via stack; metal1 and metal2 reach past their cuts along x only, so tracks 0.46 um apart stay clear."""
        stack = ["metal1", "metal2", "metal3", "metal4"]
        cuts = {"metal1": ("via1", 0.13, 0.03), "metal2": ("via2", 0.14, 0.045), "metal3": ("via3", 0.16, 0.03)}
        for layer in stack[stack.index(lower):stack.index(upper)]:
            cut, half, extra = cuts[layer]
            for metal in (layer, stack[stack.index(layer) + 1]):
                if metal == "metal3":
                    # a lone metal3 pad on the way to metal4 needs the area rule's 0.24 um2
                    grow = 0.25 if upper == "metal4" and lower != "metal3" else 0.165
                    self.paint(metal, x - grow, y - grow, x + grow, y + grow, net=net)
                elif metal == "metal4":
                    # metal4 has to reach past the drawn via3 on every side
                    self.paint(metal, x - half - extra, y - half - extra, x + half + extra, y + half + extra, net=net)
                else:
                    self.paint(metal, x - half - extra, y - half, x + half + extra, y + half, net=net)
            self.paint(cut, x - half, y - half, x + half, y + half)

    def hline(self, layer, x0, x1, y, half=0.14, net=None):
        self.paint(layer, min(x0, x1) - half, y - half, max(x0, x1) + half, y + half, net=net)

    def vline(self, layer, x, y0, y1, half=WIRE / 2, net=None):
        self.paint(layer, x - half, min(y0, y1) - half, x + half, max(y0, y1) + half, net=net)


def gate_cell(script, name, widths, fingers, width):
    """A transmission gate, with its rails if width: outer strips are a, the middle strip b (one finger: a, b)."""
    lines = script.lines
    lines += [f"load {name}", "box values 0 0 0 0"]
    script.box(*NFET, *NFET)
    lines.append(f"magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 {name}_n w {widths['n'] / fingers:g} "
                 f"l {gen_switch.LENGTH} nf {fingers} guard 0 topc 0 botc 1")
    pfet = (NFET[0] - 0.18, GATE_BAR["p"][0] - widths["p"] / fingers - 0.515)
    script.box(*pfet, *pfet)
    lines.append(f"magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 {name}_p w {widths['p'] / fingers:g} "
                 f"l {gen_switch.LENGTH} nf {fingers} guard 0 topc 1 botc 0")

    # body taps under the rails; the clamp sits on those of the last column gate
    if width:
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

    # gate bars, long enough for the selects of the rows, the columns and the clamp
    for kind, (low, high) in GATE_BAR.items():
        script.paint("metal1", NFET[0] + 0.31, low, BAR_END[kind], high)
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
    """Lower left x of a column."""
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
    gate_cell(script, "nikgam_switch_clamp", gen_switch.CLAMP, 1, 0)
    logic_lines, logic_pins = {}, {}
    for cell, function in (("dec3", draw_switch_logic.decoder), ("xor", draw_switch_logic.xor),
                           ("inv", draw_switch_logic.inverter)):
        logic_lines[cell], logic_pins[cell] = function()
        lines += logic_lines[cell]
    lines += ["load nikgam_switch", "box values 0 0 0 0"]

    def place(cell, name, x, y):
        lines.append(f"getcell {cell} child 0 0 parent {snap(x)} {snap(y)}")
        lines.append(f"identify {name}")

    def pin(cell, origin, name):
        _, x, y = logic_pins[cell][name]
        return snap(origin[0] + x), snap(origin[1] + y)

    def bar(bottom, kind):
        return snap(bottom + sum(GATE_BAR[kind]) / 2)

    # where each tap's track ends, so later wires keep clear of the tracks still passing; t0 runs on to the clamp
    gate_row = snap(heights[0] - CELL_H - 1.0)
    clamp = slot(COLUMNS - 1) + CLAMP_X
    code_of = {name: (0 if name == "vlow" else 63 if name == "vhigh" else int(name[1:])) for name, _ in ports}
    direct, ends = {}, {}
    for name, y in ports:
        code = code_of[name]
        bottom = heights[code // COLUMNS]
        direct[name] = bottom + LANDING[0] <= y <= bottom + LANDING[1]
        ends[name] = slot(gen_switch.physical_column(code)) + (strip_x(0) if direct[name] else JOG_X)
    ends["vlow"] = clamp + strip_x(0)

    def passing(x, exclude=None):
        return [y for name, y in ports if ends[name] > x - 0.6 and name != exclude]

    # tap gates, row r at the height of band r
    for code in range(ROWS * COLUMNS):
        place("nikgam_switch_tg", f"tap{code}", slot(gen_switch.physical_column(code)), heights[code // COLUMNS])

    # each tap track from the west edge onto its gate, directly or by a metal3 jog
    for name, y in ports:
        code = code_of[name]
        bottom, x = heights[code // COLUMNS], slot(gen_switch.physical_column(code))
        net = f"t{code}"
        script.hline("metal2", TRACK_HALF, ends[name], y, net=net)
        script.label(net, "metal2", 0, y - TRACK_HALF, 0.4, y + TRACK_HALF)
        if direct[name]:
            script.via("metal1", "metal2", x + strip_x(0), y, net=net)
            continue
        landing = free_height(bottom + LANDING[0], bottom + LANDING[1], passing(x, name))
        script.via("metal2", "metal3", x + JOG_X, y, net=net)
        script.vline("metal3", x + JOG_X, y, landing, net=net)
        script.via("metal2", "metal3", x + JOG_X, landing, net=net)
        script.hline("metal2", x + JOG_X, x + strip_x(0), landing, net=net)
        script.via("metal1", "metal2", x + strip_x(0), landing, net=net)

    # column lines: a via stack on the middle strip of every gate in the column
    line_top = {}
    for row in range(ROWS):
        bottom = heights[row]
        for column in range(COLUMNS):
            x = slot(column) + LINE_X
            y = free_height(bottom + LANDING[0], bottom + LANDING[1], passing(x), prefer_high=True)
            script.via("metal1", "metal3", x, y, net=f"line{column}")
            line_top[column] = y

    # column gates and the sel clamp in one row under the array
    sel_y = snap(gate_row + LANDING[0] + 0.3)
    line_bottom = snap(gate_row + LANDING[1] - 0.05)
    for column in range(COLUMNS):
        x = slot(column)
        place("nikgam_switch_tg", f"column{column}", x, gate_row)
        script.via("metal1", "metal3", x + LINE_X, line_bottom, net=f"line{column}")
        script.vline("metal3", x + LINE_X, line_bottom, line_top[column], net=f"line{column}")
        script.via("metal1", "metal2", x + strip_x(0), sel_y, net="sel")
    place("nikgam_switch_clamp", "clamp", clamp, gate_row)
    script.via("metal1", "metal2", clamp + strip_x(1), sel_y, net="sel")
    t0 = dict(ports)["vlow"]
    script.via("metal1", "metal3", clamp + strip_x(0), line_bottom, net="t0")
    script.vline("metal3", clamp + strip_x(0), line_bottom, t0, net="t0")
    script.via("metal2", "metal3", clamp + strip_x(0), t0, net="t0")

    # the row decoder over one gap; the xors, the clamp's select driver and the column decoder over another
    decoder_h = outline(logic_lines["dec3"])[1]
    xor_w, xor_h = outline(logic_lines["xor"])
    row_decoder = (slot(0) + ROW_DECODER_X, snap(heights[ROW_DECODER_ABOVE] + CELL_H + GAP))
    xors = [(slot(2 * bit + 1) + XOR_X, snap(heights[COLUMN_LOGIC_ABOVE] + CELL_H + GAP)) for bit in range(3)]
    driver = (xors[2][0] + xor_w, xors[2][1])
    column_decoder = (slot(0) + COLUMN_DECODER_X, snap(xors[0][1] + xor_h + GAP))
    place("nikgam_switch_dec3", "rows", *row_decoder)
    for bit, origin in enumerate(xors):
        place("nikgam_switch_xor", f"xor{bit}", *origin)
    place("nikgam_switch_inv", "driver", *driver)
    place("nikgam_switch_dec3", "columns", *column_decoder)
    spans = {ROW_DECODER_ABOVE: (row_decoder[0], row_decoder[1], row_decoder[1] + decoder_h),
             COLUMN_LOGIC_ABOVE: (column_decoder[0], xors[0][1], column_decoder[1] + decoder_h)}
    for above, (west, bottom, top) in spans.items():
        if top + GAP > heights[above + 1]:
            raise ValueError(f"the logic over row {above} runs into row {above + 1}")
        crossing = [name for name, y in ports if bottom - CLEAR < y < top + CLEAR and ends[name] + CLEAR > west]
        if crossing:
            raise ValueError(f"tap tracks {' '.join(crossing)} cross the logic over row {above}")

    def stub_top(cell, origin, name):
        """A via onto the top of an output stub, where its metal4 starts."""
        x, y = pin(cell, origin, name)
        script.via("metal3", "metal4", x, y - 0.2)
        return x, y - 0.2

    # column selects down onto the column gates
    for column in range(COLUMNS):
        for kind, name in (("n", f"s{column}"), ("p", f"s{column}b")):
            x, top = stub_top("dec3", column_decoder, name)
            script.vline("metal4", x, top, bar(gate_row, kind))
            script.via("metal1", "metal4", x, bar(gate_row, kind))

    # row selects along their rows
    row_span = (slot(0) + GATE_VIA["n"], slot(COLUMNS - 1) + ROW_DECODER_X + draw_switch_logic.TRUE_X)
    for row in range(ROWS):
        bottom = heights[row]
        for kind, name in (("n", f"s{row}"), ("p", f"s{row}b")):
            y = bar(bottom, kind)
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
            x, top = stub_top("dec3", row_decoder, name)
            script.vline("metal4", x, top, y)
            script.via("metal2", "metal4", x, y)

    # xor outputs up onto the column decoder's inputs
    for bit, origin in enumerate(xors):
        for suffix in ("", "b"):
            x, low = stub_top("xor", origin, "x" + suffix)
            _, y = pin("dec3", column_decoder, f"x{bit}{suffix}")
            script.vline("metal4", x, low, y)
            script.via("metal2", "metal4", x, y)

    # address and enable rise on metal4 from the south edge, facing the interface; the xors take
    # the inputs they share with the row decoder from its tracks
    def south(name, x, y):
        script.vline("metal4", x, gate_row + WIRE / 2, y)
        script.label(name, "metal4", x - WIRE / 2, gate_row, x + WIRE / 2, gate_row + 0.4)

    row_inputs = dict(zip(draw_switch_logic.DECODER_INPUTS, ("a3", "a4", "a5", "a3b", "a4b", "a5b", "en")))
    for index, port in enumerate(draw_switch_logic.DECODER_INPUTS[:6]):
        # every other lane, true inputs in column 0 and complements in column 2, because landings on
        # neighbouring tracks in neighbouring lanes would bring their metal3 pads too close
        x, y = slot(2 * (index // 3)) + LANES[2 * (index % 3)], pin("dec3", row_decoder, port)[1]
        south(row_inputs[port], x, y)
        script.via("metal2", "metal4", x, y)
    for bit, origin in enumerate(xors):
        for port, net in zip(draw_switch_logic.XOR_INPUTS, gen_switch.xor_inputs(bit)):
            x, y = pin("xor", origin, port)
            script.via("metal3", "metal4", x, y + 0.2)
            shared = [name for name, other in row_inputs.items() if other == net]
            if not shared:
                south(net, x, y + 0.2)
                continue
            _, low = pin("dec3", row_decoder, shared[0])
            script.vline("metal4", x, low, y + 0.2)
            script.via("metal2", "metal4", x, low)

    # enable up through the clamp, the row decoder and the driver, and cen beside it up to the column
    # decoder; the driver's output down onto the clamp
    driver_in, driver_out = pin("inv", driver, "in"), pin("inv", driver, "out")
    enable = {"en": driver_in[0] + DRIVER_IN, "enb": driver_out[0] - DRIVER_OUT}
    enable["cen"] = snap((enable["en"] + enable["enb"]) / 2)
    south("en", enable["en"], driver_in[1])
    for y in (pin("dec3", row_decoder, "en")[1], driver_in[1]):
        script.via("metal2", "metal4", enable["en"], y)
    _, top = pin("dec3", column_decoder, "en")
    south("cen", enable["cen"], top)
    script.via("metal2", "metal4", enable["cen"], top)
    script.via("metal2", "metal4", enable["enb"], driver_out[1])
    script.vline("metal4", enable["enb"], driver_out[1], bar(gate_row, "n"))
    for kind, net in gen_switch.CLAMP_GATES.items():
        if net not in enable:
            raise ValueError(f"clamp: no route for gate net {net}")
        script.via("metal1", "metal4", enable[net], bar(gate_row, kind))

    # rails onto two metal4 trunks east of the array
    trunks = {rail: slot(COLUMNS) + x for rail, x in TRUNK_X.items()}
    east = snap(trunks["vdda"] + TRUNK_HALF)
    for bottom in [gate_row] + heights:
        for rail, (low, high) in RAIL.items():
            script.paint("metal1", slot(COLUMNS), bottom + low, east, bottom + high)
            script.via("metal1", "metal4", trunks[rail], snap(bottom + (low + high) / 2))
    for cell, origin in (("dec3", row_decoder), ("dec3", column_decoder), ("xor", xors[2]), ("inv", driver)):
        width = outline(logic_lines[cell])[0]
        for rail in ("vss", "vdda"):
            _, y = pin(cell, origin, rail)
            script.paint("metal1", origin[0] + width - 1.0, y - draw_switch_logic.RAIL / 2, east,
                         y + draw_switch_logic.RAIL / 2)
            script.via("metal1", "metal4", trunks[rail], y)
    top = snap(heights[-1] + CELL_H)
    for rail, x in trunks.items():
        script.paint("metal4", x - TRUNK_HALF, gate_row, x + TRUNK_HALF, top)
        script.label(rail, "metal4", x - TRUNK_HALF, top - 1.0, x + TRUNK_HALF, top)

    # sel leaves east, facing the buffer
    script.hline("metal2", slot(0) + strip_x(0), east - 0.14, sel_y, net="sel")
    script.label("sel", "metal2", east - 0.4, sel_y - 0.14, east, sel_y + 0.14)

    lines += ["select top cell", "writeall force", "gds write nikgam_switch.gds", "quit -noprompt"]
    return script, ports, heights, gate_row


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/layout/switch/nikgam_switch.tcl")
    arguments = parser.parse_args()
    script, ports, heights, gate_row = draw()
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
