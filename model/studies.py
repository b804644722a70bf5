import argparse
import json
import math
import os
import re
import sys

import numpy as np

from . import nikgam_model as model
from .bench import levels
from .blocks import DataError

from post_offset import offset
from post_taps import string_taps
from spicedata import column, read_table

CODES = model.CODES
CORNERS = ("tt", "ss_cold", "ff_hot")
LEVEL_LIMIT = 15e-3
SETTLE_LIMIT = 5e-6
DURATION = 10e-6
STEP = 2e-9
PERCENTILES = (0.1, 1, 10, 50, 90, 99, 99.9)
GROUP = 30
DRAWS = 100000
SEED = 2212
REQUIRED = ("rho", "r_string", "tau_sel", "volts", "errors", "buffer_inputs", "gbw", "pole", "slew_rise",
            "slew_fall")


# parameters of one corner

def read_parameters(path, corner=None):
    """The model bench's model_parameters.json, refused when incomplete or not for this corner."""
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    with open(path) as handle:
        try:
            parameters = json.load(handle)
        except json.JSONDecodeError as error:
            raise DataError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None
    if not isinstance(parameters, dict):
        raise DataError(f"{path}: not a table of parameters")
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise DataError(f"{path}: no {', '.join(missing)}")
    if corner is not None and parameters.get("corner") != corner:
        raise DataError(f"{path}: parameters of corner {parameters.get('corner')!r}, not {corner}")

    try:
        arrays = {key: np.asarray(parameters[key], dtype=float) for key in REQUIRED}
    except (TypeError, ValueError):
        raise DataError(f"{path}: a parameter is not numeric") from None
    shapes = {"rho": (CODES,), "tau_sel": (CODES,), "r_string": (), "slew_rise": (), "slew_fall": ()}
    for key, shape in shapes.items():
        if arrays[key].shape != shape:
            raise DataError(f"{path}: {key} has shape {arrays[key].shape}, need {shape}")
    inputs = arrays["buffer_inputs"]
    if arrays["gbw"].shape != inputs.shape or arrays["pole"].shape != inputs.shape or inputs.ndim != 1:
        raise DataError(f"{path}: gbw and pole do not match the buffer inputs")
    if arrays["volts"].ndim != 1 or arrays["volts"].shape != arrays["errors"].shape or len(arrays["volts"]) < 2:
        raise DataError(f"{path}: buffer sweep volts and errors do not match")
    for key in REQUIRED:
        if key != "pole" and not np.all(np.isfinite(arrays[key])):
            raise DataError(f"{path}: {key} is not finite")
    if np.any(np.isnan(arrays["pole"])) or np.any(arrays["pole"] <= 0):
        raise DataError(f"{path}: second pole not positive")
    positive = ("r_string", "tau_sel", "gbw", "slew_rise", "slew_fall")
    if any(np.any(arrays[key] <= 0) for key in positive):
        raise DataError(f"{path}: {', '.join(positive)} must be positive")
    rho = arrays["rho"]
    if rho[0] != 0 or rho[-1] != 1 or np.any(np.diff(rho) <= 0):
        raise DataError(f"{path}: tap ratios do not rise from 0 to 1")
    return parameters


def parameters_path(run, corner):
    return os.path.join(run, corner, "model_parameters.json")


# settling

def transitions():
    """Start and final code of every ordered pair of distinct codes."""
    start, final = np.meshgrid(np.arange(CODES), np.arange(CODES), indexing="ij")
    distinct = start != final
    return start[distinct], final[distinct]


def loop_at(level, inputs, gbw, pole):
    """gbw and second pole at each level, interpolated over the buffer inputs.

    The pole is interpolated through its reciprocal, so an infinite pole (a margin of 90 degrees or
    more) stays infinite and a finite one is not swamped by it.
    """
    with np.errstate(divide="ignore"):
        inverse = np.interp(level, inputs, 1 / np.asarray(pole, dtype=float))
        return np.interp(level, inputs, gbw), 1 / inverse


