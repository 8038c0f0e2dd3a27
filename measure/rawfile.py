"""ngspice raw files, binary or ASCII, real or complex, read through spicelib."""

import re
from pathlib import Path

import numpy as np
from spicelib import RawRead


class RawFileError(Exception):
    pass


class Plot:
    def __init__(self, path, plotname, flags, columns):
        self.path = path
        self.plotname = plotname
        self.flags = flags
        self.names = list(columns)
        self._columns = columns
        self._index = {name.lower(): name for name in columns}

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return len(self._columns[self.names[0]])

    def find(self, name):
        for candidate in _aliases(name):
            if candidate in self._index:
                return self._index[candidate]
        return None

    def has(self, name):
        return self.find(name) is not None

    def vector(self, name):
        found = self.find(name)
        if found is None:
            raise RawFileError(
                f"{self.path}: no vector {name} in plot '{self.plotname}' "
                f"(it holds {', '.join(self.names)})")
        values = self._columns[found].copy()
        if not np.all(np.isfinite(values)):
            raise RawFileError(
                f"{self.path}: vector {found} in plot '{self.plotname}' holds NaN or inf")
        return values

    @property
    def scale(self):
        return self.vector(self.names[0])


def _aliases(name):
    """Spellings under which ngspice may have stored a vector."""
    name = name.strip().lower()
    yield name
    inner = re.fullmatch(r"([vi])\((.+)\)", name)
    if inner:
        kind, body = inner.groups()
        if kind == "i" and not body.startswith("@"):
            yield body + "#branch"
        else:
            yield body
    elif name.endswith("#branch"):
        yield f"i({name[:-len('#branch')]})"
    elif name.startswith("@"):
        yield f"i({name})"
    else:
        yield f"v({name})"


def read(path):
    """Every plot in the file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: raw file not found")
    if path.stat().st_size == 0:
        raise RawFileError(f"{path}: raw file is empty")

    # spicelib raises its own error, ValueError or AssertionError on a garbled
    # file, so any error of the reader is taken as a garbled file. It also drops
    # whatever follows the last whole plot, so a plot cut off inside its header is
    # missing rather than an error, and the caller fails on the vector it needed.
    try:
        plots = [_plot(path, data) for data in RawRead(path, dialect="ngspice", verbose=False).plots]
    except RawFileError:
        raise
    except Exception as error:
        raise RawFileError(f"{path}: garbled raw file ({type(error).__name__}: {error})") from None
    if not plots:
        raise RawFileError(f"{path}: garbled raw file (no plot in it)")
    return plots


def _plot(path, data):
    plotname = data.get_plot_name()
    names = data.get_trace_names()

    # spicelib lets these header faults pass, so they are checked here
    flags = set(data.get_raw_property("Flags").lower().split())
    if ("complex" in flags) == ("real" in flags):
        raise RawFileError(f"{path}: plot '{plotname}' has unknown flags '{data.get_raw_property('Flags')}'")
    if str(data.get_raw_property("No. Variables")).strip() != str(len(names)):
        raise RawFileError(f"{path}: plot '{plotname}' lists {len(names)} variables, "
                           f"not the {data.get_raw_property('No. Variables')} of its header")
    start = data.header.index("Variables:") + 1
    for number, (line, name) in enumerate(zip(data.header[start:], names)):
        if line.split()[:2] != [str(number), name]:
            raise RawFileError(f"{path}: plot '{plotname}' has a garbled variable line '{line.strip()}'")

    # Read every vector in one pass, because spicelib otherwise goes back to the
    # file for each one, which takes over a minute for the 6400 of a mismatch run.
    data.read_trace_data(names)
    columns = {}
    for name in names:
        values = np.asarray(data.get_trace(name).data)
        if len(values) != data.nPoints:
            raise RawFileError(f"{path}: plot '{plotname}' has {len(values)} of {data.nPoints} points for {name}")
        columns[name] = values

    # the scale of a complex plot is stored with a zero imaginary part
    columns[names[0]] = columns[names[0]].real.copy()
    return Plot(path, plotname, flags, columns)


def read_plot(path, *names):
    """The first plot of the file that holds every one of the named vectors."""
    plots = read(path)
    best = max(plots, key=lambda plot: sum(plot.has(name) for name in names))
    for plot in plots:
        if all(plot.has(name) for name in names):
            return plot
    missing = [name for name in names if not best.has(name)]
    where = f"plot '{best.plotname}'" if len(plots) == 1 else "any plot"
    raise RawFileError(
        f"{path}: no vector {missing[0]} in {where} (it holds {', '.join(best.names)})")
