"""The logic bench's runner fails on a missing tool, a failed simulation and a garbled summary."""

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


def run_runner(tmp_path, path):
    env = dict(os.environ, PATH=str(path), SIGNOFF_DIR=str(tmp_path / "work"))
    return subprocess.run([sys.executable, str(RUNNER)], cwd=ROOT, env=env,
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
    assert run_logic.parse_summary(log, "failures") == 1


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
