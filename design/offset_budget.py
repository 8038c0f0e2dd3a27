#!/usr/bin/env python3
"""Offset budget of the kurtrim input stage, from the kit's Pelgrom coefficients and operating points."""

# Offset of the resistor-loaded pair, from "Differential pair: offset, common-mode
# gain and input range" (lecture notes, section on random offset):
#   Vos = dVth + (Vov/2) (dR/R + d(W/L)/(W/L))
# with a Pelgrom area term sigma = A/sqrt(W L) for each pair. The mirror load of
# stage 2 takes the place of RL, as in "Single-stage op-amp: offset and noise"
# (lecture notes, lecture 31, section on offset), and stage 2 is referred to the
# input through the stage-1 gain gm1 RL.

import argparse
import json
import math
import os
import shutil
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from kit import SimulationError, corner_library, device, library_path, run_ngspice, value, vector  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COEFFICIENTS = ROOT / "build" / "pelgrom.json"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


CORNERS = (
    Corner("tt", "tt", 1.8, 27, "nom", "nom"),
    Corner("slow_cold", "ss", 1.62, -20, "high", "high"),
    Corner("fast_hot", "ff", 1.98, 85, "low", "low"),
)
SLOW = "slow_cold"
FAST = "fast_hot"

# budget targets, sigma in V, input-referred
TARGETS = {
    "pair_vth": 1.2e-3,
    "load_resistors": 0.3e-3,
    "pair_beta": 0.3e-3,
    "stage2": 0.4e-3,
}
TOTAL_TARGET = 1.4e-3
TERM_LABELS = {
    "pair_vth": "pair dVth",
    "load_resistors": "RL mismatch",
    "pair_beta": "pair d(W/L)",
    "stage2": "stage 2 / (gm1 RL)",
}

# trim targets
STEP_MIN_SLOW = 0.69e-3
RANGE_MIN_SLOW = 21.5e-3
STEP_MAX_FAST = 0.98e-3
TRIM_STEPS = 31
DNL_SIGMA_MAX = 0.03
MIRROR_SIGMA_MAX = 0.01

# least Vsd left to the tails and to the sink under vbdac at slow_cold
HEADROOM_MIN = 0.2
# the sink under vbdac keeps 0.1 V more, as the signal-path devices do at the crossings
SINK_HEADROOM_MIN = 0.3

# residual after trim at fast_hot, summed at worst case against the offset_after_trim limit;
# the auto-zeroed slicer leaves its own error over A0 (10 mV at x over 40 dB)
SLICER_RESIDUAL = 0.10e-3
SWITCH_RESIDUAL = 0.10e-3
DNL_SIGMAS = 3
RESIDUAL_LIMIT = 1.0e-3

# stage 1
TAIL1 = 40e-6
INPUT_LEVEL = 0.5
# RL sets a and b, and with them the stage-2 source. 15 kOhm puts a and b near 0.36 V,
# which keeps the stage-2 tail 0.3 V at sf 1.62 V -20 C and both stage-2 devices
# saturated at fs 1.98 V 85 C (margins bench at the crossings).
RL_TARGET = 15e3
RL_AREA_MIN = 50.0
# L = 1.5 puts the pair in moderate inversion, so its Vsg stays near 0.35 V at 85 C
# and the pair keeps its Vsd with resistors high.
PAIR_LENGTH = 1.5
PAIR_FINGER_WIDTH = 10.0
PAIR_FINGERS = {
    "pfet_01v8": range(2, 13, 2),
    "pfet_01v8_lvt": range(6, 21, 2),
}
FLAVOURS = tuple(PAIR_FINGERS)

# load resistor probes, in the widths that res_high_po can be drawn in
RL_WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
RL_PROBE_LENGTHS = (20.0, 60.0)
RL_PROBE_CURRENT = 10e-6
# probe loads near RL_TARGET, since they set the stage-2 gate level
RL_REFERENCE = (2.85, 130.5)

# stage 2: lvt pair with its well on vdd, lvt mirror in weak inversion
TAIL2 = 50e-6
STAGE2_FLAVOUR = "pfet_01v8_lvt"
STAGE2_MIRROR_DEVICE = "nfet_01v8_lvt"
STAGE2_PAIR_LENGTH = 6.0
# The stage-2 sizes are set by the headroom at the crossings (margins bench),
# not by matching. The budget only checks them.
STAGE2_PAIR_WIDTHS = (300.0,)
STAGE2_MIRROR_LENGTH = 8.0
STAGE2_MIRROR_WIDTHS = (100.0,)

# trim DAC: 63 binary units plus the half-step unit, 32 units on each side at the
# untrimmed code during calibration
# kt_bias sinks one of its four 2.5 uA NMOS units from the 23 reference units,
# so every unit carries 10 uA / 4 / 23. The slow_cold step sets the least Iu.
REFERENCE_SINK = 10e-6 / 4
REFERENCE_UNITS = 23
IU = REFERENCE_SINK / REFERENCE_UNITS
DAC_BIT_UNITS = 63
DAC_UNITS = 64
DAC_UNITS_PER_SIDE = 32

# The kit bins pfet_01v8 only up to L = 20 um, so a longer unit is a stack of
# segments in series.
DAC_SEGMENT_LENGTH = 20.0
DAC_SEGMENTS = (2, 3, 4)
DAC_WIDTHS = (1.0, 1.5, 2.0, 2.5, 3.0, 4.0)
DAC_SWEEP = (0.5, 1.5, 0.02)


# offset equation

def offset(dvth, vov, dr_over_r, dwl_over_wl):
    """Signed input offset of a resistor-loaded pair for one set of mismatches.

    dvth is side a minus side b, while dR and d(W/L) are side b minus side a, so every
    positive term asks side a for more gate drive. Below strong inversion we pass
    vov = 2 Id/gm.
    """
    return dvth + vov / 2 * (dr_over_r + dwl_over_wl)


def rss(*sigmas):
    """Sigma of a sum of independent terms."""
    return math.sqrt(sum(sigma ** 2 for sigma in sigmas))


def rss_left(total, *sigmas):
    """Sigma that is left for one more independent term, so that the rss stays at total."""
    left = total ** 2 - sum(sigma ** 2 for sigma in sigmas)
    return math.sqrt(left) if left > 0 else 0.0


def pelgrom(coefficient, area):
    """Sigma of the difference within a pair of devices of this area each."""
    return coefficient / math.sqrt(area)


def pelgrom_area(coefficient, sigma):
    """Area of each device at which the pair's sigma comes down to sigma."""
    return (coefficient / sigma) ** 2 if sigma > 0 else math.inf


# Pelgrom coefficients, from design/pelgrom.py

class CoefficientError(Exception):
    pass


