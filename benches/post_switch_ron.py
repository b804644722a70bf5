"""ron_max_kohm: largest tap-to-sel resistance over every code and level, from sel with and without
the test current; ron_max_code and ron_max_level_v say where it lies. The idle sweep may take
coarser level steps than the loaded one: its sel offset from the tap and its current are
interpolated, code by code, onto the loaded levels.

wrong_taps counts the codes whose sel at zero current lies more than TOLERANCE from their own tap,
and sel_err_max_mv is the largest such distance over all codes.
"""

import os

import numpy as np

from gamma import CODES
from spicedata import DataError, column, emit, main, read_table

TOLERANCE = 1e-3


def sweep(table):
    """(tap level, code, sel, current into sel) of one dc sweep over levels and codes."""
    level = column(table, "v-sweep")
    code = column(table, "v(code)")
    whole = np.round(code)
    if np.any(np.abs(code - whole) > 1e-3):
        raise DataError("code column holds a value that is not a whole code")
    return level, whole.astype(int), column(table, "v(sel)"), column(table, "i(vprobe)")


def resistance(idle, loaded):
    """Tap-to-sel resistance in ohms at every row of the loaded sweep."""
    level, code, sel_idle, current_idle = idle
    level_loaded, code_loaded, sel_loaded, current_loaded = loaded
    codes = np.unique(code_loaded)
    if not np.array_equal(np.unique(code), codes):
        raise DataError("the two sweeps visit different codes")
    grid = level_loaded[code_loaded == codes[0]]
    offset = np.empty(len(level_loaded))
    current = np.empty(len(level_loaded))
    for value in codes:
        mine = code == value
        theirs = code_loaded == value
        steps = level[mine]
        target = level_loaded[theirs]
        if len(target) != len(grid) or np.any(np.abs(target - grid) > 1e-9):
            raise DataError(f"code {value}: the loaded sweep visits other levels than code {codes[0]}")
        if len(steps) < 2 or np.any(np.diff(steps) <= 0):
            raise DataError(f"code {value}: idle levels not rising")
        if abs(target[0] - steps[0]) > 1e-9 or abs(target[-1] - steps[-1]) > 1e-9:
            raise DataError(f"code {value}: the sweeps span different levels")
        offset[theirs] = np.interp(target, steps, sel_idle[mine] - steps)
        current[theirs] = np.interp(target, steps, current_idle[mine])
    step = current_loaded - current
    if np.any(step <= 0):
        raise DataError("the loaded sweep does not push more current into sel than the idle one")
    return (sel_loaded - level_loaded - offset) / step


def figures(idle, loaded):
    level, code, sel, _ = idle
    missing = sorted(set(range(CODES)) - set(code.tolist()))
    if missing:
        raise DataError(f"codes never swept: {missing}")

    ron = resistance(idle, loaded)
    worst = int(np.argmax(ron))
    error = np.abs(sel - level)
    wrong = {int(value) for value in code[error > TOLERANCE]}
    return {
        "ron_max_kohm": float(ron[worst]) / 1e3,
        "ron_max_code": int(loaded[1][worst]),
        "ron_max_level_v": float(loaded[0][worst]),
        "wrong_taps": len(wrong),
        "sel_err_max_mv": float(np.max(error)) * 1e3,
    }


def measure(directory):
    idle = sweep(read_table(os.path.join(directory, "sel_idle.txt")))
    loaded = sweep(read_table(os.path.join(directory, "sel_loaded.txt")))
    for name, value in figures(idle, loaded).items():
        emit(name, value)


if __name__ == "__main__":
    main(measure)
