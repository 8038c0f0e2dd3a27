"""Curves of the datasheet from the raw files of the sign-off runs."""

import argparse
import csv
import os
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as pyplot  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import ScalarFormatter  # noqa: E402

from . import plot_system, rawfile  # noqa: E402
from .datasheet import DatasheetError, netlist_source, read_values  # noqa: E402
from .figures import MeasureError  # noqa: E402
from .rawfile import RawFileError  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
NOISE_CODES = (32, 0, 63)
RUN = "make check: signoff run signoff/kurtrim.toml"
DPI = 90
SIZE = (7.0, 3.6)

# window around the 701 to 800 us photocurrent pulse of the system bench
PULSE_WINDOW_US = (820.0, 950.0)


def bench_folder(spec, bench, corner):
    folder = Path(spec) / bench / corner
    if not folder.is_dir():
        raise DatasheetError(f"{folder} not found")
    return folder


def one_source(folders):
    sources = {netlist_source(folder) for folder in folders}
    if len(sources) > 1:
        raise DatasheetError(f"{', '.join(map(str, folders))} mix the extracted layout and the schematic")
    return sources.pop()


def title(axes_or_figure, what, source, bench):
    text = f"{what}, {source} ({RUN}, bench {bench})"
    if hasattr(axes_or_figure, "suptitle"):
        axes_or_figure.suptitle(text, fontsize=8)
    else:
        axes_or_figure.set_title(text, fontsize=8)


def save(figure, png):
    figure.tight_layout()
    figure.savefig(png, dpi=DPI)
    pyplot.close(figure)


# curves

def transimpedance(spec, png):
    folders = [bench_folder(spec, "tia_ac", corner) for corner in CORNERS]
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner, folder in zip(CORNERS, folders):
        plot = rawfile.read_plot(folder / "tia_ac.raw", "frequency", "v(out)")
        axes.loglog(plot.vector("frequency"), np.abs(plot.vector("v(out)")) / 1e3, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("transimpedance (kOhm)")
    axes.set_ylim(1, 1000)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    title(axes, "Transimpedance", one_source(folders), "tia_ac")
    save(figure, png)


def input_noise(spec, png):
    folder = bench_folder(spec, "tia_noise", "tt")
    figure, axes = pyplot.subplots(figsize=SIZE)
    for code, style in zip(NOISE_CODES, ("-", "--", ":")):
        plot = rawfile.read_plot(folder / f"tia_noise_code{code}.raw", "frequency", "inoise_spectrum")
        density = np.abs(plot.vector("inoise_spectrum")) * 1e12
        axes.loglog(plot.vector("frequency"), density, linestyle=style, label=f"code {code}")
    axes.yaxis.set_major_formatter(ScalarFormatter())
    axes.yaxis.set_minor_formatter(ScalarFormatter())
    axes.axvspan(100, 100e3, color="grey", alpha=0.1, label="100 Hz to 100 kHz")
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("input noise (pA/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    title(axes, "Input current noise at tt", one_source([folder]), "tia_noise")
    save(figure, png)


def step_response(spec, png):
    folder = bench_folder(spec, "system", "tt")
    plot = rawfile.read_plot(folder / "system.raw", "time", "v(out)", "v(vref)", "@ipd[current]")
    time = plot.vector("time") * 1e6
    shown = (time >= PULSE_WINDOW_US[0]) & (time <= PULSE_WINDOW_US[1])
    if not shown.any():
        raise DatasheetError(f"{folder}/system.raw does not reach {PULSE_WINDOW_US[0]:g} us")
    figure, (top, bottom) = pyplot.subplots(2, 1, sharex=True, figsize=(7.0, 4.2),
                                            gridspec_kw={"height_ratios": [1, 2]})
    top.plot(time[shown], plot.vector("@ipd[current]")[shown] * 1e6, color="tab:orange")
    top.set_ylabel("photocurrent (uA)")
    bottom.plot(time[shown], plot.vector("v(out)")[shown], label="out")
    bottom.plot(time[shown], plot.vector("v(vref)")[shown], label="vref", linestyle=":")
    bottom.set_ylabel("voltage (V)")
    bottom.set_xlabel("time (us)")
    bottom.legend(fontsize=8)
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    title(figure, "Photocurrent pulse after calibration at tt", one_source([folder]), "system")
    save(figure, png)


def calibration(spec, png):
    folder = bench_folder(spec, "system", "tt")
    text = f"Calibration and pulse at tt, {one_source([folder])} ({RUN}, bench system)"
    plot_system.draw(folder / "system.raw", png, title=text, dpi=DPI)


def read_transfer(path):
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    with path.open(newline="") as stream:
        rows = list(csv.DictReader(stream))
    try:
        codes = np.array([int(row["code"]) for row in rows])
        offsets = np.array([float(row["offset_v"]) for row in rows]) * 1e3
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"{path}: unreadable row ({error})") from None
    if list(codes) != list(range(64)) or not np.all(np.isfinite(offsets)):
        raise DatasheetError(f"{path} does not hold one finite offset for each code 0 to 63")
    return codes, offsets


def trim_transfer(spec, png):
    folders = [bench_folder(spec, "model", corner) for corner in CORNERS]
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner, folder in zip(CORNERS, folders):
        codes, offsets = read_transfer(folder / "trim_transfer.csv")
        axes.plot(codes, offsets, marker=".", markersize=3, linewidth=0.8, label=corner)
    axes.axvline(32, color="grey", linestyle=":")
    axes.set_xlabel("trim code")
    axes.set_ylabel("out - vref (mV)")
    axes.set_xlim(-1, 64)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    title(axes, "Offset against code, nominal devices", one_source(folders), "model")
    save(figure, png)


def linear_range(spec, png):
    folders = [bench_folder(spec, "linear_range", corner) for corner in CORNERS]
    values = read_values(Path(spec) / "values.csv", CORNERS).get("linear_range", [])
    compression = {value.corner: value.value for value in values}
    figure, axes = pyplot.subplots(figsize=SIZE)
    for corner, folder in zip(CORNERS, folders):
        if corner not in compression:
            raise DatasheetError(f"{spec}/values.csv has no value of row linear_range at {corner}")
        plot = rawfile.read_plot(folder / "linear_range.raw", "v(out)")
        current = plot.scale * 1e6
        out = plot.vector("v(out)")
        lines = axes.plot(current, out, label=f"{corner} (1% at {compression[corner]:.3g} uA)")
        axes.plot(compression[corner], np.interp(compression[corner], current, out),
                  marker="o", color=lines[0].get_color())
    axes.set_xlabel("photocurrent (uA)")
    axes.set_ylabel("out (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    title(axes, "Linear range", one_source(folders), "linear_range")
    save(figure, png)


CURVES = {
    "transimpedance": transimpedance,
    "input_noise_tt": input_noise,
    "step_tt": step_response,
    "calibration_tt": calibration,
    "trim_transfer": trim_transfer,
    "linear_range": linear_range,
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.datasheet_plots", description=__doc__)
    parser.add_argument("run", help="folder of the kurtrim sign-off run (build/signoff/kurtrim)")
    parser.add_argument("output", help="folder of the pictures")
    arguments = parser.parse_args(argv)
    spec = Path(arguments.run) / "spec"
    for name, draw in CURVES.items():
        try:
            draw(spec, Path(arguments.output) / f"{name}.png")
        except (DatasheetError, RawFileError, MeasureError) as error:
            sys.stderr.write(f"datasheet_plots: {name}: {error}\n")
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
