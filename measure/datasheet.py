"""Figure tables of the datasheet from the sign-off runs' values."""

import argparse
import csv
import math
import re
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

COLUMNS = ("row", "where", "value", "unit", "netlist")
TYPICAL = "tt"

# signoff writes this line above kt_core in a run's cells.spice when it placed the Magic extraction
EXTRACTED_MARK = "* kt_core, extracted by Magic"

# benches that do not simulate the transistor netlist that signoff places
FIXED_SOURCES = {
    "margins": "leaf schematics",
    "model": "Verilog-A model",
    "logic": "RTL in Icarus",
    "flow": "routed block",
    "budget": "kit device models",
}


class DatasheetError(Exception):
    pass


@dataclass
class Value:
    corner: str
    where: str
    value: float
    unit: str


@dataclass
class Run:
    name: str
    config: Path
    folder: Path
    corners: list
    corner_settings: list
    specs: dict
    benches: dict
    values: dict = field(default_factory=dict)


@dataclass
class Line:
    label: str
    rows: dict


def line(label, corners_row, crossings_row=None):
    rows = {"kurtrim": corners_row}
    if crossings_row:
        rows["crossings"] = crossings_row
    return Line(label, rows)


# The bench current of the operating conditions, into ibias; the supply rows count vdd alone
BENCH_CURRENT_UA = 10

# datasheet rows by table, each naming its row in the corner run and in the crossing run
AMPLIFIER = [
    line("Transimpedance at 1 kHz", "transimpedance", "transimpedance"),
    line("-3 dB bandwidth", "bandwidth", "bandwidth"),
    line("Input current noise, 100 Hz to 100 kHz, worst of codes 0, 32 and 63", "input_noise", "input_noise"),
    line("Input current noise at typical (stretch)", "input_noise_typical"),
    line("Phase margin of the closed loop", "phase_margin", "phase_margin"),
    line("Transimpedance of a 1 uA pulse after calibration", "function_corners", "function_crossings"),
    line("Photocurrent at 1% compression of the transimpedance (aim)", "linear_range", "linear_range"),
    line(f"Supply current from vdd after calibration, without the {BENCH_CURRENT_UA:g} uA bench current, "
         "no photocurrent", "supply_current"),
]

TRIM = [
    line("Trim range up from the untrimmed code, input-referred", "trim_range_up", "trim_range_up"),
    line("Trim range down from the untrimmed code, input-referred", "trim_range_down", "trim_range_down"),
    line("Calibration time, en to the end of calibration", "calibration_time", "calibration_time"),
    line("Output offset after trim, magnitude", "offset_after_trim", "offset_after_trim"),
    line("Output offset after trim with 15 mV planted, either sign", "trim_ends_offset", "trim_ends_offset"),
    line("Offset at -20 and 85 C after a trim at 27 C (stretch)", "offset_drift"),
    line("Output offset after trim in steps of the final code, 15 mV planted", "trim_ends_steps", "trim_ends_steps"),
    line("Code change to sample over the slowest crossing of vref", "settle_margin", "settle_margin"),
    line("Slicer comparison point against vref after a 40 us float", "slicer_shift", "slicer_shift"),
    line("Slicer comparison point with mismatch", "slicer_shift_seeds", "slicer_shift_seeds"),
    line("Slicer decisions right 1 mV either side of vref (1 is both)", "slicer_decisions", "slicer_decisions"),
]

STANDBY = [
    line("Wake time, on rising to done with out settled within 1 mV", "wake_time"),
    line("Output offset after wake, 15 mV planted", "wake_offset"),
    line("Change of the pulse transimpedance across a standby", "wake_pulse"),
    line("Output offset after a 40 ms standby at 85 C", "standby_offset"),
    line(f"Supply current from vdd in standby, without the {BENCH_CURRENT_UA:g} uA bench current", "standby_current"),
]

# A PPG frame of 25 Hz with four LED windows of 100 us, each after its own wake
FRAME_S = 40e-3
WINDOWS = 4
WINDOW_S = 100e-6

MODEL = [
    line("Worst output offset after trim over 200 seeds", "offset_after_trim_seeds"),
    line("Bandwidth of the model against the transistors", "model_bandwidth"),
]

LOGIC = [
    line("Failures of the self-checking logic bench", "logic_bench"),
    line("Unknown output bits after reset", "logic_reset"),
    line("Worst setup slack, slow corner, 5% derate", "flow_setup_slack"),
    line("Worst hold slack, fast corner, 5% derate", "flow_hold_slack"),
    line("Routing and DRC violations", "flow_violations"),
]

TABLES = [
    ("amplifier", "Amplifier", AMPLIFIER),
    ("trim", "Offset trim", TRIM),
    ("standby", "Standby with the trim kept", STANDBY),
    ("model", "Model of the amplifier and trim", MODEL),
    ("logic", "Trim search logic", LOGIC),
]


# configurations