ROLES = {
    "pair_pfet_01v8": "pfet_01v8",
    "pair_pfet_01v8_lvt": "pfet_01v8_lvt",
    "stage2_pair": STAGE2_FLAVOUR,
    "stage2_mirror": STAGE2_MIRROR_DEVICE,
    "dac_unit": "pfet_01v8",
    "load": "res_high_po",
}
DEVICE_KEYS = ("width", "length", "a_vt", "a_vt_error", "a_beta", "a_beta_error")
LOAD_KEYS = ("width", "length", "a_body", "a_body_error", "a_head", "a_head_error", "a_r", "a_r_error",
             "resistance", "head_share")


def is_positive(number):
    return isinstance(number, (int, float)) and not isinstance(number, bool) and 0 < number < math.inf


def read_coefficients(path, library):
    if not path.is_file():
        raise CoefficientError(f"{path}: no Pelgrom coefficients, run design/pelgrom.py first")
    try:
        extraction = json.loads(path.read_text())
    except (UnicodeDecodeError, ValueError) as error:
        raise CoefficientError(f"{path}: garbled Pelgrom coefficients ({error})") from None
    if not isinstance(extraction, dict) or not isinstance(extraction.get("coefficients"), dict):
        raise CoefficientError(f"{path}: garbled Pelgrom coefficients (no 'coefficients' table)")
    if extraction.get("kit") != str(library):
        raise CoefficientError(f"{path}: extracted from {extraction.get('kit')}, not from {library}")
    for key, kind in (("seed", int), ("section", str), ("temperature", (int, float))):
        if not isinstance(extraction.get(key), kind):
            raise CoefficientError(f"{path}: garbled Pelgrom coefficients (no {key})")

    for role, model in ROLES.items():
        entry = extraction["coefficients"].get(role)
        if not isinstance(entry, dict):
            raise CoefficientError(f"{path}: no Pelgrom coefficients for {role}")
        if entry.get("device") != model:
            raise CoefficientError(f"{path}: {role} was drawn on {entry.get('device')}, the budget needs {model}")
        for key in LOAD_KEYS if role == "load" else DEVICE_KEYS:
            if not is_positive(entry.get(key)):
                raise CoefficientError(f"{path}: garbled Pelgrom coefficients ({role} {key} is {entry.get(key)!r})")
        if not is_positive(entry.get("pairs")) or entry["pairs"] < 2 or entry["pairs"] != int(entry["pairs"]):
            raise CoefficientError(f"{path}: garbled Pelgrom coefficients ({role} pairs is {entry.get('pairs')!r})")
    return extraction


def widened(coefficients):
    """Coefficients raised by one standard error, so that sizes hold for a fresh seed too."""
    result = {}
    for name, entry in coefficients.items():
        entry = dict(entry)
        for key in [key for key in entry if f"{key}_error" in entry]:
            entry[key] += entry[f"{key}_error"]
        result[name] = entry
    return result


# sizing probes, pass 1

def pair_name(flavour, fingers):
    return f"{FLAVOURS.index(flavour)}_{fingers}"


def probe_deck(library_lines, corner):
    lines = [f"* kurtrim sizing probes, {corner.name}", *library_lines, f".temp {corner.temp}",
             f"vdd vdd 0 {corner.vdd}", f"vin inp 0 {INPUT_LEVEL}"]
    saves = []

    # stage-1 pairs over a range of widths, both flavours
    width, length = RL_REFERENCE
    share = DAC_UNITS_PER_SIDE * IU
    for flavour in FLAVOURS:
        for fingers in PAIR_FINGERS[flavour]:
            tag = pair_name(flavour, fingers)
            size = f"w={fingers * PAIR_FINGER_WIDTH} l={PAIR_LENGTH} nf={fingers}"
            lines += [
                f"it{tag} vdd s{tag} {TAIL1}",
                f"xpa{tag} a{tag} inp s{tag} s{tag} sky130_fd_pr__{flavour} {size}",
                f"xpb{tag} b{tag} inp s{tag} s{tag} sky130_fd_pr__{flavour} {size}",
                f"xra{tag} a{tag} 0 0 sky130_fd_pr__res_high_po w={width} l={length}",
                f"xrb{tag} b{tag} 0 0 sky130_fd_pr__res_high_po w={width} l={length}",
                f"ida{tag} vdd a{tag} {share}",
                f"idb{tag} vdd b{tag} {share}",
            ]
            saves += [f"{device('xpa' + tag, flavour)}[gm]", f"{device('xpa' + tag, flavour)}[id]"]

    # load resistor widths at two lengths
    for width_index, rl_width in enumerate(RL_WIDTHS):
        for length_index, rl_length in enumerate(RL_PROBE_LENGTHS):
            tag = f"{width_index}_{length_index}"
            lines += [f"irp{tag} 0 rp{tag} {RL_PROBE_CURRENT}",
                      f"xrp{tag} rp{tag} 0 0 sky130_fd_pr__res_high_po w={rl_width} l={rl_length}"]

    # stage-2 halves over pair and mirror widths, gates at the level of a loaded RL
    level_current = TAIL1 / 2 + share
    lines += [f"ilev vdd lev {level_current}",
              f"xrlev lev 0 0 sky130_fd_pr__res_high_po w={width} l={length}"]
    for pair_index, pair_width in enumerate(STAGE2_PAIR_WIDTHS):
        for mirror_index, mirror_width in enumerate(STAGE2_MIRROR_WIDTHS):
            tag = f"{pair_index}_{mirror_index}"
            lines += [
                f"ih{tag} vdd h{tag} {TAIL2 / 2}",
                f"xq{tag} o{tag} lev h{tag} vdd sky130_fd_pr__{STAGE2_FLAVOUR} "
                f"w={pair_width} l={STAGE2_PAIR_LENGTH} nf={stage2_fingers(pair_width)}",
                f"xn{tag} o{tag} o{tag} 0 0 sky130_fd_pr__{STAGE2_MIRROR_DEVICE} "
                f"w={mirror_width} l={STAGE2_MIRROR_LENGTH} nf={stage2_fingers(mirror_width)}",
            ]
            saves += [f"{device('xq' + tag, STAGE2_FLAVOUR)}[{item}]" for item in ("gm", "vdsat")]
            saves.append(f"{device('xn' + tag, STAGE2_MIRROR_DEVICE)}[gm]")

    # DAC unit stacks, diode-connected, swept in current
    lines.append("vdac dacctl 0 1")
    for segments in DAC_SEGMENTS:
        for width_index, dac_width in enumerate(DAC_WIDTHS):
            tag = f"{segments}_{width_index}"
            lines += dac_stack(f"xu{tag}", segments, dac_width, f"gu{tag}", "vdd", f"gu{tag}")
            lines.append(f"gd{tag} gu{tag} 0 dacctl 0 {IU}")

    for start in range(0, len(saves), 8):
        lines.append(".save " + " ".join(saves[start:start + 8]))
    lines.append(".save all")
    start, stop, step = DAC_SWEEP
    lines += [".control", "op", "write probe_op.raw", f"dc vdac {start} {stop} {step}", "write probe_dc.raw", ".endc"]
    return lines


