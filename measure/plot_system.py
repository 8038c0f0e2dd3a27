"""Picture of the whole-circuit run: output, calibration and trim code."""

import sys

import numpy as np

from . import figures, rawfile
from .post import BIT_NAMES, OneLineParser, fail


def draw(raw_path, png_path, title=None, dpi=100):
    # Agg is chosen before pyplot loads, so no display is needed
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot

    plot = rawfile.read_plot(raw_path, "time", "v(en)", "v(cal)", "v(done)", "v(out)", *BIT_NAMES)
    time = plot.vector("time") * 1e6
    enable = plot.vector("v(en)")
    if enable.max() - enable.min() < figures.MIN_LOGIC_SWING:
        raise figures.MeasureError("en never rises, so the trim bits have no logic level")
    code = figures.trim_code([plot.vector(name) for name in BIT_NAMES], enable.max() / 2)

    figure, (top, middle, bottom) = pyplot.subplots(3, 1, sharex=True, figsize=(8, 6), dpi=dpi)

    top.plot(time, plot.vector("v(out)"), color="tab:blue")
    top.set_ylabel("out (V)")

    middle.plot(time, plot.vector("v(cal)"), label="cal", color="tab:orange")
    middle.plot(time, plot.vector("v(done)"), label="done", color="tab:green")
    middle.set_ylabel("logic (V)")
    middle.legend(loc="upper right")

    bottom.step(time, code, where="post", color="tab:red")
    bottom.set_ylabel("trim code")
    bottom.set_ylim(-2, 65)
    bottom.set_yticks(np.arange(0, 65, 16))
    bottom.set_xlabel("time (us)")

    for axes in (top, middle, bottom):
        axes.grid(True, alpha=0.3)
    if title:
        figure.suptitle(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(png_path)
    pyplot.close(figure)


def main(argv=None):
    parser = OneLineParser(prog="measure.plot_system", description=__doc__)
    parser.add_argument("raw", help="system.raw of the run")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--title", help="title above the curves")
    parser.add_argument("--dpi", type=int, default=100)
    arguments = parser.parse_args(argv)
    try:
        draw(arguments.raw, arguments.png, arguments.title, arguments.dpi)
    except (rawfile.RawFileError, figures.MeasureError) as error:
        return fail("plot_system", error)
    except Exception as error:
        return fail("plot_system", f"{type(error).__name__}: {error}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
