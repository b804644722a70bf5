"""err_mv: largest |TEST - selected tap| 100 us after each strobe while test_en is high.

The tap is read on the bench's unloaded reference string, because the channel's own tap node
sags with TEST while the 100 pF charges and would hide a slow test path."""

import os

from gamma import CODES, holds, read_code, value_at
from spicedata import DataError, column, emit, main, read_table

SAMPLE_AFTER = 100e-6
GUARD = 1e-6


def reference_name(code):
    if code == 0:
        return "v(ref_low)"
    if code == CODES - 1:
        return "v(ref_high)"
    return f"v(ref{code})"


def step_errors(table):
    """(code, strobe, TEST - tap) for every step taken with test_en high."""
    time = column(table, "time")
    code, threshold = read_code(table)
    enabled = column(table, "v(test_en)") > threshold
    state = code + CODES * enabled
    errors = []
    for value, begin, finish in holds(time, state, GUARD):
        if value < CODES:
            continue
        selected = value - CODES
        instant = begin + SAMPLE_AFTER
        if instant > finish:
            raise DataError(f"code {selected} held {finish - begin:.3g} s, under {SAMPLE_AFTER:g} s")
        tap = value_at(time, column(table, reference_name(selected)), instant)
        errors.append((selected, begin, value_at(time, column(table, "v(test)"), instant) - tap))
    if not errors:
        raise DataError("test_en never high")
    return errors


def measure(directory):
    errors = step_errors(read_table(os.path.join(directory, "testmode.txt")))
    emit("err_mv", 1e3 * max(abs(error) for _, _, error in errors))


if __name__ == "__main__":
    main(measure)