def stage2_fingers(width):
    """Fingers of 10 um, as drawn in kt_stage2."""
    return max(1, round(width / 10))


def dac_stack(prefix, segments, width, gate, source, drain):
    lines = []
    top = source
    for index in range(segments):
        bottom = drain if index == segments - 1 else f"{prefix}_n{index}"
        lines.append(f"{prefix}_{index} {bottom} {gate} {top} vdd sky130_fd_pr__pfet_01v8 "
                     f"w={width} l={DAC_SEGMENT_LENGTH}")
        top = bottom
    return lines


def read_probes(plots, corner):
    operating, sweep = plots["probe_op.raw"], plots["probe_dc.raw"]
    pairs = {}
    for flavour in FLAVOURS:
        for fingers in PAIR_FINGERS[flavour]:
            tag = pair_name(flavour, fingers)
            gm = value(operating, f"{device('xpa' + tag, flavour)}[gm]")
            drain_current = abs(value(operating, f"{device('xpa' + tag, flavour)}[id]"))
            source = value(operating, f"s{tag}")
            pairs[(flavour, fingers)] = {
                "gm": gm,
                "id": drain_current,
                "gm_over_id": gm / drain_current,
                "vsg": source - INPUT_LEVEL,
                "headroom": corner.vdd - source,
            }

    resistors = {}
    for width_index, rl_width in enumerate(RL_WIDTHS):
        heads, bodies = [], []
        for length_index in range(len(RL_PROBE_LENGTHS)):
            tag = f"{width_index}_{length_index}"
            top = value(operating, f"rp{tag}")
            middle = value(operating, f"xrp{tag}.rb")
            heads.append((top - middle) / RL_PROBE_CURRENT)
            bodies.append(middle / RL_PROBE_CURRENT)
        slope = (bodies[1] - bodies[0]) / (RL_PROBE_LENGTHS[1] - RL_PROBE_LENGTHS[0])
        resistors[rl_width] = {
            "head": float(np.mean(heads)),
            "body_slope": slope,
            "body_offset": bodies[0] - slope * RL_PROBE_LENGTHS[0],
        }

    stage2 = {}
    for pair_index, pair_width in enumerate(STAGE2_PAIR_WIDTHS):
        for mirror_index, mirror_width in enumerate(STAGE2_MIRROR_WIDTHS):
            tag = f"{pair_index}_{mirror_index}"
            source = value(operating, f"h{tag}")
            stage2[(pair_width, mirror_width)] = {
                "gm_pair": value(operating, f"{device('xq' + tag, STAGE2_FLAVOUR)}[gm]"),
                "gm_mirror": value(operating, f"{device('xn' + tag, STAGE2_MIRROR_DEVICE)}[gm]"),
                "headroom": corner.vdd - source,
                "pair_vsd": source - value(operating, f"o{tag}"),
                "pair_vdsat": abs(value(operating, f"v({device('xq' + tag, STAGE2_FLAVOUR)}[vdsat])")),
            }

    currents = sweep.scale * IU
    dac = {}
    for segments in DAC_SEGMENTS:
        for width_index, dac_width in enumerate(DAC_WIDTHS):
            vsg = corner.vdd - vector(sweep, f"gu{segments}_{width_index}")
            dac[(segments, dac_width)] = {"current": currents, "vsg": vsg}
    return {"pairs": pairs, "resistors": resistors, "stage2": stage2, "dac": dac}


def resistance(fit, length):
    return fit["head"] + fit["body_offset"] + fit["body_slope"] * length


def dac_point(curve, current):
    """Vsg and gm/Id of a DAC stack at the given current, from its current sweep."""
    if not curve["current"].min() <= current <= curve["current"].max():
        raise SimulationError(f"DAC current {current * 1e6:.3f} uA lies outside the simulated sweep")
    log_current = np.log(curve["current"])
    slope = np.gradient(log_current, curve["vsg"])
    vsg = float(np.interp(math.log(current), log_current, curve["vsg"]))
    gm_over_id = float(np.interp(math.log(current), log_current, slope))
    return vsg, gm_over_id


# sizes

def snap_near(size):
    """Drawn size on the kit's 5 nm grid, in half microns from 1 um up."""
    return round(size * 2) / 2 if size >= 1.0 else max(0.42, round(size * 200) / 200)


def choose_pairs(coefficients, probes):
    """Smallest simulated pair of each flavour that meets its dVth and d(W/L) terms."""
    chosen = {}
    for flavour in FLAVOURS:
        coefficient = coefficients[f"pair_{flavour}"]
        for fingers in PAIR_FINGERS[flavour]:
            area = fingers * PAIR_FINGER_WIDTH * PAIR_LENGTH
            # Id/gm in place of Vov/2, at the corner where it is largest
            vov = max(2 * probes[name]["pairs"][(flavour, fingers)]["id"]
                      / probes[name]["pairs"][(flavour, fingers)]["gm"] for name in probes)
            vth_area = pelgrom_area(offset(coefficient["a_vt"], vov, 0, 0), TARGETS["pair_vth"])
            beta_area = pelgrom_area(offset(0, vov, 0, coefficient["a_beta"]), TARGETS["pair_beta"])
            if area >= max(vth_area, beta_area):
                chosen[flavour] = {"fingers": fingers, "width": fingers * PAIR_FINGER_WIDTH,
                                   "length": PAIR_LENGTH, "required_area": max(vth_area, beta_area)}
                break
        else:
            raise SimulationError(f"no simulated {flavour} pair is large enough "
                                  f"(needs {max(vth_area, beta_area):.0f} um2)")
    return chosen


def choose_flavour(chosen, probes):
    key = ("pfet_01v8", chosen["pfet_01v8"]["fingers"])
    headroom = probes[SLOW]["pairs"][key]["headroom"]
    return ("pfet_01v8" if headroom >= HEADROOM_MIN else "pfet_01v8_lvt"), headroom


def unit_current(gm_slow):
    step = max(STEP_MIN_SLOW, RANGE_MIN_SLOW / TRIM_STEPS)
    return math.ceil(step * gm_slow / 2 / 1e-9 - 1e-6) * 1e-9


def resistor_shares(fit, length):
    """Shares of the body and of the contact heads in one resistor."""
    head = fit["head"]
    body = fit["body_offset"] + fit["body_slope"] * length
    return body / (head + body), head / (head + body)


def resistor_sigma(load, fit, width, length):
    """Sigma of dR/R between the two loads, whose heads scale with the width alone."""
    body_share, head_share = resistor_shares(fit, length)
    return rss(body_share * pelgrom(load["a_body"], width * length), head_share * pelgrom(load["a_head"], width))


def resistor_term(gm, drain_current, load_current, dr_over_r):
    """Input offset of a dR/R between the loads, with Id/gm in place of Vov/2.

    RL carries the DAC share as well as the pair's current, so its dR/R counts
    I_RL/Id times.
    """
    return offset(0, 2 * drain_current / gm, load_current / drain_current * dr_over_r, 0)


