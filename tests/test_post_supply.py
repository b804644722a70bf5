import numpy as np
import pytest

import post_supply
from channel_waves import VDDL, write
from spicedata import DataError


def columns(current, edge=6e-6, end=30e-6):
    time = np.linspace(0, end, 3001)
    high = np.where(time >= edge, VDDL, 0.0)
    table = {"time": time, "i(vsupply)": -current(time), "v(vddl)": np.full_like(time, VDDL),
             "v(test_en)": np.zeros_like(time)}
    for bit in range(6):
        table[f"v(d{bit})"] = high if bit == 3 else np.zeros_like(time)
    return table


def run(tmp_path, capsys, table):
    write(tmp_path, "supply.txt", table)
    post_supply.measure(str(tmp_path))
    return float(capsys.readouterr().out.split(" = ")[1])


def test_settled_mean(tmp_path, capsys):
    # a spike at the edge and a 150 uA level after it
    current = lambda time: 150e-6 + 1e-3 * np.exp(-np.maximum(time - 6e-6, 0) / 0.2e-6) * (time >= 6e-6)
    assert run(tmp_path, capsys, columns(current)) == pytest.approx(150, rel=1e-3)


def test_sign_of_supply_current(tmp_path, capsys):
    assert run(tmp_path, capsys, columns(lambda time: 80e-6 + 0 * time)) == pytest.approx(80)


def test_late_edge_fails(tmp_path, capsys):
    with pytest.raises(DataError):
        run(tmp_path, capsys, columns(lambda time: 80e-6 + 0 * time, edge=20e-6))
