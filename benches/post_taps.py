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


def measure(directory):
    table = read_table(os.path.join(directory, "taps.txt"))
    names = ["v(vlow)"] + [f"v(t{code})" for code in range(1, CODES - 1)] + ["v(vhigh)"]
    taps = [column(table, name)[-1] for name in names]
    emit("err_max_mv", float(np.max(np.abs(tap_error_mv(taps)))))


if __name__ == "__main__":
    main(measure)
