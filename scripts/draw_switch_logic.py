#!/usr/bin/env python3
"""Types out the Magic script that draws the switch array's decoder, XOR and select driver cells."""

import argparse
import os
import sys

GRID = 0.005
PITCH = 8.5

# rails, with the taps under them
RAIL = 1.2
TAP_CENTRE = 0.65
TAP_END = 0.35
TAP_HALF = {"diff": 0.3, "contact": 0.17, "locali": 0.3, "viali": 0.17}
TAP_GAP = 0.5

# devices from the kit's generator, placed by their lower left, offsets measured from its output
NFET_X = 0.54
NFET_Y = 1.4
NFET_DIFF = (0.13, 2.13)
NFET_GATE = 2.29
PFET_X = 0.72
PFET_DIFF = 0.5
PFET_GATE = 0.295
STRIP = (0.28, 0.51)
DEVICE_PITCH = 1.6

# a jog widens an outer strip so a wire or a via can land clear of the gate
JOG = 1.05
JOG_WIRE = 0.9

# metal2 tracks between the nfet and pfet rows
BAND_Y = 4.1
TRACK = 0.6
WELL_BELOW = 0.2
HALF = {"metal1": 0.15, "metal2": 0.15, "metal3": 0.2, "via1": 0.13, "via2": 0.14}
END = 0.22
PAD_VIA = 1.0
STUB_VIA = 1.8
LABEL = 0.4

# nand column offsets in a decoder slice, gates en, x0, x1, x2 from the west
NAND_X = 0.9
INVERTER_X = 7.4
COMPLEMENT_X = NAND_X + DEVICE_PITCH / 2
TRUE_X = COMPLEMENT_X + 1.0
DECODER_INPUTS = ["x0", "x1", "x2", "x0b", "x1b", "x2b", "en"]

# xor: input stubs at the west end, then the two aoi22 side by side, outputs between them
XOR_INPUTS = ["a", "ab", "b", "bb"]
XOR_STUB_X = [0.6, 1.3, 2.0, 2.7]
XOR_OUTPUT_X = {"x": 9.1, "xb": 9.8}
# x leaves on the lower track, so the drop from xb's pfets to its own track never crosses it
XOR_GATES = {"x": ["b", "a", "ab", "bb"], "xb": ["bb", "a", "ab", "b"]}
XOR_X = 3.0
XOR_HALF_PITCH = 7.6
XOR_WIDTH = 17.0
XOR_TRACK_END = 0.4

