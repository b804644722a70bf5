import numpy as np
import pytest

import post_switch_ron
from spicedata import DataError

LEVELS = np.round(np.arange(0.3, 2.7001, 0.1), 3)
CURRENT = 1e-6


def write_sweep(path, name, sel, current, levels=LEVELS):
    level = np.tile(levels, 64)
    code = np.repeat(np.arange(64), len(levels))
    with open(path / name, "w") as handle:
        handle.write(" v-sweep v(code) v(sel) i(vprobe)\n")
        for row in zip(level, code, sel, np.full(len(level), current)):
            handle.write(" {:.9e} {:.9e} {:.9e} {:.9e}\n".format(*row))


def write_run(path, ron, offset=None):
    """ron and offset are (64, levels) arrays in ohms and volts; sel is the tap plus both terms."""
    tap = np.tile(LEVELS, (64, 1))
    offset = np.zeros_like(tap) if offset is None else offset
    idle = tap + offset
    write_sweep(path, "sel_idle.txt", idle.ravel(), 0.0)
    write_sweep(path, "sel_loaded.txt", (idle + CURRENT * ron).ravel(), CURRENT)


def write_coarse_run(path, ron, slope, levels):
    """Idle sweep on the coarser levels with an offset of slope volts per volt, loaded on LEVELS."""
    write_sweep(path, "sel_idle.txt", np.tile(levels * (1 + slope), 64), 0.0, levels)
    write_sweep(path, "sel_loaded.txt", (np.tile(LEVELS * (1 + slope), (64, 1)) + CURRENT * ron).ravel(),
                CURRENT)


def flat(value=4e3):
    return np.full((64, len(LEVELS)), value)


def figures(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.strip().splitlines()}


def test_known_resistance(tmp_path, capsys):
    ron = flat()
    ron[37, 12] = 9.5e3
    write_run(tmp_path, ron)
    post_switch_ron.measure(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["ron_max_kohm"] == pytest.approx(9.5, rel=1e-4)
    assert result["ron_max_code"] == 37
    assert result["ron_max_level_v"] == pytest.approx(LEVELS[12])
    assert result["wrong_taps"] == 0


def test_sel_pushed_down_reads_negative(tmp_path, capsys):
    write_run(tmp_path, flat(-3e3))
    post_switch_ron.measure(str(tmp_path))
    assert figures(capsys.readouterr().out)["ron_max_kohm"] == pytest.approx(-3, rel=1e-4)


def test_idle_offset_cancels(tmp_path, capsys):
    write_run(tmp_path, flat(6e3), offset=np.full((64, len(LEVELS)), 0.4e-3))
    post_switch_ron.measure(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["ron_max_kohm"] == pytest.approx(6, rel=1e-4)
    assert result["sel_err_max_mv"] == pytest.approx(0.4, rel=1e-4)


@pytest.mark.parametrize("first, second", [(7e3, 8e3), (8e3, 7e3)])
def test_worst_in_either_order(tmp_path, capsys, first, second):
    ron = flat(2e3)
    ron[5, 3] = first
    ron[50, 20] = second
    write_run(tmp_path, ron)
    post_switch_ron.measure(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["ron_max_kohm"] == pytest.approx(8, rel=1e-4)
    assert result["ron_max_code"] == (5 if first > second else 50)


def test_wrong_taps_counted(tmp_path, capsys):
    offset = np.zeros((64, len(LEVELS)))
    offset[12, :] = 0.05
    offset[40, 7] = -1.1e-3
    offset[41, 7] = 0.9e-3
    write_run(tmp_path, flat(), offset)
    post_switch_ron.measure(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["wrong_taps"] == 2
    assert result["sel_err_max_mv"] == pytest.approx(50, rel=1e-4)


def test_coarse_idle_offset_interpolated(tmp_path, capsys):
    ron = flat(6e3)
    ron[20, 17] = 7.5e3
    write_coarse_run(tmp_path, ron, 2e-4, LEVELS[::3])
    post_switch_ron.measure(str(tmp_path))
    result = figures(capsys.readouterr().out)
    assert result["ron_max_kohm"] == pytest.approx(7.5, rel=1e-4)
    assert result["ron_max_code"] == 20
    assert result["ron_max_level_v"] == pytest.approx(LEVELS[17])
    assert result["sel_err_max_mv"] == pytest.approx(0.54, rel=1e-3)


def test_idle_sweep_short_of_the_loaded_span_fails(tmp_path):
    write_coarse_run(tmp_path, flat(), 0.0, LEVELS[:-3:3])
    with pytest.raises(DataError):
        post_switch_ron.measure(str(tmp_path))


def test_missing_code_fails(tmp_path):
    write_run(tmp_path, flat())
    for name in ("sel_idle.txt", "sel_loaded.txt"):
        lines = (tmp_path / name).read_text().splitlines()
        keep = [line for line in lines[1:] if abs(float(line.split()[1]) - 63) > 0.5]
        (tmp_path / name).write_text("\n".join(lines[:1] + keep) + "\n")
    with pytest.raises(DataError):
        post_switch_ron.measure(str(tmp_path))


def test_unequal_sweeps_fail(tmp_path):
    write_run(tmp_path, flat())
    lines = (tmp_path / "sel_loaded.txt").read_text().splitlines()
    (tmp_path / "sel_loaded.txt").write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(DataError):
        post_switch_ron.measure(str(tmp_path))


def test_no_test_current_fails(tmp_path):
    write_run(tmp_path, flat())
    write_sweep(tmp_path, "sel_loaded.txt", np.tile(LEVELS, 64), 0.0)
    with pytest.raises(DataError):
        post_switch_ron.measure(str(tmp_path))


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path, flat())
    text = (tmp_path / "sel_idle.txt").read_text().splitlines()
    text[5] = " 0.7 3 0.7x 0"
    (tmp_path / "sel_idle.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(DataError):
        post_switch_ron.measure(str(tmp_path))


def test_missing_vector_fails(tmp_path):
    (tmp_path / "sel_idle.txt").write_text(" v-sweep v(sel) i(vprobe)\n 0.3 0.3 0\n")
    (tmp_path / "sel_loaded.txt").write_text(" v-sweep v(sel) i(vprobe)\n 0.3 0.304 1e-6\n")
    with pytest.raises(DataError):
        post_switch_ron.measure(str(tmp_path))


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError):
        post_switch_ron.measure(str(tmp_path))
