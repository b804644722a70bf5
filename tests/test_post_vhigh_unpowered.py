import numpy as np
import pytest

import post_vhigh_unpowered
from channel_waves import write
from spicedata import DataError

VDD = 3.3


def columns(unpowered=9e-3, back=8.9e-3, powered=10e-6, window_end=20e-6, ramp_end=30e-6, end=50e-6):
    """VDDA at 0 until window_end, ramped to VDD by ramp_end; currents switch over with the ramp."""
    time = np.linspace(0, end, 5001)
    supply = VDD * np.clip((time - window_end) / (ramp_end - window_end), 0, 1)
    up = supply / VDD
    # a source's current reads negative while it delivers
    return {"time": time, "v(vdd_source)": supply,
            "i(vhigh_source)": -(unpowered + (powered - unpowered) * up),
            "i(vsupply)": back - (back + 150e-6) * up}


def run(tmp_path, capsys, table):
    write(tmp_path, "vhigh_unpowered.txt", table)
    post_vhigh_unpowered.measure(str(tmp_path))
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert set(figures) == {"ihigh_ma", "ivdda_ma", "ihigh_up_ua"}
    return figures


def test_known_currents(tmp_path, capsys):
    figures = run(tmp_path, capsys, columns())
    assert figures["ihigh_ma"] == pytest.approx(9, rel=1e-4)
    assert figures["ivdda_ma"] == pytest.approx(8.9, rel=1e-4)
    assert figures["ihigh_up_ua"] == pytest.approx(10, rel=1e-4)


def test_supply_drawing_reads_negative(tmp_path, capsys):
    figures = run(tmp_path, capsys, columns(unpowered=-1e-3, back=-2e-3))
    assert figures["ihigh_ma"] == pytest.approx(-1, rel=1e-4)
    assert figures["ivdda_ma"] == pytest.approx(-2, rel=1e-4)


def test_window_ends_at_ramp(tmp_path, capsys):
    # 5 mA until 10 us, then 9 mA until the ramp
    table = columns()
    time = table["time"]
    table["i(vhigh_source)"] = np.where(time < 10e-6, -5e-3, table["i(vhigh_source)"])
    assert run(tmp_path, capsys, table)["ihigh_ma"] == pytest.approx(9, rel=1e-4)


def test_powered_from_end(tmp_path, capsys):
    table = columns()
    time = table["time"]
    table["i(vhigh_source)"] = np.where((time > 30e-6) & (time < 45e-6), -1e-3, table["i(vhigh_source)"])
    assert run(tmp_path, capsys, table)["ihigh_up_ua"] == pytest.approx(10, rel=1e-4)


def test_short_window_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns(window_end=3e-6, ramp_end=13e-6))


def test_short_hold_after_ramp_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns(end=33e-6))


def test_supply_up_from_start_fails(tmp_path, capsys):
    table = columns()
    table["v(vdd_source)"] = np.full_like(table["time"], VDD)
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_supply_never_up_fails(tmp_path, capsys):
    table = columns()
    table["v(vdd_source)"] = np.zeros_like(table["time"])
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_missing_vector_fails(tmp_path, capsys):
    table = columns()
    del table["i(vsupply)"]
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        post_vhigh_unpowered.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "vhigh_unpowered.txt").write_text(" time v(vdd_source) i(vhigh_source) i(vsupply)\n 0 0 x 1\n")
    with pytest.raises(DataError):
        post_vhigh_unpowered.measure(str(tmp_path))