DRIVER_X = 1.4
DRIVER_WIDTH = 3.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Layout:
    def __init__(self, name, width, tracks, widest):
        self.width = snap(width)
        self.pfet_y = snap(BAND_Y + TRACK * (tracks - 1) + 0.5)
        self.height = snap(self.pfet_y + PFET_DIFF + widest + TAP_GAP + TAP_CENTRE + TAP_HALF["diff"])
        # clear a copy read back from disk, so the script can run again in the same folder
        self.lines = [f"load {name}", "box values -1000um -1000um 1000um 1000um", "select area", "delete"]
        self.pins = {}
        self.devices = 0
        for variable, device, width_um, contacts in (("nfet_w2", "nfet", 2, "topc 1 botc 0"),
                                                     ("pfet_w2", "pfet", 2, "topc 0 botc 1"),
                                                     ("pfet_w4", "pfet", 4, "topc 0 botc 1")):
            self.lines += ["box values 0um 0um 0um 0um",
                           f"magic::gencell sky130::sky130_fd_pr__{device}_g5v0d10v5 template "
                           f"w {width_um} l 0.5 nf 1 guard 0 {contacts}",
                           f"set {variable} [instance list celldef template]",
                           f'if {{${variable} eq ""}} {{error "the kit generator drew no {variable}"}}',
                           "select cell template", "delete"]

    def track(self, index):
        return snap(BAND_Y + TRACK * index)

    def box(self, x0, y0, x1, y1):
        corners = [snap(value) for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))]
        self.lines.append("box values " + " ".join(f"{value}um" for value in corners))

    def paint(self, layer, x0, y0, x1, y1):
        self.box(x0, y0, x1, y1)
        self.lines.append(f"paint {layer}")

    def via(self, layer, x, y):
        half = HALF[layer]
        self.paint(layer, x - half, y - half, x + half, y + half)

    def vertical(self, layer, x, y0, y1):
        half = HALF[layer]
        self.paint(layer, x - half, max(min(y0, y1) - END, 0), x + half, min(max(y0, y1) + END, self.height))

    def horizontal(self, layer, y, x0, x1):
        half = HALF[layer]
        self.paint(layer, max(min(x0, x1) - END, 0), y - half, min(max(x0, x1) + END, self.width), y + half)

    def label(self, name, layer, x0, y0, x1, y1, pin):
        self.box(x0, y0, x1, y1)
        self.lines += [f"label {name} FreeSans 0.2um 0 0 0 center {layer}", "port make"]
        self.pins[name] = (layer, snap(pin[0]), snap(pin[1]))

    def device(self, variable, x, y):
        self.devices += 1
        self.box(x, y, x, y)
        self.lines += [f"getcell ${variable}", f"identify M{self.devices}"]

    def column(self, x, pfet_width):
        """An nfet w 2 and a pfet above it sharing one gate wire."""
        self.device("nfet_w2", x - NFET_X, NFET_Y)
        self.device(f"pfet_w{pfet_width}", x - PFET_X, self.pfet_y)
        self.vertical("metal1", x, NFET_Y + NFET_GATE + HALF["metal1"], self.pfet_y + PFET_GATE - HALF["metal1"])

    def span(self, pfet_width):
        """Strip height of the nfet row (pfet_width None) or of a pfet row."""
        if pfet_width is None:
            return NFET_Y + NFET_DIFF[0], NFET_Y + NFET_DIFF[1]
        bottom = self.pfet_y + PFET_DIFF
        return bottom, bottom + pfet_width

    def bridge(self, left, right, pfet_width=None):
        """Metal1 over the facing strips of two neighbouring devices; returns its x range."""
        low, high = self.span(pfet_width)
        self.paint("metal1", left + STRIP[0], low, right - STRIP[0], high)
        return left + STRIP[0], right - STRIP[0]

    def strip(self, x, side):
        edges = sorted((x + side * STRIP[0], x + side * STRIP[1]))
        return edges[0], edges[1]

    def jog(self, x, side, pfet_width=None):
        """Widen the outer strip on one side; returns the x of the wire landing on it."""
        low, high = self.span(pfet_width)
        self.paint("metal1", x + side * STRIP[0], low, x + side * JOG, high)
        return x + side * JOG_WIRE

    def to_rail(self, x0, x1, pfet_width=None):
        low, high = self.span(pfet_width)
        if pfet_width is None:
            self.paint("metal1", x0, RAIL / 2, x1, low + 0.5)
        else:
            self.paint("metal1", x0, high - 0.5, x1, self.height - RAIL / 2)

    def rails(self):
        width, height = self.width, self.height
        self.paint("nwell", 0, self.pfet_y - WELL_BELOW, width, height)
        for diff, contact, y in (("mvpsubdiff", "mvpsubdiffcont", TAP_CENTRE),
                                 ("mvnsubdiff", "mvnsubdiffcont", height - TAP_CENTRE)):
            for layer, half in ((diff, TAP_HALF["diff"]), (contact, TAP_HALF["contact"]),
                                ("locali", TAP_HALF["locali"]), ("viali", TAP_HALF["viali"])):
                inset = TAP_END if layer == diff else TAP_END + 0.2
                self.paint(layer, inset, y - half, width - inset, y + half)
        self.paint("metal1", 0, 0, width, RAIL)
        self.paint("metal1", 0, height - RAIL, width, height)

    def rail_labels(self):
        self.label("vdda", "metal1", 0, self.height - RAIL, LABEL, self.height, (0, self.height - RAIL / 2))
        self.label("vss", "metal1", 0, 0, LABEL, RAIL, (0, RAIL / 2))

    def west_label(self, name, y):
        half = HALF["metal2"]
        self.label(name, "metal2", 0, y - half, LABEL, y + half, (0, y))

    def east_label(self, name, y):
        half = HALF["metal2"]
        self.label(name, "metal2", self.width - LABEL, y - half, self.width, y + half, (self.width, y))

    def stub(self, name, x, y, north):
        """Metal3 from a via2 at (x, y) to the north or south edge, labelled there."""
        half = HALF["metal3"]
        self.via("via2", x, y)
        edge = self.height if north else 0.0
        self.paint("metal3", x - half, y - 0.3 if north else y + 0.3, x + half, edge)
        inner = edge - LABEL if north else LABEL
        if name:
            self.label(name, "metal3", x - half, inner, x + half, edge, (x, edge))

    def result(self):
        return self.lines, self.pins