def size_loads(coefficients, probes, pair_ops, load_current):
    """Narrowest drawable RL width whose strip, long enough for RL_TARGET at tt, meets the resistor term and area."""
    load = coefficients["load"]
    for width in RL_WIDTHS:
        fit = probes["tt"]["resistors"][width]
        length = snap_near((RL_TARGET - fit["head"] - fit["body_offset"]) / fit["body_slope"])
        terms = [resistor_term(pair_ops[name]["gm"], pair_ops[name]["id"], load_current[name],
                               resistor_sigma(load, probes[name]["resistors"][width], width, length))
                 for name in probes]
        if max(terms) <= TARGETS["load_resistors"] and width * length >= RL_AREA_MIN:
            break
    else:
        raise SimulationError("no probed RL width meets the resistor term")

    # W L at which this width would just meet the term
    needed = 0.0
    for name in probes:
        allowed = TARGETS["load_resistors"] / resistor_term(pair_ops[name]["gm"], pair_ops[name]["id"],
                                                            load_current[name], 1.0)
        body_share, head_share = resistor_shares(probes[name]["resistors"][width], length)
        head = head_share * pelgrom(load["a_head"], width)
        needed = max(needed, pelgrom_area(body_share * load["a_body"], rss_left(allowed, head)))
    return {"width": width, "length": length, "required_area": needed}


def stage2_sigmas(coefficients, gm_pair, gm_mirror, pair_area, mirror_area):
    """Sigmas of the stage-2 pair and of its mirror load, referred to the stage-2 inputs."""
    pair, mirror = coefficients["stage2_pair"], coefficients["stage2_mirror"]
    current = TAIL2 / 2

    # Id/gm in place of Vov/2
    vov = 2 * current / gm_pair
    pair_sigma = rss(offset(pelgrom(pair["a_vt"], pair_area), vov, 0, 0),
                     offset(0, vov, 0, pelgrom(pair["a_beta"], pair_area)))

    # the mirror's current error takes the place of dR/R
    mirror_error = rss(gm_mirror / current * pelgrom(mirror["a_vt"], mirror_area),
                       pelgrom(mirror["a_beta"], mirror_area))
    return pair_sigma, offset(0, vov, mirror_error, 0)


def size_stage2(coefficients, probes, gains):
    """Smallest pair and mirror that meet the stage-2 term, with the pair saturated and room for the tail."""
    best = None
    for pair_width in STAGE2_PAIR_WIDTHS:
        for mirror_width in STAGE2_MIRROR_WIDTHS:
            pair_area = pair_width * STAGE2_PAIR_LENGTH
            mirror_area = mirror_width * STAGE2_MIRROR_LENGTH
            worst = 0.0
            for name in probes:
                point = probes[name]["stage2"][(pair_width, mirror_width)]
                sigmas = stage2_sigmas(coefficients, point["gm_pair"], point["gm_mirror"], pair_area, mirror_area)
                worst = max(worst, rss(*sigmas) / gains[name])
            headroom = probes[SLOW]["stage2"][(pair_width, mirror_width)]["headroom"]
            saturated = all(probes[name]["stage2"][(pair_width, mirror_width)]["pair_vsd"]
                            >= probes[name]["stage2"][(pair_width, mirror_width)]["pair_vdsat"] for name in probes)
            if worst <= TARGETS["stage2"] and headroom >= HEADROOM_MIN and saturated:
                if best is None or pair_area + mirror_area < best["pair_area"] + best["mirror_area"]:
                    best = {"pair": (pair_width, STAGE2_PAIR_LENGTH), "mirror": (mirror_width, STAGE2_MIRROR_LENGTH),
                            "pair_area": pair_area, "mirror_area": mirror_area}
    if best is None:
        raise SimulationError("no probed stage-2 pair and mirror meet the stage-2 term "
                              f"with the pair saturated and the tail above {HEADROOM_MIN} V at {SLOW}")

    # area each device would need with the other one as chosen, from their sigmas at 1 um2
    pair_needed = mirror_needed = 0.0
    for name in probes:
        point = probes[name]["stage2"][(best["pair"][0], best["mirror"][0])]
        allowed = TARGETS["stage2"] * gains[name]
        pair_unit, mirror_unit = stage2_sigmas(coefficients, point["gm_pair"], point["gm_mirror"], 1.0, 1.0)
        pair_needed = max(pair_needed,
                          pelgrom_area(pair_unit, rss_left(allowed, pelgrom(mirror_unit, best["mirror_area"]))))
        mirror_needed = max(mirror_needed,
                            pelgrom_area(mirror_unit, rss_left(allowed, pelgrom(pair_unit, best["pair_area"]))))
    best["pair_required_area"] = pair_needed
    best["mirror_required_area"] = mirror_needed
    return best


def unit_sigma(coefficient, gm_over_id, area):
    """Relative sigma of one DAC unit current.

    The coefficients are for the difference within a pair, and one unit against the
    mean of many carries half that variance, hence twice the area.
    """
    return rss(gm_over_id * pelgrom(coefficient["a_vt"], 2 * area), pelgrom(coefficient["a_beta"], 2 * area))


def dnl_sigma(unit):
    """Sigma of the step from 011111 to 100000, in which all 63 units change side."""
    return rss(*[unit] * DAC_BIT_UNITS)


def size_dac(coefficients, probes, current):
    """Smallest probed unit stack that meets the DNL target and leaves vbdac room for the reference sink."""
    coefficient = coefficients["dac_unit"]
    vdd_slow = next(corner.vdd for corner in CORNERS if corner.name == SLOW)
    best = None
    for segments in DAC_SEGMENTS:
        for width in DAC_WIDTHS:
            area = width * DAC_SEGMENT_LENGTH * segments
            sigmas = [unit_sigma(coefficient, dac_point(probes[name]["dac"][(segments, width)], current)[1], area)
                      for name in probes]
            vsg_slow, _ = dac_point(probes[SLOW]["dac"][(segments, width)], current)
            if dnl_sigma(max(sigmas)) > DNL_SIGMA_MAX or vdd_slow - vsg_slow < SINK_HEADROOM_MIN:
                continue
            if best is None or area < best["area"]:
                best = {"segments": segments, "width": width, "length": DAC_SEGMENT_LENGTH, "area": area,
                        "unit_sigma": max(sigmas)}
    if best is None:
        raise SimulationError(f"no probed DAC unit meets the DNL target with vbdac above {SINK_HEADROOM_MIN} V at {SLOW}")

    # unit areas at which the DNL and the reference mirror would just meet their targets
    sigma, area = best["unit_sigma"], best["area"]
    best["required_area"] = pelgrom_area(dnl_sigma(sigma) * math.sqrt(area), DNL_SIGMA_MAX)
    best["reference_units"] = REFERENCE_UNITS
    best["reference_required_area"] = pelgrom_area(sigma * math.sqrt(area), MIRROR_SIGMA_MAX)
    return best


