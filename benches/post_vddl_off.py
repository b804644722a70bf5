"""excess_ua and leak_ua: VHIGH current of the channel beyond that of a lone string, with VDDL at 0."""

import os

import numpy as np

from spicedata import DataError, column, emit, main, read_table

LATCHES = [f"s{bit}" for bit in range(6)] + ["st"]
START_LOW = 0.1
TAIL = 1e-6


def excess_current(table):
    """Return (largest excess over the whole run, mean excess over the last microsecond)."""
    time = column(table, "time")
    supply = column(table, "v(vdd_source)")
    final = supply[-1]
    if not final > 0 or np.min(supply) < final * (1 - 1e-6):
        raise DataError("vdda is not up for the whole run")

    # the hazardous start only counts if every latch node really began low
    for latch in LATCHES:
        for node in (latch, latch + "b"):
            if column(table, f"v(xdut.xiface.{node})")[0] > START_LOW * final:
                raise DataError(f"latch node {node} does not start low")

    tail = time >= time[-1] - TAIL
    if time[-1] < 2 * TAIL or np.count_nonzero(tail) < 2:
        raise DataError(f"run of {time[-1]:.3g} s is too short")

    # a source's current reads negative while it delivers
    excess = column(table, "i(vhigh_lone)") - column(table, "i(vhigh_source)")
    return float(np.max(excess)), float(np.mean(excess[tail]))


def measure(directory):
    largest, leak = excess_current(read_table(os.path.join(directory, "vddl_off.txt")))
    emit("excess_ua", 1e6 * largest)
    emit("leak_ua", 1e6 * leak)


if __name__ == "__main__":
    main(measure)
