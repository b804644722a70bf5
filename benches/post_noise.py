"""vn_uvrms: OUT noise at code 46, 1 Hz to 1 MHz, with the two on switches taken as 4kT Ron.

The PDK gives a fully-on nfet_g5v0d10v5 negative or wrong thermal noise in .noise, so the on
switches' own contributions are removed from the total and replaced by the thermal noise of
their series resistance, shaped by the path's transfer to OUT from an AC run. The switches are
found by their nets in the netlist that the run simulated, because an extracted switch array
numbers its devices anew, and the resistance is read across them with a small current.
"""

import os

import numpy as np

from spicedata import DataError, column, emit, main, read_table

BOLTZMANN = 1.380649e-23

# tap 46 sits in odd row 5, so it lands on column line 1
TAP = "t46"
LINE = "line1"
SWITCH = "nikgam_switch"
SWITCH_PATH = "xdut.xswitch"


def subcircuits(text):
    """Subcircuits of a netlist as name: (ports, element lines), continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1].lower()
            found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            found[current][1].append([word.lower() for word in words])
    return found


def transistors(text, top=SWITCH, path=SWITCH_PATH):
    """Every kit MOS under top as (ngspice name, drain, source), nets named as in top."""
    cells = subcircuits(text)
    if top not in cells:
        raise DataError(f"no subcircuit {top} in the netlist")
    found = []

    def walk(name, prefix, scope, nets):
        ports, elements = cells[name]
        for words in elements:
            if not words[0].startswith("x"):
                continue
            plain = [word for word in words[1:] if "=" not in word]
            model, pins = plain[-1], [nets.get(pin, scope + pin) for pin in plain[:-1]]
            inner = f"{prefix}.{words[0]}"
            if model in cells:
                walk(model, inner, f"{scope}{words[0]}.", dict(zip(cells[model][0], pins)))
            elif model.startswith("sky130_fd_pr__") and "fet" in model:
                found.append((f"m.{inner}.m{model}", pins[0], pins[2]))

    walk(top, path, "", {port: port for port in cells[top][0]})
    return found


def path_switches(text, tap=TAP, line=LINE):
    """Names of the devices whose channel joins the tap to its column line or that line to sel."""
    joins = ({tap, line}, {line, "sel"})
    chosen = [(name, {drain, source}) for name, drain, source in transistors(text) if {drain, source} in joins]
    for join in joins:
        if join not in [nets for _, nets in chosen]:
            raise DataError(f"no device joins {' and '.join(sorted(join))} in the netlist")
    return [name for name, _ in chosen]


def read_shares(path):
    """Values printed as 'name = value' lines."""
    shares = {}
    try:
        handle = open(path)
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    with handle:
        for line in handle:
            if not line.strip():
                continue
            name, equals, value = line.partition(" = ")
            try:
                shares[name.strip()] = float(value)
            except ValueError as error:
                raise DataError(f"{path}: unreadable line {line.strip()!r}") from error
            if not equals:
                raise DataError(f"{path}: unreadable line {line.strip()!r}")
    return shares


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


def switch_density(totals, frequency, response):
    """The switches' density at OUT from their integrated shares, white and shaped by the path."""
    gain = np.abs(response) / np.abs(response[0])
    power = sum(value ** 2 for value in totals) / noise_bandwidth(frequency, response)
    return np.sqrt(power) * gain


def read_run(directory):
    """Path resistance, total and switch shares at OUT, and the AC run of one noise run."""
    resistance = float(column(read_table(os.path.join(directory, "noise_switch.txt")), "resistance")[-1])
    if not resistance > 0:
        raise DataError(f"path resistance {resistance:g} ohm, so a gate of code 46 is not on")
    try:
        with open(os.path.join(directory, "cells.spice")) as handle:
            netlist = handle.read()
    except OSError as error:
        raise DataError(f"cells.spice: {error}") from error
    shares = read_shares(os.path.join(directory, "noise_all.txt"))
    names = ["onoise_total"] + [f"onoise_total.{name}" for name in path_switches(netlist)]
    missing = [name for name in names if name not in shares]
    if missing:
        raise DataError(f"noise_all.txt lacks {', '.join(missing)}")
    ac = read_table(os.path.join(directory, "noise_ac.txt"))
    return resistance, shares[names[0]], [shares[name] for name in names[1:]], ac


def measure(directory):
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise DataError("SIGNOFF_TEMP not set")
    resistance, total, switches, ac = read_run(directory)
    vn = output_noise(total, switches, resistance,
                      noise_bandwidth(column(ac, "frequency"), column(ac, "v(out)")),
                      float(temperature) + 273.15)
    emit("path_kohm", resistance / 1e3)
    emit("vn_uvrms", vn * 1e6)


if __name__ == "__main__":
    main(measure)
