"""time_us and ibias_ua: bias supply current after fast and slow vdda ramps."""

import os

import numpy as np

from spicedata import DataError, column, emit, main, ramp_reached, read_table

BAND = 0.05
FINAL = 2e-6
HOLD = 10e-6
RAMPS = ("fast", "slow")


def start_up(time, supply, current):
    """Return (settling time after vdda reaches its final value, final current)."""
    reached = ramp_reached(time, supply)

    tail = time >= time[-1] - FINAL
    if time[-1] - reached < HOLD + FINAL or np.count_nonzero(tail) < 2:
        raise DataError("too little time after vdda settled")
    final = float(np.mean(current[tail]))
    if not final > 0:
        raise DataError(f"final bias current {final:.3g} A is not positive")

    outside = np.flatnonzero(np.abs(current - final) > BAND * final)
    if len(outside) == 0:
        return 0.0, final
    last = outside[-1]
    if time[-1] - time[last] < HOLD:
        raise DataError(f"bias current within its band for less than {HOLD:.3g} s at the end")

    # interpolate where the current enters the band for good
    error = np.abs(current[last:last + 2] - final) - BAND * final
    entry = time[last] + (time[last + 1] - time[last]) * error[0] / (error[0] - error[1])
    return max(0.0, float(entry - reached)), final


def measure(directory):
    table = read_table(os.path.join(directory, "startup.txt"))
    time = column(table, "time")
    times, finals = [], []
    for ramp in RAMPS:
        supply = column(table, f"v(bias_{ramp}_source)")
        # a source's current reads negative while it delivers
        current = -column(table, f"i(vbias_{ramp})")
        settle, final = start_up(time, supply, current)
        times.append(settle)
        finals.append(final)
    emit("time_us", 1e6 * max(times))
    emit("ibias_ua", 1e6 * min(finals))


if __name__ == "__main__":
    main(measure)