# final design, pass 2

def final_deck(library_lines, corner, design):
    pair, loads, stage2, dac = design["pair"], design["loads"], design["stage2"], design["dac"]
    flavour = design["flavour"]
    share = DAC_UNITS_PER_SIDE * IU
    reference_current = dac["reference_units"] * IU
    lines = [f"* kurtrim offset budget, final sizes, {corner.name}", *library_lines, f".temp {corner.temp}",
             f"vdd vdd 0 {corner.vdd}", f"vin inp 0 {INPUT_LEVEL}"]

    # stage 1 at the untrimmed code in calibration
    lines += [
        f"it1 vdd tail {TAIL1}",
        f"xma a inp tail tail sky130_fd_pr__{flavour} w={pair['width']} l={pair['length']} nf={pair['fingers']}",
        f"xmb b inp tail tail sky130_fd_pr__{flavour} w={pair['width']} l={pair['length']} nf={pair['fingers']}",
        f"xra a 0 0 sky130_fd_pr__res_high_po w={loads['width']} l={loads['length']}",
        f"xrb b 0 0 sky130_fd_pr__res_high_po w={loads['width']} l={loads['length']}",
        f"ida vdd a {share}",
        f"idb vdd b {share}",
    ]

    # stage 2 on a and b
    (pair_width, pair_length), (mirror_width, mirror_length) = stage2["pair"], stage2["mirror"]
    lines += [
        f"it2 vdd tail2 {TAIL2}",
        f"xq1 o1 a tail2 vdd sky130_fd_pr__{STAGE2_FLAVOUR} w={pair_width} l={pair_length} "
        f"nf={stage2_fingers(pair_width)}",
        f"xq2 o2 b tail2 vdd sky130_fd_pr__{STAGE2_FLAVOUR} w={pair_width} l={pair_length} "
        f"nf={stage2_fingers(pair_width)}",
        f"xm3 o1 o1 0 0 sky130_fd_pr__{STAGE2_MIRROR_DEVICE} w={mirror_width} l={mirror_length} "
        f"nf={stage2_fingers(mirror_width)}",
        f"xm4 o2 o1 0 0 sky130_fd_pr__{STAGE2_MIRROR_DEVICE} w={mirror_width} l={mirror_length} "
        f"nf={stage2_fingers(mirror_width)}",
    ]

    # DAC reference and one unit, its drain held at the level of a
    for index in range(dac["reference_units"]):
        lines += dac_stack(f"xref{index}", dac["segments"], dac["width"], "vbdac", "vdd", "vbdac")
    lines.append(f"iref vbdac 0 {reference_current}")
    lines += dac_stack("xunit", dac["segments"], dac["width"], "vbdac", "vdd", "du")
    lines.append("eu du 0 a 0 1")

    saves = [f"{device(name, flavour)}[{item}]" for name in ("xma", "xmb") for item in ("gm", "id")]
    saves += [f"{device(name, STAGE2_FLAVOUR)}[gm]" for name in ("xq1", "xq2")]
    saves += [f"{device('xma', flavour)}[vdsat]", f"{device('xq1', STAGE2_FLAVOUR)}[vdsat]"]
    saves += [f"{device('xm3', STAGE2_MIRROR_DEVICE)}[gm]"]
    lines.append(".save " + " ".join(saves))
    lines.append(".save all")
    lines += [".control", "op", "write final_op.raw",
              f"dc iref {0.95 * reference_current} {1.05 * reference_current} {0.01 * reference_current}",
              "write final_dc.raw", ".endc"]
    return lines


def read_final(plots, corner, design):
    operating, sweep = plots["final_op.raw"], plots["final_dc.raw"]
    flavour = design["flavour"]
    share = DAC_UNITS_PER_SIDE * IU
    gm1 = np.mean([value(operating, f"{device(name, flavour)}[gm]") for name in ("xma", "xmb")])
    drain_current = np.mean([abs(value(operating, f"{device(name, flavour)}[id]")) for name in ("xma", "xmb")])
    level = np.mean([value(operating, "a"), value(operating, "b")])
    load_current = drain_current + share
    tail = value(operating, "tail")

    gm2 = np.mean([value(operating, f"{device(name, STAGE2_FLAVOUR)}[gm]") for name in ("xq1", "xq2")])
    gm3 = value(operating, f"{device('xm3', STAGE2_MIRROR_DEVICE)}[gm]")

    sweep_curve = {"current": sweep.scale / design["dac"]["reference_units"],
                   "vsg": corner.vdd - vector(sweep, "vbdac")}
    _, dac_gm_over_id = dac_point(sweep_curve, IU)
    return {
        "gm1": float(gm1),
        "id1": float(drain_current),
        "gm1_over_id": float(gm1 / drain_current),
        "vsg1": tail - INPUT_LEVEL,
        "tail1_headroom": corner.vdd - tail,
        "pair1_vsd": tail - level,
        "pair1_vdsat": abs(value(operating, f"v({device('xma', flavour)}[vdsat])")),
        "load_current": float(load_current),
        "load_level": float(level),
        "rl": float(level / load_current),
        "gain1": float(gm1 * level / load_current),
        "gm2": float(gm2),
        "gm3": float(gm3),
        "tail2_headroom": corner.vdd - value(operating, "tail2"),
        "pair2_vsd": value(operating, "tail2") - value(operating, "o1"),
        "pair2_vdsat": abs(value(operating, f"v({device('xq1', STAGE2_FLAVOUR)}[vdsat])")),
        "vbdac": value(operating, "vbdac"),
        "dac_vsg": corner.vdd - value(operating, "vbdac"),
        "dac_gm_over_id": dac_gm_over_id,
        "dac_unit_current": abs(value(operating, "i(eu)")),
        "dac_unit_vsd": corner.vdd - value(operating, "a"),
    }


# budget

def budget(coefficients, design, final):
    pair, loads, stage2 = design["pair"], design["loads"], design["stage2"]
    pair_coefficient = coefficients[f"pair_{design['flavour']}"]
    pair_area = pair["width"] * pair["length"]
    rows = {}
    for name, point in final.items():
        # Id/gm in place of Vov/2, the pair being in moderate inversion
        vov = 2 * point["id1"] / point["gm1"]
        fit = design["resistor_fits"][name][loads["width"]]
        resistor = resistor_sigma(coefficients["load"], fit, loads["width"], loads["length"])
        stage2_pair, stage2_mirror = stage2_sigmas(
            coefficients, point["gm2"], point["gm3"],
            stage2["pair"][0] * stage2["pair"][1], stage2["mirror"][0] * stage2["mirror"][1])
        terms = {
            "pair_vth": offset(pelgrom(pair_coefficient["a_vt"], pair_area), vov, 0, 0),
            "load_resistors": resistor_term(point["gm1"], point["id1"], point["load_current"], resistor),
            "pair_beta": offset(0, vov, 0, pelgrom(pair_coefficient["a_beta"], pair_area)),
            "stage2": rss(stage2_pair, stage2_mirror) / point["gain1"],
        }
        terms["total"] = rss(*terms.values())
        rows[name] = terms
    return rows