def inverter():
    """nikgam_switch_inv: in on the west edge, out on the east edge."""
    layout = Layout("nikgam_switch_inv", DRIVER_WIDTH, 2, 4)
    x = DRIVER_X
    layout.rails()
    layout.column(x, 4)
    layout.to_rail(*layout.strip(x, -1))
    layout.to_rail(*layout.strip(x, -1), pfet_width=4)

    # in
    layout.via("via1", x, layout.track(0))
    layout.horizontal("metal2", layout.track(0), 0, x)

    # out, both drains joined beside the gate
    wire = layout.jog(x, 1)
    layout.jog(x, 1, pfet_width=4)
    layout.vertical("metal1", wire, layout.span(None)[1], layout.span(4)[0])
    layout.via("via1", wire, layout.track(1))
    layout.horizontal("metal2", layout.track(1), wire, layout.width)

    layout.west_label("in", layout.track(0))
    layout.east_label("out", layout.track(1))
    layout.rail_labels()
    return layout.result()


def decoder():
    """nikgam_switch_dec3: eight slices of nand4 and inverter, 12 um apart."""
    layout = Layout("nikgam_switch_dec3", 8 * PITCH, len(DECODER_INPUTS) + 1, 4)
    layout.rails()
    tracks = {name: layout.track(index) for index, name in enumerate(DECODER_INPUTS)}
    local = layout.track(len(DECODER_INPUTS))
    for name, y in tracks.items():
        layout.horizontal("metal2", y, 0, layout.width)

    for index in range(8):
        origin = index * PITCH
        columns = [origin + NAND_X + DEVICE_PITCH * position for position in range(4)]
        driver = origin + INVERTER_X
        gates = ["en"] + [f"x{bit}" if index >> bit & 1 else f"x{bit}b" for bit in range(3)]
        for x, gate in zip(columns, gates):
            layout.column(x, 2)
            layout.via("via1", x, tracks[gate])
        layout.column(driver, 4)

        # nfet stack from vss to the nand output
        layout.to_rail(*layout.strip(columns[0], -1))
        for left, right in zip(columns, columns[1:]):
            layout.bridge(left, right)
        drain = layout.jog(columns[3], 1)
        layout.vertical("metal1", drain, layout.span(None)[1], local)
        layout.via("via1", drain, local)

        # pfets in parallel, sources to vdda
        layout.to_rail(*layout.strip(columns[0], -1), pfet_width=2)
        layout.to_rail(*layout.bridge(columns[1], columns[2], 2), pfet_width=2)
        layout.to_rail(*layout.strip(columns[3], 1), pfet_width=2)
        outputs = [(left + right) / 2 for left, right in (layout.bridge(columns[0], columns[1], 2),
                                                           layout.bridge(columns[2], columns[3], 2))]

        # nand output on the local track, to the driver gate and out on metal3
        layout.horizontal("metal2", local, outputs[0], driver)
        layout.via("via1", driver, local)
        for x in outputs:
            layout.via("via1", x, layout.pfet_y + PAD_VIA)
            layout.vertical("metal2", x, local, layout.pfet_y + PAD_VIA)
        layout.vertical("metal2", outputs[0], layout.pfet_y + PAD_VIA, layout.pfet_y + STUB_VIA)
        layout.stub(None, outputs[0], layout.pfet_y + STUB_VIA, north=True)

        # driver
        layout.to_rail(*layout.strip(driver, -1))
        layout.to_rail(*layout.strip(driver, -1), pfet_width=4)
        wire = layout.jog(driver, 1)
        layout.jog(driver, 1, pfet_width=4)
        layout.vertical("metal1", wire, layout.span(None)[1], layout.span(4)[0])
        high = layout.span(4)[1] - 0.3
        layout.via("via1", wire, high)
        layout.horizontal("metal2", high, origin + TRUE_X, wire)
        layout.stub(None, origin + TRUE_X, high, north=True)

    # ports in the schematic's order
    for name, y in tracks.items():
        layout.west_label(name, y)
    half = HALF["metal3"]
    for suffix, offset in (("", TRUE_X), ("b", COMPLEMENT_X)):
        for index in range(8):
            x = index * PITCH + offset
            layout.label(f"s{index}{suffix}", "metal3", x - half, layout.height - LABEL, x + half, layout.height,
                         (x, layout.height))
    layout.rail_labels()
    return layout.result()


