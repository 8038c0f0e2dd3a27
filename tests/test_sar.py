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
RTL = ROOT / "rtl" / "kurtrim_sar.sv"
LIBRARY = Path("build") / "cosim" / "kurtrim_sar_cosim.so"


def design_parameters():
    found = dict(re.findall(r"parameter int (\w+) = (\d+)", RTL.read_text()))
    assert {"SETTLE", "DECIDE", "WAKE"} <= set(found), f"parameters of kurtrim_sar: {found}"
    return {name: int(value) for name, value in found.items()}


PARAMETERS = design_parameters()
SETTLE = PARAMETERS["SETTLE"]
DECIDE = PARAMETERS["DECIDE"]
WAKE = PARAMETERS["WAKE"]

CLOCK_PERIOD = 10e-6
STEP_MV = 1.0
BITS = 6
CAL_RISE_CLOCKS = 2
DONE_DELAY_CLOCKS = 2
VDD = 1.8
SYNC_CLOCKS = 2
FLOAT_CLOCKS = 4

# cal falls CAL_RISE_CLOCKS + SEARCH_CLOCKS rising edges after en, and the
# first rising edge after en comes at 25 us
SEARCH_CLOCKS = SETTLE + BITS * DECIDE
FIRST_EDGE = 25e-6
DONE_TIME = FIRST_EDGE + (CAL_RISE_CLOCKS + SEARCH_CLOCKS + DONE_DELAY_CLOCKS - 1) * CLOCK_PERIOD
HOLD_FROM = DONE_TIME + 25e-6
STOP = HOLD_FROM + 100e-6

# az per clock from the rise of cal: every window but its last FLOAT_CLOCKS,
# the first window holding SETTLE as well
AZ_SCHEDULE = ([1] * (SETTLE + DECIDE - FLOAT_CLOCKS) + [0] * FLOAT_CLOCKS
               + ([1] * (DECIDE - FLOAT_CLOCKS) + [0] * FLOAT_CLOCKS) * (BITS - 1))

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


def replace_line(text, pattern, line):
    """Puts line in place of the one deck line that matches pattern."""
    regex = re.compile(f"^{pattern}$", re.MULTILINE)
    assert len(regex.findall(text)) == 1, f"no single line {pattern!r} in the deck"
    return regex.sub(lambda match: match.expand(line), text)


def run_deck(offset_mv, tmp_path, sleep="0", probe="0", stop=STOP):
    """Runs the deck. sleep and probe are the sources' values, stop the end of the run."""
    ngspice = require_tool("ngspice")
    assert (ROOT / LIBRARY).is_file(), (
        f"{LIBRARY} is missing, run 'make cosim' in the project root first"
    )

    text = DECK.read_text()
    text = replace_line(text, r"\.param offset_mv = \S+", f".param offset_mv = {offset_mv}")
    text = replace_line(text, r"vsleep sleep_a 0 .*", f"vsleep sleep_a 0 {sleep}")
    text = replace_line(text, r"vprobe probe_a 0 .*", f"vprobe probe_a 0 {probe}")
    text = replace_line(text, r"set stop = \S+", f"set stop = {stop * 1e6:.3f}u")
    text = replace_line(text, r"set hold = \S+", f"set hold = {(stop - 100e-6) * 1e6:.3f}u")
    text = replace_line(text, r"set final = \S+", f"set final = {(stop - 1e-6) * 1e6:.3f}u")
    waveforms = tmp_path / "sar_cosim.raw"
    text = replace_line(text, r"write sar_cosim\.raw (.*)", f"write {waveforms} \\1")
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
    """Levels of cal, az, on, done and the code 1 us after every rising clock edge."""
    names = ("v(clk_a)", "v(cal_a)", "v(az_a)", "v(on_a)", "v(done_a)", "v(code)")
    plot = rawfile.read_plot(waveforms, "time", *names)
    time = plot.vector("time")
    clock, cal, az, on, done, code = (plot.vector(name) for name in names)

    edges = rising_edges(time, clock, VDD / 2)
    assert len(edges) > SEARCH_CLOCKS + 10, f"only {len(edges)} clock edges"
    after = edges + 0.1 * CLOCK_PERIOD
    states = {name: np.interp(after, time, signal) > VDD / 2
              for name, signal in (("cal", cal), ("az", az), ("on", on), ("done", done))}
    states["code"] = np.rint(np.interp(after, time, code)).astype(int)
    states["edges"] = edges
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
    assert abs(cal_clocks - (CAL_RISE_CLOCKS + SEARCH_CLOCKS)) <= 1, f"cal fell {cal_clocks:.2f} clocks after en"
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
    # az falls FLOAT_CLOCKS before it, and its cmp was sampled SYNC_CLOCKS
    # before it, at least DECIDE - 2 clocks after the code last changed.
    decisions = [
        edge for edge in range(first + 1, len(cal))
        if cal[edge - 1] and (not cal[edge] or code[edge] != code[edge - 1])
    ]
    assert len(decisions) == BITS, f"decision edges {decisions}"
    for edge in decisions:
        assert not az[edge - FLOAT_CLOCKS:edge].any(), (
            f"az high within {FLOAT_CLOCKS} clocks of the decision at clock {edge - first}")
        assert az[edge - FLOAT_CLOCKS - 1], (
            f"x floats longer than {FLOAT_CLOCKS} clocks before the decision at clock {edge - first}")
        window = code[edge - DECIDE:edge]
        assert (window == window[0]).all(), (
            f"code moved within {DECIDE - SYNC_CLOCKS} clocks of the sample for clock {edge - first}")



