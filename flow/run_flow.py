#!/usr/bin/env python3
"""Runs kurtrim_sar through the stock ORFS flow and prints its slack and violations."""
import argparse
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent
RESULT_PATH = "sky130hd/kurtrim_sar/base"
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"

# A slack this large means that nothing was timed
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def run_make(flow_home, work, targets, log):
    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
               f"WORK_HOME={work}", *targets]
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(log, "w") as output:
        code = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=environment).returncode
    if code != 0:
        raise FlowError(f"make {' '.join(targets)} failed with exit code {code}, log in {log}")


def parse_slack(text):
    slack = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise FlowError(f"expected one {name} line from the slack script, found {len(values)}")
        if not re.fullmatch(NUMBER, values[0]):
            raise FlowError(f"{name} is not a number: {values[0]!r}")
        value = float(values[0])
        if not math.isfinite(value) or abs(value) >= LARGEST_SLACK_NS:
            raise FlowError(f"{name} of {values[0]} means no path was timed")
        slack[name] = value
    return slack


def read_route_violations(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read route metrics {path}: {error}")
    total = 0
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key)
        if type(value) is not int or value < 0:
            raise FlowError(f"{key} in {path} is {value!r}, not a count")
        total += value
    return total


def read_drc_count(path):
    try:
        text = Path(path).read_text().strip()
    except OSError as error:
        raise FlowError(f"cannot read DRC count {path}: {error}")
    if not text.isdigit():
        raise FlowError(f"DRC count in {path} is {text!r}, not a count")
    return int(text)


def run(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not point at the ORFS flow folder")
    work.mkdir(parents=True, exist_ok=True)
    if any(work.iterdir()):
        raise FlowError(f"work folder {work} is not empty, and old results could stand in for new ones")

    # Flow, DRC and slack
    run_make(flow_home, work, [], work / "flow.log")
    run_make(flow_home, work, ["drc"], work / "drc.log")
    slack_log = work / "slack.log"
    run_make(flow_home, work, ["run", f"RUN_SCRIPT={FLOW_DIR / 'slack.tcl'}"], slack_log)

    slack = parse_slack(slack_log.read_text())
    violations = (read_route_violations(work / "logs" / RESULT_PATH / "5_2_route.json")
                  + read_drc_count(work / "reports" / RESULT_PATH / "6_drc_count.rpt"))
    return slack["setup_slack_ns"], slack["hold_slack_ns"], violations


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, help="ORFS work folder, new or empty")
    arguments = parser.parse_args()
    if arguments.work:
        work = arguments.work.resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = Path(tempfile.mkdtemp(prefix="kurtrim_flow_", dir="/tmp"))

    try:
        setup, hold, violations = run(work)
    except FlowError as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
