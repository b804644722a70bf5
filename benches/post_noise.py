"""vn_uvrms: OUT noise at code 46, 1 Hz to 1 MHz, with the two on switches taken as 4kT Ron.

The PDK gives a fully-on nfet_g5v0d10v5 negative or wrong thermal noise in .noise, so the on
switches' own contributions are removed from the total and replaced by the thermal noise of
their channel resistance, shaped by the path's transfer to OUT from an AC run.
"""

import os

import numpy as np

from spicedata import DataError, column, emit, main, read_table

BOLTZMANN = 1.380649e-23
SWITCH_NAMES = ("tap_n", "tap_p", "column_n", "column_p")


def switch_resistance(conductance):
    """Series on-resistance of the tap and column gates from their channel conductances."""
    tap = conductance["tap_n"] + conductance["tap_p"]
    line = conductance["column_n"] + conductance["column_p"]
    if tap <= 0 or line <= 0:
        raise DataError("a path switch is not on")
    return 1 / tap + 1 / line


def noise_bandwidth(frequency, response):
    """Integral of |H|^2 over the run, H normalised to its lowest-frequency value."""
    gain = np.abs(response) / np.abs(response[0])
    return float(np.trapezoid(gain ** 2, frequency))


def output_noise(total, switches, resistance, bandwidth, kelvin):
    rest = total ** 2 - sum(value ** 2 for value in switches)
    if rest < 0:
        raise DataError("switch contributions exceed the total")
    return float(np.sqrt(rest + 4 * BOLTZMANN * kelvin * resistance * bandwidth))


def output_density(spectrum, switches, resistance, response, kelvin):
    """OUT noise density with the same replacement, frequency by frequency, for the datasheet plot."""
    gain = np.abs(response) / np.abs(response[0])
    rest = np.asarray(spectrum) ** 2 - sum(np.asarray(value) ** 2 for value in switches)
    if np.any(rest < 0):
        raise DataError("switch densities exceed the total")
    return np.sqrt(rest + 4 * BOLTZMANN * kelvin * resistance * gain ** 2)


def measure(directory):
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise DataError("SIGNOFF_TEMP not set")
    switch = read_table(os.path.join(directory, "noise_switch.txt"))
    conductance = {name: float(column(switch, name)[-1]) for name in SWITCH_NAMES}
    ac = read_table(os.path.join(directory, "noise_ac.txt"))
    totals = read_table(os.path.join(directory, "noise_total.txt"))
    total = float(column(totals, "noise_out")[-1])
    switches = [float(column(totals, f"noise_{name}")[-1]) for name in SWITCH_NAMES]
    vn = output_noise(total, switches, switch_resistance(conductance),
                      noise_bandwidth(column(ac, "frequency"), column(ac, "v(out)")),
                      float(temperature) + 273.15)
    emit("vn_uvrms", vn * 1e6)


if __name__ == "__main__":
    main(measure)
