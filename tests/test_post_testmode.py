import numpy as np
import pytest

import post_testmode
from channel_waves import VDDL, bits_for, write
from spicedata import DataError

STEP = 100e-9


def waves(sequence, hold, tau, enable_at=5e-6):
    """test_en rises at enable_at onto the first code; TEST follows its tap with time constant tau."""
    times = [0.0] + [enable_at + index * hold for index in range(1, len(sequence))]
    end = enable_at + len(sequence) * hold
    time = np.arange(int(end / STEP) + 1) * STEP
    index = np.searchsorted(times, time, side="right") - 1
    code = np.asarray(sequence)[index]
    taps = {0: 0.3, 46: 1.5, 63: 2.7}
    level = np.array([taps[value] for value in code])
    test = np.zeros_like(time)
    for step in range(1, len(time)):
        on = time[step] >= enable_at
        if on:
            test[step] = level[step] + (test[step - 1] - level[step]) * np.exp(-STEP / tau)
    columns = {"time": time, "v(test)": test, "v(ref46)": np.full_like(time, 1.5),
               "v(ref_low)": np.full_like(time, 0.3), "v(ref_high)": np.full_like(time, 2.7),
               "v(vddl)": np.full_like(time, VDDL),
               "v(test_en)": np.where(time >= enable_at, VDDL, 0.0)}
    for bit, wave in enumerate(bits_for(code)):
        columns[f"v(d{bit})"] = wave
    return columns


def run(tmp_path, capsys, columns):
    write(tmp_path, "testmode.txt", columns)
    post_testmode.measure(str(tmp_path))
    return float(capsys.readouterr().out.split(" = ")[1])


def test_known_time_constant(tmp_path, capsys):
    # first step 0 V to 1.5 V with tau 20 us: 1.5 exp(-5) after 100 us
    error = run(tmp_path, capsys, waves([46], 101e-6, 20e-6))
    assert error == pytest.approx(1.5e3 * np.exp(-5), rel=0.02)
    error = run(tmp_path, capsys, waves([46, 0, 46, 63, 0], 101e-6, 20e-6))
    assert error == pytest.approx(2.4e3 * np.exp(-5), rel=0.02)


def test_worst_step_in_either_order(tmp_path, capsys):
    # the largest swing (2.4 V, 63 to 0) leads in one order and trails in the other
    first = run(tmp_path, capsys, waves([63, 0, 46], 101e-6, 25e-6))
    second = run(tmp_path, capsys, waves([46, 63, 0], 101e-6, 25e-6))
    assert first == pytest.approx(2.7e3 * np.exp(-4), rel=0.02)
    assert second == pytest.approx(2.4e3 * np.exp(-4), rel=0.02)


def test_reference_not_the_loaded_tap(tmp_path, capsys):
    # the channel's own tap sags with TEST while it charges; the error stays against the unloaded reference
    columns = waves([46], 101e-6, 20e-6)
    columns["v(xdut.t46)"] = columns["v(test)"] + 1e-5
    assert run(tmp_path, capsys, columns) == pytest.approx(1.5e3 * np.exp(-5), rel=0.02)


def test_short_hold_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, waves([46, 0, 46], 60e-6, 10e-6))


def test_missing_tap_vector_fails(tmp_path, capsys):
    columns = waves([46, 0], 101e-6, 10e-6)
    del columns["v(ref46)"]
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns)
