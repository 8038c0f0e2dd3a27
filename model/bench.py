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
STAGES = [ROOT / "build" / "netlist" / f"{cell}.spice" for cell in ("kt_stage1", "kt_stage2")]
FEEDBACK = ROOT / "build" / "netlist" / "kt_feedback.spice"

BITS = 6
UNITS = (1 << BITS) - 1
VREF = 0.5
SEEDS = 200
SEED = 20261225
WORKERS = 4
OFFSET_COPIES = 50
UNIT_COPIES = 200
MODEL_RL = 15e3
SWEEP = 0.03
SWEEP_STEP = 50e-6

# The 200 calibrations run with the small model of the switches and slicer,
# and CHECK_SEEDS of them again with the transistors of kt_switches
CALIBRATION_TOP = "kurtrim_model_calibration"
SWITCHES_TOP = "kurtrim_model"
CHECK_SEEDS = 4

# Calibration transient: cal falls near 550 us
STOP = 610e-6
SETTLED = (580e-6, 610e-6)
CODE_AT = 600e-6


class BenchError(Exception):
    pass


# ngspice

def run_ngspice(folder, name, lines):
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
    return rows


class Corner:
    def __init__(self, environ):
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(key)]
        if missing:
            raise BenchError(f"{', '.join(missing)} not set: run the model bench through signoff")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.name = environ.get("SIGNOFF_CORNER", "")
        for path in (self.header, self.netlist, OSDI, TRIMDAC, *STAGES, FEEDBACK):
            if not path.is_file():
                raise BenchError(f"{path} is missing (make all builds the netlists and the model)")

        # Mismatch on for the copies of one deck, each drawing its own devices
        text = self.header.read_text()
        if not re.search(r"^\.param MC_MM_SWITCH=\d", text, re.M):
            raise BenchError(f"{self.header} sets no MC_MM_SWITCH")
        self.mismatch_header = self.folder / "header_mismatch.spice"
        self.mismatch_header.write_text(re.sub(r"^\.param MC_MM_SWITCH=\d", ".param MC_MM_SWITCH=1", text, flags=re.M))

    def start(self, title, mismatch=False):
        header = self.mismatch_header if mismatch else self.header
        return [title, f".include {header}", f".include {self.netlist}"]


def code_sources(code, cal, vdd):
    """Logic levels on the trim and cal pins, each through 1 kOhm as a standard cell drives them."""
    lines = []
    for bit in range(BITS):
        lines += [f"vt{bit} t{bit}_drive 0 {vdd if code >> bit & 1 else 0}", f"rt{bit} t{bit}_drive t{bit} 1k"]
    return lines + [f"vcal cal_drive 0 {vdd if cal else 0}", "rcal cal_drive cal 1k"]


def alter_code(code, cal, vdd):
    lines = [f"alter vt{bit} = {vdd if code >> bit & 1 else 0}" for bit in range(BITS)]
    return lines + [f"alter vcal = {vdd if cal else 0}"]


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


# block benches on the transistors

def loaded_core(corner, core, inputs=("vref", "inn")):
    """The core with its bias at the untrimmed code, with 10 pF on out and the photodiode's 20 pF on fb."""
    return [
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        "ven en 0 {vdd}",
        "xbias vdd 0 ibias en vbp vbdac kt_bias",
        f"xcore vdd 0 {inputs[0]} {inputs[1]} vbp vbdac t0 t1 t2 t3 t4 t5 cal en out fb {core}",
        *code_sources(0b100000, False, corner.vdd),
        "cload out 0 10p",
        "cpd fb 0 20p",
    ]


def core_bench(corner, core, extra=()):
    """The core alone with its bias, loop broken at inn for AC and closed for DC."""
    return loaded_core(corner, core) + [
        "lservo fb inn 1g",
        "cdrive inn drive 1",
        "vdrive drive 0 dc 0 ac 1",
        *extra,
    ]


# Every code in amplify mode, and the untrimmed code with the half-step unit on
CODES = [(code, False) for code in range(UNITS + 1)] + [(0b100000, True)]


