#!/usr/bin/env python3
"""Model bench: the Verilog-A model's parameters from the transistors at one corner, then 200 calibrations."""

import argparse
import csv
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import figures, rawfile  # noqa: E402

OSDI = ROOT / "build" / "model" / "kurtrim_amp.osdi"
TRIMDAC = ROOT / "build" / "netlist" / "kt_trimdac.spice"
FEEDBACK = ROOT / "build" / "netlist" / "kt_feedback.spice"
LEAVES = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("kt_stage1", "kt_stage2", "kt_trimdac",
                                                                    "kt_feedback")]
SLICER_DECK = ROOT / "benches" / "slicer.sp"
SEARCH_RTL = ROOT / "rtl" / "kurtrim_sar.sv"
SEARCH_WRAPPER = ROOT / "benches" / "cosim" / "kurtrim_sar_cosim.sv"
SEARCH_LIBRARY = ROOT / "build" / "cosim" / "kurtrim_sar_cosim.so"

BITS = 6
UNITS = (1 << BITS) - 1
UNTRIMMED = 1 << (BITS - 1)
VREF = 0.5
SEEDS = 200
SEED = 20261225
WORKERS = int(os.environ.get("KURTRIM_MODEL_WORKERS", "4"))
UNIT_COPIES = 200
SWEEP = 0.03
SWEEP_STEP = 50e-6
BOLTZMANN = 1.380649e-23
CS = 1e-12

# Untrimmed offset: whole cores from the leaf schematics, one copy and one
# seed in each run, because the kit's mismatch makes a deck's set-up time grow
# with the square of its devices. The whole circuit on the extracted core runs
# with the seeds that signoff gives the circuit's own mismatch rows.
CORE_COPIES = 200
CIRCUIT_SEEDS = 30

# The 200 calibrations run with the small model of the switches and slicer,
# and CHECK_SEEDS of them again with the transistors of kt_switches
CALIBRATION_TOP = "kurtrim_model_calibration"
SWITCHES_TOP = "kurtrim_model"
CHECK_SEEDS = 4


class BenchError(Exception):
    pass


# ngspice

def run_ngspice(folder, name, lines):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(output)
    bad = [line for line in output.splitlines()
           if re.match(r"\s*(Error|error)\b", line) or "failed!" in line or "Simulation interrupted" in line]
    if result.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({bad[0].strip() if bad else 'exit ' + str(result.returncode)}), "
                         f"see {folder / (name + '.log')}")
    return output


def echoed(output, name, count=None):
    """Numbers printed as 'name = value' or 'name v1 v2 ...' by echo."""
    rows = []
    for line in output.splitlines():
        fields = line.split()
        if fields and fields[0] == name:
            values = fields[2:] if len(fields) > 1 and fields[1] == "=" else fields[1:]
            try:
                rows.append([float(value) for value in values])
            except ValueError:
                raise BenchError(f"unparsed line: {line.strip()}") from None
    if not rows:
        raise BenchError(f"no '{name}' line in the ngspice output")
    if count is not None and len(rows) != count:
        raise BenchError(f"{len(rows)} '{name}' lines, expected {count}")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise BenchError(f"'{name}' holds a value that is not a number")
    return rows


class Corner:
    def __init__(self, environ):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD",
                                   "SIGNOFF_TEMP") if not environ.get(key)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run the model bench through signoff")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        for path in (self.header, self.netlist, OSDI, *LEAVES, SLICER_DECK, SEARCH_RTL, SEARCH_WRAPPER,
                     SEARCH_LIBRARY):
            if not path.is_file():
                raise BenchError(f"{path} is missing (make all builds the netlists and the model)")

        # Mismatch on, for the copies of one deck and for the seeded runs
        text = self.header.read_text()
        if not re.search(r"^\.param MC_MM_SWITCH=\d", text, re.M):
            raise BenchError(f"{self.header} sets no MC_MM_SWITCH")
        if not re.search(r"^\.option seed=\d+", text, re.M):
            raise BenchError(f"{self.header} sets no seed")
        self.mismatch_text = re.sub(r"^\.param MC_MM_SWITCH=\d", ".param MC_MM_SWITCH=1", text, flags=re.M)
        self.mismatch_header = self.folder / "header_mismatch.spice"
        self.mismatch_header.write_text(self.mismatch_text)

    def start(self, title, mismatch=False, seed=None, folder=None):
        header = self.mismatch_header if mismatch else self.header
        if seed is not None:
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header_mismatch.spice"
            header.write_text(re.sub(r"^\.option seed=\d+", f".option seed={seed}", self.mismatch_text, flags=re.M))
        return [title, f".include {header}", f".include {self.netlist}"]

    def run_folder(self, group, name):
        """A folder of its own for every run that may go in parallel with others."""
        return self.folder / group / name


def code_sources(code, cal, vdd):
    """Logic levels on the trim and cal pins, each through 1 kOhm as a standard cell drives them."""
    lines = []
    for bit in range(BITS):
        lines += [f"vt{bit} t{bit}_drive 0 {vdd if code >> bit & 1 else 0}", f"rt{bit} t{bit}_drive t{bit} 1k"]
    return lines + [f"vcal cal_drive 0 {vdd if cal else 0}", "rcal cal_drive cal 1k"]


def alter_code(code, cal, vdd):
    lines = [f"alter vt{bit} = {vdd if code >> bit & 1 else 0}" for bit in range(BITS)]
    return lines + [f"alter vcal = {vdd if cal else 0}"]


# Search timing and the d_cosim wrapper
#
# Every calibration deck of the model takes its stop time and its co-simulated
# search from here. cal falls SETTLE + 6 DECIDE + 1 clocks after the first
# clock edge that follows en, as the logic's own parameters give them, and the
# stop leaves STOP_MARGIN after that. Each run checks that cal fell in time for
# its settled window.

CLOCK = 10e-6
EN_AT = 20e-6
SETTLED_FROM = 25e-6
SETTLED_TO = 55e-6
CODE_AFTER = 45e-6
STOP_MARGIN = 100e-6


def search_parameters(text=None):
    text = SEARCH_RTL.read_text() if text is None else text
    found = {}
    for name in ("SETTLE", "DECIDE"):
        match = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
        if not match:
            raise BenchError(f"{SEARCH_RTL} gives no {name}")
        found[name] = int(match.group(1))
    return found


def calibration_time(parameters):
    """From en to the fall of cal."""
    return (parameters["SETTLE"] + BITS * parameters["DECIDE"] + 1) * CLOCK + CLOCK / 2


def stop_time(parameters):
    return EN_AT + calibration_time(parameters) + STOP_MARGIN


