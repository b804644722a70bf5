import json
import math

import numpy as np
import pytest

from model import nikgam_model as model
from model import studies
from model.blocks import DataError

CODES = model.CODES


def parameters(slew_rise=1e6, slew_fall=1e6, gbw=20e6, pole=math.inf, errors=0.0):
    rho = (np.arange(CODES) / (CODES - 1)) ** model.GAMMA
    volts = np.linspace(0.3, 2.7, 25)
    return {
        "corner": "tt",
        "rho": rho.tolist(),
        "r_string": 240e3,
        "tau_sel": [1e-9] * CODES,
        "volts": volts.tolist(),
        "errors": (np.zeros_like(volts) + errors).tolist(),
        "buffer_inputs": [0.3, 1.5, 2.7],
        "gbw": [gbw] * 3,
        "pole": [pole] * 3,
        "slew_rise": slew_rise,
        "slew_fall": slew_fall,
    }


def write(path, content):
    path.write_text(content if isinstance(content, str) else json.dumps(content))
    return str(path)


# parameters file

def test_parameters_read_back(tmp_path):
    read = studies.read_parameters(write(tmp_path / "model_parameters.json", parameters()), "tt")
    assert read["slew_rise"] == 1e6


def test_infinite_pole_is_accepted(tmp_path):
    path = tmp_path / "model_parameters.json"
    json.dump(parameters(), path.open("w"))
    assert "Infinity" in path.read_text()
    assert studies.read_parameters(str(path))["pole"][0] == math.inf


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(DataError, match="no such file"):
        studies.read_parameters(str(tmp_path / "model_parameters.json"))


def test_garbled_parameters_fail(tmp_path):
    with pytest.raises(DataError, match="not JSON"):
        studies.read_parameters(write(tmp_path / "p.json", '{"rho": [0, 0.5,'))
    with pytest.raises(DataError, match="not a table"):
        studies.read_parameters(write(tmp_path / "p.json", "[1, 2]"))


def test_incomplete_parameters_fail(tmp_path):
    broken = parameters()
    del broken["slew_fall"]
    with pytest.raises(DataError, match="slew_fall"):
        studies.read_parameters(write(tmp_path / "p.json", broken))
    short = parameters()
    short["rho"] = short["rho"][:-1]
    with pytest.raises(DataError, match="rho"):
        studies.read_parameters(write(tmp_path / "p.json", short))
    text = parameters()
    text["gbw"] = ["fast"] * 3
    with pytest.raises(DataError, match="not numeric"):
        studies.read_parameters(write(tmp_path / "p.json", text))
    negative = parameters(slew_fall=-1e6)
    with pytest.raises(DataError, match="positive"):
        studies.read_parameters(write(tmp_path / "p.json", negative))


def test_parameters_of_another_corner_fail(tmp_path):
    with pytest.raises(DataError, match="ss_cold"):
        studies.read_parameters(write(tmp_path / "p.json", parameters()), "ss_cold")


# transitions and settling

def test_every_ordered_pair_once():
    start, final = studies.transitions()
    assert len(start) == CODES * (CODES - 1) == 4032
    assert not np.any(start == final)
    assert len(set(zip(start.tolist(), final.tolist()))) == 4032


def test_loop_interpolation():
    gbw, pole = studies.loop_at(np.array([0.5, 0.25]), [0, 1], [1e6, 3e6], [1e6, 4e6])
    assert gbw == pytest.approx([2e6, 1.5e6])
    assert pole[0] == pytest.approx(1 / (0.5 * (1e-6 + 0.25e-6)))
    _, pole = studies.loop_at(np.array([0.5, 0.0]), [0, 1], [1e6, 1e6], [math.inf, 2e6])
    assert pole[0] == pytest.approx(4e6)
    _, pole = studies.loop_at(np.array([0.5]), [0, 1], [1e6, 1e6], [math.inf, math.inf])
    assert np.isinf(pole[0])


def test_slew_limited_settling_times():
    # 2.4 V at 1 V/us, then about 11 ns of linear tail: 2.403 us
    setup = parameters(slew_rise=1e6, slew_fall=0.5e6)
    _, _, _, outs = studies.levels(setup)
    start, final, times = studies.settling_times(setup, outs)
    span = outs[-1] - outs[0]
    assert studies.time_of(start, final, times, 0, 63) == pytest.approx(span / 1e6, rel=0.01)
    assert studies.time_of(start, final, times, 63, 0) == pytest.approx(span / 0.5e6, rel=0.01)
    assert studies.slowest(start, final, times)[:2] == (63, 0)


def test_slowest_picks_the_largest_in_either_order():
    start, final = np.array([0, 5, 9]), np.array([63, 2, 1])
    assert studies.slowest(start, final, np.array([3e-6, 1e-6, 2e-6])) == (0, 63, 3e-6)
    assert studies.slowest(start, final, np.array([1e-6, 2e-6, 3e-6])) == (9, 1, 3e-6)


