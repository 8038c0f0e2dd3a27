#!/usr/bin/env python3
"""Logic bench and reset test of kurtrim_sar in Icarus, with their figures for signoff."""

import argparse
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

BENCH_TOP = "kurtrim_sar_tb"
RESET_TOP = "kurtrim_sar_reset_tb"

# Counts that must reach what the testbench planned
PLANNED = {
    BENCH_TOP: (("searches", "planned_searches"),),
    RESET_TOP: (("samples", "planned_samples"), ("completed", "planned_completed")),
}

SUMMARY = re.compile(r"summary((?: [a-z_]+=\d+)+)")
PARAMETER = re.compile(r"([A-Z][A-Z_]*)=(\d+)")


class BenchError(Exception):
    pass


def parse_summary(log, *names):
    lines = [line.strip() for line in log.splitlines() if line.startswith("summary")]
    if len(lines) != 1:
        raise BenchError(f"expected one summary line, found {len(lines)}")
    match = SUMMARY.fullmatch(lines[0])
    if not match:
        raise BenchError(f"unparsed summary line: {lines[0]!r}")
    fields = dict(item.split("=") for item in match.group(1).split())
    missing = [name for name in names if name not in fields]
    if missing:
        raise BenchError(f"no {', '.join(missing)} in the summary line: {lines[0]!r}")
    return {name: int(fields[name]) for name in names}


def check_planned(top, fields):
    for count, plan in PLANNED[top]:
        if fields[plan] <= 0:
            raise BenchError(f"{top} planned no {count}")
        if fields[count] < fields[plan]:
            raise BenchError(f"{top} ran {fields[count]} {count} of the {fields[plan]} it planned")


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


def override_file(top, parameters, work_dir):
    """A module of defparams that sets the design's parameters under the testbench."""
    path = work_dir / f"{top}_parameters.sv"
    lines = [f"module {top}_parameters;"]
    lines += [f"  defparam {top}.dut.{name} = {value};" for name, value in parameters.items()]
    path.write_text("\n".join(lines + ["endmodule", ""]))
    return path


def run_bench(top, names, work_dir, parameters):
    iverilog = require_tool("iverilog")
    vvp = require_tool("vvp")
    image = work_dir / f"{top}.vvp"

    command = [iverilog, "-g2012", "-I", str(BENCH_DIR), "-s", top, "-o", str(image),
               str(BENCH_DIR / f"{top}.sv"), str(RTL)]
    if parameters:
        command[-2:-2] = ["-s", f"{top}_parameters", str(override_file(top, parameters, work_dir))]
    run_tool(command, work_dir / f"{top}.compile.log")
    log_path = work_dir / f"{top}.log"
    output = run_tool([vvp, "-n", str(image)], log_path)
    try:
        fields = parse_summary(output, *names, *(name for pair in PLANNED[top] for name in pair))
        check_planned(top, fields)
    except BenchError as error:
        raise BenchError(f"{top}: {error} ({log_path})")
    return fields


def parameter(text):
    match = PARAMETER.fullmatch(text)
    if not match:
        raise argparse.ArgumentTypeError(f"expected NAME=VALUE, got {text!r}")
    return match.group(1), int(match.group(2))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameter", type=parameter, action="append", default=[],
                        help="run with a parameter of kurtrim_sar set, for example DECIDE=12")
    arguments = parser.parse_args(argv)
    parameters = dict(arguments.parameter)

    if os.environ.get("SIGNOFF_DIR"):
        work_dir = Path(os.environ["SIGNOFF_DIR"])
        work_dir.mkdir(parents=True, exist_ok=True)
    else:
        work_dir = Path(tempfile.mkdtemp(prefix="kurtrim_logic_"))
        print(f"logs in {work_dir}", file=sys.stderr)

    try:
        bench = run_bench(BENCH_TOP, ("failures", "standbys", "wakes", "calibration_ns"), work_dir, parameters)
        reset = run_bench(RESET_TOP, ("unknowns",), work_dir, parameters)
    except BenchError as error:
        print(f"run_logic: {error}", file=sys.stderr)
        return 1

    print(f"bench_failures = {bench['failures']}")
    print(f"reset_unknowns = {reset['unknowns']}")
    print(f"bench_searches = {bench['searches']}")
    print(f"bench_standbys = {bench['standbys']}")
    print(f"bench_wakes = {bench['wakes']}")
    print(f"calibration_us = {bench['calibration_ns'] / 1e3:.1f}")
    print(f"reset_completed = {reset['completed']}")
    print(f"reset_samples = {reset['samples']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
