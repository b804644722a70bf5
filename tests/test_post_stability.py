import numpy as np
import pytest

import post_stability
from spicedata import DataError


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def write_point(directory, index, frequency, forward, impedance=0.0, admittance=0.0, vin=1.5):
    """Tables that the two injections give for an amplifier of gain -forward, output impedance
    `impedance` and input admittance `admittance`; the true loop gain is forward / (1 + Z Y)."""
    load = impedance * admittance
    voltage = 1 / (1 + forward + load)
    current = (1 + forward) / (1 + forward + load)
    with open(directory / f"loop_{index}_v.txt", "w") as handle:
        handle.write(" frequency v(inn) v(inn) vin_v vin_v\n")
        for f, v in zip(frequency, voltage):
            handle.write(f" {f:.9e} {v.real:.9e} {v.imag:.9e} {vin:.6e} 0\n")
    with open(directory / f"loop_{index}_i.txt", "w") as handle:
        handle.write(" frequency i(vprobe) i(vprobe)\n")
        for f, i in zip(frequency, current):
            handle.write(f" {f:.9e} {i.real:.9e} {i.imag:.9e}\n")


def expected_margin(dc_gain, pole1, pole2):
    frequency = np.logspace(0, 9, 200001)
    gain = np.abs(two_pole(frequency, dc_gain, pole1, pole2))
    crossing = frequency[np.argmin(np.abs(gain - 1))]
    return crossing, 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.strip().splitlines()}


FREQUENCY = np.logspace(0, 9, 181)


def test_two_pole_margin(tmp_path, capsys):
    write_point(tmp_path, 1, FREQUENCY, two_pole(FREQUENCY, 1e4, 150.0, 2e6))
    post_stability.measure(str(tmp_path))
    result = figures(capsys.readouterr().out)
    ugf, pm = expected_margin(1e4, 150.0, 2e6)
    assert result["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert result["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.02)
    assert result["gain_db"] == pytest.approx(80, abs=0.1)
    assert "vin_v" not in result


def test_loading_of_the_break_is_kept(tmp_path, capsys):
    # output impedance into the input admittance halves the loop gain: the crossing moves down
    forward = two_pole(FREQUENCY, 1e4, 150.0, 2e6)
    write_point(tmp_path, 1, FREQUENCY, forward, impedance=1e3, admittance=1e-3)
    post_stability.measure(str(tmp_path))
    result = figures(capsys.readouterr().out)
    ugf, pm = expected_margin(5e3, 150.0, 2e6)
    assert result["ugf_mhz"] == pytest.approx(ugf / 1e6, rel=0.02)
    assert result["pm_deg"] == pytest.approx(pm, abs=0.5)


@pytest.mark.parametrize("order", [(0.6e6, 3e6), (3e6, 0.6e6)])
def test_sweep_reports_worst_point(tmp_path, capsys, order):
    levels = {0.6e6: 0.5, 3e6: 2.0}
    for index, pole2 in enumerate(order):
        write_point(tmp_path, index, FREQUENCY, two_pole(FREQUENCY, 1e4, 150.0, pole2), vin=levels[pole2])
    post_stability.measure(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["pm_deg"] == pytest.approx(expected_margin(1e4, 150.0, 0.6e6)[1], abs=0.5)
    assert result["vin_v"] == pytest.approx(0.5)


def test_positive_feedback_fails(tmp_path):
    write_point(tmp_path, 1, FREQUENCY, -two_pole(FREQUENCY, 1e4, 150.0, 2e6))
    with pytest.raises(DataError):
        post_stability.measure(str(tmp_path))


def test_no_crossing_fails(tmp_path):
    write_point(tmp_path, 1, FREQUENCY, two_pole(FREQUENCY, 1e4, 1e9, 2e9))
    with pytest.raises(DataError):
        post_stability.measure(str(tmp_path))


def test_missing_current_table_fails(tmp_path):
    write_point(tmp_path, 1, FREQUENCY, two_pole(FREQUENCY, 1e4, 150.0, 2e6))
    (tmp_path / "loop_1_i.txt").unlink()
    with pytest.raises(DataError):
        post_stability.measure(str(tmp_path))


def test_empty_folder_fails(tmp_path):
    with pytest.raises(DataError):
        post_stability.measure(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    write_point(tmp_path, 1, FREQUENCY, two_pole(FREQUENCY, 1e4, 150.0, 2e6))
    (tmp_path / "loop_1_v.txt").write_text(" frequency v(inn) v(inn) vin_v vin_v\n 1 0.5 x 1.5 0\n")
    with pytest.raises(DataError):
        post_stability.measure(str(tmp_path))


def test_second_crossing_counts_when_worse(tmp_path, capsys):
    # a resonance lifts the loop gain back above one near 20 MHz, where the phase is far lower
    s = 2j * np.pi * FREQUENCY
    resonance = 1 + 40 / (1 + s / (2 * np.pi * 20e6) * 0.02 + (s / (2 * np.pi * 20e6)) ** 2) * (s / (2 * np.pi * 20e6)) ** 2
    forward = two_pole(FREQUENCY, 1e4, 150.0, 2e6) * resonance
    write_point(tmp_path, 1, FREQUENCY, forward)
    post_stability.measure(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["ugf_mhz"] > 10
    assert result["pm_deg"] < 40
