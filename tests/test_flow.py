import json
import os
import shutil

import pytest

import flow
from flow import FlowError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "flow")


def copy_case(name, tmp_path):
    target = tmp_path / name
    shutil.copytree(os.path.join(CASES, name), target)
    return target


def read(case):
    return flow.read_figures(case, os.path.join(case, "6_final.sdc"))


def edit_text(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def rewrite(path, **changes):
    metrics = json.loads(path.read_text())
    metrics.update(changes)
    path.write_text(json.dumps(metrics))


def test_clean_run():
    figures = read(os.path.join(CASES, "clean"))
    assert figures == {"violations": 0, "setup_slack_ns": 3.63287, "hold_slack_ns": 0.0981691}


def test_failing_run_keeps_signs_and_counts():
    figures = read(os.path.join(CASES, "failing"))
    assert figures["violations"] == 5
    assert figures["setup_slack_ns"] == -0.61
    assert figures["hold_slack_ns"] == -0.025


def test_setup_and_hold_are_not_swapped(tmp_path):
    case = copy_case("clean", tmp_path)
    rewrite(case / "6_report.json", finish__timing__setup__ws=1.5, finish__timing__hold__ws=0.2)
    figures = read(case)
    assert figures["setup_slack_ns"] == 1.5
    assert figures["hold_slack_ns"] == 0.2


def test_antenna_violations_count(tmp_path):
    case = copy_case("clean", tmp_path)
    rewrite(case / "5_2_route.json", detailedroute__antenna__violating__nets=4)
    assert read(case)["violations"] == 4


def test_garbled_report_fails():
    with pytest.raises(FlowError):
        read(os.path.join(CASES, "garbled"))


def test_missing_report_fails(tmp_path):
    case = copy_case("clean", tmp_path)
    os.remove(case / "5_2_route.json")
    with pytest.raises(FlowError):
        read(case)


@pytest.mark.parametrize("value", [None, "0", True, float("nan")])
def test_unreadable_figure_fails(tmp_path, value):
    case = copy_case("clean", tmp_path)
    rewrite(case / "6_report.json", finish__timing__hold__ws=value)
    with pytest.raises(FlowError):
        read(case)


def test_missing_figure_fails(tmp_path):
    case = copy_case("clean", tmp_path)
    metrics = json.loads((case / "5_2_route.json").read_text())
    del metrics["detailedroute__route__drc_errors"]
    (case / "5_2_route.json").write_text(json.dumps(metrics))
    with pytest.raises(FlowError):
        read(case)


def test_untimed_design_fails(tmp_path):
    case = copy_case("clean", tmp_path)
    rewrite(case / "6_report.json", finish__timing__setup__ws=1e30)
    with pytest.raises(FlowError):
        read(case)


def test_fractional_count_fails(tmp_path):
    case = copy_case("clean", tmp_path)
    rewrite(case / "5_2_route.json", detailedroute__route__drc_errors=0.5)
    with pytest.raises(FlowError):
        read(case)


def test_one_corner_fails(tmp_path):
    case = copy_case("clean", tmp_path)
    edit_text(case / "6_report.log", "read_liberty -corner fast ", "read_liberty -corner slow ")
    with pytest.raises(FlowError):
        read(case)


def test_estimated_parasitics_fail(tmp_path):
    case = copy_case("clean", tmp_path)
    edit_text(case / "6_report.log", "RCX-0045", "RCX-0000")
    with pytest.raises(FlowError):
        read(case)


def test_missing_derate_fails(tmp_path):
    case = copy_case("clean", tmp_path)
    edit_text(case / "6_final.sdc", "set_timing_derate -late 1.0500\n", "")
    with pytest.raises(FlowError):
        read(case)


def test_swapped_derates_fail(tmp_path):
    case = copy_case("clean", tmp_path)
    edit_text(case / "6_final.sdc", "-early 0.9500", "-early 1.0500")
    edit_text(case / "6_final.sdc", "-late 1.0500", "-late 0.9500")
    with pytest.raises(FlowError):
        read(case)


def test_other_period_fails(tmp_path):
    case = copy_case("clean", tmp_path)
    edit_text(case / "6_final.sdc", "-period 20.0000", "-period 40.0000")
    with pytest.raises(FlowError):
        read(case)


def test_missing_constraints_fail(tmp_path):
    case = copy_case("clean", tmp_path)
    os.remove(case / "6_final.sdc")
    with pytest.raises(FlowError):
        read(case)
