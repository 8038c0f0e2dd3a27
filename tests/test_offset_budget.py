"""Offset budget script: its printed terms and sizes, the total, and kits that do not work."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "design" / "offset_budget.py"

CORNERS = ("tt", "slow_cold", "fast_hot")
TERMS = ("pair dVth", "RL mismatch", "pair d(W/L)", "stage 2 / (gm1 RL)")
SIZES = ("stage-1 pair", "RL", "stage-2 pair", "stage-2 mirror", "DAC unit", "DAC reference")
NUMBER = r"-?\d+(?:\.\d+)?"


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def table_lines(text, title):
    """Data rows of the table printed under a title line, up to the next blank line."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.startswith(title)]
    assert starts, f"no section '{title}' in the output"
    rows = []
    for line in lines[starts[0] + 3:]:
        if not line.strip():
            break
        rows.append(line)
    assert rows, f"section '{title}' has no rows"
    return rows


def row_numbers(rows, label):
    matches = [row for row in rows if row.startswith(label + " ")]
    assert matches, f"no row '{label}'"
    return [float(number) for number in re.findall(NUMBER, matches[0][len(label):])]


@pytest.fixture(scope="module")
def budget(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    json_path = tmp_path_factory.mktemp("budget") / "budget.json"
    result = run_script("--json", str(json_path))
    assert "Traceback" not in result.stderr, result.stderr
    assert json_path.is_file(), f"no JSON written (exit {result.returncode}):\n{result.stderr}"
    return result, json.loads(json_path.read_text())


def test_targets_met(budget):
    result, figures = budget
    missed = [item["check"] for item in figures["checks"] if not item["passed"]]
    assert not missed, missed
    assert result.returncode == 0, result.stderr


def test_prints_every_term_at_every_corner(budget):
    result, _ = budget
    rows = table_lines(result.stdout, "Offset budget")
    for label in TERMS + ("total (rss)",):
        numbers = row_numbers(rows, label)
        assert len(numbers) == len(CORNERS) + 1, f"{label}: {numbers}"
        assert all(number > 0 for number in numbers), f"{label}: {numbers}"


def test_total_is_root_sum_square(budget):
    result, figures = budget
    rows = table_lines(result.stdout, "Offset budget")
    terms = [row_numbers(rows, label)[:len(CORNERS)] for label in TERMS]
    totals = row_numbers(rows, "total (rss)")[:len(CORNERS)]
    for column, corner in enumerate(CORNERS):
        expected = math.sqrt(sum(term[column] ** 2 for term in terms))
        # printed to 1 uV
        assert totals[column] == pytest.approx(expected, abs=0.002), corner

        values = figures["budget"][corner]
        expected = math.sqrt(sum(values[key] ** 2 for key in ("pair_vth", "load_resistors", "pair_beta", "stage2")))
        assert values["total"] == pytest.approx(expected, rel=1e-12), corner


def test_prints_every_size(budget):
    result, figures = budget
    rows = table_lines(result.stdout, "Sizes")
    for block in SIZES:
        matches = [row for row in rows if re.match(rf"{re.escape(block)}\s{{2,}}", row)]
        assert matches, f"no size row for {block}"
        width, length = (float(number) for number in matches[0].split()[len(block.split()) + 1:][:2])
        assert width >= 0.42 and length > 0, block
        for size in (width, length):
            assert abs(size * 200 - round(size * 200)) < 1e-6, f"{block}: {size} is off the 5 nm grid"
    assert re.search(rf"^DAC unit current Iu = {NUMBER} uA \(at least {NUMBER} uA for the slow_cold step\)$",
                     result.stdout, re.MULTILINE)
    assert {size["block"] for size in figures["sizes"]} == set(SIZES)
    assert "fingers" in figures["sizes"][0]["build"]


def test_prints_step_and_range_at_every_corner(budget):
    result, figures = budget
    rows = table_lines(result.stdout, "Trim step")
    for corner in CORNERS:
        _, step, span, *_ = row_numbers(rows, corner)
        # the step is printed to 1 uV, so 31 of them carry up to 16 uV of rounding
        assert span == pytest.approx(31 * step, abs=0.02), corner
        assert figures["steps"][corner]["range"] == pytest.approx(31 * figures["steps"][corner]["step"])
    iu = figures["iu"]
    for corner in CORNERS:
        step = figures["steps"][corner]
        assert step["step"] == pytest.approx(2 * iu / step["gm1"])


def test_coefficients_state_samples_and_error(budget):
    result, figures = budget
    rows = table_lines(result.stdout, "Mismatch coefficients")
    for name in ("pair_pfet_01v8", "pair_pfet_01v8_lvt", "stage2_pair", "stage2_mirror", "dac_unit"):
        row = [line for line in rows if line.startswith(name + " ")]
        assert row and row[0].count("+-") == 2, name
        entry = figures["coefficients"][name]
        assert entry["pairs"] >= 30 and 0 < entry["a_vt_error"] < entry["a_vt"], name
    assert figures["coefficients"]["load"]["a_r"] > 0
    assert re.search(r"^res_high_po .*\+-.*\+-.*\+-", result.stdout, re.MULTILINE)


def test_flavour_follows_slow_cold_headroom(budget):
    _, figures = budget
    headroom = figures["pair_operating_points"]["pfet_01v8"]["slow_cold"]["headroom"]
    expected = "pfet_01v8" if headroom >= 0.2 else "pfet_01v8_lvt"
    assert figures["design"]["flavour"] == expected


def test_wrong_kit_fails():
    result = run_script("--pdk", "nokit")
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert "Traceback" not in result.stderr


def test_failed_simulation_fails(tmp_path):
    # a kit with every section and file in place but no device models, so each ngspice run stops
    combined = tmp_path / "nokit" / "libs.tech" / "combined"
    for name in ("continuous/parameters_res_nom.spice", "continuous/parameters_res_high.spice",
                 "continuous/parameters_res_low.spice", "continuous/parameters_cap_nom.spice",
                 "continuous/parameters_cap_high.spice", "continuous/parameters_cap_low.spice",
                 "rescap/res_typical__cap_typical.spice", "rescap/res_high__cap_high.spice",
                 "rescap/res_low__cap_low.spice"):
        path = combined / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("* no models\n")
    sections = []
    for section in ("tt", "ss", "ff", "tt_mm"):
        sections += [f".lib {section}", ".include continuous/parameters_res_nom.spice",
                     ".include continuous/parameters_cap_nom.spice",
                     ".include rescap/res_typical__cap_typical.spice", f".endl {section}", ""]
    (combined / "sky130.lib.spice").write_text("\n".join(sections))

    result = run_script("--pdk-root", str(tmp_path), "--pdk", "nokit")
    assert result.returncode != 0
    assert "ngspice run" in result.stderr and "failed" in result.stderr
    assert "Traceback" not in result.stderr
    kept = re.search(r"decks and logs kept in (\S+)", result.stderr)
    if kept:
        shutil.rmtree(kept.group(1), ignore_errors=True)


def schematic_sizes(cell, name):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    match = re.search(rf"\{{name={name} ([^}}]*)\}}", text)
    if match:
        fields = dict(item.split("=", 1) for item in match.group(1).split())
        return float(fields["W"]), float(fields["L"]), fields["model"]

    # a drawn resistor: series segments NAME0, NAME1 ... on a width-specific symbol
    segments = [dict(item.split("=", 1) for item in found.split())
                for found in re.findall(rf"\{{name={name}\d+ ([^}}]*)\}}", text)]
    assert segments, f"no {name} in {cell}.sch"
    models = {segment["model"] for segment in segments}
    drawn = re.fullmatch(r"(res_high_po)_(\d+)p(\d+)", models.pop())
    assert drawn and not models, f"{name} in {cell}.sch: segments of one width-specific res_high_po"
    return float(f"{drawn[2]}.{drawn[3]}"), sum(float(segment["L"]) for segment in segments), drawn[1]


def test_schematics_carry_the_budget_sizes(budget):
    _, figures = budget
    sizes = {size["block"]: size for size in figures["sizes"]}
    cells = {"stage-1 pair": ("kt_stage1", "MINN"), "RL": ("kt_stage1", "RA"),
             "stage-2 pair": ("kt_stage2", "MA"), "stage-2 mirror": ("kt_stage2", "MNA")}
    for block, (cell, name) in cells.items():
        width, length, model = schematic_sizes(cell, name)
        assert width == sizes[block]["width"], block
        assert model == sizes[block]["device"], block
        # RL is drawn on the width-specific model, whose own end resistance makes its
        # segments, re-computed for the budget's resistance, add up to a few % less
        tolerance = 0.05 if block == "RL" else 0
        assert length == pytest.approx(sizes[block]["length"], rel=tolerance, abs=0), block

    generator = (ROOT / "design" / "gen_trimdac.py").read_text()
    unit = {key: float(re.search(rf"^{key} = ({NUMBER})$", generator, re.MULTILINE).group(1))
            for key in ("UNIT_W", "UNIT_L", "UNIT_SEGMENTS")}
    dac = figures["design"]["dac"]
    assert (unit["UNIT_W"], unit["UNIT_L"], unit["UNIT_SEGMENTS"]) == (dac["width"], dac["length"], dac["segments"])
    width, length, _ = schematic_sizes("kt_bias", "MP1")
    assert width == pytest.approx(dac["reference_units"] * dac["width"]) and length == dac["length"]