def wrapper_inputs(text=None):
    """Width of the wrapper's din: 3 for {cmp, rst_n, clk}, 5 for {probe, sleep, cmp, rst_n, clk}."""
    text = SEARCH_WRAPPER.read_text() if text is None else text
    match = re.search(r"input\s+logic\s*\[(\d+):0\]\s*din", text)
    if not match or int(match.group(1)) + 1 not in (3, 5):
        raise BenchError(f"{SEARCH_WRAPPER} has no din of 3 or 5 bits")
    return int(match.group(1)) + 1


def search_lines(width):
    """Clock, en and the search in Verilator, driving the analog pins. Returns the lines and the node that
    enables the analog top."""
    code = " ".join(f"t{bit}_d" for bit in reversed(range(BITS)))
    lines = [
        "vclk clk_source 0 pulse(0 {vdd} 5u 5n 5n 4.995u 10u)",
        "rclk clk_source clk_drive 1k",
        "cclk clk_drive 0 50f",
        f"ven en_drive 0 pwl(0 0 {EN_AT:.9g} 0 {EN_AT + 10e-9:.9g} {{vdd}})",
        "ren en_drive en 1k",
        "cen en 0 50f",
        ".model logic_in adc_bridge(in_low = {vdd/2} in_high = {vdd/2})",
        f".model search d_cosim(simulation = \"{SEARCH_LIBRARY}\")",
        ".model logic_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 1n t_fall = 1n)",
    ]

    # Digital nodes carry a _d suffix, because a bridge that shares its node
    # name with an analog net drives it to half the supply.
    if width == 3:
        lines += [
            "ain_bridge [clk_drive en cmp] [clk_d en_d cmp_d] logic_in",
            f"asar [cmp_d en_d clk_d] [az_d done_d cal_d {code}] search",
        ]
        outputs, enable = [], "en"
    else:
        # sleep and probe held low
        lines += [
            "ain_bridge [clk_drive en cmp 0 0] [clk_d en_d cmp_d sleep_d probe_d] logic_in",
            f"asar [probe_d sleep_d cmp_d en_d clk_d] [on_d az_d done_d cal_d {code}] search",
        ]
        outputs, enable = ["on"], "on"
    outputs += [f"t{bit}" for bit in reversed(range(BITS))] + ["cal", "az"]
    lines += [
        f"aout_bridge [{' '.join(name + '_d' for name in outputs)} done_d]",
        f"+ [{' '.join(name + '_drive' for name in outputs)} done] logic_out",
    ]

    # standard-cell drive into the analog pins
    lines += [f"r{name} {name}_drive {name} 1k" for name in outputs]
    return lines, enable


# model parameters

def model_params(values):
    return [".param " + " ".join(f"{name}={value:.9g}" for name, value in values.items())]


def unit_errors(errors):
    return [".param " + " ".join(f"e{index}={value:.6g}" for index, value in enumerate(errors))]


def model_lines(params, errors=None):
    return [
        f".include {FEEDBACK}",
        f".include {ROOT / 'model' / 'kt_core_model.spice'}",
        f".include {ROOT / 'model' / 'kt_switches_model.spice'}",
        f".include {ROOT / 'model' / 'kurtrim_model.spice'}",
        *model_params(params),
        *unit_errors(errors if errors is not None else np.zeros(UNITS + 1)),
    ]


def osdi_control():
    return [".control", f"pre_osdi {OSDI}", "set num_threads=1"]


def core_leaves():
    """kt_core from its leaf schematics, under a name of its own, so the run's extracted kt_core stays apart."""
    text = (ROOT / "spice" / "kt_core.spice").read_text()
    if not re.search(r"^\.subckt kt_core ", text, re.M):
        raise BenchError("spice/kt_core.spice holds no kt_core")
    text = re.sub(r"^(\.subckt|\.ends) kt_core\b", r"\1 kt_core_leaves", text, flags=re.M)
    return [*[f".include {leaf}" for leaf in LEAVES], *text.splitlines()]


# block benches on the transistors

def loaded_core(corner, core, inputs=("vref", "inn"), cal=False, photodiode=True):
    """The core with its bias at the untrimmed code, with 10 pF on out and, in amplify, the photodiode's
    20 pF on fb."""
    return [
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        "ven en 0 {vdd}",
        "xbias vdd 0 ibias en vbp vbdac kt_bias",
        f"xcore vdd 0 {inputs[0]} {inputs[1]} vbp vbdac t0 t1 t2 t3 t4 t5 cal en out fb {core}",
        *code_sources(UNTRIMMED, cal, corner.vdd),
        "cload out 0 10p",
        *(["cpd fb 0 20p"] if photodiode else []),
    ]


def core_bench(corner, core, extra=()):
    """The core alone with its bias, closed at DC through the feedback network."""
    return loaded_core(corner, core) + ["lservo fb inn 1g", *extra]


# Every code in amplify mode, and the untrimmed code with the half-step unit on
CODES = [(code, False) for code in range(UNITS + 1)] + [(UNTRIMMED, True)]


def code_control(corner):
    lines = []
    for code, cal in CODES:
        lines += alter_code(code, cal, corner.vdd) + ["op", f"echo code {code} {int(cal)} $&v(out) $&v(vref)"]
    return lines


def read_codes(output):
    rows = echoed(output, "code", len(CODES))
    return {(int(code), bool(cal)): out - vref for code, cal, out, vref in rows}


# Open loop in each mode as the circuit loads it
#
# The loop is broken at the gate of the inn device: the core's inn pin is
# driven through 1 F, and a 1 GH inductor holds the operating point. In
# amplify the switches' inn net keeps S_pd, the 20 pF photodiode and S_fb to
# the feedback network, and closes the DC loop. In calibration the switches
# short that net to vref and the slicer is in auto-zero, so the DC loop is
# closed from out instead.

MODES = ("amplify", "calibration")
AC_START = 100.0


def mode_bench(corner, core, mode):
    cal = mode == "calibration"
    return [
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        "ven en_drive 0 {vdd}",
        "ren en_drive en 1k",
        *code_sources(UNTRIMMED, cal, corner.vdd),
        f"vaz az_drive 0 {corner.vdd if cal else 0}",
        "raz az_drive az 1k",
        "xbias vdd 0 ibias en vbp vbdac kt_bias",
        f"xcore vdd 0 vref gate vbp vbdac t0 t1 t2 t3 t4 t5 cal en out fb {core}",
        "xswitches vdd 0 cal en az pd inn vref fb out cmp kt_switches",
        "ccmp_load cmp 0 5f",
        "cpd pd 0 20p",
        "cload out 0 10p",
        f"lservo {'out' if cal else 'inn'} gate 1g",
        "cdrive gate drive 1",
        "vdrive drive 0 dc 0 ac 1",
    ]