def aoi22(layout, origin, gates, tracks, output):
    """out = not (a b + c d), columns gated b, a, c, d from the west; returns the output's x."""
    columns = [origin + DEVICE_PITCH * position for position in range(4)]
    for x, gate in zip(columns, gates):
        layout.column(x, 4)
        layout.via("via1", x, tracks[gate])

    # two stacks of two nfets meeting at the output
    layout.to_rail(*layout.strip(columns[0], -1))
    layout.to_rail(*layout.strip(columns[3], 1))
    layout.bridge(columns[0], columns[1])
    layout.bridge(columns[2], columns[3])
    left, right = layout.bridge(columns[1], columns[2])
    pull_down = (left + right) / 2
    layout.vertical("metal1", pull_down, layout.span(None)[1], output)
    layout.via("via1", pull_down, output)

    # pfet pairs: a, b from vdda to the middle node, c, d on to the output
    layout.to_rail(*layout.bridge(columns[0], columns[1], 4), pfet_width=4)
    left, right = layout.bridge(columns[1], columns[2], 4)
    middle = [layout.jog(columns[0], -1, 4), (left + right) / 2, layout.jog(columns[3], 1, 4)]
    strap = layout.span(4)[1] - 0.3
    for x in middle:
        layout.via("via1", x, strap)
    layout.horizontal("metal2", strap, middle[0], middle[-1])
    left, right = layout.bridge(columns[2], columns[3], 4)
    pull_up = (left + right) / 2
    layout.via("via1", pull_up, layout.pfet_y + PAD_VIA)
    layout.vertical("metal2", pull_up, output, layout.pfet_y + PAD_VIA)
    layout.horizontal("metal2", output, pull_down, pull_up)
    return pull_down


def xor():
    """nikgam_switch_xor: inputs from the south edge and outputs to the north edge, on metal3."""
    layout = Layout("nikgam_switch_xor", XOR_WIDTH, len(XOR_INPUTS) + 2, 4)
    layout.rails()
    tracks = {name: layout.track(index) for index, name in enumerate(XOR_INPUTS)}
    outputs = {name: layout.track(len(XOR_INPUTS) + index) for index, name in enumerate(XOR_GATES)}

    # tracks end short of the sides, so xors abut
    for y in tracks.values():
        layout.horizontal("metal2", y, XOR_TRACK_END, layout.width - XOR_TRACK_END)
    for half, (name, gates) in enumerate(XOR_GATES.items()):
        x = aoi22(layout, XOR_X + half * XOR_HALF_PITCH, gates, tracks, outputs[name])
        layout.horizontal("metal2", outputs[name], x, XOR_OUTPUT_X[name])

    for name, x in zip(XOR_INPUTS, XOR_STUB_X):
        layout.stub(name, x, tracks[name], north=False)
    for name, x in XOR_OUTPUT_X.items():
        layout.stub(name, x, outputs[name], north=True)
    layout.rail_labels()
    return layout.result()


def outline(lines):
    """Width and height of the painted boxes, from the lower left at (0, 0)."""
    corners = [[float(value[:-2]) for value in line.split()[2:]]
               for line, after in zip(lines, lines[1:]) if line.startswith("box values") and after.startswith("paint")]
    return max(corner[2] for corner in corners), max(corner[3] for corner in corners)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="build/logic/nikgam_switch_logic.tcl")
    arguments = parser.parse_args()
    os.makedirs(os.path.dirname(arguments.output) or ".", exist_ok=True)
    lines = []
    cells = []
    for draw in (decoder, xor, inverter):
        cell_lines, pins = draw()
        lines += cell_lines
        cells.append((cell_lines[0].split()[1], outline(cell_lines), pins))

    # scratch top with the three side by side
    lines += ["load nikgam_switch_logic"]
    x = 0.0
    for name, (width, _), _ in cells:
        lines += [f"box values {x}um 0um {x}um 0um", f"getcell {name}"]
        x = snap(x + width + 10.0)
    lines += ["select top cell", "writeall force", "gds write nikgam_switch_logic.gds", "quit -noprompt"]
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(arguments.output)
    for name, (width, height), pins in cells:
        print(f"{name}: {width:.3f} x {height:.3f} um")
        for port, (layer, x, y) in pins.items():
            print(f"  {port:5s} {layer} x {x:.3f} y {y:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