def settling_times(parameters, outs, step=STEP, duration=DURATION):
    """Start code, final code and settling time to within model.BAND of every transition."""
    start, final = transitions()
    outs = np.asarray(outs)
    gbw, pole = loop_at(outs[final], parameters["buffer_inputs"], parameters["gbw"], parameters["pole"])
    tau_sel = np.asarray(parameters["tau_sel"])[final]
    times = model.step_response(outs[start], outs[final], tau_sel, parameters["slew_rise"],
                                parameters["slew_fall"], gbw, pole, duration, step=step, band=model.BAND)
    return start, final, times


def slowest(start, final, times):
    index = int(np.argmax(times))
    return int(start[index]), int(final[index]), float(times[index])


def time_of(start, final, times, first, second):
    return float(times[(start == first) & (final == second)][0])


# statistics

def distribution(values, percentiles=PERCENTILES):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise ValueError("a distribution needs at least two values")
    if not np.all(np.isfinite(values)):
        raise ValueError("a value of the distribution is not finite")
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)),
            "least": float(np.min(values)), "greatest": float(np.max(values)),
            "percentiles": {point: float(np.percentile(values, point)) for point in percentiles}}


def group_worst(values, size, highest=True):
    """Worst value of each whole group of size consecutive values, the rest dropped."""
    values = np.asarray(values, dtype=float)
    groups = len(values) // size
    if groups < 1:
        raise ValueError(f"fewer than {size} values")
    shaped = values[:groups * size].reshape(groups, size)
    return shaped.max(axis=1) if highest else shaped.min(axis=1)


# mismatch samples of the blocks

def sample_folders(run, pattern):
    """Folders of run whose names match pattern, keyed by the pattern's groups."""
    if not os.path.isdir(run):
        raise DataError(f"{run}: no such run folder")
    found = {}
    for name in sorted(os.listdir(run)):
        match = re.fullmatch(pattern, name)
        if match:
            found[match.groups()] = os.path.join(run, name)
    return found


def read_sample_taps(run, corner, samples):
    """Tap voltages (vlow first, vhigh last) of each mismatch sample of the string alone."""
    folders = sample_folders(run, re.escape(corner) + r"_sample_(\d+)")
    numbers = sorted(int(key[0]) for key in folders)
    if numbers != list(range(1, samples + 1)):
        raise DataError(f"{run}: samples {numbers}, need 1 to {samples}")
    return np.array([string_taps(read_table(os.path.join(folders[(str(number),)], "taps.txt")))
                     for number in numbers])


def read_sample_offsets(run, corner, samples):
    """Buffer inputs and the offset (V) of each sample at each input, samples by inputs."""
    folders = sample_folders(run, re.escape(corner) + r"_vin_([0-9.]+)_sample_(\d+)")
    runs = {}
    for (vin, number), folder in folders.items():
        runs.setdefault(float(vin), {})[int(number)] = folder
    inputs = sorted(runs)
    if len(inputs) < 2:
        raise DataError(f"{run}: offsets at {len(inputs)} inputs, need two or more")

    offsets = np.empty((samples, len(inputs)))
    for index, vin in enumerate(inputs):
        numbers = sorted(runs[vin])
        if numbers != list(range(1, samples + 1)):
            raise DataError(f"{run}: at {vin:g} V samples {numbers}, need 1 to {samples}")
        for number in numbers:
            table = read_table(os.path.join(runs[vin][number], "offset.txt"))
            offsets[number - 1, index] = offset(column(table, "time"), column(table, "v(out)"),
                                                column(table, "v(inp)"))
    return np.array(inputs), offsets


def segment_sigmas(sample_taps):
    """Relative sigma of each segment's share of the span, over the samples."""
    taps = np.asarray(sample_taps, dtype=float)
    if taps.ndim != 2 or len(taps) < 2:
        raise ValueError("need two or more samples of the taps")
    shares = np.diff(taps, axis=1) / (taps[:, -1:] - taps[:, :1])
    return np.std(shares, axis=0, ddof=1) / np.mean(shares, axis=0)


def offset_deviations(sample_offsets):
    offsets = np.asarray(sample_offsets, dtype=float)
    if offsets.ndim != 2 or len(offsets) < 2:
        raise ValueError("need two or more samples of the offset")
    return offsets - np.mean(offsets, axis=0)


def draw_offsets(deviations, normal):
    """Offset curves with the samples' own covariance: each draw weighs the sample deviations by normal."""
    deviations = np.asarray(deviations)
    return np.atleast_2d(normal) @ deviations / math.sqrt(len(deviations) - 1)


