"""err_max_mv: largest |TEST - selected tap| 100 us after each strobe of the scan; strobes: strobes seen."""

import os

import numpy as np

from gamma import read_code, value_at
from post_testmode import tap_name
from spicedata import DataError, column, emit, main, read_table

SCAN = (0, 63, 1)
SAMPLE_AFTER = 100e-6
GUARD = 100e-9


def rising_edges(time, wave, threshold):
    """Times at which wave rises through threshold, interpolated between samples."""
    high = wave > threshold
    if high[0]:
        raise DataError("strobe high at the start of the run")
    after = np.flatnonzero(~high[:-1] & high[1:]) + 1
    before = after - 1
    fraction = (threshold - wave[before]) / (wave[after] - wave[before])
    return time[before] + fraction * (time[after] - time[before])


def reads(table):
    """(code, strobe time, TEST - tap) at every tester read, in the order of the scan."""
    time = column(table, "time")
    code, threshold = read_code(table)
    enabled = column(table, "v(test_en)") > threshold
    test = column(table, "v(test)")
    strobes = rising_edges(time, column(table, "v(strobe)"), threshold)
    results = []
    for strobe in strobes:
        instant = strobe + SAMPLE_AFTER
        if instant > time[-1]:
            raise DataError(f"strobe at {strobe:g} s: the run ends before its read")
        window = (time >= strobe + GUARD) & (time <= instant)
        held = np.unique(code[window])
        if len(held) != 1:
            raise DataError(f"strobe at {strobe:g} s: code moves before the read ({list(held)})")
        if not enabled[window].all():
            raise DataError(f"strobe at {strobe:g} s: test_en low before the read")
        selected = int(held[0])
        tap = value_at(time, column(table, tap_name(selected)), instant)
        results.append((selected, strobe, value_at(time, test, instant) - tap))
    return results


def measure(directory):
    results = reads(read_table(os.path.join(directory, "scan.txt")))
    emit("strobes", len(results))
    for selected, strobe, error in results:
        print(f"code {selected:2d}  strobe {strobe * 1e6:8.3f} us  TEST - tap {error * 1e6:+.1f} uV")
    codes = tuple(selected for selected, _, _ in results)
    if codes != SCAN:
        raise DataError(f"scan read codes {list(codes)}, expected {list(SCAN)}")
    emit("err_max_mv", 1e3 * max(abs(error) for _, _, error in results))


if __name__ == "__main__":
    main(measure)
