import re

import pytest

import draw_string
import draw_switch
import draw_switch_logic
import gen_switch


@pytest.fixture(scope="module")
def drawn():
    return draw_switch.draw()


def top_lines(script):
    lines = script.lines
    return lines[lines.index("load nikgam_switch"):]


def labels(script):
    """Port labels of the top cell as name: (x0, y0, x1, y1)."""
    found, box = {}, None
    for line in top_lines(script):
        match = re.match(r"box values (\S+)um (\S+)um (\S+)um (\S+)um", line)
        if match:
            box = tuple(float(value) for value in match.groups())
        match = re.match(r"label (\S+) ", line)
        if match:
            found[match.group(1)] = box
    return found


def metal4(script):
    """Metal4 boxes of the top cell as (x0, y0, x1, y1)."""
    found, box = [], None
    for line in top_lines(script):
        match = re.match(r"box values (\S+)um (\S+)um (\S+)um (\S+)um", line)
        if match:
            box = tuple(float(value) for value in match.groups())
        if line == "paint metal4":
            found.append(box)
    return found


def placements(script):
    """Placed instances as name: (cell, x, y)."""
    found, pending = {}, None
    for line in top_lines(script):
        match = re.match(r"getcell (\S+) child 0 0 parent (\S+) (\S+)", line)
        if match:
            pending = (match.group(1), float(match.group(2)), float(match.group(3)))
        match = re.match(r"identify (\S+)", line)
        if match:
            found[match.group(1)] = pending
    return found


def test_west_edge_meets_the_string_in_order_and_height(drawn):
    script = drawn[0]
    found = labels(script)
    string_ports = draw_string.port_positions()
    assert len(string_ports) == 64
    for name, y in string_ports:
        pin = "t0" if name == "vlow" else "t63" if name == "vhigh" else name
        x0, y0, x1, y1 = found[pin]
        assert x0 == 0.0
        assert (y0 + y1) / 2 == pytest.approx(y, abs=1e-6)
    heights = [(found[f"t{code}"][1], code) for code in range(64)]
    order = [code for _, code in sorted(heights)]
    expected = [8 * band + (column ^ 7 if band % 2 else column) for band in range(8) for column in range(8)]
    assert order == expected


def test_rows_sit_in_their_bands_without_overlap(drawn):
    heights = drawn[2]
    bands = draw_string.band_ranges()
    for row, (_, low, high) in enumerate(bands):
        centre = heights[row] + draw_switch.CELL_H / 2
        assert low <= centre <= high
    for lower, upper in zip(heights, heights[1:]):
        assert upper >= lower + draw_switch.CELL_H + 1.0


def test_compact_bands_land_every_track_on_the_strips(drawn):
    ports, heights = drawn[1], drawn[2]
    for band in (0, 1, 3, 5, 7):
        bottom = heights[band]
        for _, y in ports[8 * band:8 * band + 8]:
            assert bottom + draw_switch.LANDING[0] <= y <= bottom + draw_switch.LANDING[1]


