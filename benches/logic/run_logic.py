#!/usr/bin/env python3
"""Logic bench and reset test of kurtrim_sar in Icarus, with their figures for signoff."""

import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH_DIR = ROOT / "benches" / "logic"
RTL = ROOT / "rtl" / "kurtrim_sar.sv"

# figure, testbench top, summary field
RUNS = (
    ("bench_failures", "kurtrim_sar_tb", "failures"),
    ("reset_unknowns", "kurtrim_sar_reset_tb", "unknowns"),
)

SUMMARY = re.compile(r"summary((?: [a-z_]+=\d+)+)")


class BenchError(Exception):
    pass


def parse_summary(log, field):
    lines = [line.strip() for line in log.splitlines() if line.startswith("summary")]
    if len(lines) != 1:
        raise BenchError(f"expected one summary line, found {len(lines)}")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise BenchError(f"unparsed summary line: {lines[0]!r}")
    fields = dict(item.split("=") for item in match.group(1).split())
    if field not in fields:
        raise BenchError(f"no {field} in the summary line: {lines[0]!r}")
    return int(fields[field])


def require_tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} is not installed or not on PATH")
    return path


def run_tool(command, log_path):
    result = subprocess.run(command, capture_output=True, text=True)
    output = result.stdout + result.stderr
    log_path.write_text(output)
    if result.returncode != 0:
        tail = "\n".join(output.splitlines()[-20:])
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode} ({log_path})\n{tail}")
    return output


def run_bench(top, field, work_dir):
    iverilog = require_tool("iverilog")
    vvp = require_tool("vvp")
    image = work_dir / f"{top}.vvp"

    run_tool(
        [iverilog, "-g2012", "-I", str(BENCH_DIR), "-s", top, "-o", str(image), str(BENCH_DIR / f"{top}.sv"), str(RTL)],
        work_dir / f"{top}.compile.log",
    )
    log_path = work_dir / f"{top}.log"
    output = run_tool([vvp, "-n", str(image)], log_path)
    try:
        return parse_summary(output, field)
    except BenchError as error:
        raise BenchError(f"{top}: {error} ({log_path})")


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work_dir = Path(os.environ["SIGNOFF_DIR"])
        work_dir.mkdir(parents=True, exist_ok=True)
    else:
        work_dir = Path(tempfile.mkdtemp(prefix="kurtrim_logic_"))
        print(f"logs in {work_dir}", file=sys.stderr)

    figures = []
    try:
        for name, top, field in RUNS:
            figures.append((name, run_bench(top, field, work_dir)))
    except BenchError as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
