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


def dipped(sequence, dips):
    """Channel waves on the law, where OUT first moves mV the wrong way after the edge onto each code in dips."""
    time, code = stepped(sequence, 2e-6)
    out = law(code, 0.3, 2.7)
    for target, millivolts in dips.items():
        index = np.flatnonzero(code == target)[0]
        direction = np.sign(out[index] - out[index - 1])
        out[index:index + 5] = out[index - 1] - direction * millivolts * 1e-3
    return time, code, out


def glitch_of(tmp_path, sequence, dips):
    time, code, out = dipped(sequence, dips)
    write(tmp_path, "levels.txt", channel_columns(time, code, out))
    table = post_levels.read_table(str(tmp_path / "levels.txt"))
    return post_levels.glitch(table)


def test_glitch_takes_the_largest_wrong_way_move(tmp_path):
    move, code = glitch_of(tmp_path, list(range(64)), {32: 20.0, 16: 5.0})
    assert move == pytest.approx(20.0, abs=0.01)
    assert code == 32
    move, code = glitch_of(tmp_path, list(range(64)), {32: 5.0, 16: 20.0})
    assert move == pytest.approx(20.0, abs=0.01)
    assert code == 16


def test_overshoot_is_no_glitch(tmp_path):
    move, _ = glitch_of(tmp_path, list(range(64)), {32: -40.0})
    assert move < 1e-6


def test_falling_code_glitch_moves_up(tmp_path):
    move, code = glitch_of(tmp_path, [63, 0, 40], {0: 12.0})
    assert move == pytest.approx(12.0, abs=0.01)
    assert code == 0


def test_missing_code_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, [code for code in range(64) if code != 17], np.zeros(64))


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        post_levels.measure(str(tmp_path))