def core_control(name):
    lines = ["op", "echo idd = $&i(vvdd)", "ac dec 40 1 300meg", f"write {name}_open.raw v(out) v(inn) v(fb)"]
    return lines


def code_control(corner):
    lines = []
    for code, cal in CODES:
        lines += alter_code(code, cal, corner.vdd) + ["op", f"echo code {code} {int(cal)} $&v(out) $&v(vref)"]
    return lines


def read_codes(output):
    rows = echoed(output, "code", len(CODES))
    return {(int(code), bool(cal)): out - vref for code, cal, out, vref in rows}


def open_loop(path):
    plot = rawfile.read_plot(path, "frequency", "v(out)", "v(inn)", "v(fb)")
    frequency = np.real(plot.vector("frequency"))
    gain = -plot.vector("v(out)") / plot.vector("v(inn)")
    loop = -plot.vector("v(fb)") / plot.vector("v(inn)")
    return frequency, gain, loop


def fit_poles(frequency, gain, loop):
    """A0, the dominant pole at the -3 dB corner, then a second pole and a zero that give the open-loop
    gain's magnitude and phase where the loop gain crosses 1."""
    log_frequency = np.log10(frequency)
    magnitude = np.abs(gain)
    a0 = float(magnitude[0])
    corner = figures.first_crossing(log_frequency, 20 * np.log10(magnitude), 20 * math.log10(a0 / math.sqrt(2)),
                                    "falling")
    crossing = figures.first_crossing(log_frequency, 20 * np.log10(np.abs(loop)), 0.0, "falling")
    if corner is None or crossing is None:
        raise BenchError("the open-loop gain or the loop gain never falls far enough")
    pole1, fc = 10 ** corner, 10 ** crossing
    lag = -float(np.interp(crossing, log_frequency, np.unwrap(np.angle(gain))))
    at_crossing = 10 ** float(np.interp(crossing, log_frequency, np.log10(magnitude)))

    # What the dominant pole leaves: ratio = cos(b) / cos(a) and excess = b - a,
    # where a = atan(fc / zero) and b = atan(fc / pole2)
    ratio = at_crossing * math.hypot(1, fc / pole1) / a0
    excess = lag - math.atan(fc / pole1)
    if abs(math.sin(excess)) > 1e-9:
        lead = math.atan((math.cos(excess) - ratio) / math.sin(excess))
    else:
        lead = 0.0
    lead = min(max(lead, 0.0), math.pi / 2 - 1e-6)
    second = min(max(lead + excess, 1e-9), math.pi / 2 - 1e-6)
    return {"a0": a0, "pole1": pole1, "pole2": fc / math.tan(second),
            "zero": fc / math.tan(lead) if lead > 1e-9 else 1e12,
            "crossing_hz": fc, "lag_deg": math.degrees(lag)}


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
    run_ngspice(corner.folder, "transfer", lines)
    plot = rawfile.read_plot(corner.folder / "transfer.raw", "v(out)", "v(vref)")
    vid = plot.vector("v(vref)") - plot.scale
    order = np.argsort(vid)
    return vid[order], plot.vector("v(out)")[order]


# Steps through the trip point in calibration: from 5 mV on one side to
# 0.45 mV on the other, about half a step, as the search meets it
STEP_FROM = 5e-3
STEP_TO = 0.45e-3
STEP_AT = 20e-6


def settling(corner, core, trip, extra=(), control=()):
    """Time for out to cross vref after the input steps through the trip point, both ways."""
    times = {}
    for name, sign in (("fall", 1), ("rise", -1)):
        start, end = VREF - (trip + sign * STEP_FROM), VREF - (trip - sign * STEP_TO)
        lines = corner.start(f"model bench: {name}ing step of {core}") + list(extra) + loaded_core(corner, core) + [
            f"vinn inn_drive 0 pwl(0 {start} {STEP_AT} {start} {STEP_AT + 10e-9} {end})",
            "rinn inn_drive inn 500",
            *(control or [".control", "set num_threads=1"]),
            f"tran 0.1u {STEP_AT + 100e-6}",
            f"meas tran crossing when v(out)={VREF} {name}=1 td={STEP_AT}",
            "echo step_crossing $&crossing",
            ".endc", ".end",
        ]
        output = run_ngspice(corner.folder, f"step_{name}_{core}", lines)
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