def interpolation_weights(points, inputs):
    """Matrix W with W @ values = np.interp(points, inputs, values), flat beyond the ends."""
    identity = np.eye(len(inputs))
    return np.array([np.interp(points, inputs, row) for row in identity]).T


def draw_levels(parameters, sigmas, offset_inputs, deviations, draws, seed):
    """Pins and the 64 output levels of each draw of the string segments and the buffer offset."""
    generator = np.random.default_rng(seed)
    vlow, vhigh, taps, _ = levels(parameters)
    ratios = model.segment_ratios(parameters["rho"], sigmas, generator.standard_normal((draws, CODES - 1)))
    drawn_taps = model.tap(ratios, vlow, vhigh)

    # offsets placed by the nominal taps, since a drawn tap moves far less than the offset changes
    weights = interpolation_weights(taps, offset_inputs)
    offsets = draw_offsets(deviations, generator.standard_normal((draws, len(deviations)))) @ weights.T
    return vlow, vhigh, model.output_level(drawn_taps, parameters["volts"], parameters["errors"]) + offsets


def worst_errors(outs, vlow, vhigh):
    """Largest |level - law| of each row of outs."""
    return np.max(np.abs(np.atleast_2d(outs) - model.law(np.arange(CODES), vlow, vhigh)), axis=1)


def smallest_steps(outs):
    return np.min(np.diff(np.atleast_2d(outs), axis=1), axis=1)


# reports

def write_levels(path, taps, outs, vlow, vhigh):
    law = model.law(np.arange(CODES), vlow, vhigh)
    with open(path, "w") as handle:
        handle.write("code law_v tap_v out_v error_mv\n")
        for code in range(CODES):
            handle.write(f"{code} {law[code]:.6f} {taps[code]:.6f} {outs[code]:.6f} "
                         f"{(outs[code] - law[code]) * 1e3:.4f}\n")


def write_settling(path, start, final, times):
    with open(path, "w") as handle:
        handle.write("start final settle_us\n")
        for first, second, value in zip(start, final, times):
            handle.write(f"{first} {second} {value * 1e6:.4f}\n")


def study_levels(run, corners, out):
    missed = []
    for corner in corners:
        parameters = read_parameters(parameters_path(run, corner), corner)
        vlow, vhigh, taps, outs = levels(parameters)
        code, error = model.worst_error(outs, vlow, vhigh)
        step_code, smallest = model.smallest_step(outs)
        start, final, times = settling_times(parameters, outs)
        first, second, longest = slowest(start, final, times)

        # the same transitions at half the time step show what the step costs
        _, _, finer = settling_times(parameters, outs, step=STEP / 2)
        shift = float(np.max(np.abs(times - finer)))
        slowest_shift = abs(longest - finer[np.argmax(times)]) / finer[np.argmax(times)]

        write_levels(os.path.join(out, f"levels_{corner}.txt"), taps, outs, vlow, vhigh)
        write_settling(os.path.join(out, f"settling_{corner}.txt"), start, final, times)
        over = int(np.count_nonzero(times > SETTLE_LIMIT))
        print(f"{corner}: level_err_max_mv = {error * 1e3:.4g} at code {code}")
        print(f"{corner}: smallest_step_mv = {smallest * 1e3:.4g} at code {step_code}")
        print(f"{corner}: settle_max_us = {longest * 1e6:.4g} from code {first} to {second}, "
              f"{over} of {len(times)} transitions over {SETTLE_LIMIT * 1e6:g} us")
        print(f"{corner}: settle_0_63_us = {time_of(start, final, times, 0, CODES - 1) * 1e6:.4g}, "
              f"settle_63_0_us = {time_of(start, final, times, CODES - 1, 0) * 1e6:.4g}, "
              f"settle_median_us = {np.median(times) * 1e6:.4g}")
        print(f"{corner}: halving the {STEP * 1e9:g} ns time step moves a settling time by {shift * 1e9:.3g} ns "
              f"at most, and the slowest by {slowest_shift * 100:.3g} %")
        if abs(error) > LEVEL_LIMIT:
            missed.append(f"{corner}: level error {abs(error) * 1e3:.4g} mV over {LEVEL_LIMIT * 1e3:g} mV")
        if over:
            missed.append(f"{corner}: {over} transitions settle after {SETTLE_LIMIT * 1e6:g} us")
    return missed


