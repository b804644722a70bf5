"""idd_ua: mean VDDA current, 15 us or more after the last input edge."""

import os

import numpy as np

from spicedata import DataError, column, emit, main, read_table

SETTLE = 15e-6
WINDOW = 3e-6


def last_edge(time, inputs, threshold):
    latest = time[0]
    for wave in inputs:
        level = wave > threshold
        changes = np.flatnonzero(level[1:] != level[:-1])
        if len(changes):
            latest = max(latest, time[changes[-1] + 1])
    return latest


def mean_current(table):
    time = column(table, "time")
    threshold = 0.5 * np.max(column(table, "v(vddl)"))
    inputs = [column(table, f"v(d{bit})") for bit in range(6)] + [column(table, "v(test_en)")]
    start = last_edge(time, inputs, threshold) + SETTLE
    window = time >= start
    if time[-1] - start < WINDOW:
        raise DataError(f"only {time[-1] - start:.3g} s settled after the last edge")
    current = -column(table, "i(vsupply)")
    return float(np.trapezoid(current[window], time[window]) / (time[-1] - time[window][0]))


def measure(directory):
    emit("idd_ua", 1e6 * mean_current(read_table(os.path.join(directory, "supply.txt"))))


if __name__ == "__main__":
    main(measure)