def offset_spread(corner):
    """Untrimmed offset of the two stages as a follower, one draw for each copy."""
    lines = corner.start("model bench: offset spread of the two stages", mismatch=True) + [
        *[f".include {stage}" for stage in STAGES],
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        "ven en 0 {vdd}",
        "xbias vdd 0 ibias en vbp vbdac kt_bias",
    ]
    for copy in range(OFFSET_COPIES):
        lines += [f"xone{copy} vdd 0 vref out{copy} vbp a{copy} b{copy} kt_stage1",
                  f"xtwo{copy} vdd 0 a{copy} b{copy} vbp out{copy} kt_stage2"]
    lines += [".control", "set num_threads=1", "op"]
    lines += [f"echo follower $&v(out{copy}) $&v(vref)" for copy in range(OFFSET_COPIES)]
    lines += [".endc", ".end"]
    rows = echoed(run_ngspice(corner.folder, "offset_spread", lines), "follower", OFFSET_COPIES)
    offsets = np.array([out - vref for out, vref in rows])
    return float(np.std(offsets, ddof=1))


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


# characterisation

def characterise(corner):
    output = run_ngspice(corner.folder, "core", corner.start("model bench: open-loop gain and trim of kt_core") +
                         core_bench(corner, "kt_core") +
                         [".control", "set num_threads=1", *core_control("core"), *code_control(corner),
                          ".endc", ".end"])
    idd = -echoed(output, "idd", 1)[0][0]
    offsets = read_codes(output)
    with open(corner.folder / "trim_transfer.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "offset_v"])
        writer.writerows([code, offsets[(code, False)]] for code in range(UNITS + 1))
    fit = fit_poles(*open_loop(corner.folder / "core_open.raw"))
    vid, out = transfer(corner)
    walls = fit_walls(vid, out)
    trip = float(np.interp(VREF, out, vid))
    steps = settling(corner, "kt_core", trip)
    en_white, en_corner = input_noise(corner)
    # Unit drains held near the load nodes a and b
    unit_current, unit_sigma = unit_spread(corner, VREF - 0.1)
    offset_sigma = offset_spread(corner)

    # closed-loop shifts, referred back through A0 / (1 + A0)
    # Shifts of the closed loop, referred back through A0 / (1 + A0), in the
    # steps of the untrimmed code. Bit k below the MSB is added to 100000, and
    # the MSB takes the 011111 to 100000 transition, where a quarter of the
    # seeds end.
    closed = fit["a0"] / (1 + fit["a0"])
    shift = {key: value / closed for key, value in offsets.items()}
    middle = 0b100000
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

    return {
        "corner": corner.name,
        "a0": fit["a0"], "pole1_hz": fit["pole1"], "pole2_hz": fit["pole2"], "zero_hz": fit["zero"],
        "loop_crossing_hz": fit["crossing_hz"], "lag_at_crossing_deg": fit["lag_deg"],
        "walls": walls, "trip_v": trip, "settling_s": steps,
        "en_white_v": en_white, "en_corner_hz": en_corner,
        "step_v": step, "bit_weights": weights, "half_step": half,
        "unit_current_a": unit_current, "unit_sigma": unit_sigma,
        "offset_sigma_v": offset_sigma, "untrimmed_offset_v": offsets[(0b100000, False)] / closed,
        "idd_a": idd, "gm1": gm1, "itail_a": itail, "end_step_widening": widening,
    }, offsets


def model_values(measured, vos=0.0):
    gm1 = measured["gm1"]
    walls = measured["walls"]

    # A0 and the dominant pole are measured with out at vref, where the walls
    # already take a little of the peak gain
    rolloff = 1 + wall_terms(walls, VREF)
    values = {
        "model_gm1": gm1,
        "model_itail": measured["itail_a"],
        "model_rl": MODEL_RL,
        "model_vos": vos,
        "model_en_white": measured["en_white_v"],
        "model_en_corner": measured["en_corner_hz"],
        "model_gain2": measured["a0"] * rolloff / (gm1 * MODEL_RL),
        "model_pole1": measured["pole1_hz"] / rolloff,
        "model_pole2": measured["pole2_hz"],
        "model_zero": measured["zero_hz"],
        "model_vrest": walls["vrest"],
        "model_wall_high": walls["wall_high"],
        "model_width_high": walls["width_high"],
        "model_wall_low": walls["wall_low"],
        "model_width_low": walls["width_low"],
        "model_out_low": walls["out_low"],
        "model_out_high": walls["out_high"],
        "model_rout": 100.0,
        "model_idd": max(measured["idd_a"] - (UNITS + 1) * measured["unit_current_a"], 0.0),
    }
    for bit in range(BITS):
        values[f"iu{bit}"] = measured["unit_current_a"] * measured["bit_weights"][bit]
    values["iu_half"] = 2 * measured["unit_current_a"] * measured["half_step"]
    return values


def systematic_offset(corner, measured):
    """Model vos that puts its untrimmed out where the transistors put theirs."""
    lines = corner.start("model bench: untrimmed offset of the model") + model_lines(model_values(measured)) + \
        core_bench(corner, "kt_core_model") + osdi_control() + code_control(corner) + [".endc", ".end"]
    offsets = read_codes(run_ngspice(corner.folder, "model_codes", lines))
    closed = measured["a0"] / (1 + measured["a0"])
    return measured["untrimmed_offset_v"] - offsets[(0b100000, False)] / closed, offsets


def transfer_error(model, transistors):
    """Largest gap between the trim transfers of model and transistors, both taken from the untrimmed code."""
    return max(abs((model[(code, False)] - model[(0b100000, False)]) -
                   (transistors[(code, False)] - transistors[(0b100000, False)]))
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
    run_ngspice(corner.folder, name, lines)
    plot = rawfile.read_plot(corner.folder / f"{name}.raw", "frequency", "v(out)")
    return figures.transimpedance(np.real(plot.vector("frequency")), plot.vector("v(out)"))


# 200 calibrations

def draws(count):
    generator = np.random.default_rng(SEED)
    return generator.standard_normal(count), generator.standard_normal((count, UNITS + 1))


def search_lines():
    text = (ROOT / "benches" / "search.sp").read_text().replace("$ROOT", str(ROOT))
    return text.splitlines()


def calibrate(corner, values, seed, vos, errors, top=CALIBRATION_TOP):
    """One calibration, in an ngspice run of its own: runs chained by reset
    drifted from a fresh run after about twenty seeds under the sign-off
    start-up file, so no state is carried from one seed to the next."""
    values = dict(values, model_vos=vos)
    lines = corner.start(f"model bench: calibration of seed {seed}") + model_lines(values, errors) + [
        f".include {ROOT / 'benches' / 'fixture.sp'}",
        *search_lines(),
        "cpd pd 0 20p",
        "ipd pd 0 0",
        "cload out 0 10p",
        f"xdut vdd 0 ibias vref pd out en t0 t1 t2 t3 t4 t5 cal az cmp {top}",
        *osdi_control(),
        "save v(out) v(vref) v(xdut.xswitches.x) " + " ".join(f"v(t{bit})" for bit in range(BITS)),
        f"tran 1u {STOP}",
        f"meas tran out_mean avg v(out) from={SETTLED[0]} to={SETTLED[1]}",
        f"meas tran vref_mean avg v(vref) from={SETTLED[0]} to={SETTLED[1]}",
        *[f"meas tran bit{bit} find v(t{bit}) at={CODE_AT}" for bit in range(BITS)],
        "meas tran out_min min v(out)", "meas tran out_max max v(out)",
        "meas tran x_min min v(xdut.xswitches.x)", "meas tran x_max max v(xdut.xswitches.x)",
        f"echo seed {seed} $&out_mean $&vref_mean " + " ".join(f"$&bit{bit}" for bit in range(BITS)) +
        " $&out_min $&out_max $&x_min $&x_max",
        ".endc", ".end",
    ]
    name = f"seed{seed}" if top == CALIBRATION_TOP else f"seed{seed}_switches"
    row = echoed(run_ngspice(corner.folder, name, lines), "seed", 1)[0]
    number, out, vref, *bits, out_min, out_max, x_min, x_max = row
    if int(number) != seed:
        raise BenchError(f"seed {seed}: the run reports seed {int(number)}")
    levels = np.array(bits) / corner.vdd
    if np.any((levels > 0.1) & (levels < 0.9)):
        raise BenchError(f"seed {seed}: a trim bit sits between the levels at {CODE_AT * 1e6:.0f} us")
    code = sum(1 << bit for bit, level in enumerate(levels) if level > 0.5)
    return {"seed": seed, "offset_v": out - vref, "code": code, "out_min_v": out_min,
            "out_max_v": out_max, "x_min_v": x_min, "x_max_v": x_max}


def calibrations(corner, measured, values, workers):
    vos_draws, unit_draws = draws(SEEDS)
    jobs = {seed: (seed, values["model_vos"] + measured["offset_sigma_v"] * vos_draws[seed],
                   measured["unit_sigma"] * unit_draws[seed]) for seed in range(SEEDS)}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(lambda job: calibrate(corner, values, *job), jobs.values()))

        # The first seeds and the worst one again with the transistors of kt_switches
        worst = max(results, key=lambda row: abs(row["offset_v"]))["seed"]
        checked = sorted(set(range(CHECK_SEEDS - 1)) | {worst})
        checks = list(pool.map(lambda seed: calibrate(corner, values, *jobs[seed], top=SWITCHES_TOP), checked))
    return results, checks


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    try:
        corner = Corner(os.environ)
        measured, transistor_codes = characterise(corner)
        values = model_values(measured)
        values["model_vos"], model_codes = systematic_offset(corner, measured)

        model = bandwidth(corner, "kurtrim_model", "model_ac", extra=model_lines(values), control=osdi_control())
        model_steps = settling(corner, "kt_core_model", measured["trip_v"], extra=model_lines(values),
                               control=osdi_control())
        transistors = bandwidth(corner, "kurtrim", "core_ac", extra=[f".include {ROOT / 'spice' / 'kurtrim.spice'}"])

        results, checks = calibrations(corner, measured, values, arguments.workers)
    except (BenchError, rawfile.RawFileError, figures.MeasureError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    (corner.folder / "model_parameters.json").write_text(json.dumps(
        {"measured": measured, "model": values}, indent=1) + "\n")
    for name, rows in (("model_seeds.csv", results), ("model_seeds_switches.csv", checks)):
        with open(corner.folder / name, "w", newline="") as handle:
            writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)

    offsets = np.array([row["offset_v"] for row in results])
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
        "untrimmed_sigma_mv": measured["offset_sigma_v"] * 1e3,
        "unit_sigma_pct": measured["unit_sigma"] * 100,
        "a0_db": 20 * math.log10(measured["a0"]),
        "out_min_v": min(row["out_min_v"] for row in results),
        "out_max_v": max(row["out_max_v"] for row in results),
        "switches_code_changes": sum(check["code"] != results[check["seed"]]["code"] for check in checks),
        "switches_offset_change_mv": max(abs(check["offset_v"] - results[check["seed"]]["offset_v"])
                                         for check in checks) * 1e3,
        "x_min_v": min(row["x_min_v"] for row in checks),
        "x_max_v": max(row["x_max_v"] for row in checks),
        "codes_at_ends": sum(row["code"] in (0, UNITS) for row in results),
    }
    for name, value in figures_out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
