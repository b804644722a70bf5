import re

import pytest

import draw_string
import gen_string
import gen_switch


@pytest.fixture(scope="module")
def chain():
    return gen_string.elements()


@pytest.fixture(scope="module")
def placement(chain):
    return draw_string.place(chain, draw_string.COLUMNS)


@pytest.fixture(scope="module")
def drawn():
    return draw_string.draw()


def test_every_unit_placed_once(chain, placement):
    rows, _ = placement
    slots = [(row_index, column) for row_index, row in enumerate(rows)
             for _, columns in row for column in columns]
    assert len(slots) == len(set(slots)) == 565
    assert all(0 <= column < draw_string.COLUMNS for _, column in slots)
    assert [element for row in rows for element, _ in row] == list(range(len(chain)))


def test_rows_leave_on_their_top_heads(placement):
    rows, _ = placement
    assert all(len(row) % 2 == 1 for row in rows)


def test_serpentine_and_groups_side_by_side(placement):
    rows, _ = placement
    for row_index, row in enumerate(rows):
        columns = [column for _, element_columns in row for column in element_columns]
        step = 1 if row_index % 2 == 0 else -1
        assert all(after - before == step for before, after in zip(columns, columns[1:]))
        if row_index:
            assert columns[0] == rows[row_index - 1][-1][1][-1]


def test_bands_hold_their_own_segments(chain, placement):
    rows, bands = placement
    assert [count for _, count in bands] == [1, 2, 3, 4, 4, 5, 5, 5]
    for band, (first, count) in enumerate(bands):
        codes = {chain[element][0] for row in rows[first:first + count] for element, _ in row}
        assert codes == set(range(8 * band + 1, min(8 * band + 9, 64)))
        units = sum(len(chain[element][3]) for row in rows[first:first + count] for element, _ in row)
        assert units == [26, 25, 50, 67, 76, 99, 106, 116][band]


def test_band_ranges_stack_without_gaps():
    ranges = draw_string.band_ranges()
    assert all(high - low == pytest.approx(count * draw_string.PITCH_Y) for count, low, high in ranges)
    assert all(after[1] == pytest.approx(before[2]) for before, after in zip(ranges, ranges[1:]))


def test_switch_order_by_hand():
    order = draw_string.switch_order()
    assert order[:9] == ["vlow", "t1", "t2", "t3", "t4", "t5", "t6", "t7", "t15"]
    assert order[8:16] == [f"t{tap}" for tap in range(15, 7, -1)]
    assert order[56:] == ["vhigh", "t62", "t61", "t60", "t59", "t58", "t57", "t56"]
    assert sorted(order) == sorted(gen_string.tap_nodes())


def test_switch_order_matches_the_switch_generator():
    order = draw_string.switch_order()
    nodes = gen_string.tap_nodes()
    for code in range(64):
        row = code // gen_switch.COLUMNS
        assert order[8 * row + gen_switch.physical_column(code)] == nodes[code]


def test_east_edge_follows_the_switch_array():
    ports = draw_string.port_positions()
    assert [name for name, _ in ports] == draw_string.switch_order()
    heights = [y for _, y in ports]
    assert all(high > low for low, high in zip(heights, heights[1:]))


def test_ports_sit_inside_their_band():
    ranges = draw_string.band_ranges()
    for index, (name, y) in enumerate(draw_string.port_positions()):
        _, low, high = ranges[index // 8]
        assert low < y < high, name


def test_drawn_labels_match_the_port_positions(drawn):
    text, _, _, _ = drawn
    lines = text.splitlines()
    width, _ = draw_string.outline(len(draw_string.place(gen_string.elements())[0]))
    east = {}
    for index, line in enumerate(lines):
        match = re.match(r"label (\S+) ", line)
        if not match:
            continue
        x0, y0, x1, y1 = (float(value[:-2]) for value in lines[index - 1].split()[2:])
        if x1 == pytest.approx(width) and match.group(1) != "vss":
            east[match.group(1)] = (y0 + y1) / 2
    assert sorted(east, key=east.get) == draw_string.switch_order()
    for name, y in draw_string.port_positions():
        assert east[name] == pytest.approx(y, abs=0.01)


def test_script_places_every_unit_and_port(drawn):
    text, rows, dummies, _ = drawn
    assert text.count("getcell $unit") == 565 + dummies == (rows + 2) * (draw_string.COLUMNS + 2)
    ports = {line.split()[1] for line in text.splitlines() if line.startswith("label ")}
    assert ports == set(gen_string.tap_nodes() + ["vss"])
    assert text.rstrip().endswith("quit -noprompt")


def test_every_row_carries_eight_full_tracks(drawn):
    text, rows, _, _ = drawn
    lines = text.splitlines()
    west = draw_string.x_of(0) - draw_string.PITCH_X / 2
    east = draw_string.x_of(draw_string.COLUMNS - 1) + draw_string.PITCH_X / 2
    levels = {}
    for index, line in enumerate(lines):
        if line != "paint metal2":
            continue
        x0, y0, x1, y1 = (float(value[:-2]) for value in lines[index - 1].split()[2:])
        if x0 <= west and x1 >= east and y1 - y0 == pytest.approx(2 * draw_string.TRACK_HALF):
            levels.setdefault(round((y0 + y1) / 2, 3), 0)
    centres = sorted(draw_string.y_of(row) + offset for row in range(rows) for offset in draw_string.LEVELS)
    assert sorted(levels) == pytest.approx(centres)


def test_ends_leave_on_wide_straps(drawn):
    _, _, _, ends = drawn
    for name in ("vlow", "vhigh"):
        width, vias = ends[name]
        assert width > 10.0 and vias >= 30, name


def test_area_split_adds_up():
    split = draw_string.area_split()
    parts = split["units"] + split["padding"] + split["ring_dummies"] + split["straps_and_tap_ring"]
    assert parts == pytest.approx(split["total"])
    assert split["units"] == pytest.approx(565 * draw_string.PITCH_X * draw_string.PITCH_Y)
    assert split["straps_and_tap_ring"] > 0


def test_narrow_array_is_refused(chain):
    with pytest.raises(ValueError):
        draw_string.place(chain, 3)
