import numpy as np
import pytest

import post_noise
from channel_waves import write
from spicedata import DataError


def test_switch_resistance_adds_both_gates():
    conductance = {"tap_n": 0.8e-3, "tap_p": 0.2e-3, "column_n": 0.25e-3, "column_p": 0.25e-3}
    assert post_noise.switch_resistance(conductance) == pytest.approx(1000 + 2000)


def test_switch_off_fails():
    with pytest.raises(DataError):
        post_noise.switch_resistance({"tap_n": 0, "tap_p": 0, "column_n": 1e-3, "column_p": 0})


def test_single_pole_bandwidth():
    frequency = np.logspace(0, 6, 601)
    response = 0.5 / (1 + 1j * frequency / 1e5)
    expected = 1e5 * (np.arctan(10) - np.arctan(1e-5))
    assert post_noise.noise_bandwidth(frequency, response) == pytest.approx(expected, rel=1e-3)


def test_switch_noise_replaced():
    kelvin = 300.0
    thermal = 4 * post_noise.BOLTZMANN * kelvin * 3000 * 1e6
    value = post_noise.output_noise(10e-6, [6e-6, 0, 0, 0], 3000, 1e6, kelvin)
    assert value == pytest.approx(np.sqrt(64e-12 + thermal))


def test_switches_above_total_fail():
    with pytest.raises(DataError):
        post_noise.output_noise(1e-6, [2e-6, 0, 0, 0], 1000, 1e6, 300)


def test_density_replaces_switches_and_follows_the_path():
    kelvin = 300.0
    thermal = 4 * post_noise.BOLTZMANN * kelvin * 3000
    response = np.array([0.5, 0.25])
    density = post_noise.output_density(np.array([10e-9, 10e-9]), [np.array([6e-9, 8e-9])], 3000,
                                        response, kelvin)
    assert density[0] == pytest.approx(np.sqrt(64e-18 + thermal))
    assert density[1] == pytest.approx(np.sqrt(36e-18 + thermal / 4))


def test_density_switches_above_total_fail():
    with pytest.raises(DataError):
        post_noise.output_density(np.array([1e-9]), [np.array([2e-9])], 1000, np.array([1.0]), 300)


def files(path, total=60e-6):
    write(path, "noise_switch.txt", {"vdd_source": np.array([3.3]), "tap_n": np.array([1e-3]),
                                     "tap_p": np.array([1e-3]), "column_n": np.array([1e-3]),
                                     "column_p": np.array([1e-3])})
    frequency = np.logspace(0, 6, 121)
    response = 0.5 / (1 + 1j * frequency / 1e5)
    path.joinpath("noise_ac.txt").write_text(" frequency v(out) v(out)\n" + "".join(
        f" {f:.9e} {r.real:.9e} {r.imag:.9e}\n" for f, r in zip(frequency, response)))
    write(path, "noise_total.txt", {"scale": np.array([1.0]), "noise_out": np.array([total]),
                                    "noise_tap_n": np.array([4e-6]), "noise_tap_p": np.array([2e-6]),
                                    "noise_column_n": np.array([4e-6]),
                                    "noise_column_p": np.array([2e-6])})


def test_measure_reads_the_run(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    files(tmp_path)
    post_noise.measure(str(tmp_path))
    value = float(capsys.readouterr().out.split(" = ")[1])
    assert 55 < value < 62


def test_missing_temperature_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    files(tmp_path)
    with pytest.raises(DataError):
        post_noise.measure(str(tmp_path))


def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    files(tmp_path)
    tmp_path.joinpath("noise_ac.txt").unlink()
    with pytest.raises(DataError):
        post_noise.measure(str(tmp_path))
