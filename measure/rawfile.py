"""Reader for ngspice raw files, binary or ascii, real or complex."""

import re
from pathlib import Path

import numpy as np


class RawFileError(Exception):
    pass


class Plot:
    def __init__(self, path, title, plotname, flags, names, types, columns):
        self.path = path
        self.title = title
        self.plotname = plotname
        self.flags = flags
        self.names = names
        self.types = types
        self._columns = columns
        self._index = {name.lower(): number for number, name in enumerate(names)}

    @property
    def is_complex(self):
        return "complex" in self.flags

    @property
    def points(self):
        return len(self._columns[0])

    def find(self, name):
        for candidate in _aliases(name):
            if candidate in self._index:
                return self.names[self._index[candidate]]
        return None

    def has(self, name):
        return self.find(name) is not None

    def vector(self, name):
        found = self.find(name)
        if found is None:
            raise RawFileError(
                f"{self.path}: no vector {name} in plot '{self.plotname}' "
                f"(it holds {', '.join(self.names)})")
        values = self._columns[self._index[found.lower()]].copy()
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
    data = path.read_bytes()
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots = []
    position = 0
    while data[position:].strip():
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
    return plots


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


def _next_line(path, data, position, what):
    if position >= len(data):
        raise RawFileError(f"{path}: file ends inside the header, before {what}")
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    line = data[position:end].decode("latin-1").rstrip("\r")
    return line, end + 1


def _read_plot(path, data, position):
    header = {}
    line_start = position

    # header lines up to the variable list
    while True:
        line, position = _next_line(path, data, position, "the variable list")
        if not line.strip() and not header:
            line_start = position
            continue
        key, colon, value = line.partition(":")
        if not colon:
            line_number = data.count(b"\n", 0, line_start) + 1
            raise RawFileError(f"{path}: line {line_number} is not a raw-file header line")
        key = key.strip().lower()
        if key == "variables":
            break
        header[key] = value.strip()
        line_start = position

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in header:
            raise RawFileError(f"{path}: header has no '{key}' line")
    plotname = header["plotname"]
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except ValueError:
        raise RawFileError(f"{path}: plot '{plotname}' has an unreadable size line") from None
    if count < 1 or points < 1:
        raise RawFileError(f"{path}: plot '{plotname}' holds no data")
    flags = set(header["flags"].lower().split())
    if ("complex" in flags) == ("real" in flags):
        raise RawFileError(f"{path}: plot '{plotname}' has unknown flags '{header['flags']}'")

    # variable list
    names, types = [], []
    for number in range(count):
        line, position = _next_line(path, data, position, "the end of the variable list")
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise RawFileError(f"{path}: plot '{plotname}' has a garbled variable line '{line.strip()}'")
        names.append(fields[1])
        types.append(fields[2])

    line, position = _next_line(path, data, position, "the data")
    marker = line.strip().lower()
    if marker == "binary:":
        columns, position = _binary_values(path, data, position, plotname, flags, count, points)
    elif marker == "values:":
        columns, position = _ascii_values(path, data, position, plotname, flags, count, points)
    else:
        raise RawFileError(f"{path}: plot '{plotname}' has '{line.strip()}' where its data should start")

    return Plot(path, header.get("title", ""), plotname, flags, names, types, columns), position


def _binary_values(path, data, position, plotname, flags, count, points):
    width = 2 if "complex" in flags else 1
    size = points * count * width * 8
    if len(data) - position < size:
        raise RawFileError(
            f"{path}: plot '{plotname}' is truncated "
            f"({len(data) - position} of {size} data bytes)")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count, width)
    if width == 2:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0]
    return _columns(table), position + size


def _ascii_values(path, data, position, plotname, flags, count, points):
    is_complex = "complex" in flags
    table = np.empty((points, count), dtype=complex if is_complex else float)
    tokens = []
    point = 0
    while point < points:
        if position >= len(data):
            raise RawFileError(f"{path}: plot '{plotname}' is truncated ({point} of {points} points)")
        end = data.find(b"\n", position)
        if end < 0:
            end = len(data)
        tokens.extend(data[position:end].decode("latin-1").split())
        position = end + 1
        while len(tokens) >= count + 1 and point < points:
            row, tokens = tokens[:count + 1], tokens[count + 1:]
            if row[0] != str(point):
                raise RawFileError(f"{path}: plot '{plotname}' has '{row[0]}' where point {point} should start")
            try:
                table[point] = [_number(token, is_complex) for token in row[1:]]
            except ValueError:
                raise RawFileError(
                    f"{path}: plot '{plotname}' has an unreadable value at point {point}") from None
            point += 1
        if point == points and tokens:
            raise RawFileError(f"{path}: plot '{plotname}' has extra values after point {points - 1}")
    return _columns(table), position


def _number(token, is_complex):
    if not is_complex:
        return float(token)
    real, comma, imaginary = token.partition(",")
    if not comma:
        raise ValueError(token)
    return complex(float(real), float(imaginary))


def _columns(table):
    columns = [np.ascontiguousarray(table[:, number]) for number in range(table.shape[1])]
    # the scale of a complex plot is stored with a zero imaginary part
    columns[0] = columns[0].real.copy()
    return columns
