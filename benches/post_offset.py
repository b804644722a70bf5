"""Offset of the unity-gain buffer, averaged over the end of a transient."""

import os

import numpy as np

from spicedata import DataError, column, emit, main, read_table

WINDOW = 5e-6
DRIFT_LIMIT = 0.2e-3


def offset(time, output, inp):
    """Mean of output - input over the last WINDOW seconds, in volts; refuses an unsettled output."""
    if time[-1] - time[0] < 2 * WINDOW:
        raise DataError(f"transient of {time[-1] - time[0]:.3g} s is shorter than {2 * WINDOW:.3g} s")
    tail = time >= time[-1] - WINDOW
    if np.count_nonzero(tail) < 10:
        raise DataError("fewer than 10 samples in the averaging window")
    difference = output[tail] - inp[tail]
    drift = difference.max() - difference.min()
    if drift > DRIFT_LIMIT:
        raise DataError(f"output - input moves {drift * 1e3:.3g} mV in the last {WINDOW * 1e6:.3g} us, not settled")
    return float(np.mean(difference))


def measure(directory):
    table = read_table(os.path.join(directory, "offset.txt"))
    time = column(table, "time")
    tail = time >= time[-1] - WINDOW
    emit("offset_mv", 1e3 * offset(time, column(table, "v(out)"), column(table, "v(inp)")))
    emit("idd_ua", 1e6 * float(np.mean(column(table, "idd")[tail])))


if __name__ == "__main__":
    main(measure)
