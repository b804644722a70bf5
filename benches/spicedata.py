"""Reader for the tables that ngspice's wrdata writes with wr_singlescale and wr_vecnames."""

import math
import os
import sys

import numpy as np


class DataError(Exception):
    pass


def read_table(path):
    """Return {name: array} for one wrdata file; a repeated name is the imaginary part."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")

    names = lines[0]
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise DataError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise DataError(f"{path}:{number}: not finite")
        rows.append(values)
    columns = np.array(rows).T

    table = {}
    index = 0
    while index < len(names):
        name = names[index].lower()
        if index + 1 < len(names) and names[index + 1].lower() == name:
            table[name] = columns[index] + 1j * columns[index + 1]
            index += 2
        else:
            table[name] = columns[index]
            index += 1
    return table


def column(table, name):
    try:
        return table[name.lower()]
    except KeyError:
        raise DataError(f"no vector {name}; have {', '.join(sorted(table))}") from None


def ramp_reached(time, supply):
    """Time at which a supply ramped up from 0 first reaches its final value."""
    final = supply[-1]
    if not final > 0 or supply[0] > 0.1 * final:
        raise DataError("supply does not ramp up from 0")
    return time[np.argmax(supply >= final * (1 - 1e-6))]


def samples_over(time, wave, begin, end):
    """Times and values of a sampled wave from begin to end, both ends interpolated."""
    if begin < time[0] or end > time[-1]:
        raise DataError(f"window {begin:g} to {end:g} s lies outside the run")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    return points, np.interp(points, time, wave)


def mean_over(time, wave, begin, end):
    """Time average of a sampled wave between begin and end, so uneven time steps weigh by their length."""
    points, values = samples_over(time, wave, begin, end)
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1])) / 2 / (end - begin))


def run_dir():
    directory = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(directory):
        raise DataError(f"run folder {directory} missing")
    return directory


def emit(name, value):
    if not math.isfinite(value):
        raise DataError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def main(measure):
    """Run a post script's measure(directory) and exit non-zero on bad data."""
    try:
        measure(run_dir())
    except DataError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
