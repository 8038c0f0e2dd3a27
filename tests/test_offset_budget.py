"""Offset budget: its equation, the Pelgrom step, the printed terms and sizes, and inputs that do not work."""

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
EXTRACTION = ROOT / "design" / "pelgrom.py"
sys.path.insert(0, str(ROOT / "design"))

import offset_budget  # noqa: E402
from offset_budget import offset, pelgrom, pelgrom_area, rss, rss_left  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
TERMS = ("pair dVth", "RL mismatch", "pair d(W/L)", "stage 2 / (gm1 RL)")
SIZES = ("stage-1 pair", "RL", "stage-2 pair", "stage-2 mirror", "DAC unit", "DAC reference")
NUMBER = r"-?\d+(?:\.\d+)?"


def run_script(*arguments, script=SCRIPT):
    return subprocess.run([sys.executable, str(script), *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def assert_fails_plainly(result, *words):
    assert result.returncode != 0
    assert "Traceback" not in result.stderr, result.stderr
    for word in words:
        assert word in result.stderr, result.stderr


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


# offset equation, worked by hand

def test_offset_adds_the_signed_terms():
    # dVth = +2 mV, Vov = 0.2 V so Vov/2 = 0.1 V, dR/R = +1 % and d(W/L)/(W/L) = -0.5 %:
    #   Vos = 2 mV + 0.1 V x (0.01 - 0.005) = 2 mV + 0.5 mV = 2.5 mV
    # Vov in place of Vov/2 would give 3.0 mV, a flipped dR/R 0.5 mV, a flipped d(W/L)
    # 3.5 mV and a flipped dVth -1.5 mV.
    assert offset(2e-3, 0.2, 0.01, -0.005) == pytest.approx(2.5e-3, rel=1e-12)

    # Id/gm in place of Vov/2: Id = 20 uA and gm = 0.25 mS give Id/gm = 80 mV, so a
    # d(W/L) of 1 % gives 0.8 mV
    assert offset(0, 2 * 20e-6 / 0.25e-3, 0, 0.01) == pytest.approx(0.8e-3, rel=1e-12)


def square_law_offset(dvth, dr_over_r, dwl_over_wl, vov=0.2, tail=40e-6):
    """Vgs_a - Vgs_b of a square-law pair with balanced drains, solved without linearising."""
    beta = tail / vov ** 2
    load_a, load_b = 1.0, 1.0 + dr_over_r
    current_a = tail * load_b / (load_a + load_b)
    current_b = tail - current_a
    return dvth + math.sqrt(2 * current_a / beta) - math.sqrt(2 * current_b / (beta * (1 + dwl_over_wl)))


def test_resistor_and_size_mismatch_signs():
    # Side b with 1 % more load and with 1 % more W/L: each asks side a for
    # 0.1 V x 1 % = 1 mV more gate drive, so together 2 mV, while 1 % more load
    # against 1 % less W/L cancels.
    assert offset(0, 0.2, 0.01, 0.01) == pytest.approx(2e-3, rel=1e-12)
    assert offset(0, 0.2, 0.01, -0.01) == pytest.approx(0.0, abs=1e-18)

    # The same signs in a square-law pair solved exactly, at 0.01 % mismatches where the
    # load and W/L terms are 10 uV each and the linear form leaves out under 2 nV.
    step = 1e-4
    for dvth, dr_over_r, dwl_over_wl in ((step, 0, 0), (0, step, 0), (0, 0, step), (0, step, step),
                                         (0, step, -step), (-step, step, -step)):
        exact = square_law_offset(dvth, dr_over_r, dwl_over_wl)
        assert offset(dvth, 0.2, dr_over_r, dwl_over_wl) == pytest.approx(exact, abs=0.01 * 0.1 * step)
    assert square_law_offset(0, step, 0) > 0 and square_law_offset(0, 0, step) > 0


def test_root_sum_square():
    # 3 mV and 4 mV give 5 mV, not the 7 mV of a plain sum
    assert rss(3e-3, 4e-3) == pytest.approx(5e-3, rel=1e-12)
    assert rss(2e-3) == pytest.approx(2e-3, rel=1e-12)

    # the term targets, 1.2, 0.3, 0.3 and 0.4 mV, give sqrt(1.44 + 0.09 + 0.09 + 0.16) mV
    # = sqrt(1.78) mV = 1.334 mV, inside the 1.4 mV total
    total = rss(*offset_budget.TARGETS.values())
    assert total == pytest.approx(1.3342e-3, abs=1e-7)
    assert total <= offset_budget.TOTAL_TARGET

    # 5 mV in all with 3 mV taken leaves 4 mV, and nothing once the total is spent
    assert rss_left(5e-3, 3e-3) == pytest.approx(4e-3, rel=1e-12)
    assert rss_left(3e-3, 4e-3) == 0


def test_pelgrom_area_term():
    # A = 12 mV um on 100 um by 1.44 um: sqrt(144 um2) = 12 um, so sigma = 1 mV
    assert pelgrom(12e-3, 100 * 1.44) == pytest.approx(1e-3, rel=1e-12)
    assert pelgrom_area(12e-3, 1e-3) == pytest.approx(144, rel=1e-12)
    # four times the area halves the sigma
    assert pelgrom(12e-3, 4 * 144) == pytest.approx(0.5e-3, rel=1e-12)
    assert pelgrom_area(12e-3, 0) == math.inf


# runs on the kit

def kit_library():
    return str(Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice")


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set")
    path = tmp_path_factory.mktemp("pelgrom") / "pelgrom.json"
    result = run_script("--out", str(path), script=EXTRACTION)
    assert result.returncode == 0 and result.stdout == "", result.stderr
    return path


@pytest.fixture(scope="module")
def budget(extraction, tmp_path_factory):
    json_path = tmp_path_factory.mktemp("budget") / "budget.json"
    result = run_script("--coefficients", str(extraction), "--json", str(json_path))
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


def test_pair_terms_follow_the_equation(budget):
    _, figures = budget
    pair = figures["design"]["pair"]
    coefficient = figures["coefficients"][f"pair_{figures['design']['flavour']}"]
    area = pair["width"] * pair["length"]
    for corner in CORNERS:
        point = figures["final_operating_points"][corner]
        terms = figures["budget"][corner]
        assert terms["pair_vth"] == pytest.approx(coefficient["a_vt"] / math.sqrt(area), rel=1e-12)
        assert terms["pair_beta"] == pytest.approx(point["id1"] / point["gm1"] * coefficient["a_beta"] / math.sqrt(area),
                                                   rel=1e-12)


def test_extraction_states_its_source(extraction):
    written = json.loads(extraction.read_text())
    assert written["generator"] == "design/pelgrom.py"
    assert written["kit"] == kit_library()
    assert (written["section"], written["seed"]) == ("tt_mm", 1301)
    assert set(written["coefficients"]) == set(offset_budget.ROLES)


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


def test_wrong_kit_fails(extraction, tmp_path):
    assert_fails_plainly(run_script("--pdk", "nokit", "--out", str(tmp_path / "pelgrom.json"), script=EXTRACTION),
                         "nokit")
    assert_fails_plainly(run_script("--pdk", "nokit", "--coefficients", str(extraction)), "nokit")


def garble(text, change):
    written = json.loads(text)
    coefficients = written["coefficients"]
    if change == "not json":
        return b"{ garbled"
    if change == "cut short":
        return text[:len(text) // 2].encode()
    if change == "not text":
        return bytes(range(256))
    if change == "no table":
        del written["coefficients"]
    elif change == "no role":
        del coefficients["stage2_mirror"]
    elif change == "no key":
        del coefficients["dac_unit"]["a_beta"]
    elif change == "nan":
        coefficients["pair_pfet_01v8_lvt"]["a_vt"] = math.nan
    elif change == "negative":
        coefficients["load"]["a_body"] = -coefficients["load"]["a_body"]
    elif change == "text value":
        coefficients["stage2_pair"]["a_vt"] = "13 mV um"
    elif change == "one pair":
        coefficients["pair_pfet_01v8"]["pairs"] = 1
    elif change == "other device":
        coefficients["stage2_pair"]["device"] = "pfet_01v8"
    elif change == "other kit":
        written["kit"] = "/nokit/sky130.lib.spice"
    return json.dumps(written).encode()


@pytest.mark.parametrize("change, message", [
    ("not json", "garbled"),
    ("cut short", "garbled"),
    ("not text", "garbled"),
    ("no table", "no 'coefficients' table"),
    ("no role", "no Pelgrom coefficients for stage2_mirror"),
    ("no key", "dac_unit a_beta is None"),
    ("nan", "pair_pfet_01v8_lvt a_vt is nan"),
    ("negative", "load a_body is -"),
    ("text value", "stage2_pair a_vt is '13 mV um'"),
    ("one pair", "pair_pfet_01v8 pairs is 1"),
    ("other device", "stage2_pair was drawn on pfet_01v8"),
    ("other kit", "extracted from /nokit"),
])
def test_garbled_coefficients_fail(extraction, tmp_path, change, message):
    path = tmp_path / "pelgrom.json"
    path.write_bytes(garble(extraction.read_text(), change))
    result = run_script("--coefficients", str(path), "--figures")
    assert_fails_plainly(result, str(path), message)
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1, result.stderr


def test_missing_coefficients_fail(tmp_path):
    path = tmp_path / "pelgrom.json"
    result = run_script("--coefficients", str(path), "--figures")
    assert_fails_plainly(result, str(path), "no Pelgrom coefficients, run design/pelgrom.py first")
    assert result.stdout == ""


def test_failed_extraction_leaves_no_file(tmp_path):
    path = tmp_path / "pelgrom.json"
    path.write_text("{}")
    assert_fails_plainly(run_script("--pdk", "nokit", "--out", str(path), script=EXTRACTION), "nokit")
    assert not path.exists()


def test_failed_simulation_fails(extraction, tmp_path):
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

    result = run_script("--pdk-root", str(tmp_path), "--pdk", "nokit", "--out", str(tmp_path / "pelgrom.json"),
                        script=EXTRACTION)
    assert_fails_plainly(result, "ngspice run mismatch failed")
    assert not (tmp_path / "pelgrom.json").exists()
    kept = re.search(r"deck and log kept in (\S+)", result.stderr)
    if kept:
        shutil.rmtree(kept.group(1), ignore_errors=True)

    # the budget's own runs, on coefficients that name this kit
    written = json.loads(extraction.read_text())
    written["kit"] = str(combined / "sky130.lib.spice")
    (tmp_path / "pelgrom.json").write_text(json.dumps(written))
    result = run_script("--pdk-root", str(tmp_path), "--pdk", "nokit", "--coefficients", str(tmp_path / "pelgrom.json"))
    assert_fails_plainly(result, "ngspice run probe_", "failed")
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
