import numpy as np
import pytest

import post_vddl_off
from channel_waves import write
from spicedata import DataError

VDD = 3.3
STRING = 10e-6
END = 5e-6
NODES = [f"s{bit}" for bit in range(6)] + ["st", "spd"]


def columns(excess, end=END, parked=lambda time: 0 * time, supply=lambda time: 0.4e-6 + 0 * time):
    """VDDA up from the start, latch nodes released from 0; the channel draws excess(time) on top of the string
    and supply(time) from VDDA, and OUT sits parked(time) above t0."""
    time = np.concatenate([np.linspace(0, 100e-9, 1001), np.linspace(100e-9, end, 1000)[1:]])
    vlow = 0.3 + 1e-4 * time / end
    table = {"time": time, "v(vdd_source)": np.full_like(time, VDD), "v(vlow)": vlow, "v(out)": vlow + parked(time),
             "i(vhigh_source)": -(STRING + excess(time)), "i(vhigh_lone)": np.full_like(time, -STRING),
             "i(vsupply)": -supply(time)}
    rise = VDD * (1 - np.exp(-time / 2e-9))
    for node in NODES:
        table[f"v(xdut.xiface.{node})"] = rise
        table[f"v(xdut.xiface.{node}b)"] = rise
    return table


def run(tmp_path, capsys, table):
    write(tmp_path, "vddl_off.txt", table)
    post_vddl_off.measure(str(tmp_path))
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert set(figures) == {"excess_ua", "peak_ua", "leak_ua", "out_t0_mv", "idd_ua"}
    return figures


def test_known_short_and_leak(tmp_path, capsys):
    # 1 mA through every selected row for 4 ns, then 3 nA of leakage
    short = lambda time: np.where(time < 4e-9, 1e-3, 3e-9)
    figures = run(tmp_path, capsys, columns(short))
    # the sampled edge adds half of its 0.1 ns step
    assert figures["excess_ua"] == pytest.approx(1e3 * 4.05e-9 / 1e-6 + 3e-3, rel=1e-3)
    assert figures["peak_ua"] == pytest.approx(1000, rel=1e-3)
    assert figures["leak_ua"] == pytest.approx(3e-3, rel=1e-3)


def test_start_window_is_one_microsecond(tmp_path, capsys):
    # 2 uA for the first half microsecond only, none later
    early = lambda time: np.where(time < 0.5e-6, 2e-6, 0.0)
    figures = run(tmp_path, capsys, columns(early))
    assert figures["excess_ua"] == pytest.approx(1.0, rel=0.01)
    assert figures["leak_ua"] == pytest.approx(0.0, abs=1e-9)


def test_short_at_first_point_counts_as_peak(tmp_path, capsys):
    short = lambda time: np.where(time == 0, 0.8e-6, 0.1e-6)
    figures = run(tmp_path, capsys, columns(short))
    assert figures["peak_ua"] == pytest.approx(0.8, rel=1e-3)
    assert figures["excess_ua"] == pytest.approx(0.1, rel=0.01)


def test_lower_current_reads_negative(tmp_path, capsys):
    figures = run(tmp_path, capsys, columns(lambda time: -0.2e-6 + 0 * time))
    assert figures["excess_ua"] == pytest.approx(-0.2, rel=1e-3)
    assert figures["leak_ua"] == pytest.approx(-0.2, rel=1e-3)


def test_leak_from_last_microsecond(tmp_path, capsys):
    late = lambda time: np.where(time < END - 1.5e-6, 0.4e-6, 0.1e-6)
    figures = run(tmp_path, capsys, columns(late))
    assert figures["excess_ua"] == pytest.approx(0.4, rel=1e-3)
    assert figures["leak_ua"] == pytest.approx(0.1, rel=1e-3)


@pytest.mark.parametrize("early, late", [(0.4e-6, 0.2e-6), (0.2e-6, 0.4e-6)])
def test_peak_in_either_order(tmp_path, capsys, early, late):
    excess = lambda time: np.where(time < 2e-6, early, late)
    assert run(tmp_path, capsys, columns(excess))["peak_ua"] == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("node", ["s3", "s3b", "st", "stb", "spd", "spdb"])
