"""idd_ua: the largest mean VDDA current of the codes read, each over the last WINDOW of a hold that
lasts SETTLE + WINDOW or more after an input edge. idd_code0_ua, idd_code32_ua and idd_code63_ua: the
mean at each code the bench must read."""

import os

import numpy as np

from gamma import holds, read_code
from spicedata import DataError, column, emit, main, read_table

SETTLE = 9.5e-6
WINDOW = 3e-6
CODES = (0, 32, 63)


def mean_currents(table):
    """{code: mean VDDA current in A} over the last WINDOW of each settled hold after an edge."""
    time = column(table, "time")
    code, threshold = read_code(table)
    if np.any(column(table, "v(test_en)") > threshold):
        raise DataError("test_en is high during the run")
    current = -column(table, "i(vsupply)")
    found = {}
    for value, begin, finish in holds(time, code, WINDOW):
        if begin <= time[0]:
            continue
        if finish - begin < SETTLE + WINDOW:
            raise DataError(f"code {value} held only {finish - begin:.3g} s")
        window = (time >= finish - WINDOW) & (time <= finish)
        span = time[window]
        found[value] = float(np.trapezoid(current[window], span) / (span[-1] - span[0]))
    missing = [value for value in CODES if value not in found]
    if missing:
        raise DataError(f"no settled hold at code {', '.join(map(str, missing))}")
    return found


def measure(directory):
    found = mean_currents(read_table(os.path.join(directory, "supply.txt")))
    for value in CODES:
        emit(f"idd_code{value}_ua", 1e6 * found[value])
    emit("idd_ua", 1e6 * max(found[value] for value in CODES))


if __name__ == "__main__":
    main(measure)
