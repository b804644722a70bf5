import pytest

import draw_string
import gen_string
import string_gradient

TWO_IN_SERIES = [(1, "vlow", "t1", [1]), (2, "t1", "vhigh", [2])]
PAIR_THEN_UNIT = [(1, "vlow", "t1", [1, 2]), (2, "t1", "vhigh", [3])]


def test_two_units_along_x():
    # 0.995 and 1.005: the middle tap sits at 2400 * 0.995 / 2 = 1194 mV, 6 mV low
    positions = {1: (0.0, 5.0), 2: (10.0, 5.0)}
    moves = string_gradient.shifts(TWO_IN_SERIES, positions, axis=0)
    assert moves["t1"] == pytest.approx(-6.0, abs=1e-9)
    assert moves["vlow"] == moves["vhigh"] == 0.0
    assert string_gradient.bow(TWO_IN_SERIES, positions, axis=0)[0] == pytest.approx(6.0)


def test_reversed_placement_moves_the_tap_up():
    positions = {1: (10.0, 5.0), 2: (0.0, 5.0)}
    assert string_gradient.shifts(TWO_IN_SERIES, positions, axis=0)["t1"] == pytest.approx(6.0)


def test_gradient_along_the_other_axis_does_nothing():
    positions = {1: (0.0, 5.0), 2: (10.0, 5.0)}
    assert string_gradient.bow(TWO_IN_SERIES, positions, axis=1)[0] == pytest.approx(0.0, abs=1e-12)
    assert string_gradient.bow(TWO_IN_SERIES, {1: (5.0, 0.0), 2: (5.0, 10.0)}, axis=1)[0] == pytest.approx(6.0)


def test_parallel_group():
    # pair at 0.995 each gives 0.4975, unit at 1.005: 2400 * 0.4975 / 1.5025 = 794.676 mV against 800
    positions = {1: (0.0, 0.0), 2: (0.0, 0.0), 3: (10.0, 0.0)}
    moves = string_gradient.shifts(PAIR_THEN_UNIT, positions, axis=0)
    assert moves["t1"] == pytest.approx(-5.3245, abs=1e-3)


def test_worst_tap_in_both_orders():
    # 1.005, 0.995, 0.999 against 1/3 and 2/3 of 2400 mV: t1 moves by 2400 * 0.016 / 8.997 = 4.268 mV
    chain = [(1, "vlow", "t1", [1]), (2, "t1", "t2", [2]), (3, "t2", "vhigh", [3])]
    rising = {1: (10.0, 0.0), 2: (0.0, 0.0), 3: (4.0, 0.0)}
    assert string_gradient.bow(chain, rising, axis=0) == pytest.approx((4.2681, "t1", 4.2681), abs=1e-3)
    falling = {1: (4.0, 0.0), 2: (0.0, 0.0), 3: (10.0, 0.0)}
    assert string_gradient.bow(chain, falling, axis=0) == pytest.approx((4.2681, "t2", -4.2681), abs=1e-3)


def test_gradient_scales_the_bow():
    positions = {1: (0.0, 5.0), 2: (10.0, 5.0)}
    assert string_gradient.bow(TWO_IN_SERIES, positions, axis=0, gradient=0.02)[0] == pytest.approx(12.0, rel=1e-3)


def test_missing_or_empty_input_fails():
    with pytest.raises(ValueError):
        string_gradient.shifts(TWO_IN_SERIES, {1: (0.0, 0.0)}, axis=0)
    with pytest.raises(ValueError):
        string_gradient.tap_levels([], {})
    with pytest.raises(ValueError):
        string_gradient.tap_levels([(1, "vlow", "vhigh", [])], {})


def test_drawn_string_bow_is_bounded():
    chain = gen_string.elements()
    positions = draw_string.unit_positions()
    assert len(positions) == 565
    for axis in (0, 1):
        size, tap, _ = string_gradient.bow(chain, positions, axis)
        assert 0.0 < size < 12.0, (axis, tap)
