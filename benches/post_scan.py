"""err_max_mv: largest |TEST - selected tap| over the tester's reads of the scan, the tap taken on the
unloaded reference string. out_err_max_mv: largest |OUT - law| over the same reads, the law referred to
the VLOW and VHIGH pins. A read is every sample of a 10 us aperture that opens 100 us after a strobe.
strobes: strobes seen."""

import os

import numpy as np

from gamma import law, read_code
from post_testmode import reference_name
from spicedata import DataError, column, emit, main, read_table, samples_over

SCAN = (0, 63, 1)
READ_AFTER = 100e-6
APERTURE = 10e-6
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


def largest(time, wave, begin, end):
    """The sample of largest magnitude from begin to end."""
    _, values = samples_over(time, wave, begin, end)
    return float(values[np.argmax(np.abs(values))])


def reads(table):
    """(code, strobe time, TEST - tap, OUT - law) at every tester read, in the order of the scan."""
    time = column(table, "time")
    code, threshold = read_code(table)
    enabled = column(table, "v(test_en)") > threshold
    test = column(table, "v(test)")
    out_error = column(table, "v(out)") - law(code, column(table, "v(vlow)"), column(table, "v(vhigh)"))
    strobes = rising_edges(time, column(table, "v(strobe)"), threshold)
    results = []
    for number, strobe in enumerate(strobes):
        begin, end = strobe + READ_AFTER, strobe + READ_AFTER + APERTURE
        if end > time[-1]:
            raise DataError(f"strobe at {strobe:g} s: the run ends before its read")
        if number + 1 < len(strobes) and strobes[number + 1] < end:
            raise DataError(f"strobe at {strobe:g} s: the next strobe falls inside the read")
        window = (time >= strobe + GUARD) & (time <= end)
        held = np.unique(code[window])
        if len(held) != 1:
            raise DataError(f"strobe at {strobe:g} s: code moves before the read ends ({list(held)})")
        if not enabled[window].all():
            raise DataError(f"strobe at {strobe:g} s: test_en low before the read ends")
        selected = int(held[0])
        tap_error = test - column(table, reference_name(selected))
        results.append((selected, strobe, largest(time, tap_error, begin, end),
                        largest(time, out_error, begin, end)))
    return results


def measure(directory):
    results = reads(read_table(os.path.join(directory, "scan.txt")))
    emit("strobes", len(results))
    for selected, strobe, tap_error, out_error in results:
        print(f"code {selected:2d}  strobe {strobe * 1e6:8.3f} us  TEST - tap {tap_error * 1e6:+.1f} uV"
              f"  OUT - law {out_error * 1e3:+.3f} mV")
    codes = tuple(selected for selected, _, _, _ in results)
    if codes != SCAN:
        raise DataError(f"scan read codes {list(codes)}, expected {list(SCAN)}")
    emit("err_max_mv", 1e3 * max(abs(error) for _, _, error, _ in results))
    emit("out_err_max_mv", 1e3 * max(abs(error) for _, _, _, error in results))


if __name__ == "__main__":
    main(measure)