def test_every_gate_sits_in_the_column_of_its_code(drawn):
    script, heights = drawn[0], drawn[2]
    placed = placements(script)
    for code in range(64):
        cell, x, y = placed[f"tap{code}"]
        assert cell == "nikgam_switch_tg"
        assert x == draw_switch.slot(gen_switch.physical_column(code))
        assert y == heights[code // 8]
    # odd rows run right to left
    assert placed["tap8"][1] == draw_switch.slot(7)
    assert placed["tap15"][1] == draw_switch.slot(0)
    for column in range(8):
        assert placed[f"column{column}"][1] == draw_switch.slot(column)


def test_decoders_are_one_cell_placed_twice(drawn):
    placed = placements(drawn[0])
    assert placed["columns"][0] == placed["rows"][0] == "nikgam_switch_dec3"
    assert placed["columns"][1] == draw_switch.slot(0) + draw_switch.COLUMN_DECODER_X
    assert placed["rows"][1] == draw_switch.slot(0) + draw_switch.ROW_DECODER_X
    assert [placed[f"xor{bit}"][0] for bit in range(3)] == ["nikgam_switch_xor"] * 3


def test_logic_sits_between_gate_rows_within_the_string(drawn):
    script, heights, gate_row = drawn[0], drawn[2], drawn[3]
    placed = placements(script)
    sizes = {cell: draw_switch_logic.outline(function()[0]) for cell, function in (
        ("nikgam_switch_dec3", draw_switch_logic.decoder), ("nikgam_switch_xor", draw_switch_logic.xor),
        ("nikgam_switch_inv", draw_switch_logic.inverter))}
    rows = [(bottom, bottom + draw_switch.CELL_H) for bottom in [gate_row] + heights]
    east = draw_switch.slot(draw_switch.COLUMNS) + draw_switch.TRUNK_X["vdda"] + draw_switch.TRUNK_HALF
    for name in ("rows", "columns", "xor0", "xor1", "xor2", "driver"):
        cell, x, y = placed[name]
        width, height = sizes[cell]
        assert gate_row < y and y + height < heights[-1] + draw_switch.CELL_H
        assert all(y + height + draw_switch.GAP <= low + 1e-9 or high + draw_switch.GAP <= y + 1e-9
                   for low, high in rows), name
        assert x + width <= east + 1e-9


def test_outputs_and_inputs_fall_clear_of_the_column_lines():
    # metal3 stubs 0.4 um wide and column lines 0.3 um wide, 0.3 um apart
    lines = [draw_switch.LINE_X + draw_switch.PITCH * shift for shift in (-1, 0, 1)]
    stubs = [draw_switch.COLUMN_DECODER_X + draw_switch_logic.TRUE_X,
             draw_switch.COLUMN_DECODER_X + draw_switch_logic.COMPLEMENT_X,
             draw_switch.ROW_DECODER_X + draw_switch_logic.TRUE_X,
             draw_switch.ROW_DECODER_X + draw_switch_logic.COMPLEMENT_X]
    stubs += [draw_switch.XOR_X + x for x in draw_switch_logic.XOR_STUB_X]
    stubs += [draw_switch.XOR_X + x - draw_switch.PITCH for x in draw_switch_logic.XOR_OUTPUT_X.values()]
    for stub in stubs:
        assert all(abs(stub - line) >= 0.65 for line in lines), stub
    # the selects and the address lanes on metal4 keep 0.4 um apart
    lanes = sorted(stubs[:4]) + draw_switch.LANES
    assert all(upper - lower >= 0.7 - 1e-9 for lower, upper in zip(lanes, lanes[1:]))


def test_area_within_budget(drawn):
    script = drawn[0]
    matches = [re.match(r"box values (\S+)um (\S+)um (\S+)um (\S+)um", line) for line in top_lines(script)]
    corners = [[float(value) for value in match.groups()] for match in matches if match]
    west, south = min(corner[0] for corner in corners), min(corner[1] for corner in corners)
    east, north = max(corner[2] for corner in corners), max(corner[3] for corner in corners)
    assert west == 0.0
    assert (east - west) * (north - south) < 19000


def test_address_and_enable_enter_at_the_south_edge(drawn):
    found, gate_row = labels(drawn[0]), drawn[3]
    for name in [f"a{bit}" for bit in range(6)] + [f"a{bit}b" for bit in range(6)] + ["en", "cen"]:
        assert found[name][1] == gate_row, name


def test_column_enable_rises_clear_of_the_other_metal4(drawn):
    script, gate_row = drawn[0], drawn[3]
    found, placed, boxes = labels(script), placements(script), metal4(script)
    _, _, south = placed["columns"]
    en_y = south + draw_switch_logic.decoder()[1]["en"][2]

    def lane(name):
        x0, y0, x1, y1 = found[name]
        return next(box for box in boxes if box[0] <= x0 and x1 <= box[2] and box[1] <= y0 and y1 <= box[3])

    # cen from the south edge to the column decoder's en track, en no longer that far
    cen = lane("cen")
    assert cen[1] == pytest.approx(gate_row)
    assert cen[3] >= en_y
    assert lane("en")[3] < south

    # only the landing pads on the lane; every other metal4 shape 0.3 um away
    x = (cen[0] + cen[2]) / 2
    pads = [box for box in boxes if (box[0] + box[2]) / 2 == pytest.approx(x)
            and (box[1] + box[3]) / 2 == pytest.approx(en_y)]
    assert pads
    for other in boxes:
        if other == cen or other in pads:
            continue
        for own in [cen] + pads:
            gap = max(other[0] - own[2], own[0] - other[2], other[1] - own[3], own[1] - other[3])
            assert gap >= 0.3 - 1e-9, other


def test_every_port_of_the_schematic_is_labelled(drawn):
    found = labels(drawn[0])
    header = gen_switch.netlist().split(".subckt nikgam_switch ")[1].split("\n\n")[0]
    ports = header.replace("\n+", " ").split()
    assert set(ports) <= set(found)


def test_free_height_keeps_clear_and_refuses_a_full_range():
    y = draw_switch.free_height(0.0, 2.0, [0.2, 0.5])
    assert all(abs(y - other) >= draw_switch.CLEAR for other in (0.2, 0.5))
    assert y == pytest.approx(0.95)
    assert draw_switch.free_height(0.0, 2.0, [0.2, 0.5], prefer_high=True) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        draw_switch.free_height(0.0, 0.5, [0.25])


def test_row_height_lands_a_known_band():
    # eight tracks 0.46 um apart from 12.71 um, in a band from 10 to 18.64 um
    ports = [(f"t{index}", 12.71 + 0.46 * index) for index in range(8)]
    bottom = draw_switch.row_heights(ports, [(1, 10.0, 18.64)])[0]
    for _, y in ports:
        assert bottom + draw_switch.LANDING[0] <= y <= bottom + draw_switch.LANDING[1]
    for bar in draw_switch.GATE_BAR.values():
        line = bottom + sum(bar) / 2
        assert all(abs(line - y) >= draw_switch.CLEAR for _, y in ports)


def test_netlist_and_layout_share_their_nets():
    netlist = gen_switch.netlist()
    assert "xxor1 a1 a1b a3 a3b c1 c1b" in netlist
    assert "xtap9 t9 line6 row1 row1b" in netlist
    assert re.search(r"XNclamp t0 enb sel vss", netlist)
    assert "Cwire" not in netlist