def mode_control(name, levels=False):
    lines = ["op"]
    if levels:
        lines.append("echo levels $&v(xcore.a) $&v(xcore.b) $&v(out)")
    return lines + [f"ac dec 40 {AC_START:g} 100meg", f"write {name}.raw v(out) v(gate) v(inn)"]


def open_loop_gain(path, loop=False):
    plot = rawfile.read_plot(path, "frequency", "v(out)", "v(gate)", "v(inn)")
    frequency = np.real(plot.vector("frequency"))
    gain = -plot.vector("v(out)") / plot.vector("v(gate)")
    if not loop:
        return frequency, gain
    return frequency, gain, -plot.vector("v(inn)") / plot.vector("v(gate)")


def open_loop(corner, mode):
    """Open-loop gain of the extracted core in one mode, its loop gain, and the levels of a, b and out."""
    name = f"open_{mode}"
    output = run_ngspice(corner.folder, name, corner.start(f"model bench: open loop of kt_core in {mode}") +
                         mode_bench(corner, "kt_core", mode) +
                         [".control", "set num_threads=1", *mode_control(name, levels=True), ".endc", ".end"])
    levels = echoed(output, "levels", 1)[0]
    return (*open_loop_gain(corner.folder / f"{name}.raw", loop=True), levels)


def loop_crossing(frequency, loop):
    """Where the amplify loop gain falls through 1."""
    crossing = figures.first_crossing(np.log10(frequency), np.log10(np.abs(loop)), 0.0, "falling")
    if crossing is None:
        raise BenchError("the amplify loop gain never falls to 1 in the sweep")
    return 10 ** crossing


def model_open_loop(corner, mode, values, name):
    lines = corner.start(f"model bench: open loop of the model in {mode}") + model_lines(values) + \
        mode_bench(corner, "kt_core_model", mode) + osdi_control() + mode_control(name) + [".endc", ".end"]
    run_ngspice(corner.folder, name, lines)
    return open_loop_gain(corner.folder / f"{name}.raw")


# Pole fit

ZERO_NONE = 1e12
FIT_POINTS = 20
PAIRS = 2

# The fit runs up to twice the amplify loop's crossing, above which a pair of
# poles near the unity-gain frequency bends the phase faster than the model's
# poles can follow, and which neither mode needs.
BAND_TOP = 2.0


def open_loop_model(frequency, a0, pole1, *pairs):
    """A0 and a dominant pole, then pole-zero pairs (pole, zero, pole, zero ...), each (1 + s/zero) / (1 + s/pole)."""
    s = 1j * np.asarray(frequency, dtype=float)
    gain = a0 / (1 + s / pole1)
    for pole, zero in zip(pairs[0::2], pairs[1::2]):
        gain = gain * (1 + s / zero) / (1 + s / pole)
    return gain


