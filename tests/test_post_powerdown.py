import numpy as np
import pytest

import post_powerdown
from channel_waves import VDDL, bits_for, write
from spicedata import DataError

T0 = 0.3
LEVELS = {63: 2.7, 40: 1.18}
SPANS = ((63, 15e-6, 35e-6), (40, 70e-6, 90e-6))
END = 112e-6
RUNNING = 80e-6
STRING = 10e-6


def columns(idd=(0.4e-6, 0.4e-6), parked=(0.0, 0.0), error=(0.0, 0.0), tau=(1e-6, 1e-6), dip=(0.0, 0.0),
            spans=SPANS, end=END, high=(STRING, STRING)):
    """Codes 63 and 40, each powered down over its span: VDDA draws idd, OUT decays onto t0 + parked and comes
    back after pd falls to its level + error with the time constant tau, dipping dip below t0 first."""
    time = np.unique(np.concatenate([np.linspace(0, end, 11201)] +
                                    [np.linspace(fall - 10e-9, fall + 2e-6, 2011) for _, _, fall in spans]))
    code = np.where(time < 55e-6, 63, 40)
    out = np.array([LEVELS[value] for value in code])
    supply = np.full_like(time, RUNNING)
    string = np.full_like(time, STRING)
    pd = np.zeros_like(time)
    for index, (value, rise, fall) in enumerate(spans):
        # pd crosses VDDL/2 at rise and fall, and the channel follows 1 ns later
        pd += VDDL * np.clip((time - rise) / 2e-9 + 0.5, 0, 1) * np.clip((fall - time) / 2e-9 + 0.5, 0, 1)
        held = (time >= rise + 1e-9) & (time < fall + 1e-9)
        supply[held] = idd[index]
        string[held] = high[index]
        out[held] = T0 + parked[index] + (LEVELS[value] - T0) * np.exp(-(time[held] - rise) / 0.1e-6)
        after = (time >= fall + 1e-9) & (time < fall + 30e-6)
        since = time[after] - fall - 1e-9
        wake = T0 + parked[index] + (LEVELS[value] + error[index] - T0 - parked[index]) * (1 - np.exp(-since / tau[index]))
        out[after] = wake - dip[index] * np.exp(-since / 0.5e-6)
    table = {"time": time, "v(out)": out, "v(vlow)": np.full_like(time, T0), "v(pd)": pd,
             "v(vddl)": np.full_like(time, VDDL), "i(vsupply)": -supply, "i(vhigh_source)": -string}
    for bit, wave in enumerate(bits_for(code)):
        table[f"v(d{bit})"] = wave
    return table


def run(tmp_path, capsys, table):
    write(tmp_path, "powerdown.txt", table)
    post_powerdown.measure(str(tmp_path))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.strip().splitlines()}


def test_known_figures(tmp_path, capsys):
    result = run(tmp_path, capsys, columns(idd=(0.6e-6, 0.3e-6), parked=(2e-3, -1e-3), error=(0.5e-3, 1.5e-3)))
    assert result["idd_code63_ua"] == pytest.approx(0.6, rel=1e-3)
    assert result["idd_code40_ua"] == pytest.approx(0.3, rel=1e-3)
    assert result["out_t0_code63_mv"] == pytest.approx(2.0, rel=1e-3)
    assert result["out_t0_code40_mv"] == pytest.approx(1.0, rel=1e-3)
    assert result["wake_code63_mv"] == pytest.approx(0.5, rel=1e-2)
    assert result["wake_code40_mv"] == pytest.approx(1.5, rel=1e-2)
    assert result["idd_ua"] == pytest.approx(0.6, rel=1e-3)
    assert result["out_t0_mv"] == pytest.approx(2.0, rel=1e-3)
    assert result["wake_mv"] == pytest.approx(1.5, rel=1e-2)


