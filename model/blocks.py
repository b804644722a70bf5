import os
import subprocess

import numpy as np
from post_stability import loop_gain, margin
from post_taps import string_taps
from spicedata import DataError, column, read_table

from . import nikgam_model as model

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

DECKS = os.path.join(ROOT, "model", "decks")
CODES = model.CODES
SOURCE_LOW = 0.3
SOURCE_HIGH = 2.7
SOURCE_RESISTANCE = 100.0
BUFFER_INPUTS = (0.3, 0.9, 1.5, 2.1, 2.7)
NOISE_INPUT = 1.5
NOISE_TAPS = (32, 46)
SELECT_TOLERANCE = 0.5e-3
AC_PROBE = 1e5
DRIFT_LIMIT = 0.2e-3
HOLD_WINDOW = 5e-6


# running

def channel_top(directory):
    """The channel's wiring without its includes, since the leaf cells come from the netlist."""
    path = os.path.join(directory, "channel_top.spice")
    with open(os.path.join(ROOT, "cells", "nikgam_channel.spice")) as source:
        lines = [line for line in source if not line.lower().startswith(".include")]
    with open(path, "w") as handle:
        handle.writelines(lines)
    return path


def compose(deck, directory, header, netlist, extra=()):
    """Write deck into the run folder with the corner header and the cells after its title line."""
    with open(os.path.join(DECKS, deck)) as handle:
        title, body = handle.read().split("\n", 1)
    includes = [header, netlist, *extra]
    path = os.path.join(directory, deck)
    with open(path, "w") as handle:
        handle.write(title + "\n" + "".join(f'.include "{name}"\n' for name in includes) + body)
    return path


def simulate(deck, directory, header, netlist, extra=()):
    """Run one block deck with ngspice in the run folder; any ngspice error fails."""
    path = compose(deck, directory, header, netlist, extra)
    log = os.path.join(directory, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=directory, stdout=handle,
                                stderr=subprocess.STDOUT)
    with open(log) as handle:
        problems = [line.strip() for line in handle
                    if line.lower().startswith(("error", "fatal")) or "singular matrix" in line.lower()]
    if result.returncode != 0 or problems:
        detail = problems[0] if problems else f"exit status {result.returncode}"
        raise DataError(f"{deck}: {detail} (see {log})")


# readers

def read_string(directory):
    """Tap ratios, the string's resistance and the pin voltages of the string alone."""
    table = read_table(os.path.join(directory, "string_dc.txt"))
    taps = string_taps(table)
    current = float(column(table, "istring")[-1])
    span = taps[-1] - taps[0]
    if not current > 0 or not span > 0:
        raise DataError("string carries no current")
    if np.any(np.diff(taps) <= 0):
        raise DataError("string taps are not in order")
    r_string = span / current
    rho = (taps - taps[0]) / span
    noise = {}
    for code in NOISE_TAPS:
        spectrum = read_table(os.path.join(directory, f"string_noise_{code}.txt"))
        noise[code] = float(np.real(column(spectrum, "onoise_spectrum"))[0]) ** 2
        if not noise[code] > 0:
            raise DataError(f"tap {code} shows no thermal noise")
    return {"rho": rho, "taps": taps, "r_string": r_string, "i_string": current, "vlow_pin": taps[0],
            "vhigh_pin": taps[-1], "tap_noise": noise}


def read_switch(directory, taps, r_th):
    """Tap-to-sel resistance and the switch array's own capacitance at sel, code by code."""
    r_on = np.empty(CODES)
    c_switch = np.empty(CODES)
    for code in range(CODES):
        selected = float(column(read_table(os.path.join(directory, f"switch_op_{code}")), "v(sel)")[-1])
        if abs(selected - taps[code]) > SELECT_TOLERANCE:
            raise DataError(f"code {code}: sel at {selected:.4f} V, tap at {taps[code]:.4f} V")
        table = read_table(os.path.join(directory, f"switch_ac_{code}"))
        frequency = np.real(column(table, "frequency"))
        impedance = column(table, "v(sel)")
        if frequency[0] > 1.5 or not np.any(np.isclose(frequency, AC_PROBE)):
            raise DataError(f"code {code}: ac points missing")
        admittance = 1 / impedance[np.argmin(np.abs(frequency - AC_PROBE))]
        r_on[code] = float(np.real(impedance[0])) - r_th[code]
        c_switch[code] = float(np.imag(admittance)) / (2 * np.pi * AC_PROBE)
    if np.any(r_on <= 0) or np.any(c_switch <= 0):
        raise DataError("switch path resistance or capacitance at sel not positive")
    return {"r_on": r_on, "c_switch": c_switch}


def read_buffer_dc(directory):
    """E(V) = Vout - Vin over the swept input."""
    table = read_table(os.path.join(directory, "buffer_dc.txt"))
    volts = column(table, "v(inp)")
    errors = column(table, "v(out)") - volts
    if len(volts) < 100 or volts[0] > 0.3 + 1e-6 or volts[-1] < 2.7 - 1e-6:
        raise DataError("buffer sweep does not cover 0.3 to 2.7 V")
    if np.any(np.abs(column(table, "idd")) < 10e-6):
        raise DataError("buffer draws no current at some input")
    if np.any(np.abs(errors) > 0.1):
        raise DataError("buffer does not follow its input")
    return {"volts": volts, "errors": errors}