def test_latch_not_started_low_fails(tmp_path, capsys, node):
    table = columns(lambda time: 0 * time)
    table[f"v(xdut.xiface.{node})"] = np.full_like(table["time"], VDD)
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_ramped_supply_fails(tmp_path, capsys):
    table = columns(lambda time: 0 * time)
    table["v(vdd_source)"] = VDD * np.clip(table["time"] / 1e-6, 0, 1)
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_short_run_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns(lambda time: 0 * time, end=1.5e-6))


def test_parked_output_known(tmp_path, capsys):
    # OUT starts 1.2 V off and settles 2 mV above t0 within 2 us
    parked = lambda time: np.where(time < 2e-6, 1.2, 2e-3)
    assert run(tmp_path, capsys, columns(lambda time: 0 * time, parked=parked))["out_t0_mv"] == pytest.approx(2.0, rel=1e-3)


def test_parked_output_below_t0_reads_positive(tmp_path, capsys):
    parked = lambda time: -3e-3 + 0 * time
    assert run(tmp_path, capsys, columns(lambda time: 0 * time, parked=parked))["out_t0_mv"] == pytest.approx(3.0, rel=1e-3)


def test_parked_output_from_last_microsecond(tmp_path, capsys):
    # 8 mV until 1.5 us before the end, then 1 mV
    parked = lambda time: np.where(time < END - 1.5e-6, 8e-3, 1e-3)
    assert run(tmp_path, capsys, columns(lambda time: 0 * time, parked=parked))["out_t0_mv"] == pytest.approx(1.0, rel=1e-3)


def test_parked_output_drifting_is_averaged(tmp_path, capsys):
    # a ramp from 0 to 4 mV over the last microsecond averages 2 mV
    parked = lambda time: np.clip((time - (END - 1e-6)) / 1e-6, 0, 1) * 4e-3
    assert run(tmp_path, capsys, columns(lambda time: 0 * time, parked=parked))["out_t0_mv"] == pytest.approx(2.0, rel=0.01)


@pytest.mark.parametrize("vector", ["i(vhigh_lone)", "v(xdut.xiface.s5b)", "v(out)", "v(vlow)"])
def test_missing_vector_fails(tmp_path, capsys, vector):
    table = columns(lambda time: 0 * time)
    del table[vector]
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        post_vddl_off.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "vddl_off.txt").write_text(" time v(vdd_source) i(vhigh_source) i(vhigh_lone)\n 0 0 nan\n")
    with pytest.raises(DataError):
        post_vddl_off.measure(str(tmp_path))


def test_supply_current_known(tmp_path, capsys):
    # 50 uA while the channel powers down, 0.4 uA over the last microsecond
    supply = lambda time: np.where(time < 1e-6, 50e-6, 0.4e-6)
    assert run(tmp_path, capsys, columns(lambda time: 0 * time, supply=supply))["idd_ua"] == pytest.approx(0.4, rel=1e-3)


def test_supply_current_from_last_microsecond(tmp_path, capsys):
    # 2 uA until 1.5 us before the end, then 0.3 uA
    supply = lambda time: np.where(time < END - 1.5e-6, 2e-6, 0.3e-6)
    assert run(tmp_path, capsys, columns(lambda time: 0 * time, supply=supply))["idd_ua"] == pytest.approx(0.3, rel=1e-3)


def test_supply_current_sign(tmp_path, capsys):
    # a source delivering reads negative, so a channel drawing 0.5 uA reports +0.5
    supply = lambda time: 0.5e-6 + 0 * time
    assert run(tmp_path, capsys, columns(lambda time: 0 * time, supply=supply))["idd_ua"] == pytest.approx(0.5, rel=1e-3)


def test_missing_supply_current_fails(tmp_path, capsys):
    table = columns(lambda time: 0 * time)
    del table["i(vsupply)"]
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)
