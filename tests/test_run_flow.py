"""Flow script: how it reads the flow's slack, metrics and DRC count, and how it fails, without running ORFS."""

import importlib.util
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run_flow.py"

specification = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(specification)
specification.loader.exec_module(run_flow)

SLACK_TEXT = "[INFO] reading\nsetup_slack_ns = 1.4044175109265378\nhold_slack_ns = 0.09025130898073863\n"
ROUTE_METRICS = {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}

# Stand-in for the ORFS Makefile: the slack step prints good lines, other steps write nothing
FAKE_MAKEFILE = """\
all:
drc:
run:
\t@echo 'setup_slack_ns = 1.5'
\t@echo 'hold_slack_ns = 0.1'
"""


# Slack lines
def test_slack_is_read():
    assert run_flow.parse_slack(SLACK_TEXT) == pytest.approx(
        {"setup_slack_ns": 1.4044175109265378, "hold_slack_ns": 0.09025130898073863})


@pytest.mark.parametrize("value", ["1.4.4", "nan", "inf", "-", "1_000", "1e30", "12abc"])
def test_garbled_slack_fails(value):
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_slack(SLACK_TEXT.replace("0.09025130898073863", value))


def test_missing_or_repeated_slack_fails():
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_slack(SLACK_TEXT.replace("hold_slack_ns", "hold_slack"))
    with pytest.raises(run_flow.FlowError):
        run_flow.parse_slack(SLACK_TEXT + "setup_slack_ns = 2.0\n")


# Route metrics and DRC count
def test_route_violations_add_up(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(ROUTE_METRICS))
    assert run_flow.read_route_violations(path) == 3


@pytest.mark.parametrize("value", [None, "N/A", 1.5, -1, True])
def test_bad_route_metric_fails(tmp_path, value):
    metrics = dict(ROUTE_METRICS, detailedroute__antenna__violating__nets=value)
    if value is None:
        del metrics["detailedroute__antenna__violating__nets"]
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps(metrics))
    with pytest.raises(run_flow.FlowError):
        run_flow.read_route_violations(path)


def test_missing_or_broken_route_metrics_fail(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_route_violations(tmp_path / "missing.json")
    path = tmp_path / "5_2_route.json"
    path.write_text('{"detailedroute__route__drc_errors": ')
    with pytest.raises(run_flow.FlowError):
        run_flow.read_route_violations(path)


@pytest.mark.parametrize("text, count", [("0\n", 0), ("17", 17)])
def test_drc_count_is_read(tmp_path, text, count):
    path = tmp_path / "6_drc_count.rpt"
    path.write_text(text)
    assert run_flow.read_drc_count(path) == count


@pytest.mark.parametrize("text", ["", "-1", "3 errors", "2.0"])
def test_garbled_drc_count_fails(tmp_path, text):
    path = tmp_path / "6_drc_count.rpt"
    path.write_text(text)
    with pytest.raises(run_flow.FlowError):
        run_flow.read_drc_count(path)


def test_missing_drc_count_fails(tmp_path):
    with pytest.raises(run_flow.FlowError):
        run_flow.read_drc_count(tmp_path / "6_drc_count.rpt")


# Whole script on a stand-in flow
def run_script(flow_home, work):
    environment = dict(os.environ, FLOW_HOME=str(flow_home))
    return subprocess.run([sys.executable, str(SCRIPT), "--work", str(work)], cwd=ROOT,
                          env=environment, capture_output=True, text=True)


def test_failing_make_fails_quietly(tmp_path):
    (tmp_path / "Makefile").write_text("all:\n\t@exit 3\n")
    result = run_script(tmp_path, tmp_path / "work")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow.log" in result.stderr


def test_missing_metrics_fail_quietly(tmp_path):
    (tmp_path / "Makefile").write_text(FAKE_MAKEFILE)
    result = run_script(tmp_path, tmp_path / "work")
    assert result.returncode != 0
    assert result.stdout == ""
    assert "5_2_route.json" in result.stderr


def test_used_work_folder_is_refused(tmp_path):
    (tmp_path / "Makefile").write_text(FAKE_MAKEFILE)
    work = tmp_path / "work"
    work.mkdir()
    (work / "old.log").write_text("")
    result = run_script(tmp_path, work)
    assert result.returncode != 0
    assert result.stdout == ""