def trim(coefficients, design, final):
    current = IU
    dac = design["dac"]
    area = dac["width"] * dac["length"] * dac["segments"]
    rows = {}
    for name, point in final.items():
        sigma = unit_sigma(coefficients["dac_unit"], point["dac_gm_over_id"], area)
        step = 2 * current / point["gm1"]
        rows[name] = {
            "gm1": point["gm1"],
            "step": step,
            "range": TRIM_STEPS * step,
            "unit_sigma": sigma,
            "dnl_sigma": dnl_sigma(sigma),
            "mirror_sigma": sigma / math.sqrt(dac["reference_units"]),
        }
    fast = rows[FAST]
    residual = {
        "half_step": fast["step"] / 2,
        "slicer": SLICER_RESIDUAL,
        "dac_nonlinearity": DNL_SIGMAS * fast["dnl_sigma"] * fast["step"],
        "switches": SWITCH_RESIDUAL,
    }
    residual["sum"] = sum(residual.values())
    return current, rows, residual


def checks(rows, steps, residual, final, flavour):
    results = []

    def check(label, passed, detail):
        results.append({"check": label, "passed": bool(passed), "detail": detail})

    for key, target in TARGETS.items():
        worst = max(rows[name][key] for name in rows)
        check(f"{TERM_LABELS[key]} <= {target * 1e3:.2f} mV", worst <= target, f"worst {worst * 1e3:.3f} mV")
    worst = max(rows[name]["total"] for name in rows)
    check(f"total <= {TOTAL_TARGET * 1e3:.2f} mV", worst <= TOTAL_TARGET, f"worst {worst * 1e3:.3f} mV")
    check(f"step at {SLOW} >= {STEP_MIN_SLOW * 1e3:.2f} mV", steps[SLOW]["step"] >= STEP_MIN_SLOW,
          f"{steps[SLOW]['step'] * 1e3:.3f} mV")
    check(f"31 steps at {SLOW} >= {RANGE_MIN_SLOW * 1e3:.1f} mV", steps[SLOW]["range"] >= RANGE_MIN_SLOW,
          f"{steps[SLOW]['range'] * 1e3:.2f} mV")
    check(f"step at {FAST} <= {STEP_MAX_FAST * 1e3:.2f} mV", steps[FAST]["step"] <= STEP_MAX_FAST,
          f"{steps[FAST]['step'] * 1e3:.3f} mV")
    worst = max(steps[name]["dnl_sigma"] for name in steps)
    check(f"sigma(DNL) at 011111 to 100000 <= {DNL_SIGMA_MAX} step", worst <= DNL_SIGMA_MAX, f"worst {worst:.4f} step")
    worst = max(steps[name]["mirror_sigma"] for name in steps)
    check(f"DAC reference mirror sigma <= {MIRROR_SIGMA_MAX * 100:.0f}%", worst <= MIRROR_SIGMA_MAX,
          f"worst {worst * 100:.2f}%")
    check(f"residual at {FAST} <= {RESIDUAL_LIMIT * 1e3:.2f} mV", residual["sum"] <= RESIDUAL_LIMIT,
          f"{residual['sum'] * 1e3:.3f} mV")
    headroom = final[SLOW]["tail1_headroom"]
    check(f"stage-1 tail Vsd at {SLOW} >= {HEADROOM_MIN} V", headroom >= HEADROOM_MIN, f"{headroom:.3f} V ({flavour})")
    headroom = final[SLOW]["tail2_headroom"]
    check(f"stage-2 tail Vsd at {SLOW} >= {HEADROOM_MIN} V", headroom >= HEADROOM_MIN, f"{headroom:.3f} V")
    level = final[SLOW]["vbdac"]
    check(f"vbdac at {SLOW} >= {SINK_HEADROOM_MIN} V", level >= SINK_HEADROOM_MIN, f"{level:.3f} V")
    return results


# report

FINAL_ROWS = (
    ("stage-1 Id (uA)", "id1", 1e6, ".2f"),
    ("stage-1 gm1 (mS)", "gm1", 1e3, ".4f"),
    ("stage-1 gm/Id (1/V)", "gm1_over_id", 1, ".2f"),
    ("stage-1 Vsg (V)", "vsg1", 1, ".3f"),
    ("stage-1 tail Vsd (V)", "tail1_headroom", 1, ".3f"),
    ("stage-1 pair Vsd (V)", "pair1_vsd", 1, ".3f"),
    ("stage-1 pair Vdsat (V)", "pair1_vdsat", 1, ".3f"),
    ("RL (kOhm)", "rl", 1e-3, ".2f"),
    ("RL current (uA)", "load_current", 1e6, ".2f"),
    ("a, b level (V)", "load_level", 1, ".3f"),
    ("stage-1 gain gm1 RL", "gain1", 1, ".2f"),
    ("stage-2 gm2 (mS)", "gm2", 1e3, ".4f"),
    ("stage-2 gm3 (mS)", "gm3", 1e3, ".4f"),
    ("stage-2 tail Vsd (V)", "tail2_headroom", 1, ".3f"),
    ("stage-2 pair Vsd (V)", "pair2_vsd", 1, ".3f"),
    ("stage-2 pair Vdsat (V)", "pair2_vdsat", 1, ".3f"),
    ("DAC unit Vsg (V)", "dac_vsg", 1, ".3f"),
    ("vbdac (V)", "vbdac", 1, ".3f"),
    ("DAC unit gm/Id (1/V)", "dac_gm_over_id", 1, ".2f"),
    ("DAC unit Vsd (V)", "dac_unit_vsd", 1, ".3f"),
    ("DAC unit current (uA)", "dac_unit_current", 1e6, ".4f"),
)


def table(headers, rows, aligns=None):
    cells = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(headers[column]), *(len(row[column]) for row in cells)) for column in range(len(headers))]
    aligns = aligns or ["<"] + [">"] * (len(headers) - 1)
    lines = ["  ".join(f"{header:{align}{width}}" for header, align, width in zip(headers, aligns, widths))]
    lines.append("  ".join("-" * width for width in widths))
    for row in cells:
        lines.append("  ".join(f"{cell:{align}{width}}" for cell, align, width in zip(row, aligns, widths)))
    return "\n".join(lines)


