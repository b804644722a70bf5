import numpy as np
import pytest

import post_settle
from channel_waves import channel_columns, write
from spicedata import DataError


def exponential_steps(tau_rise, tau_fall, sequence=(0, 63, 0), hold=10e-6, step=5e-9):
    time = np.arange(int(len(sequence) * hold / step)) * step
    code = np.asarray(sequence)[np.minimum((time / hold).astype(int), len(sequence) - 1)]
    out = np.full_like(time, 0.3)
    for index in range(1, len(sequence)):
        start = index * hold
        after = time >= start
        tau = tau_rise if sequence[index] > sequence[index - 1] else tau_fall
        begin = 0.3 if sequence[index - 1] == 0 else 2.7
        target = 0.3 if sequence[index] == 0 else 2.7
        out[after] = target + (begin - target) * np.exp(-(time[after] - start) / tau)
    return time, code, out


def run(tmp_path, capsys, tau_rise, tau_fall):
    time, code, out = exponential_steps(tau_rise, tau_fall)
    write(tmp_path, "settle.txt", channel_columns(time, code, out))
    post_settle.measure(str(tmp_path))
    return dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)


def test_exponential_known_answer(tmp_path, capsys):
    figures = run(tmp_path, capsys, 0.5e-6, 0.25e-6)
    assert float(figures["rise_us"]) == pytest.approx(0.5 * np.log(2.4 / 2e-3), rel=0.01)
    assert float(figures["fall_us"]) == pytest.approx(0.25 * np.log(2.4 / 2e-3), rel=0.01)


def test_edges_not_swapped(tmp_path, capsys):
    figures = run(tmp_path, capsys, 0.25e-6, 0.5e-6)
    assert float(figures["rise_us"]) < float(figures["fall_us"])


def test_slow_step_reads_near_the_hold(tmp_path, capsys):
    figures = run(tmp_path, capsys, 20e-6, 0.2e-6)
    assert float(figures["rise_us"]) > 9


def test_missing_step_fails(tmp_path):
    time, code, out = exponential_steps(0.5e-6, 0.5e-6, sequence=(0, 62, 0))
    write(tmp_path, "settle.txt", channel_columns(time, code, out))
    with pytest.raises(DataError):
        post_settle.measure(str(tmp_path))


def ringing_steps(rise_peak, fall_peak, tau=1e-6, hold=10e-6, step=5e-9):
    """Code 0, 63, 0 with a damped bump of the given height beyond each final level."""
    time, code, out = exponential_steps(0.1e-6, 0.1e-6, hold=hold, step=step)
    for index, (peak, direction) in enumerate(((rise_peak, 1), (fall_peak, -1)), start=1):
        after = time >= index * hold
        elapsed = time[after] - index * hold
        # t exp(-t / tau) peaks at tau with height tau / e
        out[after] += direction * peak * np.e * (elapsed / tau) * np.exp(-elapsed / tau)
    return time, code, out


