"""Trim search logic in ngspice d_cosim and in Icarus."""

import math
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "sar_cosim.cir"
TESTBENCH = ROOT / "tests" / "cases" / "kurtrim_sar_tb.sv"
RTL = ROOT / "rtl" / "kurtrim_sar.sv"
LIBRARY = Path("build") / "cosim" / "kurtrim_sar_cosim.so"

CLOCK_PERIOD = 10e-6
STEP_MV = 1.0
SEARCH_CLOCKS = 53
DONE_DELAY_CLOCKS = 2

RESULT_NAMES = (
    "ten_rise",
    "tcal_rise",
    "tcal_fall",
    "tdone_rise",
    "code_reset_min",
    "code_reset_max",
    "code_hold_min",
    "code_hold_max",
    "code_final",
    "trimmed_final",
)

OFFSETS_MV = (0.3, -0.3, 7.2, -7.7, 20.6, -25.4, 32.2, -31.3, 33.0, -32.0, 45.0, -45.0)


def require_tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed or not on PATH"
    return path


def ideal_code(offset_mv):
    code = math.floor(32.5 - offset_mv / STEP_MV)
    return min(max(code, 0), 63)


def run(command, cwd):
    return subprocess.run(command, cwd=cwd, capture_output=True, text=True)


def run_deck(offset_mv, tmp_path):
    ngspice = require_tool("ngspice")
    assert (ROOT / LIBRARY).is_file(), (
        f"{LIBRARY} is missing, run 'make cosim' in the project root first"
    )

    text = DECK.read_text()
    param = re.compile(r"^\.param offset_mv = \S+$", re.MULTILINE)
    assert len(param.findall(text)) == 1, "offset_mv .param line not found in the deck"
    deck = tmp_path / f"sar_cosim_{offset_mv:+.1f}.cir"
    deck.write_text(param.sub(f".param offset_mv = {offset_mv}", text))

    # The library path in the deck is relative to the project root
    result = run([ngspice, "-b", str(deck)], ROOT)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "failed to load" not in output, output

    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"(\w+) = (.*)", line.strip())
        if match and match.group(1) in RESULT_NAMES:
            values[match.group(1)] = match.group(2)
    missing = [name for name in RESULT_NAMES if name not in values]
    assert not missing, f"no result for {missing}\n{output}"

    try:
        return {name: float(value) for name, value in values.items()}
    except ValueError:
        pytest.fail(f"unparsed result in {values}\n{output}")


@pytest.mark.parametrize("offset_mv", OFFSETS_MV)
def test_cosim_search(offset_mv, tmp_path):
    result = run_deck(offset_mv, tmp_path)
    expected = ideal_code(offset_mv)

    assert result["code_reset_min"] == pytest.approx(32, abs=0.01)
    assert result["code_reset_max"] == pytest.approx(32, abs=0.01)

    assert round(result["code_final"]) == expected
    assert result["code_final"] == pytest.approx(expected, abs=0.01)
    assert result["code_hold_min"] == pytest.approx(expected, abs=0.01)
    assert result["code_hold_max"] == pytest.approx(expected, abs=0.01)
    if 0 <= 32.5 - offset_mv / STEP_MV < 64:
        assert abs(result["trimmed_final"]) <= 0.5e-3 * STEP_MV + 1e-9

    cal_clocks = (result["tcal_fall"] - result["ten_rise"]) / CLOCK_PERIOD
    assert abs(cal_clocks - SEARCH_CLOCKS) <= 1, f"cal fell {cal_clocks:.2f} clocks after en"
    assert result["tcal_rise"] < result["tcal_fall"]

    done_clocks = (result["tdone_rise"] - result["tcal_fall"]) / CLOCK_PERIOD
    assert done_clocks == pytest.approx(DONE_DELAY_CLOCKS, abs=0.05)


def test_rtl_icarus(tmp_path):
    iverilog = require_tool("iverilog")
    vvp = require_tool("vvp")
    image = tmp_path / "kurtrim_sar_tb.vvp"

    compiled = run([iverilog, "-g2012", "-o", str(image), str(TESTBENCH), str(RTL)], ROOT)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr

    result = run([vvp, "-n", str(image)], ROOT)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "unknown output" not in output, output
    assert "PASS" in output.splitlines(), output
