"""excess_ua: VHIGH current of the channel beyond that of a lone string, with VDDL at 0."""

import os

import numpy as np

from spicedata import DataError, column, emit, main, ramp_reached, read_table

SETTLE = 5e-6
WINDOW = 20e-6


def excess_current(table):
    time = column(table, "time")
    supply = column(table, "v(vdd_source)")
    reached = ramp_reached(time, supply)
    final = supply[-1]
    start = reached + SETTLE
    if time[-1] - start < WINDOW:
        raise DataError(f"only {time[-1] - start:.3g} s after vdda settled")
    window = time >= start
    if np.min(supply[window]) < final * (1 - 1e-6):
        raise DataError("vdda leaves its final value inside the window")

    # a source's current reads negative while it delivers
    excess = column(table, "i(vhigh_lone)") - column(table, "i(vhigh_source)")
    return float(np.max(excess[window]))


def measure(directory):
    emit("excess_ua", 1e6 * excess_current(read_table(os.path.join(directory, "vddl_off.txt"))))


if __name__ == "__main__":
    main(measure)
