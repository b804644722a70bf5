"""err_max_mv and step_min_mv: OUT at the end of each code's hold against the law at the pins."""

import os

import numpy as np

from gamma import CODES, holds, law, read_code, value_at
from spicedata import DataError, column, emit, main, read_table

GUARD = 0.5e-6             # shortest hold taken as a code, longer than any decoding glitch
SAMPLE_BEFORE_EDGE = 20e-9


def settled_levels(table):
    """Code -> (out, vlow, vhigh) at the end of its last hold."""
    time = column(table, "time")
    code, _ = read_code(table)
    levels = {}
    for value, begin, finish in holds(time, code, GUARD):
        instant = finish - SAMPLE_BEFORE_EDGE
        levels[value] = tuple(value_at(time, column(table, name), instant)
                              for name in ("v(out)", "v(vlow)", "v(vhigh)"))
    missing = sorted(set(range(CODES)) - set(levels))
    if missing:
        raise DataError(f"codes never held: {missing}")
    return levels


def figures(levels):
    codes = np.arange(CODES)
    out = np.array([levels[code][0] for code in codes])
    vlow = np.array([levels[code][1] for code in codes])
    vhigh = np.array([levels[code][2] for code in codes])
    error = 1e3 * (out - law(codes, vlow, vhigh))
    return float(np.max(np.abs(error))), float(np.min(np.diff(out)) * 1e3), error


def measure(directory):
    table = read_table(os.path.join(directory, "levels.txt"))
    err_max, step_min, error = figures(settled_levels(table))
    with open(os.path.join(directory, "levels_error.txt"), "w") as handle:
        for code, value in enumerate(error):
            handle.write(f"{code} {value:.3f}\n")
    emit("err_max_mv", err_max)
    emit("step_min_mv", step_min)


if __name__ == "__main__":
    main(measure)
