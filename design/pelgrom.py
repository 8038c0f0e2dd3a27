#!/usr/bin/env python3
"""Pelgrom coefficients of the kit's devices, from one Monte Carlo netlist of device pairs."""

import argparse
import json
import math
import os
import shutil
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from kit import SimulationError, device, library_path, run_ngspice, section_lines, value  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "build" / "pelgrom.json"
SECTION = "tt_mm"
TEMPERATURE = 27


@dataclass(frozen=True)
class MismatchSet:
    name: str
    device: str
    width: float
    length: float
    fingers: int
    current_low: float
    current_high: float
    pairs: int

    @property
    def is_pmos(self):
        return self.device.startswith("pfet")


# Samples are drawn at the geometry each role of the budget is expected to end at.
# ngspice copies the kit's binned models into every instance, and the netlist
# expansion grows faster than linearly with the instance count (15 to 25 s for these
# 800 transistors and 400 resistors on the shared machine), so most samples go to the
# stage-1 pair, whose term dominates the total.
MISMATCH_SETS = (
    MismatchSet("pair_pfet_01v8", "pfet_01v8", 60.0, 1.5, 6, 1e-6, 1e-3, 50),
    MismatchSet("pair_pfet_01v8_lvt", "pfet_01v8_lvt", 120.0, 1.5, 12, 1e-6, 1e-3, 160),
    MismatchSet("stage2_pair", "pfet_01v8_lvt", 300.0, 6.0, 30, 0.5e-6, 100e-6, 60),
    MismatchSet("stage2_mirror", "nfet_01v8_lvt", 100.0, 8.0, 10, 0.5e-6, 100e-6, 50),
    MismatchSet("dac_unit", "pfet_01v8", 4.0, 20.0, 1, 5e-9, 1e-6, 80),
)
MISMATCH_VDD = 1.8
MISMATCH_VDS = 1.0
SERVO_GAIN = 100

# res_high_po pairs at the RL the budget probes its loads with
RESISTOR = (2.85, 130.5)
RESISTOR_PAIRS = 200
RESISTOR_CURRENT = 10e-6


def sample_pairs(sample, override):
    return override or sample.pairs


def mismatch_deck(library_lines, override):
    lines = [f"* kurtrim mismatch samples, {SECTION}", *library_lines, f".temp {TEMPERATURE}",
             f"vdd vdd 0 {MISMATCH_VDD}",
             f"vfixp fixp 0 {MISMATCH_VDD - MISMATCH_VDS}",
             f"vfixn fixn 0 {MISMATCH_VDS}"]
    saves = []
    controls = []

    # Each device is held at a forced drain current and a fixed drain voltage by
    # a gate servo, so DIBL does not leak into the threshold difference.
    for set_index, sample in enumerate(MISMATCH_SETS):
        control = f"vctl{set_index}"
        lines.append(f"{control} ctl{set_index} 0 1")
        controls.append((control, sample.current_high / sample.current_low))
        for number in range(2 * sample_pairs(sample, override)):
            tag = f"{set_index}_{number}"
            if sample.is_pmos:
                lines.append(f"xm{tag} d{tag} g{tag} vdd vdd sky130_fd_pr__{sample.device} "
                             f"w={sample.width} l={sample.length} nf={sample.fingers}")
                lines.append(f"gi{tag} d{tag} 0 ctl{set_index} 0 {sample.current_low}")
                lines.append(f"es{tag} g{tag} fixp d{tag} fixp {SERVO_GAIN}")
            else:
                lines.append(f"xm{tag} d{tag} g{tag} 0 0 sky130_fd_pr__{sample.device} "
                             f"w={sample.width} l={sample.length} nf={sample.fingers}")
                lines.append(f"gi{tag} vdd d{tag} ctl{set_index} 0 {sample.current_low}")
                lines.append(f"es{tag} g{tag} fixn d{tag} fixn {SERVO_GAIN}")
            saves.append(f"{device('xm' + tag, sample.device)}[gm]")

    width, length = RESISTOR
    for number in range(2 * RESISTOR_PAIRS):
        lines.append(f"ir{number} 0 r{number} {RESISTOR_CURRENT}")
        lines.append(f"xr{number} r{number} 0 0 sky130_fd_pr__res_high_po w={width} l={length}")

    for start in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[start:start + 8]))
    lines.append(".save all")
    lines += [".control", "op", "write mismatch_low.raw"]
    lines += [f"alter {control} dc={ratio}" for control, ratio in controls]
    lines += ["op", "write mismatch_high.raw", ".endc"]
    return lines


def sigma_with_error(samples):
    samples = np.asarray(samples)
    sigma = float(np.std(samples, ddof=1))
    return sigma, sigma / math.sqrt(2 * (len(samples) - 1))


