import numpy as np
import pytest

import post_offset
from spicedata import DataError


def write(directory, time, output, inp, current=139e-6):
    with open(directory / "offset.txt", "w") as handle:
        handle.write(" time v(out) v(inp) idd\n")
        for row in zip(time, output, inp):
            handle.write(" {:.9e} {:.9e} {:.9e} {:.6e}\n".format(*row, current))


def settled(offset, level=1.5):
    time = np.linspace(0, 30e-6, 1501)
    inp = np.where(time < 1e-6, 0.0, level)
    # slewing and ringing that die out well before the averaging window
    output = inp + offset - np.where(time < 1e-6, 0.0, level * np.exp(-(time - 1e-6) / 1e-6))
    return time, output, inp


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.strip().splitlines()}


@pytest.mark.parametrize("offset", [2.5e-3, -1.2e-3])
def test_known_offset_and_sign(tmp_path, capsys, offset):
    write(tmp_path, *settled(offset))
    post_offset.measure(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["offset_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert result["idd_ua"] == pytest.approx(139, abs=0.1)


def test_unsettled_output_fails(tmp_path):
    time, output, inp = settled(1e-3)
    write(tmp_path, time, output + 1e-4 * time / 1e-6, inp)
    with pytest.raises(DataError):
        post_offset.measure(str(tmp_path))


def test_short_transient_fails(tmp_path):
    time, output, inp = settled(1e-3)
    keep = time < 8e-6
    write(tmp_path, time[keep], output[keep], inp[keep])
    with pytest.raises(DataError):
        post_offset.measure(str(tmp_path))


def test_missing_table_fails(tmp_path):
    with pytest.raises(DataError):
        post_offset.measure(str(tmp_path))


def test_missing_vector_fails(tmp_path):
    (tmp_path / "offset.txt").write_text(" time v(out) idd\n 0 1 0\n 1e-5 1 0\n")
    with pytest.raises(DataError):
        post_offset.measure(str(tmp_path))
