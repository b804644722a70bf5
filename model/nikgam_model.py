import numpy as np

from gamma import CODES, GAMMA, law  # noqa: F401

BOLTZMANN = 1.380649e-23
BAND = 2e-3


# string

def pins(r_string, r_source, source_low, source_high):
    """VLOW and VHIGH at the pins, the string hanging between two sources through r_source each."""
    current = (source_high - source_low) / (r_string + 2 * r_source)
    return source_low + r_source * current, source_high - r_source * current


def tap(rho, vlow, vhigh):
    return vlow + (vhigh - vlow) * np.asarray(rho)


def thevenin(rho, r_string, r_source):
    """Resistance seen at a tap, both string ends returned to their sources."""
    rho = np.asarray(rho)
    below = r_source + rho * r_string
    above = r_source + (1 - rho) * r_string
    return below * above / (below + above)


def segment_ratios(rho, sigma, normal):
    """Tap ratios with segment k drawn as (1 + sigma[k] z); normal holds one row of z per draw."""
    segments = np.diff(np.asarray(rho)) * (1 + np.asarray(sigma) * np.atleast_2d(normal))
    cumulative = np.cumsum(segments, axis=1)
    ratios = cumulative / cumulative[:, -1:]
    return np.hstack([np.zeros((len(ratios), 1)), ratios])


# buffer

def error(volts, errors, level):
    """E(V) = Vout - Vin of the unity-gain buffer, interpolated from the dc sweep."""
    volts = np.asarray(volts)
    level = np.asarray(level)
    if np.any(level < volts[0]) or np.any(level > volts[-1]):
        raise ValueError("level outside the swept input range")
    return np.interp(level, volts, errors)


def output_level(tap_volts, volts, errors):
    return np.asarray(tap_volts) + error(volts, errors, tap_volts)


def second_pole(crossover, margin_deg):
    """Second pole of a two-pole loop gain with this crossover and phase margin.

    A margin of 90 degrees or more (the nulling zero ahead of the second pole) leaves one pole,
    so the second is returned as infinite.
    """
    crossover = np.asarray(crossover, dtype=float)
    margin_deg = np.asarray(margin_deg, dtype=float)
    with np.errstate(over="ignore", invalid="ignore"):
        pole = crossover * np.tan(np.radians(np.minimum(margin_deg, 90)))
    return np.where(margin_deg >= 90, np.inf, pole)


def integrator_gbw(crossover, margin_deg):
    """Gain-bandwidth of the first pole, above the crossover by 1 / sin(phase margin)."""
    return np.asarray(crossover) / np.sin(np.radians(np.minimum(margin_deg, 90)))


def loop_gain(frequency, gbw, pole):
    s = 2j * np.pi * np.asarray(frequency)
    return (2 * np.pi * gbw) / s / (1 + s / (2 * np.pi * pole))


# sel

def sel_capacitance(c_switch, c_input):
    return np.asarray(c_switch) + np.asarray(c_input)


def sel_time_constant(r_th, r_on, c_sel):
    return (np.asarray(r_th) + np.asarray(r_on)) * np.asarray(c_sel)


# step response

def step_response(start, final, tau_sel, slew_rise, slew_fall, gbw, pole, duration, step=2e-9, band=None):
    """OUT after a code change, one row of the arrays for each transition.

    sel moves exponentially from start to final with tau_sel. The buffer integrates the error at
    2 pi gbw, clipped to the slew rates, and its output follows through the second pole.
    Returns (time, out), or with band the settling time of each row instead of out.
    """
    start, final = np.atleast_1d(start).astype(float), np.atleast_1d(final).astype(float)
    tau_sel = np.broadcast_to(tau_sel, start.shape)
    gbw = np.broadcast_to(gbw, start.shape)
    follow = 1 - np.exp(-2 * np.pi * np.broadcast_to(pole, start.shape) * step)
    count = int(round(duration / step)) + 1
    time = np.arange(count) * step
    out = None if band is not None else np.empty((len(start), count))
    last_outside = np.full(len(start), -1)
    inner = start.copy()
    output = start.copy()
    for index in range(count):
        if band is None:
            out[:, index] = output
        else:
            last_outside[np.abs(output - final) > band] = index
        sel = final + (start - final) * np.exp(-time[index] / tau_sel)
        rate = np.clip(2 * np.pi * gbw * (sel - output), -slew_fall, slew_rise)
        inner = inner + rate * step
        output = output + (inner - output) * follow
    if band is None:
        return time, out
    if np.any(last_outside == count - 1):
        raise ValueError("a transition has not settled by the end of the run")
    return time[last_outside + 1]


def settling_time(time, out, final, band=BAND):
    """Time after which every row of out stays within band of its final level."""
    outside = np.abs(out - np.asarray(final)[:, None]) > band
    if np.any(outside[:, -1]):
        raise ValueError("a transition has not settled by the end of the run")
    last = np.where(outside.any(axis=1), outside.shape[1] - 1 - np.argmax(outside[:, ::-1], axis=1), -1)
    return time[last + 1]


# noise

def output_noise(frequency, tap_density, r_on, tau_sel, buffer_density, closed_loop, kelvin):
    """rms OUT noise: the tap's own noise and 4kT Ron of the on switches through the sel pole,
    plus the buffer's input-referred noise, both through the closed loop (densities in V^2/Hz)."""
    frequency = np.asarray(frequency)
    sel = 1 / np.abs(1 + 2j * np.pi * frequency * tau_sel) ** 2
    path = (np.asarray(tap_density) + 4 * BOLTZMANN * kelvin * r_on) * sel
    density = (path + np.asarray(buffer_density)) * np.abs(closed_loop) ** 2
    return float(np.sqrt(np.trapezoid(density, frequency)))


# picks

def worst_error(levels, vlow, vhigh):
    """Code and error (V) of the level furthest from the law, sign kept."""
    deviation = np.asarray(levels) - law(np.arange(CODES), vlow, vhigh)
    code = int(np.argmax(np.abs(deviation)))
    return code, float(deviation[code])


def smallest_step(levels):
    """Upper code and size (V) of the smallest step between adjacent codes."""
    steps = np.diff(np.asarray(levels))
    code = int(np.argmin(steps))
    return code + 1, float(steps[code])