def test_unsettled_transition_fails():
    setup = parameters(slew_rise=0.1e6, slew_fall=0.1e6)
    _, _, _, outs = studies.levels(setup)
    with pytest.raises(ValueError, match="not settled"):
        studies.settling_times(setup, outs)


# statistics

def test_distribution_known_answer():
    figures = studies.distribution(np.arange(1, 102), percentiles=(1, 50, 90))
    assert figures["mean"] == 51
    assert figures["sigma"] == pytest.approx(math.sqrt(101 * 102 / 12))
    assert figures["least"] == 1 and figures["greatest"] == 101
    assert figures["percentiles"] == {1: 2, 50: 51, 90: 91}


def test_distribution_order_does_not_matter():
    values = np.array([4.0, -2.0, 7.0, 1.0])
    assert studies.distribution(values) == studies.distribution(values[::-1])
    assert studies.distribution(values)["least"] == -2
    assert studies.distribution(values)["greatest"] == 7


def test_distribution_refuses_bad_values():
    with pytest.raises(ValueError):
        studies.distribution([1.0])
    with pytest.raises(ValueError):
        studies.distribution([1.0, math.nan])


def test_group_worst():
    values = np.array([1, 5, 2, 8, 3, 0, 9])
    assert studies.group_worst(values, 3).tolist() == [5, 8]
    assert studies.group_worst(values, 3, highest=False).tolist() == [1, 0]
    with pytest.raises(ValueError):
        studies.group_worst(values, 8)


def test_worst_errors_keep_the_sign_out():
    law = model.law(np.arange(CODES), 0.3, 2.7)
    outs = np.vstack([law, law])
    outs[0, 10] += 2e-3
    outs[0, 20] -= 3e-3
    outs[1, 10] += 3e-3
    outs[1, 20] -= 2e-3
    assert studies.worst_errors(outs, 0.3, 2.7) == pytest.approx([3e-3, 3e-3])


def test_smallest_steps():
    law = model.law(np.arange(CODES), 0.3, 2.7)
    outs = np.vstack([law, law])
    outs[0, 30] = outs[0, 29] - 1e-3
    outs[1, 1] = outs[1, 0] - 1e-4
    assert studies.smallest_steps(outs) == pytest.approx([-1e-3, -1e-4])
    assert studies.smallest_steps(law) == pytest.approx([law[1] - law[0]])


# mismatch draws

def test_segment_sigmas_known_answer():
    sigmas = studies.segment_sigmas([[0, 1, 3], [0, 1.2, 3]])
    shares = np.array([[1 / 3, 2 / 3], [0.4, 0.6]])
    expected = np.abs(shares[0] - shares[1]) / math.sqrt(2) / shares.mean(axis=0)
    assert sigmas == pytest.approx(expected)
    assert sigmas[0] == pytest.approx(0.1286, rel=1e-3)


def test_segment_sigmas_need_samples():
    with pytest.raises(ValueError):
        studies.segment_sigmas([[0, 1, 3]])


def test_offset_draws_carry_the_sample_covariance():
    deviations = studies.offset_deviations([[3, 1], [1, 1], [2, 4]])
    assert deviations.tolist() == [[1, -1], [-1, -1], [0, 2]]
    assert studies.draw_offsets(deviations, [[1, 0, 0]]) == pytest.approx(np.array([[1, -1]]) / math.sqrt(2))

    normal = np.random.default_rng(1).standard_normal((200000, 3))
    draws = studies.draw_offsets(deviations, normal)
    assert np.cov(draws.T) == pytest.approx(np.cov(np.array([[3, 1], [1, 1], [2, 4]]).T), abs=0.02)


def test_interpolation_weights_match_interp():
    inputs = np.array([0.5, 1.5, 2.5])
    points = np.array([0.3, 0.5, 1.0, 2.0, 2.7])
    values = np.array([3.0, -1.0, 2.0])
    weights = studies.interpolation_weights(points, inputs)
    assert weights @ values == pytest.approx(np.interp(points, inputs, values))
    assert weights @ values == pytest.approx([3, 3, 1, 0.5, 2])


def test_draws_move_the_levels_by_the_offset():
    setup = parameters()
    inputs = np.array([0.3, 2.7])
    deviations = np.array([[1e-3, 1e-3], [-1e-3, -1e-3]])
    vlow, vhigh, outs = studies.draw_levels(setup, np.zeros(CODES - 1), inputs, deviations, 2000, 5)
    _, _, _, nominal = studies.levels(setup)
    shift = outs - nominal
    assert np.allclose(shift, shift[:, :1], atol=1e-12)
    assert np.std(shift[:, 0]) == pytest.approx(math.sqrt(2) * 1e-3, rel=0.05)


