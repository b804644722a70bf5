"""margin_mv: smallest |vds| - |vdsat| of the devices that must stay saturated, over the input sweep.
iq_low_ua, iq_mid_ua and iq_high_ua: the output pair's quiescent current at 0.3, 1.2 and 2.7 V in.
iq_spread_pct: the largest quiescent current of the sweep over its smallest, less one, in percent.
offset_max_mv: the largest abs(OUT - IN) over the sweep, the buffer's systematic offset and gain error."""

import os
import re

import numpy as np

from spicedata import DataError, column, emit, main, read_table

# devices judged at every input
ALWAYS = ["xbuffer.xmbp", "xbuffer.xmbn", "xbuffer.xmrn", "xbuffer.xmrp", "xbuffer.xmvn", "xbuffer.xmvp",
          "xbuffer.xmrh", "xbuffer.xmvh", "xbuffer.xmsp", "xbuffer.xmsn", "xbuffer.xmqp1", "xbuffer.xmqp2",
          "xbuffer.xmqn1", "xbuffer.xmqn2",
          "xbuffer.xmt", "xbuffer.xmbl", "xbuffer.xmf1", "xbuffer.xmf2", "xbuffer.xmc1", "xbuffer.xmc2",
          "xbuffer.xmap", "xbuffer.xman", "xbuffer.xmd1", "xbuffer.xmd2", "xbuffer.xmm1", "xbuffer.xmm2",
          "xbuffer.xmop", "xbuffer.xmon",
          "xbias.xm1", "xbias.xm2a", "xbias.xm3", "xbias.xm4", "xbias.xm5", "xbias.xm6"]

# The input pairs, the tail switch and the copy of the nmos tail hand the tail current over, and the
# two devices of the floating source share its current, so each is judged only where it carries at
# least ACTIVE of its largest current over the sweep. An idle device in triode costs nothing.
HANDOVER = ["xbuffer.xmp1", "xbuffer.xmp2", "xbuffer.xmn1", "xbuffer.xmn2",
            "xbuffer.xmsw", "xbuffer.xmsd", "xbuffer.xmtn", "xbuffer.xmcs", "xbuffer.xmcd",
            "xbuffer.xmca1", "xbuffer.xmca2", "xbuffer.xmfp", "xbuffer.xmfn"]
ACTIVE = 0.2

# output pair quiescent current, read at these inputs
OUTPUT = "xbuffer.xmop"
QUIESCENT_AT = {"iq_low_ua": 0.3, "iq_mid_ua": 1.2, "iq_high_ua": 2.7}
STEP_TOLERANCE = 1e-3

PROBE = re.compile(r"^@m\.(.+)\.msky130_fd_pr__[np]fet_g5v0d10v5\[(vds|vdsat|id)\]$")


def device_columns(table):
    """{device: {"vds": array, "vdsat": array, "id": array}} from the probe columns of the table."""
    devices = {}
    for name in table:
        match = PROBE.match(name)
        if match:
            devices.setdefault(match.group(1), {})[match.group(2)] = np.real(table[name])
    for device, values in devices.items():
        missing = {"vds", "vdsat", "id"} - set(values)
        if missing:
            raise DataError(f"{device}: no {', '.join(sorted(missing))}")
    return devices


def margins(level, devices):
    """(margin in V, device, input in V) of every judged device at its smallest margin."""
    if len(level) < 2:
        raise DataError("fewer than two input levels")
    missing = [device for device in ALWAYS + HANDOVER if device not in devices]
    if missing:
        raise DataError(f"no probes for {', '.join(missing)}")

    found = []
    for device in ALWAYS + HANDOVER:
        values = devices[device]
        margin = np.abs(values["vds"]) - np.abs(values["vdsat"])
        current = np.abs(values["id"])
        judged = np.ones(len(level), dtype=bool)
        if device in HANDOVER:
            judged = current >= ACTIVE * current.max()
        if not judged.any() or current.max() <= 0:
            raise DataError(f"{device} carries no current")
        index = np.flatnonzero(judged)[np.argmin(margin[judged])]
        found.append((float(margin[index]), device, float(level[index])))
    return found


def quiescent(level, devices):
    """{figure: output pair current in A at its input} and the largest over the smallest of the sweep."""
    if OUTPUT not in devices:
        raise DataError(f"no probes for {OUTPUT}")
    current = np.abs(devices[OUTPUT]["id"])
    if current.min() <= 0:
        raise DataError(f"{OUTPUT} carries no current")
    found = {}
    for name, volts in QUIESCENT_AT.items():
        index = int(np.argmin(np.abs(level - volts)))
        if abs(level[index] - volts) > STEP_TOLERANCE:
            raise DataError(f"no input at {volts} V")
        found[name] = float(current[index])
    return found, float(current.max() / current.min())


def measure(directory):
    table = read_table(os.path.join(directory, "headroom.txt"))
    inputs = np.real(column(table, "v(inp)"))
    devices = device_columns(table)
    found = sorted(margins(inputs, devices))
    with open(os.path.join(directory, "headroom_margins.txt"), "w") as handle:
        handle.write("device margin_mv vin_v\n")
        for margin, device, level in found:
            handle.write(f"{device} {margin * 1e3:.1f} {level:.3f}\n")

    margin, device, level = found[0]
    emit("margin_mv", margin * 1e3)
    emit("vin_v", level)

    error = np.abs(np.real(column(table, "v(out)")) - inputs)
    emit("offset_max_mv", float(error.max()) * 1e3)

    currents, ratio = quiescent(inputs, devices)
    for name, current in currents.items():
        emit(name, current * 1e6)
    emit("iq_spread_pct", (ratio - 1) * 100)


if __name__ == "__main__":
    main(measure)
