import numpy as np
import pytest

from gamma import decode, holds, law, value_at
from spicedata import DataError


def test_law_end_points_and_mid():
    assert law(0, 0.3, 2.7) == pytest.approx(0.3)
    assert law(63, 0.3, 2.7) == pytest.approx(2.7)
    assert law(32, 0.3, 2.7) == pytest.approx(0.3 + 2.4 * (32 / 63) ** 2.2)


def test_decode_weights_d0_first():
    high, low = np.full(3, 1.8), np.zeros(3)
    assert list(decode([high, low, low, low, low, high], 0.9)) == [33, 33, 33]
    assert list(decode([low, high, low, low, low, low], 0.9)) == [2, 2, 2]


def test_decode_needs_six_bits():
    with pytest.raises(DataError):
        decode([np.zeros(2)] * 5, 0.9)


def test_holds_drop_glitches():
    time = np.arange(10) * 1e-6
    code = np.array([3, 3, 3, 3, 7, 5, 5, 5, 5, 5])
    spans = holds(time, code, 2e-6)
    assert [span[0] for span in spans] == [3, 5]
    assert np.allclose([span[1:] for span in spans], [(0, 3e-6), (5e-6, 9e-6)])


def test_value_outside_run_fails():
    with pytest.raises(DataError):
        value_at([0, 1], [0, 1], 2)
    assert value_at([0, 1], [0, 2], 0.25) == pytest.approx(0.5)
