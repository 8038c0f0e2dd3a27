"""Datasheet tables from small sign-off runs written here."""

import pytest

from measure import datasheet, datasheet_plots
from measure.datasheet import DatasheetError, Line

CORNER_CONFIG = """
include = "signoff/small.limits.toml"

[[bench]]
name = "tia_ac"
deck = "benches/tia_ac.sp"

[[bench]]
name = "system"
deck = "benches/system.sp"

[[bench]]
name = "standby"
deck = "benches/standby.sp"

[[bench]]
name = "model"
command = "python3 model/bench.py"

[[bench]]
name = "logic"
command = "python3 benches/logic/run_logic.py"
no_corners = "zero-delay logic"
"""

CORNER_LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "transimpedance"
figure = "tia_ac.zt_kohm"
min = 150
max = 250
unit = "kOhm"

[[spec]]
name = "offset_after_trim"
figure = "system.vos_abs_mv"
max = 1
unit = "mV"
samples = 3
corners = ["tt", "slow_cold", "fast_hot"]

[[spec]]
name = "supply_current"
figure = "system.idd_ua"
max = 250
unit = "uA"
corners = ["tt"]

[[spec]]
name = "wake_time"
figure = "standby.wake_time_us"
max = 50
unit = "us"

[[spec]]
name = "standby_current"
figure = "standby.standby_ua"
max = 1
unit = "uA"
corners = ["tt"]

[[spec]]
name = "offset_after_trim_seeds"
figure = "model.vos_worst_mv"
max = 1
unit = "mV"

[[spec]]
name = "logic_bench"
figure = "logic.bench_failures"
max = 0
corners = ["tt"]
"""

CROSSING_CONFIG = """
[[corner]]
name = "ff_1v62_hot_rlow"
process = "ff"
vdd = 1.62
temp = 85
res = "low"
cap = "low"

[[corner]]
name = "sf_1v62_cold_rhigh"
process = "sf"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[bench]]
name = "tia_ac"
deck = "benches/tia_ac.sp"

