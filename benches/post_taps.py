"""err_max_mv: largest |tap - law| of the string alone, law referred to its vlow and vhigh pins."""

import os

import numpy as np

from gamma import CODES, law
from spicedata import column, emit, main, read_table


def tap_error_mv(taps):
    """taps[0] is vlow and taps[63] vhigh."""
    taps = np.asarray(taps, dtype=float)
    if len(taps) != CODES:
        raise ValueError(f"{len(taps)} taps, need {CODES}")
    return 1e3 * (taps - law(np.arange(CODES), taps[0], taps[-1]))


def string_taps(table):
    """vlow, t1 to t62 and vhigh at the end of a run of the string."""
    names = ["v(vlow)"] + [f"v(t{code})" for code in range(1, CODES - 1)] + ["v(vhigh)"]
    return np.array([column(table, name)[-1] for name in names])


def measure(directory):
    taps = string_taps(read_table(os.path.join(directory, "taps.txt")))
    emit("err_max_mv", float(np.max(np.abs(tap_error_mv(taps)))))


if __name__ == "__main__":
    main(measure)