def test_draws_repeat_with_the_seed():
    setup = parameters()
    sigmas = np.full(CODES - 1, 0.01)
    deviations = np.array([[1e-3, 0], [-1e-3, 0]])
    first = studies.draw_levels(setup, sigmas, [0.3, 2.7], deviations, 50, 7)[2]
    second = studies.draw_levels(setup, sigmas, [0.3, 2.7], deviations, 50, 7)[2]
    assert np.array_equal(first, second)


# sample folders

def write_taps(folder, taps):
    folder.mkdir()
    names = ["v(vlow)"] + [f"v(t{code})" for code in range(1, CODES - 1)] + ["v(vhigh)"]
    folder.joinpath("taps.txt").write_text(" v-sweep " + " ".join(names) + "\n 0 " +
                                           " ".join(f"{value:.9e}" for value in taps) + "\n")


def test_sample_taps_read_in_order(tmp_path):
    law = model.law(np.arange(CODES), 0.3, 2.7)
    for number in (1, 2, 3):
        write_taps(tmp_path / f"tt_sample_{number}", law + number * 1e-3)
    write_taps(tmp_path / "tt", law)
    taps = studies.read_sample_taps(str(tmp_path), "tt", 3)
    assert taps[:, 0] == pytest.approx(0.3 + np.array([1, 2, 3]) * 1e-3)


def test_missing_sample_fails(tmp_path):
    law = model.law(np.arange(CODES), 0.3, 2.7)
    for number in (1, 3):
        write_taps(tmp_path / f"tt_sample_{number}", law)
    with pytest.raises(DataError, match="need 1 to 3"):
        studies.read_sample_taps(str(tmp_path), "tt", 3)
    with pytest.raises(DataError, match="no such run folder"):
        studies.read_sample_taps(str(tmp_path / "absent"), "tt", 3)


def write_offset(folder, vin, offset):
    folder.mkdir()
    time = np.linspace(0, 30e-6, 301)
    rows = "\n".join(f" {t:.9e} {vin + offset:.9e} {vin:.9e} 1.3e-4" for t in time)
    folder.joinpath("offset.txt").write_text(" time v(out) v(inp) idd\n" + rows + "\n")


def test_sample_offsets_known_answer(tmp_path):
    for vin in (0.5, 2.5):
        for number in (1, 2):
            write_offset(tmp_path / f"tt_vin_{vin}_sample_{number}", vin, number * 1e-3 * (1 if vin < 1 else -1))
    inputs, offsets = studies.read_sample_offsets(str(tmp_path), "tt", 2)
    assert inputs.tolist() == [0.5, 2.5]
    assert offsets == pytest.approx(np.array([[1e-3, -1e-3], [2e-3, -2e-3]]))


def test_sample_offsets_missing_at_one_input_fail(tmp_path):
    write_offset(tmp_path / "tt_vin_0.5_sample_1", 0.5, 0)
    write_offset(tmp_path / "tt_vin_0.5_sample_2", 0.5, 0)
    write_offset(tmp_path / "tt_vin_2.5_sample_1", 2.5, 0)
    with pytest.raises(DataError, match="at 2.5 V"):
        studies.read_sample_offsets(str(tmp_path), "tt", 2)


def test_garbled_offset_table_fails(tmp_path):
    for vin in (0.5, 2.5):
        write_offset(tmp_path / f"tt_vin_{vin}_sample_1", vin, 0)
    (tmp_path / "tt_vin_2.5_sample_1" / "offset.txt").write_text(" time v(out) v(inp)\n 0 1.5\n")
    with pytest.raises(DataError):
        studies.read_sample_offsets(str(tmp_path), "tt", 1)


# whole study

def test_levels_study_fails_without_a_corner(tmp_path, capsys):
    (tmp_path / "tt").mkdir()
    write(tmp_path / "tt" / "model_parameters.json", parameters())
    with pytest.raises(SystemExit) as stop:
        studies.main(["levels", "--run", str(tmp_path), "--corners", "tt", "ss_cold", "--out", str(tmp_path)])
    assert stop.value.code == 1
    assert "ss_cold" in capsys.readouterr().err


def test_levels_study_reports_a_missed_limit(tmp_path, capsys):
    (tmp_path / "tt").mkdir()
    write(tmp_path / "tt" / "model_parameters.json", parameters(slew_rise=0.4e6, slew_fall=1e6))
    with pytest.raises(SystemExit) as stop:
        studies.main(["levels", "--run", str(tmp_path), "--corners", "tt", "--out", str(tmp_path)])
    assert stop.value.code == 1
    out = capsys.readouterr().out
    assert "settle_max_us = 5.99" in out and "from code 0 to 63" in out
    assert "LIMITS MISSED" in out
