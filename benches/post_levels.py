"""err_max_mv and step_min_mv: OUT at the end of each code's hold against the law at the pins.

glitch_mv is the largest move of OUT against the direction of a code change within 1 us of it,
and glitch_code the code changed to; the row glitch reads glitch_mv.
"""

import os

import numpy as np

from gamma import CODES, holds, law, read_code, value_at
from spicedata import DataError, column, emit, main, read_table

GUARD = 0.5e-6             # shortest hold taken as a code, longer than any decoding glitch
SAMPLE_BEFORE_EDGE = 20e-9
GLITCH_WINDOW = 1e-6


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


def glitch(table):
    """(largest wrong-way move of OUT after a code change in mV, the code changed to)."""
    time = column(table, "time")
    out = column(table, "v(out)")
    code, _ = read_code(table)
    spans = holds(time, code, GUARD)
    worst = (0.0, spans[0][0])
    for previous, current in zip(spans, spans[1:]):
        edge = previous[2]
        start = value_at(time, out, edge)
        direction = np.sign(value_at(time, out, current[2]) - start)
        window = (time > edge) & (time <= edge + GLITCH_WINDOW)
        if direction == 0 or not np.any(window):
            continue
        move = float(np.max(-direction * (out[window] - start))) * 1e3
        if move > worst[0]:
            worst = (move, current[0])
    return worst


def measure(directory):
    table = read_table(os.path.join(directory, "levels.txt"))
    err_max, step_min, error = figures(settled_levels(table))
    with open(os.path.join(directory, "levels_error.txt"), "w") as handle:
        for code, value in enumerate(error):
            handle.write(f"{code} {value:.3f}\n")
    emit("err_max_mv", err_max)
    emit("step_min_mv", step_min)
    move, code = glitch(table)
    emit("glitch_mv", move)
    emit("glitch_code", code)


if __name__ == "__main__":
    main(measure)
