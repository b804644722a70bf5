import numpy as np
import pytest

import post_vddl_off
from channel_waves import write
from spicedata import DataError

VDD = 3.3
STRING = 10e-6


def columns(excess, end=40e-6, ramp_end=11e-6):
    """VDDA ramps from 1 us to ramp_end; the channel draws excess(time) on top of the string current."""
    time = np.linspace(0, end, 4001)
    supply = VDD * np.clip((time - 1e-6) / (ramp_end - 1e-6), 0, 1)
    return {"time": time, "v(vdd_source)": supply,
            "i(vhigh_source)": -(STRING + excess(time)), "i(vhigh_lone)": np.full_like(time, -STRING)}


def run(tmp_path, capsys, table):
    write(tmp_path, "vddl_off.txt", table)
    post_vddl_off.measure(str(tmp_path))
    name, value = capsys.readouterr().out.split(" = ")
    assert name == "excess_ua"
    return float(value)


def test_known_excess(tmp_path, capsys):
    assert run(tmp_path, capsys, columns(lambda time: 0.3e-6 + 0 * time)) == pytest.approx(0.3, rel=1e-3)


def test_lower_current_reads_negative(tmp_path, capsys):
    assert run(tmp_path, capsys, columns(lambda time: -0.2e-6 + 0 * time)) == pytest.approx(-0.2, rel=1e-3)


def test_ramp_surge_ignored(tmp_path, capsys):
    # 100 uA while vdda ramps and up to 5 us after, then 0.1 uA
    surge = lambda time: np.where(time < 15.9e-6, 100e-6, 0.1e-6)
    assert run(tmp_path, capsys, columns(surge)) == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("early, late", [(0.4e-6, 0.2e-6), (0.2e-6, 0.4e-6)])
def test_worst_in_either_order(tmp_path, capsys, early, late):
    excess = lambda time: np.where(time < 28e-6, early, late)
    assert run(tmp_path, capsys, columns(excess)) == pytest.approx(0.4, rel=1e-3)


def test_short_window_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns(lambda time: 0 * time, end=30e-6))


def test_unramped_supply_fails(tmp_path, capsys):
    table = columns(lambda time: 0 * time)
    table["v(vdd_source)"] = np.full_like(table["time"], VDD)
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_missing_vector_fails(tmp_path, capsys):
    table = columns(lambda time: 0 * time)
    del table["i(vhigh_lone)"]
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        post_vddl_off.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "vddl_off.txt").write_text(" time v(vdd_source) i(vhigh_source) i(vhigh_lone)\n 0 0 nan\n")
    with pytest.raises(DataError):
        post_vddl_off.measure(str(tmp_path))