def fit_band(frequency, gain, top=None):
    """Points of the sweep from its start to the top of the band, or to where the gain falls to 1."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != gain.shape or len(frequency) < FIT_POINTS:
        raise BenchError("the open-loop sweep is too short or its vectors disagree")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise BenchError("the open-loop sweep holds values that are not numbers")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise BenchError("the open-loop sweep is not positive and increasing")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0) or magnitude[0] <= 10:
        raise BenchError("the open-loop gain is too small to fit")
    unity = figures.first_crossing(np.log10(frequency), np.log10(magnitude), 0.0, "falling")
    if unity is None:
        raise BenchError("the open-loop gain never falls to 1 in the sweep")
    top = 10 ** unity if top is None else min(top, 10 ** unity)
    band = frequency <= top
    if np.count_nonzero(band) < FIT_POINTS:
        raise BenchError(f"too few points of the sweep below {top:.4g} Hz")
    return frequency[band], gain[band], top


def levenberg_marquardt(residual, theta, low, high, iterations=300):
    """Least squares on a residual vector, each step held within the bounds."""
    damping = 1e-3
    error = residual(theta)
    for _ in range(iterations):
        jacobian = np.empty((len(error), len(theta)))
        for index in range(len(theta)):
            step = np.zeros(len(theta))
            step[index] = 1e-6
            jacobian[:, index] = (residual(theta + step) - error) / 1e-6
        normal = jacobian.T @ jacobian
        move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -jacobian.T @ error)
        trial = np.clip(theta + move, low, high)
        trial_error = residual(trial)
        if trial_error @ trial_error < error @ error:
            improvement = error @ error - trial_error @ trial_error
            theta, error, damping = trial, trial_error, max(damping / 3, 1e-12)
            if improvement < 1e-16:
                break
        else:
            damping *= 4
            if damping > 1e10:
                break
    return theta, error


# relative distance at which a pole and a zero cancel
CANCEL = 1e-6


def fit_open_loop(frequency, gain, top=None):
    """A0, the dominant pole and two pole-zero pairs that fit the open-loop gain, magnitude and phase, from
    the start of the sweep to the top of the band or the unity-gain frequency. Levenberg-Marquardt on their
    logarithms from a few starts, with every frequency held between a tenth of the -3 dB corner and
    ZERO_NONE. A pair that the gain does not need ends with its pole on its zero."""
    frequency, gain, top = fit_band(frequency, gain, top)
    a0 = float(np.abs(gain[0]))
    corner = figures.first_crossing(np.log10(frequency), 20 * np.log10(np.abs(gain)),
                                    20 * math.log10(a0 / math.sqrt(2)), "falling")
    if corner is None:
        raise BenchError("the open-loop gain has no -3 dB corner below the top of the band")
    corner = 10 ** corner
    low = np.log([a0 / 10] + [corner / 10] * (1 + 2 * PAIRS))
    high = np.log([a0 * 10] + [ZERO_NONE] * (1 + 2 * PAIRS))

    def residual(theta):
        ratio = open_loop_model(frequency, *np.exp(theta)) / gain
        return np.concatenate((np.log(np.abs(ratio)), np.angle(ratio)))

    starts = [
        (top, ZERO_NONE, top * 3, top * 3),
        (top / 3, top / 5, top * 3, top * 2),
        (top / 20, top / 30, top * 2, top),
        (top / 20, top / 30, top * 3, top * 3),
        (top * 2, top, top * 3, top * 3),
    ]
    best = None
    for pairs in starts:
        theta, error = levenberg_marquardt(residual, np.log([a0, corner, *pairs]), low, high)
        if best is None or error @ error < best[1] @ best[1]:
            best = (theta, error)

    # A pole that lands on a zero of another pair cancels it, so the same gain
    # can come out paired two ways. Cancelled ones become a pair of their own,
    # and the rest are paired in order, so the pairs do not depend on the path
    # that the solver took.
    a0, pole1, *pairs = (float(value) for value in np.exp(best[0]))
    poles, zeros, cancelled = sorted(pairs[0::2]), sorted(pairs[1::2]), []
    for pole in list(poles):
        match = next((zero for zero in zeros if abs(zero - pole) <= CANCEL * pole), None)
        if match is not None:
            poles.remove(pole)
            zeros.remove(match)
            cancelled.append(pole)
    pairs = sorted(list(zip(poles, zeros)) + [(pole, pole) for pole in cancelled])
    half = len(best[1]) // 2
    fit = {"a0": a0, "pole1": pole1, "top_hz": top,
           "error_db": float(np.max(np.abs(best[1][:half]))) * 20 / math.log(10),
           "error_deg": float(np.max(np.abs(best[1][half:]))) * 180 / math.pi}
    for number, (pole, zero) in enumerate(pairs, start=2):
        fit[f"pole{number}"], fit[f"zero{number}"] = pole, zero
    return fit


def fit_response(frequency, fit):
    return open_loop_model(frequency, fit["a0"], fit["pole1"],
                           *[fit[f"{kind}{number}"] for number in range(2, PAIRS + 2) for kind in ("pole", "zero")])


def response_error(frequency, model, measured, top):
    """Largest gap in dB and degrees between two open-loop gains up to a frequency."""
    frequency = np.asarray(frequency, dtype=float)
    band = frequency <= top
    if np.count_nonzero(band) < FIT_POINTS:
        raise BenchError("too few points to compare the open-loop gains")
    ratio = np.asarray(model)[band] / np.asarray(measured)[band]
    return float(np.max(np.abs(20 * np.log10(np.abs(ratio))))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


def transfer(corner):
    """Open-loop DC transfer of the core: out against vid, swept through both rails."""
    lines = corner.start("model bench: open-loop transfer of the core") + loaded_core(corner, "kt_core") + [
        f"vinn inn_drive 0 {VREF}",
        "rinn inn_drive inn 500",
        ".control", "set num_threads=1",
        f"dc vinn {VREF - SWEEP} {VREF + SWEEP} {SWEEP_STEP}",
        "write transfer.raw v(out) v(vref)",
        ".endc", ".end",
    ]
    folder = corner.run_folder("transfer", "core")
    run_ngspice(folder, "transfer", lines)
    plot = rawfile.read_plot(folder / "transfer.raw", "v(out)", "v(vref)")
    vid = plot.vector("v(vref)") - plot.scale
    order = np.argsort(vid)
    return vid[order], plot.vector("v(out)")[order]


# Steps through the trip point in calibration: from 5 mV on one side to
# 0.45 mV on the other, about half a step, as the search meets it
STEP_FROM = 5e-3
STEP_TO = 0.45e-3
STEP_AT = 20e-6


def settling(corner, core, trip, extra=(), control=()):
    """Time for out to cross vref after the input steps through the trip point, both ways, in calibration."""
    times = {}
    for name, sign in (("fall", 1), ("rise", -1)):
        start, end = VREF - (trip + sign * STEP_FROM), VREF - (trip - sign * STEP_TO)
        lines = corner.start(f"model bench: {name}ing step of {core}") + list(extra) + \
            loaded_core(corner, core, cal=True, photodiode=False) + [
            f"vinn inn_drive 0 pwl(0 {start} {STEP_AT} {start} {STEP_AT + 10e-9} {end})",
            "rinn inn_drive inn 500",
            *(control or [".control", "set num_threads=1"]),
            f"tran 0.1u {STEP_AT + 100e-6}",
            f"meas tran crossing when v(out)={VREF} {name}=1 td={STEP_AT}",
            "echo step_crossing $&crossing",
            ".endc", ".end",
        ]
        output = run_ngspice(corner.run_folder("steps", f"{name}_{core}"), "step", lines)
        times[name] = echoed(output, "step_crossing", 1)[0][0] - STEP_AT
    return times


def fit_walls(vid, out):
    """Rest level and the two walls where the gain halves, from the transfer."""
    gain = np.gradient(out, vid)
    peak = int(np.argmax(gain))
    ratio = gain / gain[peak]
    if not out[0] < out[peak] < out[-1]:
        raise BenchError("the transfer does not rise through its peak gain")
    walls = {}
    for side, chosen in (("high", np.arange(len(out)) > peak), ("low", np.arange(len(out)) < peak)):
        chosen &= (ratio > 0.02) & (ratio < 0.8)
        if np.count_nonzero(chosen) < 3:
            raise BenchError(f"too few points of the {side} wall in the transfer")
        slope, intercept = np.polyfit(out[chosen], np.log(1 / ratio[chosen] - 1), 1)
        if (slope <= 0) if side == "high" else (slope >= 0):
            raise BenchError(f"the gain does not fall towards the {side} rail")
        walls[f"width_{side}"] = abs(1 / slope)
        walls[f"wall_{side}"] = -intercept / slope
    walls["vrest"] = float(np.interp(0.0, vid, out))
    walls["out_low"], walls["out_high"] = float(out[0]), float(out[-1])
    return walls


def wall_terms(walls, level):
    return (math.exp((level - walls["wall_high"]) / walls["width_high"]) +
            math.exp((walls["wall_low"] - level) / walls["width_low"]))


def input_noise(corner):
    """Input voltage noise of the core as a follower, fitted to white plus flicker."""
    lines = corner.start("model bench: input noise of the core as a follower") + \
        loaded_core(corner, "kt_core", inputs=("inp", "out")) + [
        f"vin inp 0 dc {VREF} ac 1",
        ".control", "set num_threads=1",
        "noise v(out) vin dec 20 10 1meg", "setplot previous", "write noise.raw inoise_spectrum",
        ".endc", ".end",
    ]
    run_ngspice(corner.folder, "noise", lines)
    plot = rawfile.read_plot(corner.folder / "noise.raw", "frequency", "inoise_spectrum")
    frequency = np.real(plot.vector("frequency"))
    density = np.real(plot.vector("inoise_spectrum")) ** 2
    low, high = 100.0, 30e3
    s_low = float(np.interp(math.log10(low), np.log10(frequency), density))
    s_high = float(np.interp(math.log10(high), np.log10(frequency), density))
    white = (s_high * high - s_low * low) / (high - low)
    if white <= 0 or s_low <= white:
        raise BenchError(f"noise densities {s_low:.3g} and {s_high:.3g} V^2/Hz fit no white plus flicker")
    return math.sqrt(white), (s_low / white - 1) * low


def output_resistance(corner):
    """1 / gm of the stage-2 device that drives out, from the leaf schematics in calibration. Above the
    dominant pole Cc closes stage 2 on itself, and out looks about that stiff."""
    device = "@m.xcore.xstage2.xmb.msky130_fd_pr__pfet_01v8_lvt[gm]"
    lines = corner.start("model bench: operating point of the leaf schematics") + core_leaves() + \
        mode_bench(corner, "kt_core_leaves", "calibration") + \
        [".control", "set num_threads=1", "op", f"echo gm2 $&{device}", ".endc", ".end"]
    gm = echoed(run_ngspice(corner.folder, "leaves_op", lines), "gm2", 1)[0][0]
    if gm <= 0:
        raise BenchError(f"the stage-2 device that drives out has a gm of {gm:.3g} S")
    return 1 / gm


def core_copy(corner, seed):
    """Untrimmed offset of one whole core from its leaf schematics, with a kt_bias and a bench current of its
    own, closed as a follower through its feedback network."""
    folder = corner.run_folder("copies", f"copy{seed}")
    lines = corner.start(f"model bench: untrimmed offset of core copy {seed}", mismatch=True, seed=seed,
                         folder=folder) + core_leaves() + [
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        "ven en_drive 0 {vdd}",
        "ren en_drive en 1k",
        *code_sources(UNTRIMMED, False, corner.vdd),
        "xbias vdd 0 ibias en vbp vbdac kt_bias",
        "xcore vdd 0 vref fb vbp vbdac t0 t1 t2 t3 t4 t5 cal en out fb kt_core_leaves",
        ".control", "set num_threads=1", "op", "echo follower $&v(out) $&v(vref)", ".endc", ".end",
    ]
    out, vref = echoed(run_ngspice(folder, "copy", lines), "follower", 1)[0]
    return out - vref


def circuit_seed(corner, seed):
    """Untrimmed offset of the whole circuit on the extracted core in amplify, for one seed."""
    folder = corner.run_folder("circuit", f"seed{seed}")
    lines = corner.start(f"model bench: untrimmed offset of the whole circuit, seed {seed}", mismatch=True,
                         seed=seed, folder=folder) + [
        f".include {ROOT / 'spice' / 'kurtrim.spice'}",
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        f".include {ROOT / 'benches' / 'amplify_inputs.sp'}",
        "cpd pd 0 20p",
        "ipd pd 0 dc 0",
        "cload out 0 10p",
        "xdut vdd 0 ibias vref pd out en t0 t1 t2 t3 t4 t5 cal az cmp kurtrim",
        ".control", "set num_threads=1", "op", "echo untrimmed $&v(out) $&v(vref)", ".endc", ".end",
    ]
    out, vref = echoed(run_ngspice(folder, "circuit", lines), "untrimmed", 1)[0]
    return out - vref


def unit_stack():
    """The unit's series devices, as the DAC's schematic draws unit 0."""
    text = TRIMDAC.read_text().replace("\n+", " ")
    stack = [line for line in text.splitlines() if re.match(r"XMU0_0_\d+ ", line)]
    if len(stack) < 1:
        raise BenchError(f"no unit 0 devices in {TRIMDAC}")
    return stack


def unit_spread(corner, drain):
    """Spread of the unit current, one draw for each copy of the stack."""
    stack = unit_stack()
    lines = corner.start("model bench: unit current spread", mismatch=True) + [
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        "ven en 0 {vdd}",
        "xbias vdd 0 ibias en vbp vbdac kt_bias",
        f"vdrain drain 0 {drain}",
    ]
    for copy in range(UNIT_COPIES):
        for line in stack:
            line = re.sub(r"^XMU0_0_(\d+)", rf"XMU{copy}_\1", line)
            line = re.sub(r"\bmu0_0_(\d+)\b", rf"mu{copy}_\1", line)
            line = re.sub(r"\bunit0\b", f"unit{copy}", line)
            lines.append(line)
        lines.append(f"vsense{copy} unit{copy} drain 0")
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"echo unit $&i(vsense{copy})" for copy in range(UNIT_COPIES)]
    lines += [".endc", ".end"]
    rows = echoed(run_ngspice(corner.folder, "unit_spread", lines), "unit", UNIT_COPIES)
    currents = np.array([row[0] for row in rows])
    return float(np.mean(currents)), float(np.std(currents, ddof=1) / np.mean(currents))


def slicer_shift(corner):
    """Comparison point of the slicer against vref after the longest float, on the extracted core and the
    transistors of kt_switches, by the circuit's own slicer deck."""
    text = SLICER_DECK.read_text().replace("$ROOT", str(ROOT))
    body = [line for line in text.splitlines()[1:] if not re.match(r"\.include .*/spice/kt_core\.spice", line)]
    output = run_ngspice(corner.run_folder("slicer", "transistors"), "slicer",
                         corner.start("model bench: comparison point of the slicer") + body)
    return echoed(output, "shift_mv", 1)[0][0] * 1e-3