def print_distribution(name, values, unit_scale, unit):
    figures = distribution(values)
    points = ", ".join(f"p{point:g} {value * unit_scale:.4g}" for point, value in figures["percentiles"].items())
    print(f"{name}: mean {figures['mean'] * unit_scale:.4g} {unit}, sigma {figures['sigma'] * unit_scale:.4g} {unit}, "
          f"least {figures['least'] * unit_scale:.4g}, greatest {figures['greatest'] * unit_scale:.4g}, {points}")


def study_mismatch(parameters_file, taps_run, offset_run, corner, samples, draws, seed):
    parameters = read_parameters(parameters_file, corner)
    sigmas = segment_sigmas(read_sample_taps(taps_run, corner, samples))
    offset_inputs, offsets = read_sample_offsets(offset_run, corner, samples)
    deviations = offset_deviations(offsets)

    print(f"{corner}: segment_sigma_pct = {np.min(sigmas) * 100:.3g} to {np.max(sigmas) * 100:.3g} "
          f"over {len(sigmas)} segments, {samples} samples")
    sigma_text = ", ".join(f"{vin:g} V {value * 1e3:.3g}" for vin, value in
                           zip(offset_inputs, np.std(offsets, axis=0, ddof=1)))
    print(f"{corner}: offset_sigma_mv = {sigma_text}")
    mean_text = ", ".join(f"{vin:g} V {value * 1e3:.3g}" for vin, value in zip(offset_inputs, np.mean(offsets, axis=0)))
    print(f"{corner}: offset_mean_mv = {mean_text}")

    vlow, vhigh, outs = draw_levels(parameters, sigmas, offset_inputs, deviations, draws, seed)
    errors = worst_errors(outs, vlow, vhigh)
    steps = smallest_steps(outs)
    print(f"{corner}: {draws} draws, seed {seed}")
    print_distribution("level_err_max_mv", errors, 1e3, "mV")
    print_distribution("step_min_mv", steps, 1e3, "mV")
    print_distribution(f"level_err_max_mv, worst of {GROUP}", group_worst(errors, GROUP), 1e3, "mV")
    print_distribution(f"step_min_mv, least of {GROUP}", group_worst(steps, GROUP, highest=False), 1e3, "mV")

    missed = []
    if np.max(errors) > LEVEL_LIMIT:
        missed.append(f"{np.count_nonzero(errors > LEVEL_LIMIT)} draws with a level error over "
                      f"{LEVEL_LIMIT * 1e3:g} mV")
    if np.min(steps) <= 0:
        missed.append(f"{np.count_nonzero(steps <= 0)} draws with a step that does not rise")
    return missed


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.studies")
    commands = parser.add_subparsers(dest="study", required=True)
    level_parser = commands.add_parser("levels")
    level_parser.add_argument("--run", required=True, help="model bench runs, one folder per corner")
    level_parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    level_parser.add_argument("--out", required=True)
    mismatch_parser = commands.add_parser("mismatch")
    mismatch_parser.add_argument("--parameters", required=True)
    mismatch_parser.add_argument("--taps", required=True, help="taps bench runs with samples")
    mismatch_parser.add_argument("--offset", required=True, help="offset bench runs with samples")
    mismatch_parser.add_argument("--corner", default="tt")
    mismatch_parser.add_argument("--samples", type=int, default=30)
    mismatch_parser.add_argument("--draws", type=int, default=DRAWS)
    mismatch_parser.add_argument("--seed", type=int, default=SEED)
    options = parser.parse_args(arguments)

    try:
        if options.study == "levels":
            os.makedirs(options.out, exist_ok=True)
            missed = study_levels(options.run, options.corners, options.out)
        else:
            missed = study_mismatch(options.parameters, options.taps, options.offset, options.corner,
                                    options.samples, options.draws, options.seed)
    except (DataError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for line in missed:
        print(f"limit missed: {line}")
    print("within the limits" if not missed else "LIMITS MISSED")
    sys.exit(1 if missed else 0)


if __name__ == "__main__":
    main()