def load_config(path, root):
    """Corners, rows and benches of a signoff configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    corners, specs, benches = [], {}, {}
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        more = load_config(Path(root) / name, root)
        corners += more["corners"]
        specs.update(more["specs"])
        benches.update(more["benches"])
    corners += data.get("corner", [])
    specs.update({spec["name"]: spec for spec in data.get("spec", [])})
    benches.update({bench["name"]: bench for bench in data.get("bench", [])})
    return {"corners": corners, "specs": specs, "benches": benches}


def read_values(path, corners):
    """Values of every row, each with its corner taken from the where column."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    with path.open(newline="") as stream:
        reader = csv.reader(stream)
        if tuple(next(reader, ())) != COLUMNS:
            raise DatasheetError(f"{path} does not start with the header {','.join(COLUMNS)}")
        values = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != len(COLUMNS):
                raise DatasheetError(f"{path}:{number} has {len(fields)} fields, not {len(COLUMNS)}")
            row, where, text, unit, _ = fields
            corner = corner_of(where, corners)
            if corner is None:
                raise DatasheetError(f"{path}:{number} names no corner of the run in '{where}'")
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number} has an unreadable value {text!r}")
            values.setdefault(row, []).append(Value(corner, where, value, unit))
    return values


def corner_of(where, corners):
    # seeds appear as "tt sample 3" or "tt_sample_3", settings as "tt plant=15m"
    words = where.split()
    if not words:
        return None
    corner = re.sub(r"_sample_\d+$", "", words[0].rstrip(","))
    return corner if corner in corners else None


def load_run(name, root, config, folder):
    settings = load_config(Path(root) / config, root)
    corners = [corner["name"] for corner in settings["corners"]]
    run = Run(name, Path(config), Path(folder), corners, settings["corners"], settings["specs"], settings["benches"])
    run.values = read_values(Path(folder) / "spec" / "values.csv", corners)
    return run


# one row

def expected_corners(run, spec):
    return spec.get("corners", run.corners)


def settings_count(spec):
    count = 1
    for choices in spec.get("at", {}).values():
        count *= len(choices) if isinstance(choices, list) else 1
    return count


def row_values(run, row):
    """The row's values in the run, checked against the corners, seeds and settings it is run at."""
    spec = run.specs.get(row)
    if spec is None:
        raise DatasheetError(f"{run.config} has no row {row}")
    values = run.values.get(row)
    if not values:
        raise DatasheetError(f"{run.folder}/spec/values.csv has no value of row {row}")
    each = settings_count(spec) * (1 if "statistic" in spec else spec.get("samples", 1))
    for corner in expected_corners(run, spec):
        found = sum(value.corner == corner for value in values)
        if found != each:
            raise DatasheetError(
                f"{run.folder}/spec/values.csv has {found} values of row {row} at {corner}, not {each}")
    return values


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{low:g} to {high:g}"
    elif low is not None:
        text = f"at least {low:g}"
    elif high is not None:
        text = f"at most {high:g}"
    else:
        raise DatasheetError(f"row {spec['name']} has no limit")
    return text + " (stretch)" if spec.get("stretch") else text


def places_text(run, spec, crossing_run):
    bench = run.benches.get(bench_of(spec), {})
    if "no_corners" in bench:
        return "one run"
    corners = expected_corners(run, spec)
    if corners == run.corners:
        text = f"{len(corners)} crossings" if crossing_run else f"{len(corners)} corners"
    elif corners == [TYPICAL]:
        text = "tt only"
    else:
        text = " and ".join(corners)
    samples = spec.get("samples")
    if samples:
        text += f", {samples} seeds" + (" each" if len(corners) > 1 else "")
    for name, choices in spec.get("at", {}).items():
        choices = choices if isinstance(choices, list) else [choices]
        text += f", {name} " + " and ".join(str(choice) for choice in choices)
    return text


def bench_of(spec):
    return spec["figure"].split(".")[0]


def netlist_source(folder):
    """What a bench's run folder simulated: the Magic extraction of kt_core or the schematics."""
    folder = Path(folder)
    netlist = folder / "cells.spice"
    if not netlist.is_file():
        raise DatasheetError(f"{netlist} not found")
    with netlist.open() as stream:
        extracted = any(text.strip() == EXTRACTED_MARK for text in stream)
    return "extracted layout" if extracted else "schematic"


def bench_source(run, bench):
    if bench in FIXED_SOURCES:
        return FIXED_SOURCES[bench]
    folders = sorted(path for path in (run.folder / "spec" / bench).glob("*") if path.is_dir())
    if not folders:
        raise DatasheetError(f"{run.folder}/spec/{bench} holds no run folder")
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) > 1:
        raise DatasheetError(f"{run.folder}/spec/{bench} mixes the extracted layout and the schematic")
    return sources.pop()


