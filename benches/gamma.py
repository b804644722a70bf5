"""The gamma-2.2 law and the pixel code read back from the bench's input waveforms."""

import numpy as np

from spicedata import DataError, column

CODES = 64
GAMMA = 2.2


def law(code, vlow, vhigh):
    return vlow + (vhigh - vlow) * (np.asarray(code) / (CODES - 1)) ** GAMMA


def decode(bits, threshold):
    """Pixel code at every time point from the d0..d5 waveforms (d0 first)."""
    if len(bits) != 6:
        raise DataError(f"{len(bits)} code bits, need 6")
    code = np.zeros(len(bits[0]), dtype=int)
    for weight, wave in enumerate(bits):
        code += (np.asarray(wave) > threshold).astype(int) << weight
    return code


def read_code(table):
    """Pixel code at every time point of a channel bench, and the VDDL/2 threshold it used."""
    threshold = 0.5 * np.max(column(table, "v(vddl)"))
    return decode([column(table, f"v(d{bit})") for bit in range(6)], threshold), threshold


def holds(time, code, guard):
    """(code, start, end) for each span where the code stays put; spans shorter than guard are glitches."""
    time = np.asarray(time)
    edges = np.flatnonzero(np.diff(code)) + 1
    starts = np.concatenate(([0], edges))
    ends = np.concatenate((edges, [len(code)]))
    spans = []
    for start, end in zip(starts, ends):
        begin, finish = time[start], time[end - 1]
        if finish - begin >= guard:
            spans.append((int(code[start]), begin, finish))
    if not spans:
        raise DataError("no steady code in the run")
    return spans


def value_at(time, wave, instant):
    time = np.asarray(time)
    if instant < time[0] or instant > time[-1]:
        raise DataError(f"{instant:g} s lies outside the run")
    return float(np.interp(instant, time, wave))
