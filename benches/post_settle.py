"""rise_us and fall_us: from the code edge until OUT stays within 2 mV of its final level.
overshoot_mv and undershoot_mv: the largest excursion of OUT beyond its final level after the rising
and the falling step. rise_kick_mv and fall_kick_mv: the largest move of OUT against the step, from its
level at the edge, over the hold; no row reads them, the datasheet does.
rise_reversal_mv and fall_reversal_mv: the largest move of OUT against the step once it is under way.
From the first sample at which OUT has covered a tenth of the step from its level at the edge, until
the sample at which it enters the 2 mV band for good, OUT is compared with its running extreme in the
step direction (the highest level so far on the rise, the lowest on the fall), and the figure is the
largest shortfall. A stall reads 0, a climb-back its height, an excursion beyond the final level that
returns its height. A move before a tenth of the step is the kick's, so the two never count the same
move. No row reads them."""

import os

import numpy as np

from gamma import holds, read_code
from spicedata import DataError, column, emit, main, read_table

BAND = 2e-3
GUARD = 1e-6
UNDER_WAY = 0.1


def after_edge(time, out, edge, end):
    """Time and out from edge to end, the hold of the new code."""
    window = (time >= edge) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise DataError("no samples after the edge")
    return time[window], out[window]


def last_outside(span_out):
    """Index of the last sample outside the band around the final value, -1 if none."""
    outside = np.flatnonzero(np.abs(span_out - span_out[-1]) > BAND)
    if len(outside) == 0:
        return -1
    if outside[-1] + 1 >= len(span_out):
        raise DataError("out never settles before the next edge")
    return int(outside[-1])


def settling_time(time, out, edge, end):
    """Seconds from edge until out last leaves the band around its value at end."""
    span_time, span_out = after_edge(time, out, edge, end)
    final = span_out[-1]
    last = last_outside(span_out)
    if last < 0:
        return 0.0
    before, after = span_out[last] - final, span_out[last + 1] - final
    limit = BAND if before > 0 else -BAND
    fraction = (before - limit) / (before - after)
    return span_time[last] + fraction * (span_time[last + 1] - span_time[last]) - edge


def excursion(time, out, edge, end, direction):
    """Largest excursion of out beyond its value at end, after edge, in the given direction (+1 or -1); 0 if none."""
    _, span_out = after_edge(time, out, edge, end)
    return max(0.0, float(np.max(direction * (span_out - span_out[-1]))))


def kick(time, out, edge, end, direction):
    """Largest move of out against direction (+1 or -1) from its value at edge, before end; 0 if none."""
    _, span_out = after_edge(time, out, edge, end)
    return max(0.0, float(np.max(-direction * (span_out - span_out[0]))))


def reversal(time, out, edge, end, direction):
    """Largest fall of out below its running extreme in direction (+1 or -1), from the first sample a
    tenth of the step beyond its value at edge to the sample at which it settles; 0 if none."""
    _, span_out = after_edge(time, out, edge, end)
    travel = direction * (span_out - span_out[0])
    under_way = np.flatnonzero(travel >= UNDER_WAY * abs(span_out[-1] - span_out[0]))
    if direction * (span_out[-1] - span_out[0]) <= 0 or len(under_way) == 0:
        raise DataError("out never moves a tenth of the step in its direction")
    settled = last_outside(span_out) + 1
    moving = travel[under_way[0]:max(settled, under_way[0]) + 1]
    return max(0.0, float(np.max(np.maximum.accumulate(moving) - moving)))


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


def measure(directory):
    table = read_table(os.path.join(directory, "settle.txt"))
    time = column(table, "time")
    out = column(table, "v(out)")
    spans = step_spans(table)
    emit("rise_us", settling_time(time, out, *spans[(0, 63)]) * 1e6)
    emit("fall_us", settling_time(time, out, *spans[(63, 0)]) * 1e6)
    emit("overshoot_mv", excursion(time, out, *spans[(0, 63)], 1) * 1e3)
    emit("undershoot_mv", excursion(time, out, *spans[(63, 0)], -1) * 1e3)
    emit("rise_kick_mv", kick(time, out, *spans[(0, 63)], 1) * 1e3)
    emit("fall_kick_mv", kick(time, out, *spans[(63, 0)], -1) * 1e3)
    emit("rise_reversal_mv", reversal(time, out, *spans[(0, 63)], 1) * 1e3)
    emit("fall_reversal_mv", reversal(time, out, *spans[(63, 0)], -1) * 1e3)


if __name__ == "__main__":
    main(measure)
