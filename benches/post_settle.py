"""rise_us and fall_us: from the code edge until OUT stays within 2 mV of its final level.
overshoot_mv and undershoot_mv: the largest excursion of OUT beyond its final level after the rising
and the falling step."""

import os

import numpy as np

from gamma import holds, read_code
from spicedata import DataError, column, emit, main, read_table

BAND = 2e-3
GUARD = 1e-6


def settling_time(time, out, edge, end):
    """Seconds from edge until out last leaves the band around its value at end."""
    window = (time >= edge) & (time <= end)
    span_time, span_out = time[window], out[window]
    if len(span_time) < 2:
        raise DataError("no samples after the edge")
    final = span_out[-1]
    outside = np.flatnonzero(np.abs(span_out - final) > BAND)
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(span_time):
        raise DataError("out never settles before the next edge")
    before, after = span_out[last] - final, span_out[last + 1] - final
    limit = BAND if before > 0 else -BAND
    fraction = (before - limit) / (before - after)
    return span_time[last] + fraction * (span_time[last + 1] - span_time[last]) - edge


def excursion(time, out, edge, end, direction):
    """Largest excursion of out beyond its value at end, after edge, in the given direction (+1 or -1); 0 if none."""
    window = (time >= edge) & (time <= end)
    span_out = out[window]
    if len(span_out) < 2:
        raise DataError("no samples after the edge")
    return max(0.0, float(np.max(direction * (span_out - span_out[-1]))))


def step_spans(table):
    """{(0, 63): (start, end), (63, 0): (start, end)} of the two full-scale steps."""
    time = column(table, "time")
    code, _ = read_code(table)
    spans = holds(time, code, GUARD)
    found = {}
    for previous, current in zip(spans, spans[1:]):
        step = (previous[0], current[0])
        if step in ((0, 63), (63, 0)):
            found[step] = (previous[2], current[2])
    for step in ((0, 63), (63, 0)):
        if step not in found:
            raise DataError(f"no step from code {step[0]} to {step[1]}")
    return found


def step_times(table):
    time = column(table, "time")
    out = column(table, "v(out)")
    spans = step_spans(table)
    return settling_time(time, out, *spans[(0, 63)]), settling_time(time, out, *spans[(63, 0)])


def step_excursions(table):
    """Overshoot after the rising step and undershoot after the falling step, both positive, in volts."""
    time = column(table, "time")
    out = column(table, "v(out)")
    spans = step_spans(table)
    return excursion(time, out, *spans[(0, 63)], 1), excursion(time, out, *spans[(63, 0)], -1)


def measure(directory):
    table = read_table(os.path.join(directory, "settle.txt"))
    rise, fall = step_times(table)
    overshoot, undershoot = step_excursions(table)
    emit("rise_us", rise * 1e6)
    emit("fall_us", fall * 1e6)
    emit("overshoot_mv", overshoot * 1e3)
    emit("undershoot_mv", undershoot * 1e3)


if __name__ == "__main__":
    main(measure)
