import numpy as np
import pytest

from spicedata import DataError, mean_over, read_table


def write(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    return str(path)


def test_real_columns(tmp_path):
    table = read_table(write(tmp_path, " time v(a) i(v1)\n 0 1.5 -2e-6\n 1e-6 2.5 -3e-6\n"))
    assert np.allclose(table["time"], [0, 1e-6])
    assert np.allclose(table["v(a)"], [1.5, 2.5])
    assert np.allclose(table["i(v1)"], [-2e-6, -3e-6])


def test_complex_pair(tmp_path):
    table = read_table(write(tmp_path, " frequency v(b) v(b) v(a) v(a)\n 1e3 0.5 -0.25 1 0\n"))
    assert table["v(b)"][0] == pytest.approx(0.5 - 0.25j)
    assert table["v(a)"][0] == pytest.approx(1.0)


@pytest.mark.parametrize("text", ["", " time v(a)\n", " time v(a)\n 0 1 2\n", " time v(a)\n 0 abc\n",
                                  " time v(a)\n 0 nan\n"])
def test_garbled_fails(tmp_path, text):
    with pytest.raises(DataError):
        read_table(write(tmp_path, text))


def test_missing_file(tmp_path):
    with pytest.raises(DataError):
        read_table(str(tmp_path / "absent.txt"))


def test_mean_over_weighs_uneven_steps():
    time = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    wave = np.array([0.0, 0.0, 10.0, 10.0, 10.0])
    # ramp from 0 to 10 over 1.0..1.1, then flat: area 0.5 + 29
    assert mean_over(time, wave, 0.0, 4.0) == pytest.approx(29.5 / 4)
    assert mean_over(time, wave, 2.0, 4.0) == pytest.approx(10.0)
