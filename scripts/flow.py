#!/usr/bin/env python3
"""Take the sequencer through the stock OpenROAD flow and print its violations and slacks."""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = "nikgam_seq"
PLATFORM = "sky130hd"

PERIOD_NS = 20.0
DERATES = {"early": 0.95, "late": 1.05}
CORNERS = {"slow", "fast"}

# a slack this large means that no path was timed
SLACK_LIMIT_NS = 1000.0


class FlowError(Exception):
    pass


def read_metrics(path, keys):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FlowError(f"{path}: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")

    values = {}
    for key in keys:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise FlowError(f"{path}: {key} is missing or not a number ({value!r})")
        values[key] = value
    return values


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"{path}: {error}") from error


def check_conditions(log_dir, sdc_path):
    """The final report must time both corners on extracted parasitics, at the period and derates."""
    report = read_text(os.path.join(log_dir, "6_report.log"))
    corners = set(re.findall(r"^read_liberty -corner (\S+) ", report, re.MULTILINE))
    if corners != CORNERS:
        raise FlowError(f"final report loaded corners {sorted(corners)}, not {sorted(CORNERS)}")
    if "RCX-0045" not in report:
        raise FlowError("final report ran without extracted parasitics")

    sdc = read_text(sdc_path)
    try:
        periods = [float(value) for value in re.findall(r"^create_clock .*-period (\S+)", sdc, re.MULTILINE)]
        derates = {kind: float(value) for kind, value in
                   re.findall(r"^set_timing_derate -(early|late) (\S+)\s*$", sdc, re.MULTILINE)}
    except ValueError as error:
        raise FlowError(f"{sdc_path}: {error}") from error
    if periods != [PERIOD_NS]:
        raise FlowError(f"{sdc_path}: clock periods {periods}, not [{PERIOD_NS}]")
    if derates != DERATES:
        raise FlowError(f"{sdc_path}: derates {derates}, not {DERATES}")


def read_figures(log_dir, sdc_path):
    check_conditions(log_dir, sdc_path)
    route = read_metrics(os.path.join(log_dir, "5_2_route.json"),
                         ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
    finish = read_metrics(os.path.join(log_dir, "6_report.json"),
                          ["finish__timing__setup__ws", "finish__timing__hold__ws"])

    counts = list(route.values())
    if any(count < 0 or count != int(count) for count in counts):
        raise FlowError(f"violation counts are not whole numbers: {counts}")

    setup = finish["finish__timing__setup__ws"]
    hold = finish["finish__timing__hold__ws"]
    for name, slack in (("setup", setup), ("hold", hold)):
        if abs(slack) >= SLACK_LIMIT_NS:
            raise FlowError(f"{name} slack of {slack} ns: no path was timed")

    return {
        "violations": int(sum(counts)),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
    }


def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isdir(flow_home):
        raise FlowError("FLOW_HOME does not name the OpenROAD flow")

    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    command = ["make", "-C", flow_home,
               f"DESIGN_CONFIG={os.path.join(ROOT, 'flow', 'config.mk')}",
               f"WORK_HOME={work}", "NUM_CORES=2"]

    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(os.path.join(work, "flow.log"), "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=ROOT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime + after.ru_stime) - (before.ru_utime + before.ru_stime)

    if result.returncode != 0:
        raise FlowError(f"the flow stopped with status {result.returncode}, see {work}/flow.log")
    return wall, cpu


def main():
    work = os.path.join(os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build")), "flow")
    try:
        wall, cpu = run_flow(os.path.abspath(work))
        figures = read_figures(os.path.join(work, "logs", PLATFORM, DESIGN, "base"),
                               os.path.join(work, "results", PLATFORM, DESIGN, "base", "6_final.sdc"))
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"wall_s = {wall:.0f}")
    print(f"cpu_s = {cpu:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
