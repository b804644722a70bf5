import pytest

import draw_string
import gen_string


@pytest.fixture(scope="module")
def chain():
    return gen_string.elements()


def test_every_unit_placed_once(chain):
    rows = draw_string.place(chain, draw_string.COLUMNS)
    slots = [(row_index, column) for row_index, row in enumerate(rows)
             for _, columns in row for column in columns]
    assert len(slots) == len(set(slots)) == 565
    assert all(0 <= column < draw_string.COLUMNS for _, column in slots)
    assert [element for row in rows for element, _ in row] == list(range(len(chain)))


def test_rows_leave_on_their_top_heads(chain):
    rows = draw_string.place(chain, draw_string.COLUMNS)
    assert all(len(row) % 2 == 1 for row in rows[:-1])


def test_serpentine_and_groups_side_by_side(chain):
    rows = draw_string.place(chain, draw_string.COLUMNS)
    for row_index, row in enumerate(rows):
        columns = [column for _, element_columns in row for column in element_columns]
        step = 1 if row_index % 2 == 0 else -1
        assert all(after - before == step for before, after in zip(columns, columns[1:]))
        if row_index:
            assert columns[0] == rows[row_index - 1][-1][1][-1]


def test_narrow_array_is_refused(chain):
    with pytest.raises(ValueError):
        draw_string.place(chain, 3)


def test_script_places_every_unit_and_port():
    text, rows, dummies = draw_string.draw()
    assert text.count("getcell $unit") == 565 + dummies == (rows + 2) * (draw_string.COLUMNS + 2)
    ports = [line.split()[1] for line in text.splitlines() if line.startswith("label ")]
    assert sorted(ports) == sorted(["vlow", "vhigh", "vss"] + [f"t{code}" for code in range(1, 63)])
    assert text.rstrip().endswith("quit -noprompt")


def test_too_many_taps_on_a_row_is_refused():
    with pytest.raises(ValueError):
        draw_string.draw(44)
