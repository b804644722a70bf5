"""idd_ua: VDDA current in power-down, the mean over the last microsecond of each hold.
ihigh_ua: VHIGH current over the same microsecond, the string's.
out_t0_mv: abs(OUT - t0) as pd falls, t0 being the channel's VLOW pin.
wake_mv: abs(OUT - its level before power-down) 20 us after pd falls.
wake_us: time from pd falling until OUT stays within 2 mV of that level, up to 20 us.
dip_mv: how far OUT falls below t0 in those 20 us.
Each is the worst of the holds, and is also printed for the code of each hold."""

import os

import numpy as np

from gamma import read_code, value_at
from spicedata import DataError, column, emit, main, mean_over, read_table

TAIL = 1e-6
WAKE = 20e-6
BAND = 2e-3
HOLDS = 2


def crossings(time, wave, threshold):
    """Times where wave crosses threshold upwards and downwards, interpolated."""
    above = wave > threshold
    edges = np.flatnonzero(above[1:] != above[:-1])
    rising, falling = [], []
    for index in edges:
        fraction = (threshold - wave[index]) / (wave[index + 1] - wave[index])
        instant = float(time[index] + fraction * (time[index + 1] - time[index]))
        (rising if above[index + 1] else falling).append(instant)
    return rising, falling


def power_downs(table):
    """(code, pd rise, pd fall) of each power-down."""
    time = column(table, "time")
    code, threshold = read_code(table)
    rising, falling = crossings(time, column(table, "v(pd)"), threshold)
    if len(rising) != HOLDS or len(falling) != HOLDS:
        raise DataError(f"{len(rising)} rising and {len(falling)} falling pd edges, not {HOLDS} of each")
    holds = []
    for rise, fall in zip(rising, falling):
        if not rise < fall:
            raise DataError("pd falls before it rises")
        if fall - rise < TAIL:
            raise DataError(f"power-down of {fall - rise:.3g} s is too short")
        first, last = np.searchsorted(time, [rise, fall])
        held = set(code[first:last].tolist())
        if len(held) != 1:
            raise DataError(f"code changes during power-down ({sorted(held)})")
        holds.append((held.pop(), rise, fall))
    return holds


def measure_hold(table, rise, fall):
    """(VDDA and VHIGH currents, abs(OUT - t0) at the end, abs(OUT - level) after the wake, wake time, dip below t0)."""
    time = column(table, "time")
    out = column(table, "v(out)")
    vlow = column(table, "v(vlow)")
    # a source's current reads negative while it delivers
    supply = -column(table, "i(vsupply)")
    level = value_at(time, out, rise)
    idd = mean_over(time, supply, fall - TAIL, fall)
    high = mean_over(time, -column(table, "i(vhigh_source)"), fall - TAIL, fall)
    parked = abs(value_at(time, out, fall) - value_at(time, vlow, fall))
    woken = abs(value_at(time, out, fall + WAKE) - level)

    window = (time > fall) & (time < fall + WAKE)
    error = np.abs(out - level) - BAND
    outside = np.flatnonzero(window & (error > 0))
    wake = 0.0
    if len(outside):
        # interpolate where OUT enters the band for good
        last = outside[-1]
        wake = time[last] + (time[last + 1] - time[last]) * error[last] / (error[last] - error[last + 1]) - fall
    dip = np.max(vlow[window] - out[window])
    return idd, high, parked, woken, min(wake, WAKE), max(0.0, float(dip))


FIGURES = (("idd", "ua", 1e6), ("ihigh", "ua", 1e6), ("out_t0", "mv", 1e3), ("wake", "mv", 1e3), ("wake", "us", 1e6), ("dip", "mv", 1e3))


def measure(directory):
    table = read_table(os.path.join(directory, "powerdown.txt"))
    worst = {}
    for code, rise, fall in power_downs(table):
        for (name, unit, scale), value in zip(FIGURES, measure_hold(table, rise, fall)):
            emit(f"{name}_code{code}_{unit}", scale * value)
            worst[name, unit] = max(worst.get((name, unit), 0.0), scale * value)
    for name, unit, _ in FIGURES:
        emit(f"{name}_{unit}", worst[name, unit])


if __name__ == "__main__":
    main(measure)