# characterisation

def transistor_chain(corner):
    """The runs on the extracted core that follow one another."""
    output = run_ngspice(corner.folder, "core", corner.start("model bench: supply current and trim of kt_core") +
                         core_bench(corner, "kt_core") +
                         [".control", "set num_threads=1", "op", "echo idd = $&i(vvdd)", *code_control(corner),
                          ".endc", ".end"])
    idd = -echoed(output, "idd", 1)[0][0]
    offsets = read_codes(output)

    gains, levels = {}, {}
    for mode in MODES:
        frequency, gain, loop, levels[mode] = open_loop(corner, mode)
        gains[mode] = (frequency, gain)
        if mode == "amplify":
            crossing = loop_crossing(frequency, loop)
    fits = {mode: fit_open_loop(*gains[mode], BAND_TOP * crossing) for mode in MODES}
    rout = output_resistance(corner)
    en_white, en_corner = input_noise(corner)

    # Unit drains at the level of a and b in amplify
    a_level, b_level = levels["amplify"][:2]
    unit_current, unit_sigma = unit_spread(corner, (a_level + b_level) / 2)
    return {"idd": idd, "offsets": offsets, "fits": fits, "gains": gains, "crossing": crossing, "rout": rout, "a_level": a_level,
            "b_level": b_level, "en_white": en_white, "en_corner": en_corner, "unit_current": unit_current,
            "unit_sigma": unit_sigma}