def extract_mismatch(plots, override):
    low, high = plots["mismatch_low.raw"], plots["mismatch_high.raw"]
    results = {}
    for set_index, sample in enumerate(MISMATCH_SETS):
        pairs = sample_pairs(sample, override)

        def gate_drive(plot, number):
            gate = value(plot, f"g{set_index}_{number}")
            return MISMATCH_VDD - gate if sample.is_pmos else gate

        def over_drive_scale(plot, current):
            gm = [value(plot, f"{device(f'xm{set_index}_{number}', sample.device)}[gm]")
                  for number in range(2 * pairs)]
            return current / float(np.mean(gm))

        scale_low = over_drive_scale(low, sample.current_low)
        scale_high = over_drive_scale(high, sample.current_high)
        vth_steps, beta_steps = [], []
        for pair in range(pairs):
            first, second = 2 * pair, 2 * pair + 1
            step_low = gate_drive(low, first) - gate_drive(low, second)
            step_high = gate_drive(high, first) - gate_drive(high, second)

            # At a forced current dVgs = dVth - (Id/gm) dbeta/beta, so two currents
            # with different Id/gm separate the two. The kit varies only the
            # threshold, so the current-factor part found here comes from the
            # model's mobility, which depends on the threshold.
            beta_step = (step_low - step_high) / (scale_high - scale_low)
            vth_steps.append(step_low + scale_low * beta_step)
            beta_steps.append(beta_step)
        area_root = math.sqrt(sample.width * sample.length)
        vth_sigma, vth_error = sigma_with_error(vth_steps)
        beta_sigma, beta_error = sigma_with_error(beta_steps)
        results[sample.name] = {
            "device": sample.device,
            "width": sample.width,
            "length": sample.length,
            "pairs": pairs,
            "a_vt": vth_sigma * area_root,
            "a_vt_error": vth_error * area_root,
            "a_beta": beta_sigma * area_root,
            "a_beta_error": beta_error * area_root,
            "id_over_gm": [scale_low, scale_high],
        }

    # body and contact head of each resistor, split at its internal node
    width, length = RESISTOR
    heads, bodies = [], []
    for number in range(2 * RESISTOR_PAIRS):
        top = value(low, f"r{number}")
        middle = value(low, f"xr{number}.rb")
        heads.append((top - middle) / RESISTOR_CURRENT)
        bodies.append(middle / RESISTOR_CURRENT)
    heads, bodies = np.array(heads), np.array(bodies)
    totals = heads + bodies

    def relative_steps(values):
        return (values[0::2] - values[1::2]) / float(np.mean(values))

    body_sigma, body_error = sigma_with_error(relative_steps(bodies))
    head_sigma, head_error = sigma_with_error(relative_steps(heads))
    total_sigma, total_error = sigma_with_error(relative_steps(totals))
    area_root = math.sqrt(width * length)
    results["load"] = {
        "device": "res_high_po",
        "width": width,
        "length": length,
        "pairs": RESISTOR_PAIRS,
        "a_body": body_sigma * area_root,
        "a_body_error": body_error * area_root,
        "a_head": head_sigma * math.sqrt(width),
        "a_head_error": head_error * math.sqrt(width),
        "a_r": total_sigma * area_root,
        "a_r_error": total_error * area_root,
        "resistance": float(np.mean(totals)),
        "head_share": float(np.mean(heads) / np.mean(totals)),
    }
    return results


def extract(library, seed, override, workroot):
    lines = mismatch_deck(section_lines(library, SECTION), override)
    plots = run_ngspice(workroot, "mismatch", lines, seed, ["mismatch_low.raw", "mismatch_high.raw"])
    return {
        "generator": "design/pelgrom.py",
        "kit": str(library),
        "section": SECTION,
        "temperature": TEMPERATURE,
        "seed": seed,
        "coefficients": extract_mismatch(plots, override),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--pdk", default="sky130A")
    parser.add_argument("--seed", type=int, default=1301)
    parser.add_argument("--pairs", type=int, help="device pairs drawn in every mismatch set, in place of the defaults")
    parser.add_argument("--out", type=Path, default=OUTPUT, help=f"JSON to write (default {OUTPUT.relative_to(ROOT)})")
    parser.add_argument("--keep", action="store_true", help="keep the deck and log in the temporary folder")
    arguments = parser.parse_args(argv)

    # A failed run must not leave an older file behind for the budget to read.
    arguments.out.unlink(missing_ok=True)
    try:
        library = library_path(arguments.pdk_root, arguments.pdk)
    except SimulationError as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        return 2
    workroot = Path(tempfile.mkdtemp(prefix="pelgrom_"))
    try:
        result = extract(library, arguments.seed, arguments.pairs, workroot)
    except SimulationError as error:
        print(f"pelgrom: {error}", file=sys.stderr)
        print(f"pelgrom: deck and log kept in {workroot}", file=sys.stderr)
        return 2

    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text(json.dumps(result, indent=2) + "\n")
    if arguments.keep:
        print(f"pelgrom: deck and log kept in {workroot}", file=sys.stderr)
    else:
        shutil.rmtree(workroot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
