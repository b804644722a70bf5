import json
import os
import sys
import time

import numpy as np

from . import blocks
from . import nikgam_model as model
from .blocks import DataError

CODE = 32
NOISE_CODE = 46
NOISE_TOP = 1e6
BLOCK_DECKS = ("string.sp", "switch.sp", "buffer_dc.sp", "buffer_ac.sp", "buffer_step.sp", "buffer_noise.sp")


def environment():
    names = {"directory": "SIGNOFF_DIR", "header": "SIGNOFF_HEADER", "netlist": "SIGNOFF_NETLIST",
             "temperature": "SIGNOFF_TEMP"}
    values = {}
    for key, name in names.items():
        if not os.environ.get(name):
            raise DataError(f"{name} not set")
        values[key] = os.environ[name]
    if not os.path.isdir(values["directory"]):
        raise DataError(f"run folder {values['directory']} missing")
    return values


def fit(directory, kelvin):
    """Model parameters from the block results in directory."""
    string = blocks.read_string(directory)
    r_th = model.thevenin(string["rho"], string["r_string"], blocks.SOURCE_RESISTANCE)
    switch = blocks.read_switch(directory, string["taps"], r_th)
    sweep = blocks.read_buffer_dc(directory)
    loop = blocks.read_buffer_ac(directory)
    step = blocks.read_buffer_step(directory)
    noise = blocks.read_buffer_noise(directory)

    crossover = np.array([point["crossover"] for point in loop])
    margin_deg = np.array([point["pm"] for point in loop])
    c_input = np.interp(string["taps"], blocks.BUFFER_INPUTS, [point["c_input"] for point in loop])
    c_sel = model.sel_capacitance(switch["c_switch"], c_input)
    tau = model.sel_time_constant(r_th, switch["r_on"], c_sel)

    # buffer noise referred to its input through the loop at the noise input
    middle = next(point for point in loop if point["vin"] == blocks.NOISE_INPUT)
    closed = middle["gain"] / (1 + middle["gain"])
    closed_at_noise = np.interp(noise["frequency"], middle["frequency"], closed)
    buffer_density = noise["density"] / np.abs(closed_at_noise) ** 2
    band = noise["frequency"] <= NOISE_TOP
    vn = model.output_noise(noise["frequency"][band], string["tap_noise"][NOISE_CODE], switch["r_on"][NOISE_CODE],
                            tau[NOISE_CODE], buffer_density[band], closed_at_noise[band], kelvin)

    return {
        "rho": string["rho"].tolist(),
        "r_string": string["r_string"],
        "r_th": r_th.tolist(),
        "r_on": switch["r_on"].tolist(),
        "c_switch": switch["c_switch"].tolist(),
        "c_sel": c_sel.tolist(),
        "tau_sel": tau.tolist(),
        "tap_noise": {str(code): value for code, value in string["tap_noise"].items()},
        "tap_noise_ratio": {str(code): value / (4 * model.BOLTZMANN * kelvin * r_th[code])
                            for code, value in string["tap_noise"].items()},
        "volts": sweep["volts"].tolist(),
        "errors": sweep["errors"].tolist(),
        "buffer_inputs": list(blocks.BUFFER_INPUTS),
        "crossover": crossover.tolist(),
        "margin_deg": margin_deg.tolist(),
        "dc_gain": [point["dc_gain"] for point in loop],
        "c_input": [point["c_input"] for point in loop],
        "gbw": model.integrator_gbw(crossover, margin_deg).tolist(),
        "pole": [float(value) for value in model.second_pole(crossover, margin_deg)],
        "slew_rise": step["slew_rise"],
        "slew_fall": step["slew_fall"],
        "vn46": vn,
        "kelvin": kelvin,
    }


def levels(parameters):
    """Pin voltages, taps and output levels of the 64 codes."""
    vlow, vhigh = model.pins(parameters["r_string"], blocks.SOURCE_RESISTANCE, blocks.SOURCE_LOW,
                             blocks.SOURCE_HIGH)
    taps = model.tap(parameters["rho"], vlow, vhigh)
    return vlow, vhigh, taps, model.output_level(taps, parameters["volts"], parameters["errors"])


def report(parameters, vlow, vhigh, taps, outs):
    index = parameters["buffer_inputs"].index(blocks.NOISE_INPUT)
    pole = parameters["pole"][index]
    figures = [
        ("r_string_kohm", parameters["r_string"] / 1e3),
        ("vlow_pin_v", vlow),
        ("vhigh_pin_v", vhigh),
        ("rho32", parameters["rho"][CODE]),
        ("tap32_v", taps[CODE]),
        ("r_th32_kohm", parameters["r_th"][CODE] / 1e3),
        ("r_on32_kohm", parameters["r_on"][CODE] / 1e3),
        ("r_on_max_kohm", max(parameters["r_on"]) / 1e3),
        ("c_sel32_pf", parameters["c_sel"][CODE] * 1e12),
        ("tau_sel32_ns", parameters["tau_sel"][CODE] * 1e9),
        ("tau_sel_max_ns", max(parameters["tau_sel"]) * 1e9),
        ("e32_mv", (outs[CODE] - taps[CODE]) * 1e3),
        ("e_min_mv", min(parameters["errors"]) * 1e3),
        ("e_max_mv", max(parameters["errors"]) * 1e3),
        ("loop_gain_min_db", 20 * np.log10(min(parameters["dc_gain"]))),
        ("crossover_mhz", parameters["crossover"][index] / 1e6),
        ("pm_mid_deg", parameters["margin_deg"][index]),
        ("pm_min_deg", min(parameters["margin_deg"])),
        ("gbw_mhz", parameters["gbw"][index] / 1e6),
        ("slew_rise_v_us", parameters["slew_rise"] / 1e6),
        ("slew_fall_v_us", parameters["slew_fall"] / 1e6),
        ("tap_noise_ratio", parameters["tap_noise_ratio"][str(NOISE_CODE)]),
        ("vn46_uvrms", parameters["vn46"] * 1e6),
        ("level_err_max_mv", 1e3 * abs(model.worst_error(outs, vlow, vhigh)[1])),
        ("code32_model_v", outs[CODE]),
    ]
    if np.isfinite(pole):
        figures.append(("pole2_mhz", pole / 1e6))
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def measure():
    started = time.process_time()
    settings = environment()
    directory = settings["directory"]
    header, netlist = settings["header"], settings["netlist"]
    kelvin = float(settings["temperature"]) + 273.15

    for deck in BLOCK_DECKS:
        blocks.simulate(deck, directory, header, netlist)
    parameters = fit(directory, kelvin)
    vlow, vhigh, taps, outs = levels(parameters)
    report(parameters, vlow, vhigh, taps, outs)
    with open(os.path.join(directory, "model_parameters.json"), "w") as handle:
        json.dump({"corner": os.environ.get("SIGNOFF_CORNER", ""), **parameters}, handle, indent=1)

    # prediction fixed before the channel runs
    predicted = float(outs[CODE])
    blocks.simulate("channel.sp", directory, header, netlist,
                    [blocks.channel_top(directory), os.path.join(blocks.ROOT, "benches", "fixture.sp")])
    channel = blocks.read_channel(directory)
    print(f"code32_channel_v = {channel['out']:.6g}")
    print(f"code32_err_mv = {abs(predicted - channel['out']) * 1e3:.6g}")
    children = os.times()
    cpu = time.process_time() - started + children.children_user + children.children_system
    print(f"cpu_s = {cpu:.4g}")


def main():
    try:
        measure()
    except (DataError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
