#!/usr/bin/env python3
"""Draws the datasheet's PNGs from the run folders of the last `signoff run signoff/nikgam.toml`."""

import argparse
import hashlib
import json
import os
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import post_noise
import post_settle
import post_stability
from spicedata import DataError, column, read_table

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = {"tt": 27, "ss_cold": -20, "ff_hot": 85}
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def folder(run, bench, corner):
    path = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(path):
        raise DataError(f"{path}: no such run folder (signoff run signoff/nikgam.toml first)")
    return path


def caption(figure, text):
    figure.text(0.01, 0.005, text, fontsize=6, color="0.35", va="bottom")


def levels(run, source):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True,
                                          gridspec_kw={"height_ratios": [1.4, 1]})
    for corner in CORNERS:
        table = np.loadtxt(os.path.join(folder(run, "levels", corner), "levels_error.txt"), ndmin=2)
        if table.shape[1] != 2 or len(table) != 64:
            raise DataError(f"levels {corner}: expected 64 codes with their errors")
        code, error = table[:, 0], table[:, 1]
        level = 0.3 + 2.4 * (code / 63) ** 2.2 + error / 1e3
        upper.plot(code, level, ".", markersize=3, color=COLOURS[corner], label=corner)
        lower.plot(code, error, ".-", markersize=3, linewidth=0.7, color=COLOURS[corner], label=corner)
    upper.set_ylabel("OUT (V)")
    upper.legend(loc="upper left")
    upper.grid(alpha=0.3)
    lower.axhline(15, color="0.4", linewidth=0.8, linestyle="--")
    lower.axhline(-15, color="0.4", linewidth=0.8, linestyle="--")
    lower.set_ylim(-17, 17)
    lower.set_ylabel("OUT - law (mV)")
    lower.set_xlabel("code")
    lower.grid(alpha=0.3)
    caption(figure, f"bench levels, 30 pF, transistors with the extracted string; {source}")
    return figure


def settle(run, source):
    figure, axes = plt.subplots(2, 2, figsize=(7.2, 5.6), sharex=True, sharey="row")
    for corner in CORNERS:
        table = read_table(os.path.join(folder(run, "settle", corner), "settle.txt"))
        time, out = column(table, "time"), column(table, "v(out)")
        spans = post_settle.step_spans(table)
        for index, step in enumerate(((0, 63), (63, 0))):
            edge, end = spans[step]
            window = (time >= edge - 0.5e-6) & (time <= end)
            after = (time[window] - edge) * 1e6
            axes[0, index].plot(after, out[window], color=COLOURS[corner], label=corner)
            error = np.maximum(np.abs(out[window] - out[window][-1]) * 1e3, 1e-3)
            axes[1, index].semilogy(after, error, color=COLOURS[corner])
    axes[0, 0].set_title("code 0 to 63", fontsize=9)
    axes[0, 1].set_title("code 63 to 0", fontsize=9)
    axes[0, 0].set_ylabel("OUT (V)")
    axes[1, 0].set_ylabel("|OUT - final| (mV)")
    axes[0, 0].legend(loc="lower right")
    for axis in axes.flat:
        axis.axvline(5, color="0.4", linewidth=0.8, linestyle="--")
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.axhline(2, color="0.4", linewidth=0.8, linestyle="--")
        axis.set_ylim(1e-2, 3e3)
        axis.set_xlabel("time after the code edge (us)")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    caption(figure, f"bench settle, 30 pF, transistors with the extracted string; {source}")
    return figure


def loop_gain(run, source):
    figure, (magnitude, phase) = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for corner in CORNERS:
        for load, style in (("30p", "-"), ("5p", ":")):
            directory = folder(run, "stability", f"{corner}_cload_{load}_vin_1.5")
            voltage = read_table(os.path.join(directory, "loop_1_v.txt"))
            current = read_table(os.path.join(directory, "loop_1_i.txt"))
            frequency = np.real(column(voltage, "frequency"))
            gain = post_stability.loop_gain(column(voltage, "v(inn)"), column(current, "i(vprobe)"))
            label = f"{corner}, {load}F"
            magnitude.semilogx(frequency, 20 * np.log10(np.abs(gain)), style, color=COLOURS[corner], label=label)
            phase.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), style, color=COLOURS[corner])
    magnitude.axhline(0, color="0.4", linewidth=0.8)
    magnitude.set_ylabel("loop gain (dB)")
    magnitude.legend(fontsize=7, ncol=3, loc="lower left")
    magnitude.grid(alpha=0.3, which="both")
    phase.axhline(-125, color="0.4", linewidth=0.8, linestyle="--")
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    phase.grid(alpha=0.3, which="both")
    caption(figure, f"bench stability, unity gain at 1.5 V, schematic buffer; {source}")
    return figure


def noise(run, source):
    figure, axis = plt.subplots(figsize=(6.4, 3.8))
    for corner in CORNERS:
        directory = folder(run, "noise", corner)
        density = read_table(os.path.join(directory, "noise_density.txt"))
        resistance, _, switches, ac = post_noise.read_run(directory)
        frequency = column(density, "frequency")
        if len(frequency) != len(column(ac, "frequency")) or not np.allclose(frequency, np.real(column(ac, "frequency"))):
            raise DataError(f"noise {corner}: density and AC runs have different frequencies")
        response = column(ac, "v(out)")
        shares = post_noise.switch_density(switches, np.real(frequency), response)
        spectrum = post_noise.output_density(column(density, "density_out"), [shares], resistance, response,
                                             TEMPERATURES[corner] + 273.15)
        axis.loglog(frequency, spectrum * 1e9, color=COLOURS[corner], label=corner)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("OUT noise (nV/rtHz)")
    axis.legend()
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, f"bench noise, code 46, .noise estimate, on switches as 4kT Ron; {source}")
    return figure


def changed_inputs(run):
    """Paths whose content differs from what the run read, so a plot never names the wrong commit."""
    try:
        with open(os.path.join(run, "report.json")) as handle:
            inputs = json.load(handle)["inputs"]
    except (OSError, ValueError, KeyError) as error:
        raise DataError(f"{run}/report.json: {error}") from None
    changed = []
    for path, digest in inputs.items():
        try:
            with open(path, "rb") as handle:
                if hashlib.sha256(handle.read()).hexdigest() != digest:
                    changed.append(path)
        except OSError:
            changed.append(path)
    return changed


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True)
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return "no commit"
    return head.stdout.strip() + (" with local changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default="build/signoff/nikgam", help="signoff's run folder")
    parser.add_argument("--out", default="doc")
    arguments = parser.parse_args()

    try:
        changed = changed_inputs(arguments.run)
    except DataError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    if changed:
        print(f"plot_datasheet: the run read other versions of {', '.join(sorted(changed))}", file=sys.stderr)
        return 1
    source = f"signoff run signoff/nikgam.toml at {commit()}"
    plots = {"levels": levels, "settle": settle, "loop_gain": loop_gain, "noise": noise}
    try:
        for name, draw in plots.items():
            figure = draw(arguments.run, source)
            path = os.path.join(arguments.out, f"{name}.png")
            figure.savefig(path, dpi=100)
            plt.close(figure)
            print(f"{path}: {os.path.getsize(path)} bytes")
    except (DataError, OSError, ValueError) as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
