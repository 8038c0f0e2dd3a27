#!/usr/bin/env python3
"""Histograms of the trimmed offset and of the final code from the model bench's 200 calibrations."""

import argparse
import csv
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LIMIT_MV = 1.0


class StatsError(Exception):
    pass


def read_seeds(path):
    path = Path(path)
    if not path.is_file():
        raise StatsError(f"{path}: no calibration results")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise StatsError(f"{path}: no seeds")
    try:
        offsets = np.array([float(row["offset_v"]) for row in rows]) * 1e3
        codes = np.array([int(row["code"]) for row in rows])
    except (KeyError, ValueError) as error:
        raise StatsError(f"{path}: unreadable row ({error})") from None
    if not np.all(np.isfinite(offsets)) or np.any((codes < 0) | (codes > 63)):
        raise StatsError(f"{path}: offset or code out of range")
    return offsets, codes


def plot(corners, output, source):
    figure, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6))
    bins = np.linspace(-LIMIT_MV, LIMIT_MV, 41)
    for name, (offsets, codes) in corners.items():
        worst = np.max(np.abs(offsets))
        left.hist(offsets, bins=bins, histtype="step", linewidth=1.4,
                  label=f"{name} (worst {worst:.2f} mV)")
        right.hist(codes, bins=np.arange(-0.5, 64.5, 1), histtype="step", linewidth=1.4, label=name)
    for edge in (-LIMIT_MV, LIMIT_MV):
        left.axvline(edge, color="grey", linestyle=":")
    left.set_xlabel("offset after trim (mV)")
    left.set_ylabel("seeds")
    left.legend(fontsize=8)
    right.set_xlabel("final trim code")
    right.set_xlim(-0.5, 63.5)
    right.legend(fontsize=8)
    count = len(next(iter(corners.values()))[0])
    figure.suptitle(f"Model, {count} seeds a corner ({source})", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output")
    parser.add_argument("runs", nargs="+", help="CORNER=path/to/model_seeds.csv")
    parser.add_argument("--source", required=True, help="the run that made the results")
    arguments = parser.parse_args(argv)
    try:
        corners = {}
        for run in arguments.runs:
            name, separator, path = run.partition("=")
            if not separator:
                raise StatsError(f"{run}: give CORNER=path")
            corners[name] = read_seeds(path)
        plot(corners, arguments.output, arguments.source)
    except StatsError as error:
        print(f"plot_stats: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