[[spec]]
name = "transimpedance"
figure = "tia_ac.zt_kohm"
min = 150
max = 250
unit = "kOhm"
"""

HEADER = "row,where,value,unit,netlist\n"

CORNER_VALUES = [
    "transimpedance,tt,195.3,kOhm,schematic",
    "transimpedance,slow_cold,216.8,kOhm,schematic",
    "transimpedance,fast_hot,172.7,kOhm,schematic",
    "offset_after_trim,tt sample 1,0.1,mV,schematic",
    "offset_after_trim,tt sample 2,0.4,mV,schematic",
    "offset_after_trim,tt sample 3,0.25,mV,schematic",
    "offset_after_trim,slow_cold_sample_1,0.05,mV,schematic",
    "offset_after_trim,slow_cold_sample_2,0.35,mV,schematic",
    "offset_after_trim,slow_cold_sample_3,0.2,mV,schematic",
    "offset_after_trim,fast_hot sample 1,0.7,mV,schematic",
    "offset_after_trim,fast_hot sample 2,0.3,mV,schematic",
    "offset_after_trim,fast_hot sample 3,0.6,mV,schematic",
    "supply_current,tt,108.4,uA,schematic",
    "offset_after_trim_seeds,tt,0.879,mV,schematic",
    "offset_after_trim_seeds,slow_cold,0.924,mV,schematic",
    "offset_after_trim_seeds,fast_hot,0.835,mV,schematic",
    "logic_bench,tt,0.0,,configured",
    "wake_time,tt,20.0,us,schematic",
    "wake_time,slow_cold,30.0,us,schematic",
    "wake_time,fast_hot,25.0,us,schematic",
    "standby_current,tt,0.005,uA,schematic",
]

CROSSING_VALUES = [
    "transimpedance,ff_1v62_hot_rlow,162.2,kOhm,schematic",
    "transimpedance,sf_1v62_cold_rhigh,231.4,kOhm,schematic",
]

MARK = "* kt_core, extracted by Magic\n"


def make_runs(root, corner_values=CORNER_VALUES, crossing_values=CROSSING_VALUES, crossing_mark=MARK):
    (root / "signoff").mkdir()
    (root / "signoff/kurtrim.toml").write_text(CORNER_CONFIG)
    (root / "signoff/small.limits.toml").write_text(CORNER_LIMITS)
    (root / "signoff/crossings.toml").write_text(CROSSING_CONFIG)
    build = root / "build"
    for name, values, mark, folders in [
        ("kurtrim", corner_values, MARK, {"tia_ac": ["tt", "slow_cold", "fast_hot"], "system": ["tt_sample_1"]}),
        ("crossings", crossing_values, crossing_mark, {"tia_ac": ["ff_1v62_hot_rlow", "sf_1v62_cold_rhigh"]}),
    ]:
        spec = build / name / "spec"
        spec.mkdir(parents=True)
        (spec / "values.csv").write_text(HEADER + "\n".join(values) + "\n")
        for bench, corners in folders.items():
            for corner in corners:
                (spec / bench / corner).mkdir(parents=True)
                (spec / bench / corner / "cells.spice").write_text("* The cells of bench\n" + mark + ".subckt kt_core\n")
    return datasheet.load_runs(root, build)


def figures(runs, row, crossing_row=None):
    return datasheet.characteristic(datasheet.line("a row", row, crossing_row), runs)


@pytest.mark.parametrize("order", [1, -1])
def test_corners_and_crossings_give_min_typical_max(tmp_path, order):
    runs = make_runs(tmp_path, CORNER_VALUES[::order], CROSSING_VALUES[::order])
    result = figures(runs, "transimpedance", "transimpedance")
    assert (result["min"], result["typical"], result["max"]) == ("162.2", "195.3", "231.4")
    assert result["unit"] == "kOhm"
    assert result["limit"] == "150 to 250"
    assert result["places"] == "3 corners; 2 crossings"
    assert result["source"] == ("extracted layout, make check: signoff run signoff/kurtrim.toml"
                                " and signoff run signoff/crossings.toml")


def test_extremes_at_the_corners(tmp_path):
    corner_values = ["transimpedance,tt,195.3,kOhm,schematic",
                     "transimpedance,slow_cold,151.5,kOhm,schematic",
                     "transimpedance,fast_hot,248.5,kOhm,schematic"] + CORNER_VALUES[3:]
    runs = make_runs(tmp_path, corner_values)
    result = figures(runs, "transimpedance", "transimpedance")
    assert (result["min"], result["typical"], result["max"]) == ("151.5", "195.3", "248.5")


def test_seeds_give_the_mean_at_tt_and_every_seed_in_the_spread(tmp_path):
    result = figures(make_runs(tmp_path), "offset_after_trim")
    assert (result["min"], result["typical"], result["max"]) == ("0.05", "0.25", "0.7")
    assert result["places"] == "3 corners, 3 seeds each"
    assert result["limit"] == "at most 1"


def test_a_row_at_typical_only_has_no_spread(tmp_path):
    result = figures(make_runs(tmp_path), "supply_current")
    assert (result["min"], result["typical"], result["max"]) == ("", "108.4", "")
    assert result["places"] == "tt only"


def test_sources_of_the_model_and_the_logic(tmp_path):
    runs = make_runs(tmp_path)
    model = figures(runs, "offset_after_trim_seeds")
    assert (model["min"], model["typical"], model["max"]) == ("0.835", "0.879", "0.924")
    assert model["source"] == "Verilog-A model, make check: signoff run signoff/kurtrim.toml"
    logic = figures(runs, "logic_bench")
    assert (logic["typical"], logic["places"], logic["limit"]) == ("0", "one run", "at most 0")
    assert logic["source"].startswith("RTL in Icarus, ")


def test_a_schematic_run_is_labelled_so(tmp_path):
    runs = make_runs(tmp_path, crossing_mark="")
    result = figures(runs, "transimpedance", "transimpedance")
    assert result["source"] == ("extracted layout, make check: signoff run signoff/kurtrim.toml; "
                                "schematic, make check: signoff run signoff/crossings.toml")


def test_table_lists_each_line(tmp_path):
    runs = make_runs(tmp_path)
    text = datasheet.characteristics_table("Small", [Line("Transimpedance", {"kurtrim": "transimpedance"})], runs)
    lines = text.splitlines()
    row = lines.index("   * - Transimpedance")
    assert lines[row + 1:row + 5] == ["     - 172.7", "     - 195.3", "     - 216.8", "     - kOhm"]


def test_frame_average_current(tmp_path):
    runs = make_runs(tmp_path)
    result = datasheet.frame_average(runs["kurtrim"])
    # four windows of 100 us, each after a 20 us wake at tt, in a 40 ms frame
    assert result["duty_pct"] == pytest.approx(1.2)
    assert result["average_ua"] == pytest.approx((108.4 * 480e-6 + 0.005 * (40e-3 - 480e-6)) / 40e-3)
    text = datasheet.frame_text(runs["kurtrim"])
    assert "1.2% of the time" in text
    assert "uA from vdd on average at tt, and the 10 uA bench current flows throughout the frame" in text

    values = [value for value in CORNER_VALUES if not value.startswith("standby_current")]
    (tmp_path / "no_standby").mkdir()
    runs = make_runs(tmp_path / "no_standby", values)
    with pytest.raises(DatasheetError, match="no value of row standby_current"):
        datasheet.frame_average(runs["kurtrim"])


def test_corner_table_names_every_corner(tmp_path):
    text = datasheet.corner_table(make_runs(tmp_path))
    assert "   * - sf_1v62_cold_rhigh\n     - sf\n     - 1.62\n     - -20\n     - high" in text


@pytest.mark.parametrize("change, message", [
    ("missing row", "no value of row transimpedance"),
    ("missing corner", "0 values of row transimpedance at fast_hot"),
    ("missing seed", "2 values of row offset_after_trim at tt"),
    ("unknown corner", "names no corner"),
    ("blank value", "unreadable value ''"),
    ("nan", "unreadable value 'nan'"),
])
def test_missing_values_fail(tmp_path, change, message):
    corner_values = list(CORNER_VALUES)
    if change == "missing row":
        corner_values = corner_values[3:]
    elif change == "missing corner":
        corner_values.pop(2)
    elif change == "missing seed":
        corner_values.pop(4)
    elif change == "unknown corner":
        corner_values[0] = "transimpedance,nokit,195.3,kOhm,schematic"
    elif change == "blank value":
        corner_values[1] = "transimpedance,slow_cold,,kOhm,schematic"
    elif change == "nan":
        corner_values[1] = "transimpedance,slow_cold,nan,kOhm,schematic"
    with pytest.raises(DatasheetError, match=message):
        runs = make_runs(tmp_path, corner_values)
        figures(runs, "transimpedance", "transimpedance")
        figures(runs, "offset_after_trim")


def test_missing_files_fail(tmp_path):
    make_runs(tmp_path)
    (tmp_path / "build/kurtrim/spec/tia_ac/slow_cold/cells.spice").unlink()
    runs = datasheet.load_runs(tmp_path, tmp_path / "build")
    with pytest.raises(DatasheetError, match="slow_cold/cells.spice not found"):
        figures(runs, "transimpedance")

    (tmp_path / "build/crossings/spec/values.csv").unlink()
    with pytest.raises(DatasheetError, match="crossings/spec/values.csv not found"):
        datasheet.load_runs(tmp_path, tmp_path / "build")


def test_command_line_writes_the_tables(tmp_path, monkeypatch):
    make_runs(tmp_path)
    small = [("small", "Small", [datasheet.line("Transimpedance", "transimpedance", "transimpedance")])]
    monkeypatch.setattr(datasheet, "TABLES", small)
    output = tmp_path / "tables.rst"
    assert datasheet.main([str(output), "--root", str(tmp_path), "--build", str(tmp_path / "build")]) == 0
    text = output.read_text()
    assert text.startswith(".. Generated by measure/datasheet.py")
    assert ".. list-table:: Small" in text and "   * - Transimpedance" in text


def test_command_line_fails_in_one_line(tmp_path, capsys):
    make_runs(tmp_path)
    output = tmp_path / "tables.rst"
    assert datasheet.main([str(output), "--root", str(tmp_path), "--build", str(tmp_path / "build")]) == 1
    error = capsys.readouterr().err
    assert error.startswith("datasheet: ") and "has no row bandwidth" in error and len(error.splitlines()) == 1
    assert not output.exists()


def test_plots_fail_on_a_missing_raw_file(tmp_path, capsys):
    make_runs(tmp_path)
    assert datasheet_plots.main([str(tmp_path / "build/kurtrim"), str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert error.startswith("datasheet_plots: transimpedance: ") and "tia_ac.raw: raw file not found" in error
