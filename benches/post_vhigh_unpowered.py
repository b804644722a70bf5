"""ihigh_ma, ivdda_ma, ihigh_up_ua: VHIGH current with VDDA at 0, its share leaving through VDDA, VHIGH current once VDDA is up."""

import os

import numpy as np

from spicedata import DataError, column, emit, main, mean_over, ramp_reached, read_table

HOLD = 2e-6


def currents(table):
    """Return (into VHIGH unpowered, out of VDDA unpowered, into VHIGH powered), averaged over HOLD."""
    time = column(table, "time")
    supply = column(table, "v(vdd_source)")
    reached = ramp_reached(time, supply)
    final = supply[-1]

    start = time[np.argmax(supply > 1e-6 * final)]
    off = (time >= start - HOLD) & (time < start)
    on = time >= time[-1] - HOLD
    before = (start - HOLD, start)
    after = (time[-1] - HOLD, time[-1])
    if start < 2 * HOLD or np.count_nonzero(off) < 2:
        raise DataError(f"vdda held at 0 for only {start:.3g} s")
    if time[-1] - reached < 2 * HOLD or np.count_nonzero(on) < 2:
        raise DataError(f"only {time[-1] - reached:.3g} s after vdda settled")
    if np.max(np.abs(supply[off])) > 1e-6 * final:
        raise DataError("vdda is not at 0 in the unpowered window")

    # a source's current reads negative while it delivers
    into_high = -column(table, "i(vhigh_source)")
    out_of_vdda = column(table, "i(vsupply)")
    return (mean_over(time, into_high, *before), mean_over(time, out_of_vdda, *before),
            mean_over(time, into_high, *after))


def measure(directory):
    unpowered, back, powered = currents(read_table(os.path.join(directory, "vhigh_unpowered.txt")))
    emit("ihigh_ma", 1e3 * unpowered)
    emit("ivdda_ma", 1e3 * back)
    emit("ihigh_up_ua", 1e6 * powered)


if __name__ == "__main__":
    main(measure)