def number(value):
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def characteristic(entry, runs):
    """Min, typical and max of a datasheet line over every run that holds its row."""
    collected, places, sources, limits, units = [], [], [], set(), set()
    typical = None
    for key, row in entry.rows.items():
        run = runs[key]
        spec = run.specs.get(row)
        if spec is None:
            raise DatasheetError(f"{run.config} has no row {row}")
        values = row_values(run, row)
        collected += [value.value for value in values]
        units |= {value.unit for value in values}
        limits.add(limit_text(spec))
        places.append(places_text(run, spec, key == "crossings"))
        sources.append((bench_source(run, bench_of(spec)), run.name))
        if key == "kurtrim":
            at_typical = [value.value for value in values if value.corner == TYPICAL]
            if at_typical:
                typical = sum(at_typical) / len(at_typical)
    if len(limits) > 1 or len(units) > 1:
        raise DatasheetError(f"{entry.label}: the runs give different limits or units")

    # a lone value is the typical one, so its row has no spread to show
    spread = len(collected) > 1
    kinds = {kind for kind, _ in sources}
    if len(kinds) == 1:
        source = f"{kinds.pop()}, make check: " + " and ".join(name for _, name in sources)
    else:
        source = "; ".join(f"{kind}, make check: {name}" for kind, name in sources)
    return {
        "label": entry.label,
        "min": number(min(collected)) if spread else "",
        "typical": number(typical) if typical is not None else "",
        "max": number(max(collected)) if spread else "",
        "unit": units.pop(),
        "limit": limits.pop(),
        "places": "; ".join(places),
        "source": source,
    }


def typical_value(run, row):
    values = [value.value for value in row_values(run, row) if value.corner == TYPICAL]
    if not values:
        raise DatasheetError(f"{run.folder}/spec/values.csv has no value of row {row} at {TYPICAL}")
    return max(values)


def frame_average(run):
    """Average supply current over a frame, awake for each window and its wake."""
    awake_ua = typical_value(run, "supply_current")
    standby_ua = typical_value(run, "standby_current")
    wake_s = typical_value(run, "wake_time") * 1e-6
    awake_s = WINDOWS * (WINDOW_S + wake_s)
    if not 0 < awake_s < FRAME_S:
        raise DatasheetError(f"the awake time of a frame comes out at {awake_s * 1e3:.4g} ms")
    average = (awake_ua * awake_s + standby_ua * (FRAME_S - awake_s)) / FRAME_S
    return {"awake_ua": awake_ua, "standby_ua": standby_ua, "wake_us": wake_s * 1e6,
            "duty_pct": 100 * awake_s / FRAME_S, "average_ua": average}


def frame_text(run):
    figures = frame_average(run)
    return (f"At a frame of {1 / FRAME_S:g} Hz with {WINDOWS} windows of {WINDOW_S * 1e6:g} us, each after "
            f"its own wake of {number(figures['wake_us'])} us, the receiver is awake "
            f"{number(figures['duty_pct'])}% of the time and draws {number(figures['average_ua'])} uA from "
            f"vdd on average at tt, and the {BENCH_CURRENT_UA:g} uA bench current flows throughout the frame "
            f"on top of that. "
            f"The average comes from {number(figures['awake_ua'])} uA awake (supply_current) and "
            f"{number(figures['standby_ua'])} uA in standby (standby_current), both from vdd alone and "
            f"from the schematic with the extracted core, make check: {run.name}.\n")


# tables

def list_table(title, header, rows, widths):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"


def characteristics_table(title, entries, runs):
    header = ["Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Run at", "Source"]
    rows = []
    for entry in entries:
        figures = characteristic(entry, runs)
        rows.append([figures[key] for key in
                     ("label", "min", "typical", "max", "unit", "limit", "places", "source")])
    return list_table(title, header, rows, (24, 7, 7, 7, 6, 10, 17, 22))


def corner_table(runs):
    header = ["Corner", "Process", "Supply (V)", "Temperature (C)", "Resistors and capacitors", "Run"]
    rows = []
    for run in runs.values():
        for corner in run.corner_settings:
            rows.append([corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
                         corner.get("res", "typical"), run.name])
    return list_table("Corners and crossings", header, rows, (20, 10, 10, 12, 14, 34))


def load_runs(root, build):
    root, build = Path(root), Path(build)
    return {name: load_run(f"signoff run signoff/{name}.toml", root, f"signoff/{name}.toml", build / name)
            for name in ("kurtrim", "crossings")}


def document(runs, build):
    parts = [f".. Generated by measure/datasheet.py (make datasheet) from {build}/kurtrim/spec/values.csv\n"
             f"   and {build}/crossings/spec/values.csv. Edits here are lost at the next make datasheet.\n"]
    parts.append(f".. _datasheet-corners:\n\n{corner_table(runs)}")
    for anchor, title, entries in TABLES:
        parts.append(f".. _datasheet-{anchor}:\n\n{characteristics_table(title, entries, runs)}")
        if anchor == "standby":
            parts.append(frame_text(runs["kurtrim"]))
    return "\n".join(parts)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.datasheet", description=__doc__)
    parser.add_argument("output", help="RST file to write")
    parser.add_argument("--root", default=".", help="project folder with signoff/ (default: here)")
    parser.add_argument("--build", default="build/signoff", help="folder of the sign-off runs")
    arguments = parser.parse_args(argv)
    try:
        runs = load_runs(arguments.root, arguments.build)
        text = document(runs, arguments.build)
    except DatasheetError as error:
        sys.stderr.write(f"datasheet: {error}\n")
        return 1
    Path(arguments.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
