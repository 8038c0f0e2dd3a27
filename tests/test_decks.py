"""The benches' own guards and the timing they share with the logic."""
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_failed_measure_in_a_loop_stops_the_run(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    result = subprocess.run(["ngspice", "-b", str(CASES / "stale_measure.cir")], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    printed = [line for line in result.stdout.splitlines() if line.startswith("crossing_s =")]
    assert result.returncode == 1
    assert len(printed) == 1
    assert "crossing of 2 V was not found" in result.stdout


def rtl_parameter(name):
    text = (ROOT / "rtl" / "kurtrim_sar.sv").read_text()
    found = re.search(rf"parameter\s+int\s+{name}\s*=\s*(\d+)", text)
    assert found, f"no parameter {name} in kurtrim_sar"
    return int(found.group(1))


def deck_value(deck, name):
    text = (ROOT / "benches" / deck).read_text()
    found = re.findall(rf"^\s*let {name} = (\d+)\s*$", text, re.MULTILINE)
    assert len(found) == 1, f"{deck} sets {name} {len(found)} times"
    return int(found[0])


def test_settle_bench_uses_the_logic_window():
    assert deck_value("settle.sp", "decide") == rtl_parameter("DECIDE")