def report(result):
    coefficients = result["coefficients"]
    design = result["design"]
    corner_names = [corner.name for corner in CORNERS]
    out = []

    extraction = result["extraction"]
    out.append(f"Mismatch coefficients ({extraction['section']}, {extraction['temperature']:g} C, one netlist, "
               f"fixed seed {result['seed']}, error is one sigma of the estimate, from {extraction['file']})")
    rows = []
    for role in ROLES:
        if role == "load":
            continue
        entry = coefficients[role]
        rows.append([role, entry["device"], f"{entry['width']:g} x {entry['length']:g}", entry["pairs"],
                     f"{entry['a_vt'] * 1e3:.2f} +- {entry['a_vt_error'] * 1e3:.2f}",
                     f"{entry['a_beta'] * 100:.4f} +- {entry['a_beta_error'] * 100:.4f}"])
    out.append(table(["role", "device", "W x L (um)", "pairs", "A_vt (mV um)", "A_beta (% um)"], rows))
    load = coefficients["load"]
    out.append("")
    out.append(table(
        ["resistor", "W x L (um)", "pairs", "body (% um)", "head (% um^0.5)", "A_R with head (% um)", "head share"],
        [["res_high_po", f"{load['width']:g} x {load['length']:g}", load["pairs"],
          f"{load['a_body'] * 100:.3f} +- {load['a_body_error'] * 100:.3f}",
          f"{load['a_head'] * 100:.3f} +- {load['a_head_error'] * 100:.3f}",
          f"{load['a_r'] * 100:.3f} +- {load['a_r_error'] * 100:.3f}",
          f"{load['head_share'] * 100:.1f}%"]]))

    out.append("")
    out.append(f"Stage-1 pair of each flavour (L = {PAIR_LENGTH} um, {TAIL1 * 1e6:g} uA ideal tail, "
               f"inputs at {INPUT_LEVEL} V, body on the tail, from the sizing probes)")
    rows = []
    for flavour in FLAVOURS:
        candidate = design["pair_candidates"][flavour]
        for name in corner_names:
            point = result["pair_operating_points"][flavour][name]
            rows.append([flavour, f"{candidate['width']:g} / {candidate['length']:g}", name,
                         f"{point['id'] * 1e6:.2f}", f"{point['gm'] * 1e3:.4f}", f"{point['gm_over_id']:.2f}",
                         f"{point['vsg']:.3f}", f"{point['headroom']:.3f}"])
    out.append(table(["flavour", "W / L (um)", "corner", "Id (uA)", "gm1 (mS)", "gm/Id (1/V)", "Vsg (V)",
                      "tail Vsd (V)"], rows))
    out.append(f"Flavour: {design['flavour']} (pfet_01v8 tail keeps {design['pfet_01v8_headroom']:.3f} V "
               f"at {SLOW}, limit {HEADROOM_MIN} V)")

    out.append("")
    out.append("Operating points of the sized circuit")
    final = result["final_operating_points"]
    rows = [[label] + [f"{final[name][key] * scale:{style}}" for name in corner_names]
            for label, key, scale, style in FINAL_ROWS]
    out.append(table(["figure"] + corner_names, rows))

    out.append("")
    out.append("Offset budget (sigma, mV, input-referred)")
    budget_rows = result["budget"]
    rows = []
    for key, label in TERM_LABELS.items():
        rows.append([label] + [f"{budget_rows[name][key] * 1e3:.3f}" for name in corner_names]
                    + [f"{TARGETS[key] * 1e3:.2f}"])
    rows.append(["total (rss)"] + [f"{budget_rows[name]['total'] * 1e3:.3f}" for name in corner_names]
                + [f"{TOTAL_TARGET * 1e3:.2f}"])
    out.append(table(["term"] + corner_names + ["target"], rows))

    out.append("")
    out.append(f"Trim step (Iu = {result['iu'] * 1e6:.3f} uA, s = 2 Iu / gm1)")
    steps = result["steps"]
    rows = [[name, f"{steps[name]['gm1'] * 1e3:.4f}", f"{steps[name]['step'] * 1e3:.3f}",
             f"{steps[name]['range'] * 1e3:.2f}", f"{steps[name]['dnl_sigma']:.4f}",
             f"{steps[name]['mirror_sigma'] * 100:.2f}"] for name in corner_names]
    out.append(table(["corner", "gm1 (mS)", "s (mV)", "31 s (mV)", "sigma DNL (step)", "mirror sigma (%)"], rows))

    out.append("")
    out.append(f"Residual after trim at {FAST} (worst case)")
    residual = result["residual"]
    rows = [["half step", f"{residual['half_step'] * 1e3:.3f}"],
            ["slicer", f"{residual['slicer'] * 1e3:.3f}"],
            [f"DAC nonlinearity ({DNL_SIGMAS} sigma DNL)", f"{residual['dac_nonlinearity'] * 1e3:.3f}"],
            ["switches", f"{residual['switches'] * 1e3:.3f}"],
            ["sum", f"{residual['sum'] * 1e3:.3f}"],
            ["limit", f"{RESIDUAL_LIMIT * 1e3:.3f}"]]
    out.append(table(["part", "mV"], rows))

    out.append("")
    out.append("Sizes (um)")
    rows = []
    for size in result["sizes"]:
        rows.append([size["block"], size["device"], f"{size['width']:g}", f"{size['length']:g}", size["build"],
                     size["count"], f"{size['area']:.1f}", f"{size['required_area']:.1f}"])
    out.append(table(["block", "device", "W", "L", "build", "count", "W L each (um2)", "needed (um2)"], rows))
    out.append(f"DAC unit current Iu = {result['iu'] * 1e6:.4f} uA "
               f"(at least {result['design']['iu_minimum'] * 1e6:.4f} uA for the {SLOW} step)")

    out.append("")
    out.append("Checks")
    out.append(table(["check", "result", "value"],
                     [[item["check"], "pass" if item["passed"] else "FAIL", item["detail"]]
                      for item in result["checks"]]))

    out.append("")
    runs = ", ".join(f"{name} {seconds} s" for name, seconds in result["runs"].items())
    out.append(f"ngspice runs ({len(result['runs'])}, one kit load each): {runs}")
    out.append(f"run time {result['runtime_s']} s")
    return "\n".join(out)


def figure_lines(result):
    budget_rows, steps = result["budget"], result["steps"]
    lines = [f"sigma_total_tt_mv = {budget_rows['tt']['total'] * 1e3:.4f}"]
    lines += [f"step_{name}_mv = {steps[name]['step'] * 1e3:.4f}" for name in steps]
    lines.append(f"dnl_sigma_step = {max(item['dnl_sigma'] for item in steps.values()):.4f}")
    lines.append(f"residual_fast_hot_mv = {result['residual']['sum'] * 1e3:.4f}")
    return "\n".join(lines)