def characterise(corner, pool):
    jobs = {
        "chain": pool.submit(transistor_chain, corner),
        "slicer": pool.submit(slicer_shift, corner),
        "transfer": pool.submit(transfer, corner),
        "copies": [pool.submit(core_copy, corner, seed) for seed in range(1, CORE_COPIES + 1)],
        "circuit": [pool.submit(circuit_seed, corner, seed) for seed in range(1, CIRCUIT_SEEDS + 1)],
    }
    chain = jobs["chain"].result()
    offsets, fits, unit_current = chain["offsets"], chain["fits"], chain["unit_current"]
    with open(corner.folder / "trim_transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "offset_v"])
        writer.writerows([code, offsets[(code, False)]] for code in range(UNITS + 1))

    # Shifts of the closed loop, referred back through A0 / (1 + A0), in the
    # steps of the untrimmed code. Bit k below the MSB is added to 100000, and
    # the MSB takes the 011111 to 100000 transition, where a quarter of the
    # seeds end.
    a0 = fits["amplify"]["a0"]
    closed = a0 / (1 + a0)
    shift = {key: value / closed for key, value in offsets.items()}
    middle = UNTRIMMED
    step = (shift[(middle + 1, False)] - shift[(middle - 1, False)]) / 2
    if step <= 0:
        raise BenchError(f"the trim moves out by {step * 1e3:.3f} mV per code, not upward")
    weights = [(shift[(middle + (1 << bit), False)] - shift[(middle, False)]) / step for bit in range(BITS - 1)]
    weights.append(shift[(middle, False)] - shift[(middle - 1, False)] + sum(weight * step for weight in weights))
    weights[-1] /= step
    weights = [weight / (1 << bit) for bit, weight in enumerate(weights)]

    # The half-step unit is a whole unit into b alone, so it shifts by Iu / gm1
    half = (shift[(middle, False)] - shift[(middle, True)]) / step
    gm1 = 2 * unit_current / step

    # The pair's large-signal limit from the end steps against the middle one:
    # a tanh pair widens each step by 1 / (1 - tanh^2(gm1 v / itail))
    end_step = (shift[(1, False)] - shift[(0, False)] + shift[(UNITS, False)] - shift[(UNITS - 1, False)]) / 2
    span = (shift[(UNITS, False)] - shift[(0, False)]) / 2
    widening = end_step / step
    itail = gm1 * span / math.atanh(math.sqrt(1 - 1 / widening)) if widening > 1.001 else 1e3 * gm1 * span

    vid, out = jobs["transfer"].result()
    walls = fit_walls(vid, out)

    # The trip point in calibration, where the half-step unit is on
    trip = float(np.interp(VREF, out, vid)) - (shift[(middle, True)] - shift[(middle, False)])
    steps = pool.submit(settling, corner, "kt_core", trip).result()

    copies = np.array([job.result() for job in jobs["copies"]])
    circuit = np.array([job.result() for job in jobs["circuit"]])
    with open(corner.folder / "untrimmed_offsets.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["run", "seed", "offset_v"])
        writer.writerows(["core copy", seed, value] for seed, value in enumerate(copies, start=1))
        writer.writerows(["whole circuit", seed, value] for seed, value in enumerate(circuit, start=1))
    measured = {
        "corner": corner.name,
        "fits": fits, "loop_crossing_hz": chain["crossing"], "rout_ohm": chain["rout"], "a_level_v": chain["a_level"], "b_level_v": chain["b_level"],
        "walls": walls, "trip_v": trip, "settling_s": steps,
        "en_white_v": chain["en_white"], "en_corner_hz": chain["en_corner"],
        "step_v": step, "bit_weights": weights, "half_step": half,
        "unit_current_a": unit_current, "unit_sigma": chain["unit_sigma"],
        "copies_sigma_v": float(np.std(copies, ddof=1)), "circuit_sigma_v": float(np.std(circuit, ddof=1)),
        "untrimmed_offset_v": offsets[(UNTRIMMED, False)] / closed,
        "slicer_shift_v": jobs["slicer"].result(),
        "idd_a": chain["idd"], "gm1": gm1, "itail_a": itail, "end_step_widening": widening,
    }
    return measured, offsets, copies, chain["gains"]


def mode_values(fit, walls, gm1, rl, suffix):
    """Stage 2 for one mode. A0 and the dominant pole are measured with out near vref, where the walls
    already take a little of the peak gain."""
    rolloff = 1 + wall_terms(walls, VREF)
    values = {f"model_gain2{suffix}": fit["a0"] * rolloff / (gm1 * rl), f"model_pole1{suffix}": fit["pole1"] / rolloff}
    for number in range(2, PAIRS + 2):
        values[f"model_pole{number}{suffix}"] = fit[f"pole{number}"]
        values[f"model_zero{number}{suffix}"] = fit[f"zero{number}"]
    return values


def model_values(measured, vos=0.0, fits=None):
    fits = fits or measured["fits"]
    gm1 = measured["gm1"]
    walls = measured["walls"]

    # Load resistors that put a and b at their levels on the transistors
    level = (measured["a_level_v"] + measured["b_level_v"]) / 2
    rl = level / (measured["itail_a"] / 2 + (UNITS + 1) / 2 * measured["unit_current_a"])
    values = {
        "model_gm1": gm1,
        "model_itail": measured["itail_a"],
        "model_rl": rl,
        "model_vos": vos,
        "model_en_white": measured["en_white_v"],
        "model_en_corner": measured["en_corner_hz"],
        "model_vrest": walls["vrest"],
        "model_wall_high": walls["wall_high"],
        "model_width_high": walls["width_high"],
        "model_wall_low": walls["wall_low"],
        "model_width_low": walls["width_low"],
        "model_out_low": walls["out_low"],
        "model_out_high": walls["out_high"],
        "model_rout": measured["rout_ohm"],
        "model_idd": max(measured["idd_a"] - (UNITS + 1) * measured["unit_current_a"], 0.0),
        "model_slicer_shift": measured["slicer_shift_v"],
    }
    for mode, suffix in (("amplify", ""), ("calibration", "_cal")):
        values.update(mode_values(fits[mode], walls, gm1, rl, suffix))
    for bit in range(BITS):
        values[f"iu{bit}"] = measured["unit_current_a"] * measured["bit_weights"][bit]
    values["iu_half"] = 2 * measured["unit_current_a"] * measured["half_step"]
    return values


def fit_model(corner, measured, gains):
    """The model's own output into each mode's load, with its poles out of the way, takes its share out of the
    gain that the fit must give the model."""
    flat = {mode: {key: (value if key == "a0" else ZERO_NONE) for key, value in measured["fits"][mode].items()}
            for mode in MODES}
    fits = {}
    for mode in MODES:
        frequency, gain = gains[mode]
        model_frequency, loaded = model_open_loop(corner, mode, model_values(measured, fits=flat), f"flat_{mode}")
        if len(model_frequency) != len(frequency) or not np.allclose(model_frequency, frequency):
            raise BenchError(f"the model's sweep in {mode} is not the transistors' sweep")
        fits[mode] = fit_open_loop(frequency, gain / (loaded / loaded[0]), BAND_TOP * measured["loop_crossing_hz"])
    return fits


def systematic_offset(corner, measured, fits):
    """Model vos that puts its untrimmed out where the transistors put theirs."""
    lines = corner.start("model bench: untrimmed offset of the model") + \
        model_lines(model_values(measured, fits=fits)) + core_bench(corner, "kt_core_model") + osdi_control() + \
        code_control(corner) + [".endc", ".end"]
    offsets = read_codes(run_ngspice(corner.folder, "model_codes", lines))
    a0 = measured["fits"]["amplify"]["a0"]
    closed = a0 / (1 + a0)
    return measured["untrimmed_offset_v"] - offsets[(UNTRIMMED, False)] / closed, offsets


def transfer_error(model, transistors):
    """Largest gap between the trim transfers of model and transistors, both taken from the untrimmed code."""
    return max(abs((model[(code, False)] - model[(UNTRIMMED, False)]) -
                   (transistors[(code, False)] - transistors[(UNTRIMMED, False)]))
               for code in range(UNITS + 1))


# closed-loop bandwidth, transistors and model, on the whole circuit in amplify mode

def bandwidth(corner, top, name, extra=(), control=()):
    lines = corner.start(f"model bench: transimpedance of {top}") + list(extra) + [
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        f".include {ROOT / 'benches' / 'amplify_inputs.sp'}",
        "cpd pd 0 20p",
        "ipd pd 0 dc 0 ac 1",
        "cload out 0 10p",
        f"xdut vdd 0 ibias vref pd out en t0 t1 t2 t3 t4 t5 cal az cmp {top}",
        *(control or [".control", "set num_threads=1"]),
        "ac dec 50 10 100meg", f"write {name}.raw v(out)", ".endc", ".end",
    ]
    folder = corner.run_folder("bandwidth", name)
    run_ngspice(folder, name, lines)
    plot = rawfile.read_plot(folder / f"{name}.raw", "frequency", "v(out)")
    return figures.transimpedance(np.real(plot.vector("frequency")), plot.vector("v(out)"))


# 200 calibrations

def draws(count):
    generator = np.random.default_rng(SEED)
    return generator.permutation(count), generator.standard_normal((count, UNITS + 1))


def ktc_lines(corner, seed, stop, noisy):
    """kT/C of Cs, a new draw every clock, held by the slicer model at each fall of az. The steps sit
    between clock edges, so az never falls on one."""
    if not noisy:
        return ["vktc ktc_noise 0 0"]
    sigma = math.sqrt(BOLTZMANN * (corner.temp + 273.15) / CS)
    values = np.random.default_rng([SEED, seed]).standard_normal(int(stop / CLOCK) + 2) * sigma
    points = [f"0 {values[0]:.4g}"]
    for index in range(1, len(values)):
        at = index * CLOCK
        points.append(f"{at:.9g} {values[index - 1]:.4g} {at + 10e-9:.9g} {values[index]:.4g}")
    return ["vktc ktc_noise 0 pwl(" + points[0], *[f"+ {point}" for point in points[1:]], "+ )"]


def calibrate(corner, values, seed, vos, errors, top=CALIBRATION_TOP, noisy=True):
    """One calibration, in an ngspice run and a folder of its own: runs chained by reset drifted from a
    fresh run after about twenty seeds under the sign-off start-up file, so no state is carried from one seed
    to the next."""
    parameters = search_parameters()
    stop = stop_time(parameters)
    search, enable = search_lines(wrapper_inputs())
    values = dict(values, model_vos=vos)
    lines = corner.start(f"model bench: calibration of seed {seed}") + model_lines(values, errors) + [
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        *search,
        *ktc_lines(corner, seed, stop, noisy and top == CALIBRATION_TOP),
        "cpd pd 0 20p",
        "ipd pd 0 0",
        "cload out 0 10p",
        f"xdut vdd 0 ibias vref pd out {enable} t0 t1 t2 t3 t4 t5 cal az cmp {top}",
        *osdi_control(),
        "save v(out) v(vref) v(cal) v(xdut.xswitches.x) " + " ".join(f"v(t{bit})" for bit in range(BITS)),
        f"tran 1u {stop:.9g}",
        f"meas tran untrimmed_out find v(out) at={EN_AT / 2:.9g}",
        f"meas tran untrimmed_vref find v(vref) at={EN_AT / 2:.9g}",
        f"meas tran cal_fall when v(cal)={corner.vdd / 2} fall=last td={EN_AT:.9g}",
        f"let settled_from = cal_fall + {SETTLED_FROM:.9g}",
        f"let settled_to = cal_fall + {SETTLED_TO:.9g}",
        f"let code_at = cal_fall + {CODE_AFTER:.9g}",
        "meas tran out_mean avg v(out) from=$&settled_from to=$&settled_to",
        "meas tran vref_mean avg v(vref) from=$&settled_from to=$&settled_to",
        *[f"meas tran bit{bit} find v(t{bit}) at=$&code_at" for bit in range(BITS)],
        "meas tran out_min min v(out)", "meas tran out_max max v(out)",
        "meas tran x_min min v(xdut.xswitches.x)", "meas tran x_max max v(xdut.xswitches.x)",
        f"echo seed {seed} $&cal_fall $&out_mean $&vref_mean " + " ".join(f"$&bit{bit}" for bit in range(BITS)) +
        " $&out_min $&out_max $&x_min $&x_max $&untrimmed_out $&untrimmed_vref",
        ".endc", ".end",
    ]
    name = f"seed{seed}" if top == CALIBRATION_TOP and noisy else \
        f"seed{seed}_{'switches' if top == SWITCHES_TOP else 'quiet'}"
    row = echoed(run_ngspice(corner.run_folder("calibrations", name), "calibration", lines), "seed", 1)[0]
    number, cal_fall, out, vref, *bits, out_min, out_max, x_min, x_max, untrimmed_out, untrimmed_vref = row
    if int(number) != seed:
        raise BenchError(f"seed {seed}: the run reports seed {int(number)}")
    if cal_fall + SETTLED_TO > stop:
        raise BenchError(f"seed {seed}: cal fell at {cal_fall * 1e6:.1f} us, too late for the stop at "
                         f"{stop * 1e6:.1f} us that the search's SETTLE and DECIDE give")
    levels = np.array(bits) / corner.vdd
    if np.any((levels > 0.1) & (levels < 0.9)):
        raise BenchError(f"seed {seed}: a trim bit sits between the levels {CODE_AFTER * 1e6:.0f} us after cal")
    code = sum(1 << bit for bit, level in enumerate(levels) if level > 0.5)
    return {"seed": seed, "offset_v": out - vref, "code": code, "untrimmed_v": untrimmed_out - untrimmed_vref,
            "calibration_s": cal_fall - EN_AT,
            "out_min_v": out_min, "out_max_v": out_max, "x_min_v": x_min, "x_max_v": x_max}


def seed_offsets(values, copies, sigma):
    """The untrimmed offsets of the core copies, about the model's own systematic offset, scaled to the
    spread that the model is drawn with, in a fixed order."""
    order, _ = draws(SEEDS)
    deviations = copies - np.mean(copies)
    scale = sigma / float(np.std(copies, ddof=1))
    return values["model_vos"] + scale * deviations[order % len(copies)]


def calibrations(corner, measured, values, copies, pool):
    _, unit_draws = draws(SEEDS)
    offsets = seed_offsets(values, copies, measured["untrimmed_sigma_v"])
    jobs = {seed: (seed, offsets[seed], measured["unit_sigma"] * unit_draws[seed]) for seed in range(SEEDS)}
    results = list(pool.map(lambda job: calibrate(corner, values, *job), jobs.values()))

    # The first seeds and the worst one again with the transistors of kt_switches, and with the model's
    # switches without the kT/C draw, which the transistors' transient does not make
    worst = max(results, key=lambda row: abs(row["offset_v"]))["seed"]
    checked = sorted(set(range(CHECK_SEEDS - 1)) | {worst})
    checks = list(pool.map(lambda seed: calibrate(corner, values, *jobs[seed], top=SWITCHES_TOP), checked))
    quiet = list(pool.map(lambda seed: calibrate(corner, values, *jobs[seed], noisy=False), checked))
    return results, checks, quiet


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    try:
        corner = Corner(os.environ)
        pool = ThreadPoolExecutor(max_workers=arguments.workers)
        try:
            measured, transistor_codes, copies, gains = characterise(corner, pool)

            # The copies of the leaf cores give the draws, scaled to the spread of
            # the whole circuit on the extracted core at this corner. The two
            # spreads agreed within 2% on one draw and differed by 13% once new
            # devices reordered the draw, which is what 30 seeds can tell apart.
            measured["untrimmed_sigma_v"] = measured["circuit_sigma_v"]

            fits = fit_model(corner, measured, gains)
            values = model_values(measured, fits=fits)
            values["model_vos"], model_codes = systematic_offset(corner, measured, fits)

            fit_errors = {}
            for mode in MODES:
                frequency, gain = gains[mode]
                model_gain = model_open_loop(corner, mode, values, f"model_{mode}")[1]
                fit_errors[mode] = response_error(frequency, model_gain, gain, measured["fits"][mode]["top_hz"])

            model = bandwidth(corner, "kurtrim_model", "model_ac", extra=model_lines(values), control=osdi_control())
            model_steps = settling(corner, "kt_core_model", measured["trip_v"], extra=model_lines(values),
                                   control=osdi_control())
            transistors = bandwidth(corner, "kurtrim", "core_ac",
                                    extra=[f".include {ROOT / 'spice' / 'kurtrim.spice'}"])

            results, checks, quiet = calibrations(corner, measured, values, copies, pool)
        finally:
            pool.shutdown(cancel_futures=True)
    except (BenchError, rawfile.RawFileError, figures.MeasureError, OSError, np.linalg.LinAlgError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    (corner.folder / "model_parameters.json").write_text(json.dumps(
        {"measured": measured, "model_fits": fits, "model": values}, indent=1) + "\n")
    for name, rows in (("model_seeds.csv", results), ("model_seeds_switches.csv", checks),
                       ("model_seeds_quiet.csv", quiet)):
        with open(corner.folder / name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)

    offsets = np.array([row["offset_v"] for row in results])
    quiet_by_seed = {row["seed"]: row for row in quiet}
    figures_out = {
        "vos_worst_mv": float(np.max(np.abs(offsets))) * 1e3,
        "vos_sigma_mv": float(np.std(offsets, ddof=1)) * 1e3,
        "bw_error_pct": abs(model["bw_khz"] / transistors["bw_khz"] - 1) * 100,
        "bw_model_khz": model["bw_khz"],
        "bw_transistors_khz": transistors["bw_khz"],
        "zt_model_kohm": model["zt_kohm"],
        "step_mv": measured["step_v"] * 1e3,
        "transfer_error_mv": transfer_error(model_codes, transistor_codes) * 1e3,
        "settle_transistors_us": max(measured["settling_s"].values()) * 1e6,
        "settle_model_us": max(model_steps.values()) * 1e6,
        "settle_error_pct": max(abs(model_steps[name] / measured["settling_s"][name] - 1)
                                for name in model_steps) * 100,
        "untrimmed_sigma_mv": measured["untrimmed_sigma_v"] * 1e3,
        "model_untrimmed_sigma_mv": float(np.std([row["untrimmed_v"] for row in results], ddof=1)) * 1e3,
        "copies_sigma_mv": measured["copies_sigma_v"] * 1e3,
        "circuit_sigma_mv": measured["circuit_sigma_v"] * 1e3,
        "unit_sigma_pct": measured["unit_sigma"] * 100,
        "a0_db": 20 * math.log10(measured["fits"]["amplify"]["a0"]),
        "rout_kohm": measured["rout_ohm"] * 1e-3,
        "loop_crossing_khz": measured["loop_crossing_hz"] * 1e-3,
        "slicer_shift_mv": measured["slicer_shift_v"] * 1e3,
        "out_min_v": min(row["out_min_v"] for row in results),
        "out_max_v": max(row["out_max_v"] for row in results),
        "switches_code_changes": sum(check["code"] != quiet_by_seed[check["seed"]]["code"] for check in checks),
        "switches_offset_change_mv": max(abs(check["offset_v"] - quiet_by_seed[check["seed"]]["offset_v"])
                                         for check in checks) * 1e3,
        "x_min_v": min(row["x_min_v"] for row in checks),
        "x_max_v": max(row["x_max_v"] for row in checks),
        "codes_at_ends": sum(row["code"] in (0, UNITS) for row in results),
        "calibration_us": max(row["calibration_s"] for row in results) * 1e6,
    }
    for mode in MODES:
        figures_out[f"pole1_{mode}_khz"] = fits[mode]["pole1"] * 1e-3
        for number in range(2, PAIRS + 2):
            for kind in ("pole", "zero"):
                figures_out[f"{kind}{number}_{mode}_khz"] = fits[mode][f"{kind}{number}"] * 1e-3
        figures_out[f"fit_{mode}_db"], figures_out[f"fit_{mode}_deg"] = fit_errors[mode]
    for name, value in figures_out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
