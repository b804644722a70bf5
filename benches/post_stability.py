"""Loop gain, unity-gain frequency and phase margin of the buffer from Tian's two injections."""

import glob
import os
import re

import numpy as np

from spicedata import DataError, column, emit, main, read_table


def loop_gain(voltage_run, current_run):
    """T from v(inn) with the voltage probe driven and i(vprobe) with the current probe driven.

    vprobe runs from inn to out, so the current from out into inn is -i(vprobe).
    """
    returned = -current_run
    return -(voltage_run + returned) / (1 + voltage_run + returned)


def margin(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain that starts above one.

    Where the magnitude falls through one more than once, the crossing with the smallest margin counts.
    """
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise DataError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is not above one")
    falling = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if len(falling) == 0:
        raise DataError("loop gain never falls below one")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90:
        raise DataError(f"loop gain phase {phase[0]:.1f} deg at {frequency[0]:.3g} Hz, not negative feedback")

    crossings = []
    for lower in falling:
        upper = lower + 1
        # interpolate on log frequency and log magnitude
        weight = np.log(magnitude[lower]) / (np.log(magnitude[lower]) - np.log(magnitude[upper]))
        crossing = np.exp(np.log(frequency[lower]) + weight * (np.log(frequency[upper]) - np.log(frequency[lower])))
        crossings.append((180 + phase[lower] + weight * (phase[upper] - phase[lower]), crossing))
    pm, crossing = min(crossings)
    return crossing, pm


def point(directory, index):
    voltage = read_table(os.path.join(directory, f"loop_{index}_v.txt"))
    current = read_table(os.path.join(directory, f"loop_{index}_i.txt"))
    frequency = np.real(column(voltage, "frequency"))
    if len(frequency) != len(column(current, "frequency")) or not np.allclose(
            frequency, np.real(column(current, "frequency"))):
        raise DataError(f"point {index}: the two injections have different frequencies")
    if len(frequency) < 2:
        raise DataError(f"point {index}: fewer than two frequencies")

    gain = loop_gain(column(voltage, "v(inn)"), column(current, "i(vprobe)"))
    ugf, pm = margin(frequency, gain)
    vin = float(np.real(column(voltage, "vin_v"))[0])
    return {"vin": vin, "ugf": ugf, "pm": pm, "dc_gain": float(np.abs(gain[0]))}


def measure(directory):
    names = glob.glob(os.path.join(directory, "loop_*_v.txt"))
    indices = sorted(int(re.search(r"loop_(\d+)_v\.txt$", name).group(1)) for name in names
                     if re.search(r"loop_(\d+)_v\.txt$", name))
    if not indices:
        raise DataError(f"{directory}: no loop_N_v.txt tables")
    points = [point(directory, index) for index in indices]

    worst = min(points, key=lambda entry: entry["pm"])
    emit("pm_deg", worst["pm"])
    emit("ugf_mhz", worst["ugf"] / 1e6)
    emit("gain_db", 20 * np.log10(min(entry["dc_gain"] for entry in points)))
    if len(points) > 1:
        emit("vin_v", worst["vin"])
        emit("ugf_max_mhz", max(entry["ugf"] for entry in points) / 1e6)
        emit("ugf_min_mhz", min(entry["ugf"] for entry in points) / 1e6)


if __name__ == "__main__":
    main(measure)