def read_buffer_ac(directory):
    """Crossover, phase margin, dc loop gain and input capacitance at each input."""
    points = []
    for index, vin in enumerate(BUFFER_INPUTS, start=1):
        voltage = read_table(os.path.join(directory, f"loop_v_{index}"))
        current = read_table(os.path.join(directory, f"loop_i_{index}"))
        frequency = np.real(column(voltage, "frequency"))
        if len(frequency) != len(column(current, "frequency")) or len(frequency) < 2:
            raise DataError(f"loop gain at {vin} V: the two injections differ")
        if abs(float(np.real(column(voltage, "vin_v"))[0]) - vin) > 1e-6:
            raise DataError(f"loop gain table {index} is not at {vin} V")
        gain = loop_gain(column(voltage, "v(inn)"), column(current, "i(vprobe)"))
        crossover, pm = margin(frequency, gain)

        drive = read_table(os.path.join(directory, f"input_{index}"))
        admittance = column(drive, "iin")[0] / column(drive, "v(inp)")[0]
        c_input = float(np.imag(admittance)) / (2 * np.pi * float(np.real(column(drive, "frequency"))[0]))
        if not 0 < c_input < 100e-12:
            raise DataError(f"buffer input capacitance {c_input:.3g} F at {vin} V")
        points.append({"vin": vin, "crossover": crossover, "pm": pm, "dc_gain": float(np.abs(gain[0])),
                       "c_input": c_input, "frequency": frequency, "gain": gain})
    return points


def crossing(time, wave, level, after, rising):
    """First time after `after` that wave passes level in the given direction."""
    index = np.flatnonzero((time > after) & ((wave >= level) if rising else (wave <= level)))
    if len(index) == 0 or index[0] == 0:
        raise DataError(f"output never crosses {level} V after {after * 1e6:.3g} us")
    upper = index[0]
    lower = upper - 1
    return time[lower] + (level - wave[lower]) / (wave[upper] - wave[lower]) * (time[upper] - time[lower])


def steady_slew(time, out, edge, end, rising, low=0.2, high=0.8, points=1000):
    """Slew rate (V/s) of the steady part of the step at edge, the hold ending at end.

    The window runs from the first crossing of low to the first crossing of high, as fractions of the
    swing from the level at edge to the level at end. The rate is the median of the slope over the
    window on a grid of equal steps, so a stall or a climb-back inside it leaves the rate alone as
    long as it lasts under half the window. Where the slope changes inside the window (the rise
    below and above the tail handover), the rate is that of the longer part.
    """
    start, final = np.interp([edge, end], time, out)
    if (final - start > 0) != rising or abs(final - start) < 0.1:
        raise DataError(f"no {'rising' if rising else 'falling'} step after {edge * 1e6:.3g} us")
    entered = crossing(time, out, start + low * (final - start), edge, rising)
    left = crossing(time, out, start + high * (final - start), entered, rising)
    grid = np.linspace(entered, left, points + 1)
    slope = np.diff(np.interp(grid, time, out)) / np.diff(grid)
    return float(abs(np.median(slope)))


def read_buffer_step(directory, rise_at=5e-6, fall_at=15e-6, end=25e-6):
    """Slew rates of the steady part of the rising and the falling full-scale step (V/s)."""
    table = read_table(os.path.join(directory, "buffer_step.txt"))
    time = column(table, "time")
    out = column(table, "v(out)")
    if time[-1] < end - 1e-9:
        raise DataError(f"buffer step ends at {time[-1] * 1e6:.3g} us")
    rise = steady_slew(time, out, rise_at, fall_at, True)
    fall = steady_slew(time, out, fall_at, end, False)
    return {"slew_rise": rise, "slew_fall": fall}


def read_buffer_noise(directory):
    table = read_table(os.path.join(directory, "buffer_noise.txt"))
    frequency = np.real(column(table, "frequency"))
    density = np.real(column(table, "onoise_spectrum")) ** 2
    return {"frequency": frequency, "density": density}


def read_channel(directory, window=HOLD_WINDOW):
    """OUT at code 32, averaged over the end of the run; refuses an unsettled output."""
    table = read_table(os.path.join(directory, "channel.txt"))
    time = column(table, "time")
    if time[-1] < 2 * window:
        raise DataError("channel run too short")
    if float(column(table, "v(d5)")[-1]) < 0.5 * float(os.environ.get("SIGNOFF_VDDL", "1.6")):
        raise DataError("code 32 never applied")
    tail = time >= time[-1] - window
    out = column(table, "v(out)")[tail]
    if out.max() - out.min() > DRIFT_LIMIT:
        raise DataError(f"OUT moves {(out.max() - out.min()) * 1e3:.3g} mV at the end of the run, not settled")
    return {"out": float(np.mean(out)), "vlow": float(np.mean(column(table, "v(vlow)")[tail])),
            "vhigh": float(np.mean(column(table, "v(vhigh)")[tail]))}
