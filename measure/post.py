"""Figures of one bench from the raw files in its run folder."""

import argparse
import os
import sys
from pathlib import Path

from . import figures, rawfile
from .figures import MeasureError
from .rawfile import RawFileError

BIT_NAMES = [f"v(t{bit})" for bit in range(6)]
SUPPLY = "i(vvdd)"
PHOTOCURRENT = "@ipd[current]"


def ac_transimpedance(path):
    plot = rawfile.read_plot(path, "frequency", "v(out)")
    return figures.transimpedance(plot.vector("frequency"), plot.vector("v(out)"))


def tia_ac(folder):
    return ac_transimpedance(folder / "tia_ac.raw")


def core_ac(folder):
    return ac_transimpedance(folder / "core_ac.raw")


NOISE_CODES = (32, 0, 63)


def tia_noise(folder):
    by_code = {}
    for code in NOISE_CODES:
        plot = rawfile.read_plot(folder / f"tia_noise_code{code}.raw", "frequency", "inoise_spectrum")
        by_code[code] = figures.input_noise(plot.vector("frequency"), plot.vector("inoise_spectrum").real)
    return figures.noisiest_code(by_code)


def tia_loop(folder):
    names = ("frequency", "v(fbc)", "v(fbs)", "i(vprobe)")
    voltage_run = rawfile.read_plot(folder / "tia_loop_v.raw", *names)
    current_run = rawfile.read_plot(folder / "tia_loop_i.raw", *names)
    frequency = voltage_run.vector("frequency")
    if len(frequency) != current_run.points or not (frequency == current_run.vector("frequency")).all():
        raise MeasureError("tia_loop_v.raw and tia_loop_i.raw have different frequency sweeps")
    loop_gain = figures.tian_loop_gain(
        voltage_run.vector("v(fbc)"), voltage_run.vector("v(fbs)"), current_run.vector("i(vprobe)"))
    return figures.loop_margins(frequency, loop_gain)


def system(folder):
    names = ["time", "v(en)", "v(cal)", "v(done)", "v(out)", "v(vref)", "v(probe)", *BIT_NAMES, SUPPLY, PHOTOCURRENT]
    plot = rawfile.read_plot(folder / "system.raw", *names)
    signals = {
        "en": plot.vector("v(en)"),
        "done": plot.vector("v(done)"),
        "out": plot.vector("v(out)"),
        "vref": plot.vector("v(vref)"),
        "supply": plot.vector(SUPPLY),
        "ipd": plot.vector(PHOTOCURRENT),
        "bits": [plot.vector(name) for name in BIT_NAMES],
        "probe": plot.vector("v(probe)"),
    }
    return figures.system_figures(plot.vector("time"), signals)


def standby(folder):
    names = ["time", "v(en)", "v(on)", "v(done)", "v(out)", "v(vref)", SUPPLY, PHOTOCURRENT]
    plot = rawfile.read_plot(folder / "standby.raw", *names)
    signals = {
        "en": plot.vector("v(en)"),
        "on": plot.vector("v(on)"),
        "done": plot.vector("v(done)"),
        "out": plot.vector("v(out)"),
        "vref": plot.vector("v(vref)"),
        "supply": plot.vector(SUPPLY),
        "ipd": plot.vector(PHOTOCURRENT),
    }
    return figures.standby_figures(plot.vector("time"), signals)


BENCHES = {
    "tia_ac": tia_ac,
    "core_ac": core_ac,
    "tia_noise": tia_noise,
    "tia_loop": tia_loop,
    "system": system,
    "standby": standby,
}


class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def format_value(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def fail(prefix, message):
    sys.stderr.write(f"{prefix}: {' '.join(str(message).split())}\n")
    return 1


def main(argv=None):
    parser = OneLineParser(prog="measure.post", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", help="run folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        return fail(arguments.bench, "no run folder, give --dir or set SIGNOFF_DIR")

    # nothing is printed until every figure of the bench is known
    try:
        results = BENCHES[arguments.bench](Path(folder))
    except (RawFileError, MeasureError) as error:
        return fail(arguments.bench, error)
    except Exception as error:
        return fail(arguments.bench, f"{type(error).__name__}: {error}")

    for name, value in results.items():
        print(f"{name} = {format_value(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
