"""excess_ua, peak_ua and leak_ua: VHIGH current of the channel beyond that of a lone string, with VDDL at 0.
out_t0_mv: abs(OUT - t0) over the last microsecond, t0 being the channel's VLOW pin.
idd_ua: VDDA current over the last microsecond, the channel being powered down without VDDL."""

import os

import numpy as np

from spicedata import DataError, column, emit, main, mean_over, read_table

LATCHES = [f"s{bit}" for bit in range(6)] + ["st", "spd"]
START_LOW = 0.1
START = 1e-6
TAIL = 1e-6


def excess_current(table):
    """Return (mean excess over the first microsecond, largest excess, mean excess over the last microsecond)."""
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

    if time[-1] < START + TAIL:
        raise DataError(f"run of {time[-1]:.3g} s is too short")

    # a source's current reads negative while it delivers
    excess = column(table, "i(vhigh_lone)") - column(table, "i(vhigh_source)")
    return mean_over(time, excess, 0.0, START), float(np.max(excess)), mean_over(time, excess, time[-1] - TAIL, time[-1])


def parked_output(table):
    """Time average of OUT - t0 over the last microsecond, where the en-low clamp holds sel at t0."""
    time = column(table, "time")
    if time[-1] < START + TAIL:
        raise DataError(f"run of {time[-1]:.3g} s is too short")
    offset = column(table, "v(out)") - column(table, "v(vlow)")
    return mean_over(time, offset, time[-1] - TAIL, time[-1])


def supply_current(table):
    """Mean VDDA current over the last microsecond."""
    time = column(table, "time")
    if time[-1] < START + TAIL:
        raise DataError(f"run of {time[-1]:.3g} s is too short")
    # a source's current reads negative while it delivers
    return mean_over(time, -column(table, "i(vsupply)"), time[-1] - TAIL, time[-1])


def measure(directory):
    table = read_table(os.path.join(directory, "vddl_off.txt"))
    start, peak, leak = excess_current(table)
    emit("excess_ua", 1e6 * start)
    emit("peak_ua", 1e6 * peak)
    emit("leak_ua", 1e6 * leak)
    emit("out_t0_mv", 1e3 * abs(parked_output(table)))
    emit("idd_ua", 1e6 * supply_current(table))


if __name__ == "__main__":
    main(measure)