def test_worst_in_the_other_order(tmp_path, capsys):
    result = run(tmp_path, capsys, columns(idd=(0.3e-6, 0.6e-6), parked=(-1e-3, 2e-3), error=(1.5e-3, 0.5e-3)))
    assert result["idd_ua"] == pytest.approx(0.6, rel=1e-3)
    assert result["out_t0_mv"] == pytest.approx(2.0, rel=1e-3)
    assert result["wake_mv"] == pytest.approx(1.5, rel=1e-2)


def test_supply_current_from_last_microsecond(tmp_path, capsys):
    table = columns()
    time = table["time"]
    # 5 uA until 1.5 us before the first pd falls
    early = (time >= 15e-6) & (time < 33.5e-6)
    table["i(vsupply)"][early] = -5e-6
    assert run(tmp_path, capsys, table)["idd_code63_ua"] == pytest.approx(0.4, rel=1e-3)


def test_wake_time_known(tmp_path, capsys):
    # the 2.4 V step at code 63 comes within 2 mV after tau ln(1200), the 0.88 V step at code 40 after tau ln(440),
    # both 1 ns after pd falls
    result = run(tmp_path, capsys, columns(tau=(1e-6, 2e-6)))
    assert result["wake_code63_us"] == pytest.approx(np.log(2.4 / 2e-3) + 1e-3, rel=1e-3)
    assert result["wake_code40_us"] == pytest.approx(2 * np.log(0.88 / 2e-3) + 1e-3, rel=1e-3)
    assert result["wake_us"] == pytest.approx(2 * np.log(0.88 / 2e-3) + 1e-3, rel=1e-3)


def test_slow_wake_reads_at_20_us(tmp_path, capsys):
    # with a 10 us time constant OUT is still 2.4 V exp(-2) short at 20 us
    result = run(tmp_path, capsys, columns(tau=(10e-6, 1e-6)))
    assert result["wake_code63_mv"] == pytest.approx(2400 * np.exp(-2), rel=1e-2)
    assert result["wake_code63_us"] == pytest.approx(20, rel=1e-6)


def test_dip_below_t0(tmp_path, capsys):
    # a slow wake, so OUT has risen by under 0.2 mV when the dip is deepest
    result = run(tmp_path, capsys, columns(dip=(0.02, 0.005), tau=(20e-6, 20e-6)))
    assert result["dip_code63_mv"] == pytest.approx(20, rel=2e-2)
    assert result["dip_code40_mv"] == pytest.approx(5, rel=5e-2)
    assert result["dip_mv"] == pytest.approx(20, rel=2e-2)


def test_no_dip_reads_zero(tmp_path, capsys):
    assert run(tmp_path, capsys, columns())["dip_mv"] == pytest.approx(0, abs=1e-9)


def test_missing_supply_fails(tmp_path, capsys):
    table = columns()
    del table["i(vsupply)"]
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_one_power_down_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns(spans=SPANS[:1]))


def test_inverted_pd_fails(tmp_path, capsys):
    table = columns()
    table["v(pd)"] = VDDL - table["v(pd)"]
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_code_change_in_power_down_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns(spans=((63, 15e-6, 35e-6), (40, 50e-6, 90e-6))))


def test_run_ending_before_the_wake_read_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns(end=105e-6))


def test_string_current_known(tmp_path, capsys):
    result = run(tmp_path, capsys, columns(high=(9e-6, 11e-6)))
    assert result["ihigh_code63_ua"] == pytest.approx(9, rel=1e-3)
    assert result["ihigh_code40_ua"] == pytest.approx(11, rel=1e-3)
    assert result["ihigh_ua"] == pytest.approx(11, rel=1e-3)


def test_string_current_worst_in_the_other_order(tmp_path, capsys):
    assert run(tmp_path, capsys, columns(high=(11e-6, 9e-6)))["ihigh_ua"] == pytest.approx(11, rel=1e-3)


def test_missing_string_current_fails(tmp_path, capsys):
    table = columns()
    del table["i(vhigh_source)"]
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)
