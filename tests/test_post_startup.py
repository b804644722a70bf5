import math

import numpy as np
import pytest

import post_startup
from spicedata import DataError

VDD = 3.3
END = 131e-6
TAU = 1e-6


def ramp(time, end):
    return VDD * np.clip((time - 1e-6) / (end - 1e-6), 0, 1)


def settling(time, reached, final, excess):
    """Current that decays to final with TAU from reached, starting at (1 + excess) times final."""
    return final * (1 + excess * np.exp(-np.clip(time - reached, 0, None) / TAU))


def columns(fast_final=15e-6, slow_final=15e-6, fast_excess=0.5, slow_excess=0.5):
    time = np.linspace(0, END, 13101)
    fast = settling(time, 2e-6, fast_final, fast_excess)
    slow = settling(time, 101e-6, slow_final, slow_excess)
    # a source's current reads negative while it delivers
    return {"time": time, "v(bias_fast_source)": ramp(time, 2e-6), "i(vbias_fast)": -fast,
            "v(bias_slow_source)": ramp(time, 101e-6), "i(vbias_slow)": -slow}


def write(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    lines = [" " + " ".join(names)] + [" " + " ".join(f"{value:.12e}" for value in row) for row in rows]
    path.joinpath("startup.txt").write_text("\n".join(lines) + "\n")


def run(tmp_path, capsys, table):
    write(tmp_path, table)
    post_startup.measure(str(tmp_path))
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    assert set(figures) == {"time_us", "ibias_ua"}
    return figures


def test_known_settling(tmp_path, capsys):
    # 50% above final decays into the 5% band after TAU ln 10
    figures = run(tmp_path, capsys, columns())
    assert figures["time_us"] == pytest.approx(1e6 * TAU * math.log(10), rel=2e-3)
    assert figures["ibias_ua"] == pytest.approx(15, rel=1e-4)


def test_settled_before_ramp_end(tmp_path, capsys):
    figures = run(tmp_path, capsys, columns(fast_excess=0.04, slow_excess=0.04))
    assert figures["time_us"] == 0


def test_undershoot_counts(tmp_path, capsys):
    figures = run(tmp_path, capsys, columns(fast_excess=-0.5, slow_excess=0.0))
    assert figures["time_us"] == pytest.approx(1e6 * TAU * math.log(10), rel=2e-3)


@pytest.mark.parametrize("fast, slow", [(0.5, 5.0), (5.0, 0.5)])
def test_worse_ramp_in_either_order(tmp_path, capsys, fast, slow):
    figures = run(tmp_path, capsys, columns(fast_excess=fast, slow_excess=slow))
    assert figures["time_us"] == pytest.approx(1e6 * TAU * math.log(100), rel=2e-3)


@pytest.mark.parametrize("fast, slow", [(15e-6, 9e-6), (9e-6, 15e-6)])
def test_smaller_current_in_either_order(tmp_path, capsys, fast, slow):
    figures = run(tmp_path, capsys, columns(fast_final=fast, slow_final=slow))
    assert figures["ibias_ua"] == pytest.approx(9, rel=1e-4)


def test_swapped_current_sign_fails(tmp_path, capsys):
    table = columns()
    table["i(vbias_slow)"] = -table["i(vbias_slow)"]
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_unsettled_current_fails(tmp_path, capsys):
    table = columns()
    table["i(vbias_fast)"] = table["i(vbias_fast)"] * (1 + 0.2 * np.sin(table["time"] / 1e-6))
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_unramped_supply_fails(tmp_path, capsys):
    table = columns()
    table["v(bias_slow_source)"] = np.full_like(table["time"], VDD)
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_missing_vector_fails(tmp_path, capsys):
    table = columns()
    del table["i(vbias_fast)"]
    with pytest.raises(DataError):
        run(tmp_path, capsys, table)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        post_startup.measure(str(tmp_path))


def test_garbled_file_fails(tmp_path):
    (tmp_path / "startup.txt").write_text(" time v(bias_fast_source) i(vbias_fast)\n 0 0 abc\n")
    with pytest.raises(DataError):
        post_startup.measure(str(tmp_path))
