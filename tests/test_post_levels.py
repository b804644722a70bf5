import numpy as np
import pytest

import post_levels
from channel_waves import channel_columns, stepped, write
from gamma import law
from spicedata import DataError


def run(tmp_path, capsys, sequence, error_mv):
    time, code = stepped(sequence, 2e-6)
    out = law(code, 0.3, 2.7) + np.asarray(error_mv)[code] * 1e-3
    write(tmp_path, "levels.txt", channel_columns(time, code, out))
    post_levels.measure(str(tmp_path))
    return dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)


def test_known_error_and_step(tmp_path, capsys):
    error = np.zeros(64)
    error[10] = 5.0
    error[40] = -3.0
    figures = run(tmp_path, capsys, [0] + list(range(64)), error)
    assert float(figures["err_max_mv"]) == pytest.approx(5.0, abs=1e-6)
    steps = np.diff(law(np.arange(64), 0.3, 2.7) * 1e3 + error)
    assert float(figures["step_min_mv"]) == pytest.approx(steps.min(), abs=1e-6)


def test_falling_step_is_negative(tmp_path, capsys):
    error = np.zeros(64)
    error[31] = 60.0
    figures = run(tmp_path, capsys, list(range(64)), error)
    assert float(figures["step_min_mv"]) < -10


def test_missing_code_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, [code for code in range(64) if code != 17], np.zeros(64))


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        post_levels.measure(str(tmp_path))
