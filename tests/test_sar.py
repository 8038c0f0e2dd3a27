"""Trim search logic in ngspice d_cosim."""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import pytest  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import rawfile  # noqa: E402

DECK = ROOT / "tests" / "cases" / "sar_cosim.cir"
LIBRARY = Path("build") / "cosim" / "kurtrim_sar_cosim.so"

CLOCK_PERIOD = 10e-6
STEP_MV = 1.0
SEARCH_CLOCKS = 53
DONE_DELAY_CLOCKS = 2
VDD = 1.8
SYNC_CLOCKS = 2
AZ_LEAD_CLOCKS = 2

# az per clock from the rise of cal: SETTLE less its last two clocks, then the
# first two clocks of each of the six bit windows
AZ_SCHEDULE = [1] * 14 + [0] * 2 + ([1] * 2 + [0] * 4) * 6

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
    text = param.sub(f".param offset_mv = {offset_mv}", text)
    write = re.compile(r"^write sar_cosim\.raw ", re.MULTILINE)
    assert len(write.findall(text)) == 1, "write line not found in the deck"
    waveforms = tmp_path / "sar_cosim.raw"
    text = write.sub(f"write {waveforms} ", text)
    deck = tmp_path / f"sar_cosim_{offset_mv:+.1f}.cir"
    deck.write_text(text)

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
        results = {name: float(value) for name, value in values.items()}
    except ValueError:
        pytest.fail(f"unparsed result in {values}\n{output}")
    return results, waveforms


def rising_edges(time, signal, threshold):
    above = signal > threshold
    index = np.flatnonzero(~above[:-1] & above[1:])
    fraction = (threshold - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def clock_states(waveforms):
    """Levels of cal, az and the code 1 us after every rising clock edge."""
    names = ("v(clk_a)", "v(cal_a)", "v(az_a)", "v(code)")
    plot = rawfile.read_plot(waveforms, "time", *names)
    time = plot.vector("time")
    clock, cal, az, code = (plot.vector(name) for name in names)

    edges = rising_edges(time, clock, VDD / 2)
    assert len(edges) > SEARCH_CLOCKS + 10, f"only {len(edges)} clock edges"
    after = edges + 0.1 * CLOCK_PERIOD
    states = {
        "cal": np.interp(after, time, cal) > VDD / 2,
        "az": np.interp(after, time, az) > VDD / 2,
        "code": np.rint(np.interp(after, time, code)).astype(int),
    }
    az_without_cal = (az > VDD / 2) & (cal < VDD / 2)
    return states, az_without_cal


@pytest.mark.parametrize("offset_mv", OFFSETS_MV)
def test_cosim_search(offset_mv, tmp_path):
    result, _ = run_deck(offset_mv, tmp_path)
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


@pytest.mark.parametrize("offset_mv", (0.3, -0.3, 20.6, -25.4))
def test_cosim_auto_zero(offset_mv, tmp_path):
    _, waveforms = run_deck(offset_mv, tmp_path)
    states, az_without_cal = clock_states(waveforms)
    cal, az, code = states["cal"], states["az"], states["code"]

    assert not az_without_cal.any(), "az is high while cal is low"

    first = int(np.argmax(cal))
    assert cal[first], "cal never rose"
    schedule = az[first:first + len(AZ_SCHEDULE)].astype(int).tolist()
    assert schedule == AZ_SCHEDULE, f"az by clock from the rise of cal: {schedule}"
    assert not az[first + len(AZ_SCHEDULE):].any(), "az rose after the search"

    # A decision edge sets the next trial bit, or ends cal on the last bit.
    # Its cmp was sampled SYNC_CLOCKS earlier, and az must have fallen
    # AZ_LEAD_CLOCKS before that sample, after at most four clocks of float.
    decisions = [
        edge for edge in range(first + 1, len(cal))
        if cal[edge - 1] and (not cal[edge] or code[edge] != code[edge - 1])
    ]
    assert len(decisions) == 6, f"decision edges {decisions}"
    low_clocks = SYNC_CLOCKS + AZ_LEAD_CLOCKS
    for edge in decisions:
        assert not az[edge - low_clocks:edge].any(), (
            f"az high within {low_clocks} clocks of the decision at clock {edge - first}")
        assert az[edge - low_clocks - 1], (
            f"x floats longer than {low_clocks} clocks before the decision at clock {edge - first}")

