"""The logic bench's runner fails on a missing tool, a failed simulation, a garbled summary and a short run."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RUNNER = ROOT / "benches" / "logic" / "run_logic.py"

spec = importlib.util.spec_from_file_location("run_logic", RUNNER)
run_logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_logic)


def run_runner(tmp_path, path, *arguments):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "work"))
    if path is not None:
        env["PATH"] = str(path)
    return subprocess.run([sys.executable, str(RUNNER), *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def fake_tool(folder, name, text, status):
    folder.mkdir(exist_ok=True)
    tool = folder / name
    tool.write_text(f"#!/bin/sh\necho '{text}'\nexit {status}\n")
    tool.chmod(0o755)


def test_summary_parsed():
    log = "FAIL clock 79: offset 32.0000: code 63, expected 0\n" \
          "summary searches=339 decisions=2166 failures=1\n" \
          "kurtrim_sar_tb.sv:357: $finish called at 289720001000 (1ps)\n"
    assert run_logic.parse_summary(log, "failures", "searches") == {"failures": 1, "searches": 339}


@pytest.mark.parametrize("log", [
    "",
    "$finish called at 0 (1ps)\n",
    "summary searches=3 failures=\n",
    "summary searches=3 failures=x\n",
    "summary searches=3\n",
    "summary failures=0 trailing text\n",
    "summary failures=0\nsummary failures=0\n",
])
def test_garbled_summary_fails(log):
    with pytest.raises(run_logic.BenchError):
        run_logic.parse_summary(log, "failures")


def test_missing_simulator_fails(tmp_path):
    empty = tmp_path / "bin"
    empty.mkdir()
    result = run_runner(tmp_path, empty)
    assert result.returncode != 0
    assert "iverilog is not installed" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("text, status", [
    ("garbled", 0),
    ("summary failures=0", 0),
    ("summary failures=0 unknowns=0", 1),
])
def test_failed_simulation_fails(tmp_path, text, status):
    tools = tmp_path / "bin"
    fake_tool(tools, "iverilog", "", 0)
    fake_tool(tools, "vvp", text, status)
    result = run_runner(tmp_path, tools)
    assert result.returncode != 0, result.stdout
    assert "run_logic:" in result.stderr


# Counts against the plan of the reset test
RESET_PLAN = {"samples": 700, "planned_samples": 676, "completed": 4, "planned_completed": 4}


def test_planned_counts_met():
    run_logic.check_planned(run_logic.RESET_TOP, RESET_PLAN)


@pytest.mark.parametrize("changes", [
    {"completed": 3},
    {"samples": 675},
    {"completed": 0, "planned_completed": 0},
    {"samples": 0, "planned_samples": 0},
])
def test_short_run_fails(changes):
    with pytest.raises(run_logic.BenchError):
        run_logic.check_planned(run_logic.RESET_TOP, dict(RESET_PLAN, **changes))


def test_short_reset_test_fails(tmp_path):
    tools = tmp_path / "bin"
    fake_tool(tools, "iverilog", "", 0)
    fake_tool(tools, "vvp", "summary searches=9 planned_searches=9 failures=0 standbys=1 wakes=1 "
                            "calibration_ns=857500 samples=10 planned_samples=700 completed=1 "
                            "planned_completed=4 unknowns=0", 0)
    result = run_runner(tmp_path, tools)
    assert result.returncode != 0, result.stdout
    assert "planned" in result.stderr


@pytest.mark.parametrize("text", ["DECIDE", "DECIDE=", "decide=12", "DECIDE=x"])
def test_bad_parameter_refused(tmp_path, text):
    result = run_runner(tmp_path, None, "--parameter", text)
    assert result.returncode != 0
    assert " = " not in result.stdout


# Both testbenches follow the design's parameters, which may be set from
# DECIDE 10 to 12 and WAKE 1 to 3 after the settling and wake benches
@pytest.mark.parametrize("settings", [("DECIDE=10",), ("DECIDE=12",), ("WAKE=1",), ("WAKE=3", "DECIDE=12")])
def test_benches_follow_parameters(tmp_path, settings):
    arguments = [item for setting in settings for item in ("--parameter", setting)]
    result = run_runner(tmp_path, None, *arguments)
    assert result.returncode == 0, result.stderr
    assert "bench_failures = 0" in result.stdout
    assert "reset_unknowns = 0" in result.stdout