def pulse(start, length):
    return f"PWL(0 0 {start * 1e6:.3f}u 0 {start * 1e6 + 0.01:.3f}u {VDD} " \
           f"{(start + length) * 1e6:.3f}u {VDD} {(start + length) * 1e6 + 0.01:.3f}u 0)"


@pytest.mark.parametrize("offset_mv", (7.2, -31.3))
def test_cosim_standby(offset_mv, tmp_path):
    # sleep for 100 us from a third of a period after an edge, 30 us after done
    start = DONE_TIME + 30e-6 + CLOCK_PERIOD / 3
    _, waveforms = run_deck(offset_mv, tmp_path, sleep=pulse(start, 100e-6), stop=start + 250e-6)
    states, az_without_cal = clock_states(waveforms)
    on, done, cal, az, code = (states[name] for name in ("on", "done", "cal", "az", "code"))
    edges = states["edges"]
    expected = ideal_code(offset_mv)

    assert not az_without_cal.any(), "az is high while cal is low"
    ended = int(np.flatnonzero(cal)[-1]) + 1
    assert done[ended + DONE_DELAY_CLOCKS] and not done[ended + DONE_DELAY_CLOCKS - 1]
    assert (code[ended:] == expected).all(), f"code after the search {code[ended:]}"
    assert not (cal[ended:] | az[ended:]).any(), "cal or az high after the search"

    # on and done fall on the same edge, which reads the sleep level through two flops
    asleep = ~on[ended:]
    fall = ended + int(np.argmax(asleep))
    assert asleep.any(), "on never fell"
    assert done[fall - 1] and not done[fall], "done did not fall with on"
    assert edges[fall - SYNC_CLOCKS - 1] < start < edges[fall - SYNC_CLOCKS], "on fell late or early"

    rise = fall + int(np.argmax(on[fall:]))
    assert rise > fall, "on never rose again"
    assert edges[rise - SYNC_CLOCKS - 1] < start + 100e-6 < edges[rise - SYNC_CLOCKS], "on rose late or early"
    assert not done[fall:rise + WAKE].any(), "done high in standby or early in the wake"
    assert done[rise + WAKE:].all(), f"done not high {WAKE} clocks after on rose"


@pytest.mark.parametrize("offset_mv, final", ((7.2, 25), (-31.3, 63)))
def test_cosim_probe(offset_mv, final, tmp_path):
    start = DONE_TIME + 30e-6 + CLOCK_PERIOD / 3
    _, waveforms = run_deck(offset_mv, tmp_path, probe=pulse(start, 50e-6), stop=start + 150e-6)
    states, _ = clock_states(waveforms)
    edges, code = states["edges"], states["code"]
    assert ideal_code(offset_mv) == final

    probing = (edges > start + 1e-6) & (edges < start + 49e-6)
    after = edges > start + 51e-6
    stepped = final + 1 if final < 63 else final - 1
    assert probing.sum() >= 4 and after.sum() >= 4
    assert (code[probing] == stepped).all(), f"code {code[probing]} while probing, expected {stepped}"
    assert (code[after] == final).all(), f"code {code[after]} after the probe"
    assert (states["on"][probing] & states["done"][probing]).all(), "the probe disturbed on or done"
