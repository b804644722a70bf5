import os
import shutil

import numpy as np
import pytest

from model import blocks
from model import nikgam_model as model
from spicedata import DataError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "model")
TAP_NAMES = ["v(vlow)"] + [f"v(t{code})" for code in range(1, 63)] + ["v(vhigh)"]


def write_table(path, names, rows):
    """A table as wrdata writes it with wr_singlescale and wr_vecnames; a complex value fills two columns."""
    header = []
    for name, value in zip(names, rows[0]):
        header += [name, name] if isinstance(value, complex) else [name]
    lines = [" " + "".join(f"{name:<15}" for name in header)]
    for row in rows:
        fields = []
        for value in row:
            fields += [value.real, value.imag] if isinstance(value, complex) else [value]
        lines.append("".join(f"{field: .7e} " for field in fields))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def cut_line(path, line=1):
    """Drop the last field of one data line, as an interrupted write leaves it."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    lines[line] = " ".join(lines[line].split()[:-1])
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def drop_column(path, name):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()]
    keep = [index for index, field in enumerate(rows[0]) if field != name]
    if len(keep) == len(rows[0]):
        raise AssertionError(f"{path} has no column {name}")
    with open(path, "w") as handle:
        handle.writelines(" ".join(row[index] for index in keep) + "\n" for row in rows)


def case(tmp_path, name):
    shutil.copytree(os.path.join(CASES, name), tmp_path, dirs_exist_ok=True)
    return str(tmp_path)


# law and string

def test_law_ends_and_middle():
    assert model.law(0, 0.3, 2.7) == pytest.approx(0.3, abs=1e-12)
    assert model.law(63, 0.3, 2.7) == pytest.approx(2.7, abs=1e-12)
    assert model.law(32, 0.3, 2.7) == pytest.approx(0.840744, abs=1e-6)
    assert model.law(32, 0.5, 2.5) == pytest.approx(0.5 + 2.0 * 0.225310, abs=1e-6)


def test_pins_drop_across_both_sources():
    vlow, vhigh = model.pins(1000.0, 100.0, 0.0, 1.2)
    assert vlow == pytest.approx(0.1)
    assert vhigh == pytest.approx(1.1)


def test_tap():
    assert np.allclose(model.tap([0.0, 0.25, 1.0], 0.3, 2.7), [0.3, 0.9, 2.7])


def test_thevenin_ends_and_middle():
    resistance = model.thevenin([0.0, 0.25, 0.5, 1.0], 1000.0, 100.0)
    assert np.allclose(resistance, [100 * 1100 / 1200, 350 * 850 / 1200, 300.0, 100 * 1100 / 1200])


def test_segment_ratios_without_spread():
    rho = np.array([0.0, 0.25, 0.5, 1.0])
    ratios = model.segment_ratios(rho, np.zeros(3), np.ones((2, 3)))
    assert ratios.shape == (2, 4)
    assert np.allclose(ratios, rho)


def test_segment_ratios_one_segment_doubled():
    rho = np.array([0.0, 0.25, 0.5, 1.0])
    ratios = model.segment_ratios(rho, [0.0, 1.0, 0.0], [[0.0, 1.0, 0.0], [0.0, -0.5, 0.0]])
    # segments 0.25 0.5 0.5, then 0.25 0.125 0.5
    assert np.allclose(ratios[0], [0.0, 0.2, 0.6, 1.0])
    assert np.allclose(ratios[1], [0.0, 0.25 / 0.875, 0.375 / 0.875, 1.0])


# buffer

def test_error_interpolates():
    volts = [0.3, 1.5, 2.7]
    errors = [1e-3, -2e-3, 4e-3]
    assert np.allclose(model.error(volts, errors, [0.3, 0.9, 2.1, 2.7]), [1e-3, -0.5e-3, 1e-3, 4e-3])
    assert np.allclose(model.output_level([0.9, 2.1], volts, errors), [0.8995, 2.101])


@pytest.mark.parametrize("level", [0.29, 2.71, [1.0, 2.8]])
def test_error_refuses_levels_outside_the_sweep(level):
    with pytest.raises(ValueError):
        model.error([0.3, 1.5, 2.7], [0.0, 0.0, 0.0], level)


def test_second_pole_and_gbw():
    assert model.second_pole(1e6, 45) == pytest.approx(1e6)
    assert model.second_pole(1e6, 60) == pytest.approx(np.sqrt(3) * 1e6)
    assert np.isinf(model.second_pole(1e6, 90))
    assert np.isinf(model.second_pole(1e6, 95))
    assert model.integrator_gbw(1e6, 45) == pytest.approx(np.sqrt(2) * 1e6)
    assert model.integrator_gbw(1e6, 90) == pytest.approx(1e6)
    assert model.integrator_gbw(1e6, 30) == pytest.approx(2e6)


@pytest.mark.parametrize("margin_deg", [45.0, 60.0, 90.0])
def test_loop_gain_crosses_unity_with_its_margin(margin_deg):
    crossover = 1.2e6
    gain = model.loop_gain(crossover, model.integrator_gbw(crossover, margin_deg),
                           model.second_pole(crossover, margin_deg))
    assert abs(gain) == pytest.approx(1.0, rel=1e-9)
    assert 180 + np.degrees(np.angle(gain)) == pytest.approx(margin_deg, abs=1e-6)
    assert abs(model.loop_gain(crossover / 10, 1e6, np.inf)) == pytest.approx(10 / 1.2)


def test_sel_time_constant():
    assert model.sel_capacitance(1.2e-12, 0.3e-12) == pytest.approx(1.5e-12)
    assert model.sel_time_constant(20e3, 5e3, 2e-12) == pytest.approx(50e-9)


# step response

GBW = 1e6
TAU = 1 / (2 * np.pi * GBW)


def test_small_step_is_one_exponential_both_ways():
    time, out = model.step_response([1.0, 1.0], [1.001, 0.999], 1e-12, 1e9, 1e9, GBW, np.inf, 1e-6)
    for row, final in zip(out, [1.001, 0.999]):
        remaining = (row - final) / (1.0 - final)
        for multiple in (1, 2, 3):
            index = int(round(multiple * TAU / (time[1] - time[0])))
            assert remaining[index] == pytest.approx(np.exp(-multiple), abs=0.01)


def test_small_step_settling_time_both_ways():
    # 1 mV into a 0.2 mV band: tau ln 5
    settle = model.step_response([1.0, 1.0], [1.001, 0.999], 1e-12, 1e9, 1e9, GBW, np.inf, 1e-6, band=0.2e-3)
    assert np.allclose(settle, TAU * np.log(5), rtol=0.03, atol=0)


def test_large_step_runs_at_each_slew_rate():
    rise, fall = 1.5e6, 3e6
    time, out = model.step_response([0.3, 2.7], [2.7, 0.3], 1e-12, rise, fall, GBW, np.inf, 3e-6)
    for row, rate in zip(out, [rise, -fall]):
        middle = (row > 1.0) & (row < 2.0)
        slope = np.polyfit(time[middle], row[middle], 1)[0]
        assert slope == pytest.approx(rate, rel=0.01)


def test_unsettled_step_is_refused():
    with pytest.raises(ValueError):
        model.step_response([0.3], [2.7], 1e-12, 1e6, 1e6, GBW, np.inf, 1e-6, band=2e-3)


# settling time

def test_settling_time_takes_the_last_exit():
    time = np.arange(8) * 1e-6
    out = np.array([
        [0.0, 0.5, 0.999, 1.0, 1.0, 1.0, 1.0, 1.0],
        [2.0, 1.0, 1.0, 1.0, 0.99, 1.0, 1.0, 1.0],
        [1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0, 1.0],
        [3.0, 2.0, 1.5, 0.9985, 1.0, 1.0, 1.0, 1.0],
    ])
    settle = model.settling_time(time, out, [1.0, 1.0, 1.0, 1.0], band=2e-3)
    assert np.allclose(settle, [2e-6, 5e-6, 0.0, 3e-6], rtol=0, atol=1e-12)


def test_settling_time_refuses_an_open_end():
    time = np.arange(4) * 1e-6
    with pytest.raises(ValueError):
        model.settling_time(time, np.array([[0.0, 0.5, 1.0, 1.01]]), [1.0])


# noise

FREQUENCY = np.concatenate(([0.0], np.geomspace(1.0, 1e6, 20001)))


def test_noise_of_the_tap_through_the_sel_pole():
    # flat 1e-14 V^2/Hz through a 1 kHz pole: sqrt(S fp atan(F / fp))
    tau = 1 / (2 * np.pi * 1e3)
    vn = model.output_noise(FREQUENCY, 1e-14, 0.0, tau, 0.0, 1.0, 300.0)
    assert vn == pytest.approx(3.96207e-6, rel=1e-3)


def test_noise_of_the_switch_resistance():
    vn = model.output_noise(FREQUENCY, 0.0, 1e4, 1e-15, 0.0, 1.0, 300.0)
    assert vn == pytest.approx(12.8716e-6, rel=1e-3)


def test_buffer_noise_through_the_closed_loop():
    vn = model.output_noise(FREQUENCY, 0.0, 0.0, 1e-15, 4e-16, 0.5 * np.ones_like(FREQUENCY), 300.0)
    assert vn == pytest.approx(np.sqrt(1e-16 * 1e6), rel=1e-6)


# picks

def levels_with(deviations):
    levels = model.law(np.arange(model.CODES), 0.3, 2.7)
    for code, volts in deviations.items():
        levels[code] += volts
    return levels


@pytest.mark.parametrize("deviations, expected", [
    ({10: 3e-3, 40: -5e-3}, (40, -5e-3)),
    ({10: -5e-3, 40: 3e-3}, (10, -5e-3)),
    ({10: 5e-3, 40: -3e-3}, (10, 5e-3)),
    ({10: -3e-3, 40: 5e-3}, (40, 5e-3)),
])
def test_worst_error_keeps_its_sign(deviations, expected):
    code, volts = model.worst_error(levels_with(deviations), 0.3, 2.7)
    assert code == expected[0]
    assert volts == pytest.approx(expected[1], abs=1e-12)


@pytest.mark.parametrize("steps, expected", [
    ({20: 4e-3, 45: 6e-3}, (20, 4e-3)),
    ({20: 6e-3, 45: 4e-3}, (45, 4e-3)),
    ({20: 1e-3, 45: -3e-3}, (45, -3e-3)),
    ({20: -3e-3, 45: 1e-3}, (20, -3e-3)),
])
def test_smallest_step_keeps_its_sign(steps, expected):
    step = np.full(model.CODES - 1, 10e-3)
    for code, volts in steps.items():
        step[code - 1] = volts
    levels = 0.3 + np.concatenate(([0.0], np.cumsum(step)))
    code, volts = model.smallest_step(levels)
    assert code == expected[0]
    assert volts == pytest.approx(expected[1], abs=1e-12)


# string reader

RHO = model.law(np.arange(model.CODES), 0.0, 1.0)


def write_string(directory, taps=None, current=1e-5, noise=2.6e-8):
    taps = model.tap(RHO, 0.301, 2.699) if taps is None else taps
    write_table(os.path.join(directory, "string_dc.txt"), ["vdd_source", "istring"] + TAP_NAMES,
                [[3.3, current, *taps]])
    for code in blocks.NOISE_TAPS:
        write_table(os.path.join(directory, f"string_noise_{code}.txt"), ["frequency", "onoise_spectrum"],
                    [[1e3, noise * code / 32], [1e4, noise * code / 32]])
    return str(directory)


def test_string_reader(tmp_path):
    string = blocks.read_string(write_string(tmp_path))
    assert string["r_string"] == pytest.approx(239.8e3, rel=1e-6)
    assert string["vlow_pin"] == pytest.approx(0.301)
    assert string["vhigh_pin"] == pytest.approx(2.699)
    assert np.allclose(string["rho"], RHO, atol=1e-6)
    assert string["tap_noise"][32] == pytest.approx(2.6e-8 ** 2, rel=1e-6)
    assert string["tap_noise"][46] == pytest.approx((2.6e-8 * 46 / 32) ** 2, rel=1e-6)


def test_string_taps_out_of_order(tmp_path):
    taps = model.tap(RHO, 0.301, 2.699)
    taps[[20, 21]] = taps[[21, 20]]
    with pytest.raises(DataError, match="order"):
        blocks.read_string(write_string(tmp_path, taps=taps))


@pytest.mark.parametrize("settings", [{"current": 0.0}, {"current": -1e-5}, {"noise": 0.0}])
def test_string_without_current_or_noise(tmp_path, settings):
    with pytest.raises(DataError):
        blocks.read_string(write_string(tmp_path, **settings))


# switch reader

R_ON = 5e3 + 100 * np.arange(model.CODES)
C_SWITCH = 1.2e-12 + 1e-15 * np.arange(model.CODES)


def string_at_pins():
    taps = model.tap(RHO, 0.301, 2.699)
    return taps, model.thevenin(RHO, 239.8e3, 100.0)


def write_switch(directory, sel_offset=None):
    taps, r_th = string_at_pins()
    frequency = np.logspace(0, 5, 6)
    for code in range(model.CODES):
        sel = taps[code] + (sel_offset or {}).get(code, 0.0)
        write_table(os.path.join(directory, f"switch_op_{code}"), ["vdd_source", "v(sel)"], [[3.3, sel]])
        resistance = r_th[code] + R_ON[code]
        impedance = resistance / (1 + 2j * np.pi * frequency * resistance * C_SWITCH[code])
        write_table(os.path.join(directory, f"switch_ac_{code}"), ["frequency", "v(sel)"],
                    [[f, complex(z)] for f, z in zip(frequency, impedance)])
    return str(directory)


def test_switch_reader(tmp_path):
    taps, r_th = string_at_pins()
    switch = blocks.read_switch(write_switch(tmp_path), taps, r_th)
    assert np.allclose(switch["r_on"], R_ON, rtol=1e-5)
    assert np.allclose(switch["c_switch"], C_SWITCH, rtol=1e-4, atol=0)


def test_switch_selecting_another_tap(tmp_path):
    taps, r_th = string_at_pins()
    with pytest.raises(DataError, match="code 7"):
        blocks.read_switch(write_switch(tmp_path, {7: 1e-3}), taps, r_th)


def test_switch_resistance_below_the_string(tmp_path):
    taps, r_th = string_at_pins()
    with pytest.raises(DataError):
        blocks.read_switch(write_switch(tmp_path), taps, r_th + 2 * R_ON)


# buffer readers

def write_buffer_dc(directory, start=0.3, dead=False, error=None):
    volts = np.linspace(start, 2.7, int(round((2.7 - start) / 5e-3)) + 1)
    errors = 1e-3 + 2e-3 * (volts - 1.5) if error is None else error(volts)
    currents = np.full_like(volts, -130e-6)
    if dead:
        currents[200] = 0.0
    write_table(os.path.join(directory, "buffer_dc.txt"), ["v-sweep", "v(out)", "v(inp)", "idd"],
                [[v, v + e, v, i] for v, e, i in zip(volts, errors, currents)])
    return str(directory)


def test_buffer_dc_reader(tmp_path):
    sweep = blocks.read_buffer_dc(write_buffer_dc(tmp_path))
    assert len(sweep["volts"]) == 481
    assert model.error(sweep["volts"], sweep["errors"], 0.9) == pytest.approx(-0.2e-3, abs=1e-6)
    assert model.error(sweep["volts"], sweep["errors"], 2.1) == pytest.approx(2.2e-3, abs=1e-6)


@pytest.mark.parametrize("settings", [
    {"start": 0.4},
    {"dead": True},
    {"error": lambda volts: np.where(volts > 2.0, 0.2, 0.0)},
])
def test_buffer_dc_refused(tmp_path, settings):
    with pytest.raises(DataError):
        blocks.read_buffer_dc(write_buffer_dc(tmp_path, **settings))


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


CROSSOVERS = [0.9e6, 1.0e6, 1.1e6, 1.2e6, 1.3e6]
MARGINS = [50.0, 55.0, 60.0, 65.0, 70.0]
C_INPUT = [0.4e-12, 0.3e-12, 0.25e-12, 0.3e-12, 0.45e-12]


def write_buffer_ac(directory, vin=None, c_input=None, short_current=False):
    frequency = np.logspace(0, 9, 181)
    for index, (crossover, margin) in enumerate(zip(CROSSOVERS, MARGINS), start=1):
        gbw = model.integrator_gbw(crossover, margin)
        forward = two_pole(frequency, 1e4, gbw / 1e4, model.second_pole(crossover, margin))
        level = blocks.BUFFER_INPUTS[index - 1] if vin is None else vin[index - 1]
        # the voltage injection reads 1 / (1 + T) at inn, and the current probe returns all of it
        write_table(os.path.join(directory, f"loop_v_{index}"), ["frequency", "v(inn)", "vin_v"],
                    [[f, complex(1 / (1 + t)), complex(level)] for f, t in zip(frequency, forward)])
        points = frequency[:-1] if short_current else frequency
        write_table(os.path.join(directory, f"loop_i_{index}"), ["frequency", "i(vprobe)"],
                    [[f, complex(1.0)] for f in points])
        capacitance = (c_input or C_INPUT)[index - 1]
        write_table(os.path.join(directory, f"input_{index}"), ["frequency", "v(inp)", "iin"],
                    [[1e5, complex(1.0), complex(0, 2 * np.pi * 1e5 * capacitance)]])
    return str(directory)


def test_buffer_ac_reader(tmp_path):
    points = blocks.read_buffer_ac(write_buffer_ac(tmp_path))
    assert [point["vin"] for point in points] == list(blocks.BUFFER_INPUTS)
    assert np.allclose([point["crossover"] for point in points], CROSSOVERS, rtol=0.02)
    assert np.allclose([point["pm"] for point in points], MARGINS, atol=0.5)
    assert np.allclose([point["c_input"] for point in points], C_INPUT, rtol=1e-5, atol=0)
    assert np.allclose([point["dc_gain"] for point in points], 1e4, rtol=1e-3)


@pytest.mark.parametrize("settings", [
    {"vin": [0.3, 0.9, 1.6, 2.1, 2.7]},
    {"c_input": [0.4e-12, 0.3e-12, -0.25e-12, 0.3e-12, 0.45e-12]},
    {"short_current": True},
])
def test_buffer_ac_refused(tmp_path, settings):
    with pytest.raises(DataError):
        blocks.read_buffer_ac(write_buffer_ac(tmp_path, **settings))


def test_crossing_interpolates_each_edge():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    wave = np.array([0.0, 0.0, 2.0, 2.0, 0.0])
    assert blocks.crossing(time, wave, 0.5, 0.0, True) == pytest.approx(1.25)
    assert blocks.crossing(time, wave, 0.5, 2.5, False) == pytest.approx(3.75)
    with pytest.raises(DataError):
        blocks.crossing(time, wave, 2.5, 0.0, True)


def test_buffer_step_reader(tmp_path):
    # 2 V/us up from 5.1 us, 1 V/us down from 15.1 us
    step = blocks.read_buffer_step(case(tmp_path, "step"))
    assert step["slew_rise"] == pytest.approx(2e6, rel=1e-6)
    assert step["slew_fall"] == pytest.approx(1e6, rel=1e-6)


def write_step(directory, rise_rate, fall_rate, back=0.0, stall=0.0):
    """Ramps of the given rates from 5 and 15 us; the fall climbs back by back over 0.2 us at 2.2 V,
    and the rise stalls for stall seconds at 1.5 V."""
    time = np.linspace(0, 25e-6, 25001)
    rise_time = time - 5e-6
    rise_time = np.where(rise_time > 1.2 / rise_rate, np.maximum(rise_time - stall, 1.2 / rise_rate), rise_time)
    out = 0.3 + np.clip(rise_rate * rise_time, 0, 2.4)
    fall_time = time - 15e-6
    knee = 0.5 / fall_rate
    travel = np.where(fall_time < knee, fall_rate * fall_time,
                      np.where(fall_time < knee + 0.2e-6, 0.5 - back * (fall_time - knee) / 0.2e-6,
                               0.5 - back + fall_rate * (fall_time - knee - 0.2e-6)))
    out = np.where(time >= 15e-6, 2.7 - np.clip(travel, 0, 2.4), out)
    lines = [" time v(out) v(inp)"] + [f" {t:.9e} {v:.9e} 0" for t, v in zip(time, out)]
    with open(os.path.join(directory, "buffer_step.txt"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return str(directory)


def test_buffer_step_reader_skips_a_climb_back(tmp_path):
    # a 100 mV climb-back inside the window would read the fall 18 % slow as a mean
    step = blocks.read_buffer_step(write_step(tmp_path, 0.8e6, 1e6, back=0.1))
    assert step["slew_rise"] == pytest.approx(0.8e6, rel=0.01)
    assert step["slew_fall"] == pytest.approx(1e6, rel=0.01)


def test_buffer_step_reader_skips_a_stall(tmp_path):
    step = blocks.read_buffer_step(write_step(tmp_path, 1e6, 0.5e6, stall=0.4e-6))
    assert step["slew_rise"] == pytest.approx(1e6, rel=0.01)
    assert step["slew_fall"] == pytest.approx(0.5e6, rel=0.01)


def test_buffer_step_reader_refuses_a_missing_fall(tmp_path):
    directory = write_step(tmp_path, 1e6, 1e6)
    table = np.loadtxt(os.path.join(directory, "buffer_step.txt"), skiprows=1)
    table[table[:, 0] >= 15e-6, 1] = 2.7
    np.savetxt(os.path.join(directory, "buffer_step.txt"), table, header="time v(out) v(inp)", comments=" ")
    with pytest.raises(DataError, match="no falling step"):
        blocks.read_buffer_step(directory)


def test_buffer_noise_reader(tmp_path):
    noise = blocks.read_buffer_noise(case(tmp_path, "noise"))
    assert np.allclose(noise["frequency"], [1.0, 1e3, 1e6])
    assert np.allclose(noise["density"], [1e-12, 4e-14, 1e-14], rtol=1e-6, atol=0)


# channel reader

def test_channel_reader(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDL", raising=False)
    channel = blocks.read_channel(case(tmp_path, "channel"))
    assert channel["out"] == pytest.approx(0.84066, abs=1e-8)
    assert channel["vlow"] == pytest.approx(0.30099, abs=1e-8)
    assert channel["vhigh"] == pytest.approx(2.69901, abs=1e-8)


@pytest.mark.parametrize("name, match", [
    ("channel_unsettled", "not settled"),
    ("channel_short", "too short"),
    ("channel_code0", "never applied"),
])
def test_channel_refused(tmp_path, monkeypatch, name, match):
    monkeypatch.delenv("SIGNOFF_VDDL", raising=False)
    with pytest.raises(DataError, match=match):
        blocks.read_channel(case(tmp_path, name))


def test_channel_code_judged_at_half_the_logic_supply(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDDL", "4.0")
    with pytest.raises(DataError, match="never applied"):
        blocks.read_channel(case(tmp_path, "channel"))


# missing and garbled tables

def read_switch(directory):
    return blocks.read_switch(directory, *string_at_pins())


READERS = {
    "string": (write_string, blocks.read_string, "string_dc.txt", "v(t17)"),
    "string_noise": (write_string, blocks.read_string, "string_noise_46.txt", "onoise_spectrum"),
    "switch_op": (write_switch, read_switch, "switch_op_63", "v(sel)"),
    "switch_ac": (write_switch, read_switch, "switch_ac_40", "v(sel)"),
    "buffer_dc": (write_buffer_dc, blocks.read_buffer_dc, "buffer_dc.txt", "idd"),
    "loop_v": (write_buffer_ac, blocks.read_buffer_ac, "loop_v_3", "vin_v"),
    "loop_i": (write_buffer_ac, blocks.read_buffer_ac, "loop_i_5", "i(vprobe)"),
    "input": (write_buffer_ac, blocks.read_buffer_ac, "input_2", "iin"),
    "buffer_step": (lambda directory: case(directory, "step"), blocks.read_buffer_step, "buffer_step.txt",
                    "v(out)"),
    "buffer_noise": (lambda directory: case(directory, "noise"), blocks.read_buffer_noise,
                     "buffer_noise.txt", "onoise_spectrum"),
    "channel": (lambda directory: case(directory, "channel"), blocks.read_channel, "channel.txt", "v(d5)"),
}


@pytest.mark.parametrize("reader", sorted(READERS))
@pytest.mark.parametrize("damage", ["missing", "garbled", "no_column"])
def test_damaged_table_fails(tmp_path, monkeypatch, reader, damage):
    monkeypatch.delenv("SIGNOFF_VDDL", raising=False)
    write, read, name, vector = READERS[reader]
    directory = write(tmp_path)
    path = os.path.join(directory, name)
    if damage == "missing":
        os.remove(path)
    elif damage == "garbled":
        cut_line(path)
    else:
        drop_column(path, vector)
    with pytest.raises(DataError):
        read(directory)


@pytest.mark.parametrize("reader", sorted(READERS))
def test_undamaged_tables_read(tmp_path, monkeypatch, reader):
    monkeypatch.delenv("SIGNOFF_VDDL", raising=False)
    write, read, _, _ = READERS[reader]
    read(write(tmp_path))
