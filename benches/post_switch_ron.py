"""ron_max_kohm: largest tap-to-sel resistance over every code and level, from sel with and without
the test current; ron_max_code and ron_max_level_v say where it lies.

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
    """Tap-to-sel resistance in ohms at every row of the two sweeps."""
    level, code, sel_idle, current_idle = idle
    level_loaded, code_loaded, sel_loaded, current_loaded = loaded
    if len(level) != len(level_loaded):
        raise DataError(f"sweeps have {len(level)} and {len(level_loaded)} rows")
    if np.any(code != code_loaded) or np.any(np.abs(level - level_loaded) > 1e-9):
        raise DataError("the two sweeps visit different codes or levels")
    step = current_loaded - current_idle
    if np.any(step <= 0):
        raise DataError("the loaded sweep does not push more current into sel than the idle one")
    return (sel_loaded - sel_idle) / step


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
        "ron_max_code": int(code[worst]),
        "ron_max_level_v": float(level[worst]),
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