def size_rows(design):
    pair, loads, stage2, dac = design["pair"], design["loads"], design["stage2"], design["dac"]
    (pair_width, pair_length), (mirror_width, mirror_length) = stage2["pair"], stage2["mirror"]
    dac_area = dac["width"] * dac["length"] * dac["segments"]
    return [
        {"block": "stage-1 pair", "device": design["flavour"], "width": pair["width"], "length": pair["length"],
         "build": f"nf={pair['fingers']}, {PAIR_FINGER_WIDTH:g} um fingers", "count": 2,
         "area": pair["width"] * pair["length"], "required_area": pair["required_area"]},
        {"block": "RL", "device": "res_high_po", "width": loads["width"], "length": loads["length"],
         "build": "one strip", "count": 2, "area": loads["width"] * loads["length"],
         "required_area": loads["required_area"]},
        {"block": "stage-2 pair", "device": STAGE2_FLAVOUR, "width": pair_width, "length": pair_length,
         "build": f"nf={stage2_fingers(pair_width)}", "count": 2, "area": pair_width * pair_length,
         "required_area": stage2["pair_required_area"]},
        {"block": "stage-2 mirror", "device": STAGE2_MIRROR_DEVICE, "width": mirror_width, "length": mirror_length,
         "build": f"nf={stage2_fingers(mirror_width)}", "count": 2, "area": mirror_width * mirror_length,
         "required_area": stage2["mirror_required_area"]},
        {"block": "DAC unit", "device": "pfet_01v8", "width": dac["width"], "length": dac["length"],
         "build": f"{dac['segments']} in series", "count": f"{DAC_UNITS} (63 + half-step)",
         "area": dac_area, "required_area": dac["required_area"]},
        {"block": "DAC reference", "device": "pfet_01v8", "width": dac["width"], "length": dac["length"],
         "build": f"{dac['segments']} in series", "count": f"{dac['reference_units']} unit(s)",
         "area": dac_area, "required_area": dac["reference_required_area"]},
    ]


# flow

def run_parallel(jobs, tasks):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(task) for name, task in tasks}
        errors = []
        results = {}
        for name, future in futures.items():
            try:
                results[name] = future.result()
            except SimulationError as error:
                errors.append(str(error))
        if errors:
            raise SimulationError("; ".join(errors))
    return results


def evaluate(arguments, library, extraction, workroot):
    sections = {corner.name: corner_library(library, corner) for corner in CORNERS}
    coefficients = extraction["coefficients"]
    timings = {}

    def job(name, deck_lines, outputs):
        def task():
            folder = workroot / name
            folder.mkdir()
            started = time.monotonic()
            plots = run_ngspice(folder, name, deck_lines, extraction["seed"], outputs)
            timings[name] = round(time.monotonic() - started, 1)
            return plots
        return name, task

    # pass 1: sizing probes
    tasks = [job(f"probe_{corner.name}", probe_deck(sections[corner.name], corner),
                 ["probe_op.raw", "probe_dc.raw"]) for corner in CORNERS]
    first = run_parallel(arguments.jobs, tasks)
    probes = {corner.name: read_probes(first[f"probe_{corner.name}"], corner) for corner in CORNERS}

    # sizing
    sizing = widened(coefficients)
    candidates = choose_pairs(sizing, probes)
    flavour, pfet_headroom = choose_flavour(candidates, probes)
    pair = candidates[flavour]
    pair_ops = {name: probes[name]["pairs"][(flavour, pair["fingers"])] for name in probes}
    load_current = {name: pair_ops[name]["id"] + DAC_UNITS_PER_SIDE * IU for name in probes}
    loads = size_loads(sizing, probes, pair_ops, load_current)
    gains = {name: pair_ops[name]["gm"] * resistance(probes[name]["resistors"][loads["width"]], loads["length"])
             for name in probes}
    stage2 = size_stage2(sizing, probes, gains)
    dac = size_dac(sizing, probes, IU)
    design = {
        "flavour": flavour,
        "pfet_01v8_headroom": pfet_headroom,
        "pair_candidates": candidates,
        "pair": pair,
        "loads": loads,
        "stage2": stage2,
        "dac": dac,
        "iu_minimum": unit_current(pair_ops[SLOW]["gm"]),
        "resistor_fits": {name: probes[name]["resistors"] for name in probes},
    }

    # pass 2: the sized circuit at every corner, which every figure below comes from
    tasks = [job(f"final_{corner.name}", final_deck(sections[corner.name], corner, design),
                 ["final_op.raw", "final_dc.raw"]) for corner in CORNERS]
    second = run_parallel(arguments.jobs, tasks)
    final = {corner.name: read_final(second[f"final_{corner.name}"], corner, design) for corner in CORNERS}

    rows = budget(coefficients, design, final)
    iu, steps, residual = trim(coefficients, design, final)
    result = {
        "kit": str(library),
        "seed": extraction["seed"],
        "extraction": {"file": str(arguments.coefficients), "section": extraction["section"],
                       "temperature": extraction["temperature"]},
        "runs": timings,
        "coefficients": coefficients,
        "pair_operating_points": {
            flavour_name: {name: probes[name]["pairs"][(flavour_name, candidates[flavour_name]["fingers"])]
                           for name in probes}
            for flavour_name in FLAVOURS},
        "design": {key: item for key, item in design.items() if key != "resistor_fits"},
        "final_operating_points": final,
        "budget": rows,
        "iu": iu,
        "steps": steps,
        "residual": residual,
        "sizes": size_rows(design),
        "checks": checks(rows, steps, residual, final, flavour),
    }
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", "/opt/pdk"))
    parser.add_argument("--pdk", default="sky130A")
    parser.add_argument("--coefficients", type=Path, default=COEFFICIENTS,
                        help=f"Pelgrom coefficients from design/pelgrom.py (default {COEFFICIENTS.relative_to(ROOT)})")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--json", type=Path, help="write sizes and figures to this file")
    parser.add_argument("--keep", action="store_true", help="keep the decks and logs in the temporary folder")
    parser.add_argument("--figures", action="store_true",
                        help="print only the main figures, one 'name = value' line each, for the sign-off")
    arguments = parser.parse_args(argv)
    started = time.monotonic()

    try:
        library = library_path(arguments.pdk_root, arguments.pdk)
        extraction = read_coefficients(arguments.coefficients, library)
    except (SimulationError, CoefficientError) as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        return 2
    workroot = Path(tempfile.mkdtemp(prefix="offset_budget_"))
    try:
        result = evaluate(arguments, library, extraction, workroot)
    except SimulationError as error:
        print(f"offset_budget: {error}", file=sys.stderr)
        print(f"offset_budget: decks and logs kept in {workroot}", file=sys.stderr)
        return 2
    result["runtime_s"] = round(time.monotonic() - started, 1)

    print(figure_lines(result) if arguments.figures else report(result))
    if arguments.json:
        arguments.json.write_text(json.dumps(result, indent=2, default=float) + "\n")
    if arguments.keep:
        print(f"decks and logs kept in {workroot}")
    else:
        shutil.rmtree(workroot)

    failed = [item["check"] for item in result["checks"] if not item["passed"]]
    if failed:
        print(f"\noffset_budget: {len(failed)} target(s) missed: " + "; ".join(failed), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
