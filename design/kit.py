"""Kit sections and batch ngspice runs for the design scripts."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import rawfile  # noqa: E402

LIBRARY = Path("libs.tech") / "combined" / "sky130.lib.spice"

FAILED_WORDS = re.compile(
    r"^\s*error|no convergence|simulation interrupted|aborted|singular matrix|timestep too small|"
    r"could not find|unknown (?:model|subckt)",
    re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    pass


# kit access

def library_path(pdk_root, pdk):
    path = Path(pdk_root) / pdk / LIBRARY
    if not path.is_file():
        raise SimulationError(f"kit library not found: {path}")
    return path


def section_lines(library, section, swaps=()):
    """Lines of one section of the kit's library, with include paths made absolute.

    The section is inlined rather than read with .lib, because ngspice's .lib takes
    about 6 s to pick a section out of this file, against 0.2 s for the section's
    own include files.
    """
    text = library.read_text()
    match = re.search(rf"^\.lib\s+{section}\s*\n(.*?)^\.endl\s+{section}\b", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"{library}: no section {section}")
    body = match.group(1)
    for old, new in swaps:
        if old not in body:
            raise SimulationError(f"{library}: section {section} does not include {old}")
        body = body.replace(old, new)

    lines = []
    for line in body.splitlines():
        include = re.match(r"\s*\.include\s+(\S+)", line)
        if include:
            target = library.parent / include.group(1)
            if not target.is_file():
                raise SimulationError(f"{library}: section {section} needs {target}, which is missing")
            lines.append(f".include {target}")
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def corner_library(library, corner):
    """The corner's process section with its resistor and capacitor files swapped in."""
    rescap_res = "typical" if corner.res == "nom" else corner.res
    rescap_cap = "typical" if corner.cap == "nom" else corner.cap
    swaps = (
        ("parameters_res_nom.spice", f"parameters_res_{corner.res}.spice"),
        ("parameters_cap_nom.spice", f"parameters_cap_{corner.cap}.spice"),
        ("res_typical__cap_typical", f"res_{rescap_res}__cap_{rescap_cap}"),
    )
    return section_lines(library, corner.process, swaps)


# ngspice

def run_ngspice(workdir, name, deck_lines, seed, outputs):
    deck = workdir / f"{name}.cir"
    deck.write_text("\n".join(deck_lines) + "\n.end\n")

    # The seed must be set before the deck is read, because the kit draws its
    # mismatch while the netlist is expanded. rndseed in .spiceinit did not give
    # repeatable draws, so a runner sets the seed and then sources the deck.
    runner = workdir / f"run_{name}.cir"
    runner.write_text(f"* {name} runner\n.control\nset num_threads=1\nsetseed {seed}\n"
                      f"source {deck}\n.endc\n.end\n")
    for output in outputs:
        (workdir / output).unlink(missing_ok=True)

    # Our own start-up file, so that a caller's .spiceinit (an HSPICE
    # compatibility mode, say) cannot change how the kit's mismatch is drawn.
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(workdir))

    try:
        result = subprocess.run(["ngspice", "-b", str(runner)], cwd=workdir, capture_output=True, text=True,
                                env=environment)
    except OSError as error:
        raise SimulationError(f"ngspice run {name} could not start: {error}") from None
    log = result.stdout + result.stderr
    (workdir / f"{name}.log").write_text(log)
    failed = FAILED_WORDS.search(log)
    if result.returncode != 0 or failed:
        if failed:
            start = log.rfind("\n", 0, failed.start()) + 1
            end = log.find("\n", failed.end())
            reason = log[start:end if end >= 0 else None].strip()[:160]
        else:
            reason = f"exit code {result.returncode}"
        raise SimulationError(f"ngspice run {name} failed: {reason} (log in {workdir / (name + '.log')})")
    plots = {}
    for output in outputs:
        try:
            plots[output] = rawfile.read(workdir / output)[0]
        except rawfile.RawFileError as error:
            raise SimulationError(f"ngspice run {name}: {error}") from None
    return plots


def device(instance, model):
    return f"@m.{instance}.msky130_fd_pr__{model}"


def vector(plot, name):
    if not plot.has(name):
        raise SimulationError(f"{plot.path}: no vector {name} in plot '{plot.plotname}'")
    try:
        return plot.vector(name)
    except rawfile.RawFileError as error:
        raise SimulationError(str(error)) from None


def value(plot, name):
    return float(vector(plot, name)[0])
