"""Synthetic channel waveforms in the layout that the benches write."""

import numpy as np

VDDL = 1.8


def bits_for(codes):
    return [np.where((np.asarray(codes) >> bit) & 1, VDDL, 0.0) for bit in range(6)]


def stepped(sequence, hold, points_per_hold=50):
    """Time and code arrays for a code sequence, each held for hold seconds."""
    time = np.arange(len(sequence) * points_per_hold) * hold / points_per_hold
    code = np.repeat(np.asarray(sequence), points_per_hold)
    return time, code


def write(path, name, columns):
    names = list(columns)
    data = np.column_stack([columns[key] for key in names])
    lines = [" " + " ".join(names)]
    lines += [" " + " ".join(f"{value:.12e}" for value in row) for row in data]
    path.joinpath(name).write_text("\n".join(lines) + "\n")


def channel_columns(time, code, out, extra=None):
    columns = {"time": time, "v(out)": out, "v(vlow)": np.full_like(time, 0.3),
               "v(vhigh)": np.full_like(time, 2.7), "v(vddl)": np.full_like(time, VDDL)}
    for bit, wave in enumerate(bits_for(code)):
        columns[f"v(d{bit})"] = wave
    columns.update(extra or {})
    return columns
