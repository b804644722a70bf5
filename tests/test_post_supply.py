import numpy as np
import pytest

import post_supply
from channel_waves import VDDL, bits_for, write
from spicedata import DataError

HOLD = 13e-6


def columns(levels, hold=HOLD, test_en=0.0, drop=None):
    """Codes 0, then each (code, current) of levels for one hold, with a spike at every edge."""
    time = np.linspace(0, 2e-6 + hold * len(levels), 8001)
    code = np.zeros(len(time), dtype=int)
    current = np.full_like(time, 60e-6)
    for index, (value, amps) in enumerate(levels):
        edge = 2e-6 + index * hold
        after = time >= edge
        code[after] = value
        current[after] = amps + 1e-3 * np.exp(-(time[after] - edge) / 0.2e-6)
    table = {"time": time, "i(vsupply)": -current, "v(vddl)": np.full_like(time, VDDL),
             "v(test_en)": np.full_like(time, test_en)}
    for bit, wave in enumerate(bits_for(code)):
        table[f"v(d{bit})"] = wave
    if drop:
        del table[drop]
    return table


def run(tmp_path, capsys, table):
    write(tmp_path, "supply.txt", table)
    post_supply.measure(str(tmp_path))
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in capsys.readouterr().out.strip().splitlines()}


def test_each_code_and_the_largest(tmp_path, capsys):
    result = run(tmp_path, capsys, columns([(63, 84e-6), (0, 70e-6), (32, 76e-6)]))
    assert result["idd_code63_ua"] == pytest.approx(84, rel=1e-3)
    assert result["idd_code0_ua"] == pytest.approx(70, rel=1e-3)
    assert result["idd_code32_ua"] == pytest.approx(76, rel=1e-3)
    assert result["idd_ua"] == pytest.approx(84, rel=1e-3)


def test_largest_in_the_other_order(tmp_path, capsys):
    result = run(tmp_path, capsys, columns([(63, 70e-6), (0, 84e-6), (32, 76e-6)]))
    assert result["idd_ua"] == pytest.approx(84, rel=1e-3)
    assert result["idd_code63_ua"] == pytest.approx(70, rel=1e-3)


def test_sign_of_supply_current(tmp_path, capsys):
    result = run(tmp_path, capsys, columns([(63, 80e-6), (0, 80e-6), (32, 80e-6)]))
    assert result["idd_ua"] == pytest.approx(80, rel=1e-3)


def test_missing_code_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns([(63, 80e-6), (0, 80e-6), (31, 80e-6)]))


def test_short_hold_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns([(63, 80e-6), (0, 80e-6), (32, 80e-6)], hold=8e-6))


def test_test_enable_high_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns([(63, 80e-6), (0, 80e-6), (32, 80e-6)], test_en=VDDL))


def test_missing_column_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns([(63, 80e-6), (0, 80e-6), (32, 80e-6)], drop="i(vsupply)"))