def excursions(tmp_path, capsys, rise_peak, fall_peak):
    write(tmp_path, "settle.txt", channel_columns(*ringing_steps(rise_peak, fall_peak)))
    post_settle.measure(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    return float(figures["overshoot_mv"]), float(figures["undershoot_mv"])


def test_excursion_known_answer(tmp_path, capsys):
    overshoot, undershoot = excursions(tmp_path, capsys, 0.03, 0.2)
    assert overshoot == pytest.approx(30, abs=1)
    assert undershoot == pytest.approx(200, abs=2)


def test_excursion_edges_not_swapped(tmp_path, capsys):
    overshoot, undershoot = excursions(tmp_path, capsys, 0.2, 0.03)
    assert overshoot == pytest.approx(200, abs=2)
    assert undershoot == pytest.approx(30, abs=1)


def test_excursion_sign(tmp_path, capsys):
    # a bump toward the start level is no excursion beyond the final level
    overshoot, undershoot = excursions(tmp_path, capsys, -0.1, -0.1)
    assert overshoot == pytest.approx(0, abs=0.5)
    assert undershoot == pytest.approx(0, abs=0.5)


def kicked_steps(rise_kick, fall_kick, hold=10e-6, step=5e-9, delay=0.5e-6):
    """Code 0, 63, 0; OUT first moves the wrong way by a triangle of the given height, then steps."""
    time = np.arange(int(3 * hold / step)) * step
    code = np.asarray((0, 63, 0))[np.minimum((time / hold).astype(int), 2)]
    out = np.full_like(time, 0.3)
    for index, (height, direction) in enumerate(((rise_kick, 1), (fall_kick, -1)), start=1):
        begin = 0.3 if direction > 0 else 2.7
        target = 2.7 if direction > 0 else 0.3
        elapsed = time - index * hold
        inside = (elapsed >= 0) & (time < (index + 1) * hold)
        triangle = height * np.clip(1 - np.abs(elapsed - delay / 2) / (delay / 2), 0, None)
        step_part = np.where(elapsed > delay, (target - begin) * (1 - np.exp(-(elapsed - delay) / 0.2e-6)), 0)
        out[inside] = (begin - direction * triangle + step_part)[inside]
    return time, code, out


def kicks(tmp_path, capsys, rise_kick, fall_kick):
    write(tmp_path, "settle.txt", channel_columns(*kicked_steps(rise_kick, fall_kick)))
    post_settle.measure(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    return float(figures["rise_kick_mv"]), float(figures["fall_kick_mv"])


def test_kick_known_answer(tmp_path, capsys):
    rise, fall = kicks(tmp_path, capsys, 0.005, 0.06)
    assert rise == pytest.approx(5, abs=0.2)
    assert fall == pytest.approx(60, abs=0.5)


def test_kick_edges_not_swapped(tmp_path, capsys):
    rise, fall = kicks(tmp_path, capsys, 0.06, 0.005)
    assert rise == pytest.approx(60, abs=0.5)
    assert fall == pytest.approx(5, abs=0.2)


def test_kick_sign(tmp_path, capsys):
    # a move in the direction of the step is no kick
    rise, fall = kicks(tmp_path, capsys, -0.05, -0.05)
    assert rise == pytest.approx(0, abs=0.01)
    assert fall == pytest.approx(0, abs=0.01)


def climbing_steps(rise_back, fall_back, hold=10e-6, step=5e-9, rate=1e6, stall_at=0.5e-6, lasting=0.2e-6):
    """Code 0, 63, 0; OUT ramps at rate toward the new level, moves back by the given height over
    lasting from stall_at after the edge, then ramps on and stops at the new level."""
    time = np.arange(int(3 * hold / step)) * step
    code = np.asarray((0, 63, 0))[np.minimum((time / hold).astype(int), 2)]
    out = np.full_like(time, 0.3)
    for index, (back, direction) in enumerate(((rise_back, 1), (fall_back, -1)), start=1):
        begin = 0.3 if direction > 0 else 2.7
        elapsed = time - index * hold
        inside = (elapsed >= 0) & (time < (index + 1) * hold)
        travel = np.where(elapsed < stall_at, rate * elapsed,
                          np.where(elapsed < stall_at + lasting,
                                   rate * stall_at - back * (elapsed - stall_at) / lasting,
                                   rate * stall_at - back + rate * (elapsed - stall_at - lasting)))
        out[inside] = (begin + direction * np.clip(travel, 0, 2.4))[inside]
    return time, code, out


def reversals(tmp_path, capsys, waves):
    write(tmp_path, "settle.txt", channel_columns(*waves))
    post_settle.measure(str(tmp_path))
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.split("\n") if line)
    return float(figures["rise_reversal_mv"]), float(figures["fall_reversal_mv"])


def test_reversal_known_answer(tmp_path, capsys):
    rise, fall = reversals(tmp_path, capsys, climbing_steps(0.02, 0.1))
    assert rise == pytest.approx(20, abs=0.2)
    assert fall == pytest.approx(100, abs=0.5)


def test_reversal_edges_not_swapped(tmp_path, capsys):
    rise, fall = reversals(tmp_path, capsys, climbing_steps(0.1, 0.02))
    assert rise == pytest.approx(100, abs=0.5)
    assert fall == pytest.approx(20, abs=0.2)


def test_reversal_sign(tmp_path, capsys):
    # a spurt in the direction of the step is no reversal
    rise, fall = reversals(tmp_path, capsys, climbing_steps(-0.1, -0.1))
    assert rise == pytest.approx(0, abs=0.01)
    assert fall == pytest.approx(0, abs=0.01)


def test_reversal_leaves_the_kick_out(tmp_path, capsys):
    # the wrong-way triangle at the edge is the kick's, before a tenth of the step
    rise, fall = reversals(tmp_path, capsys, kicked_steps(0.06, 0.06))
    assert rise == pytest.approx(0, abs=0.01)
    assert fall == pytest.approx(0, abs=0.01)


def test_reversal_counts_a_return_from_beyond(tmp_path, capsys):
    # a 200 mV excursion beyond 0.3 V returns to within the band before the fall settles
    rise, fall = reversals(tmp_path, capsys, ringing_steps(0.0, 0.2))
    assert rise == pytest.approx(0, abs=0.01)
    assert fall == pytest.approx(198, abs=2)


def test_output_that_never_moves_fails(tmp_path):
    time, code, out = exponential_steps(0.5e-6, 0.5e-6)
    out[time >= 20e-6] = 2.7
    write(tmp_path, "settle.txt", channel_columns(time, code, out))
    with pytest.raises(DataError):
        post_settle.measure(str(tmp_path))
