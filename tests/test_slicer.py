"""The control section of the slicer bench against a stub with a known comparison point."""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "slicer.sp"
STUB = ROOT / "tests" / "cases" / "slicer_stub.cir"

FIGURES = ("shift_mv", "bracket_mv", "held_below_mv", "held_above_mv", "decided_right", "az_current_ua")


def set_param(text, name, value):
    line = re.compile(rf"^\.param {name} = \S+$", re.MULTILINE)
    assert len(line.findall(text)) == 1, f"{name} .param line not found in the stub"
    return line.sub(f".param {name} = {value}", text)


def run_bench(tmp_path, **params):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed or not on PATH"

    bench = BENCH.read_text()
    control = re.search(r"^\.control$.*?^\.endc$", bench, re.MULTILINE | re.DOTALL)
    assert control, "no .control section in the slicer bench"
    stub = STUB.read_text()
    for name, value in params.items():
        stub = set_param(stub, name, value)
    deck = tmp_path / "slicer.cir"
    deck.write_text(f"{stub}\n{control.group(0)}\n.end\n")

    result = subprocess.run([ngspice, "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    return result.returncode, figures, output


def test_shift_within_the_one_millivolt_cases(tmp_path):
    code, figures, output = run_bench(tmp_path, shift_mv=0.7)
    assert code == 0, output
    assert figures["shift_mv"] == pytest.approx(0.7, abs=0.01)
    assert figures["bracket_mv"] < 0.01
    assert figures["held_below_mv"] == pytest.approx(-1.0, abs=0.01)
    assert figures["held_above_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["decided_right"] == 1
    assert figures["az_current_ua"] == pytest.approx(1.8, rel=0.01)


def test_shift_below_the_one_millivolt_case(tmp_path):
    code, figures, output = run_bench(tmp_path, shift_mv=-2.5)
    assert code == 0, output
    assert figures["shift_mv"] == pytest.approx(-2.5, abs=0.05)
    assert figures["decided_right"] == 0


def test_shift_at_the_end_of_the_float(tmp_path):
    # 0.5 mV when az falls, 1.5 mV at the sample and 2.5 mV after 40 us
    code, figures, output = run_bench(tmp_path, shift_mv=0.5, drift_mv_per_us=0.05)
    assert code == 0, output
    assert figures["shift_mv"] == pytest.approx(2.5, abs=0.05)
    assert figures["decided_right"] == 0


def test_shift_out_of_the_bracket_fails(tmp_path):
    code, figures, output = run_bench(tmp_path, shift_mv=30)
    assert code != 0
    assert "shift_mv" not in figures
    assert "more than 20 mV above vref" in output


def test_falling_output_fails(tmp_path):
    code, figures, output = run_bench(tmp_path, gain=-300)
    assert code != 0
    assert "shift_mv" not in figures
