"""margin_mv: smallest |vds| - |vdsat| of the devices that must stay saturated, over the input sweep."""

import os
import re

import numpy as np

from spicedata import DataError, column, emit, main, read_table

# devices judged at every input
ALWAYS = ["xbuffer.xmbp", "xbuffer.xmbn", "xbuffer.xmrn", "xbuffer.xmrp", "xbuffer.xmvn", "xbuffer.xmvp",
          "xbuffer.xmrh", "xbuffer.xmvh",
          "xbuffer.xmt", "xbuffer.xmbl", "xbuffer.xmf1", "xbuffer.xmf2", "xbuffer.xmc1", "xbuffer.xmc2",
          "xbuffer.xmd1", "xbuffer.xmd2", "xbuffer.xmm1", "xbuffer.xmm2", "xbuffer.xmo", "xbuffer.xms",
          "xbias.xm1", "xbias.xm2a", "xbias.xm3", "xbias.xm4", "xbias.xm5", "xbias.xm6"]

# The input pairs and the tail switch hand the tail current over, so each is judged only where it
# carries at least ACTIVE of its largest current over the sweep. An idle pair in triode costs nothing.
HANDOVER = ["xbuffer.xmp1", "xbuffer.xmp2", "xbuffer.xmn1", "xbuffer.xmn2",
            "xbuffer.xmsw", "xbuffer.xmsd", "xbuffer.xmtn"]
ACTIVE = 0.2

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


def margins(table):
    """(margin in V, device, input in V) of every judged device at its smallest margin."""
    level = np.real(column(table, "v(inp)"))
    if len(level) < 2:
        raise DataError("fewer than two input levels")
    devices = device_columns(table)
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


def measure(directory):
    found = sorted(margins(read_table(os.path.join(directory, "headroom.txt"))))
    with open(os.path.join(directory, "headroom_margins.txt"), "w") as handle:
        handle.write("device margin_mv vin_v\n")
        for margin, device, level in found:
            handle.write(f"{device} {margin * 1e3:.1f} {level:.3f}\n")

    margin, device, level = found[0]
    emit("margin_mv", margin * 1e3)
    emit("vin_v", level)


if __name__ == "__main__":
    main(measure)
