# ------------------------------------------------------------------------------
# raw.py    ngspice raw file reader
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables",
               "no. points", "dimensions", "command", "option", "variables",
               "values", "binary")


class RawError(ValueError):
    pass


@dataclass
class Plot:
    title:   str
    date:    str
    name:    str
    complex: bool
    vectors: dict = field(default_factory=dict)

    def vector(self, name):
        """Vector by name, matched without regard to case."""
        return lookup(self.vectors, name, self.name)


def lookup(vectors, name, where="plot"):
    if name in vectors:
        return vectors[name]
    matches = [key for key in vectors if key.lower() == name.lower()]
    if len(matches) == 1:
        return vectors[matches[0]]
    if matches:
        raise RawError(f"{where}: vector {name!r} is ambiguous: {matches}")
    raise RawError(f"{where}: no vector {name!r} (has {', '.join(vectors)})")


def find_plot(plots, name):
    """The one plot whose plotname is name, matched without regard to case."""
    matches = [plot for plot in plots if plot.name.lower() == name.lower()]
    if len(matches) != 1:
        names = ", ".join(repr(plot.name) for plot in plots)
        raise RawError(f"expected one plot {name!r}, found {len(matches)} "
                       f"among {names}")
    return matches[0]


def read_raw(path):
    """Every plot in an ngspice raw file, binary or ASCII."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from error
    try:
        return parse_raw(data)
    except RawError as error:
        raise RawError(f"{path}: {error}") from None


def parse_raw(data):
    plots = []
    position = 0
    while position < len(data):
        plot, position = _parse_plot(data, position)
        plots.append(plot)
    if not plots:
        raise RawError("file is empty")
    return plots


# ------------------------------------------------------------------------------
# Header
# ------------------------------------------------------------------------------

def _next_line(data, position):
    end = data.find(b"\n", position)
    if end < 0:
        raise RawError("file ends inside a header")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _integer(text, key):
    try:
        number = int(text)
    except ValueError:
        raise RawError(f"{key}: {text!r} is not an integer") from None
    if number < 0:
        raise RawError(f"{key}: {number} is negative")
    return number


def _parse_header(data, position):
    header = {"title": "", "date": ""}
    while True:
        line, position = _next_line(data, position)
        if not line.strip():
            continue
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in HEADER_KEYS:
            raise RawError(f"unexpected header line {line!r}")
        value = value.strip()

        if key in ("title", "date", "plotname"):
            header[key] = value
        elif key == "flags":
            header["flags"] = value.lower().split()
        elif key == "no. variables":
            header["count"] = _integer(value, "No. Variables")
        elif key == "no. points":
            header["points"] = _integer(value, "No. Points")
            if header["points"] == 0:
                raise RawError("No. Points: 0, the plot is empty")
        elif key == "variables":
            for name in ("plotname", "flags", "count", "points"):
                if name not in header:
                    raise RawError(f"Variables: comes before {name}")
            header["names"], position = _parse_variables(
                data, position, header["count"], value)
        elif key in ("values", "binary"):
            if "names" not in header:
                raise RawError(f"{key.capitalize()}: comes before Variables:")
            header["format"] = key
            return header, position


def _parse_variables(data, position, count, rest):
    names = []
    for index in range(count):
        if index == 0 and rest:
            line = rest
        else:
            line, position = _next_line(data, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise RawError(f"variable {index}: bad line {line!r}")
        if fields[1] in names:
            raise RawError(f"variable {fields[1]!r} appears twice")
        names.append(fields[1])
    if not names:
        raise RawError("plot has no variables")
    return names, position


def _is_complex(flags):
    unknown = [flag for flag in flags if flag not in ("real", "complex", "padded")]
    if unknown:
        raise RawError(f"unknown flag {unknown[0]!r} in Flags: {' '.join(flags)}")
    kinds = [flag for flag in flags if flag in ("real", "complex")]
    if len(kinds) != 1:
        raise RawError(f"Flags: must hold one of real or complex, has {flags}")
    return kinds[0] == "complex"


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def _parse_plot(data, position):
    header, position = _parse_header(data, position)
    is_complex = _is_complex(header["flags"])
    names, points = header["names"], header["points"]

    if header["format"] == "binary":
        table, position = _binary_values(data, position, len(names), points,
                                         is_complex)
    else:
        table, position = _ascii_values(data, position, len(names), points,
                                        is_complex)

    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    plot = Plot(header["title"], header["date"], header["plotname"], is_complex,
                vectors)
    return plot, position


def _binary_values(data, position, count, points, is_complex):
    width = 16 if is_complex else 8
    size = count * points * width
    if position + size > len(data):
        have = (len(data) - position) / (count * width)
        raise RawError(f"truncated: header gives {points} points, data holds "
                       f"{have:.2f}")
    table = np.frombuffer(data, "<f8", count * points * width // 8, position)
    if is_complex:
        table = table[0::2] + 1j * table[1::2]
    position += size

    # Another plot may follow, and nothing else may
    rest = data[position:position + 16].decode("latin-1").lower()
    if rest and not any(rest.startswith(key + ":") for key in HEADER_KEYS):
        raise RawError(f"unexpected data after {points} points")
    return table.reshape(points, count), position


def _ascii_values(data, position, count, points, is_complex):
    end = position
    while end < len(data) and not data[end:end + 1].isalpha():
        newline = data.find(b"\n", end)
        if newline < 0:
            raise RawError("truncated: last value line has no newline")
        end = newline + 1
    tokens = data[position:end].decode("latin-1").split()
    expected = points * (count + 1)
    if len(tokens) < expected:
        raise RawError(f"truncated: header gives {points} points, values hold "
                       f"{len(tokens) / (count + 1):.2f}")
    if len(tokens) > expected:
        raise RawError(f"more values than the {points} points in the header")

    table = np.zeros((points, count), complex if is_complex else float)
    for row in range(points):
        fields = tokens[row * (count + 1):(row + 1) * (count + 1)]
        if fields[0] != str(row):
            raise RawError(f"point {row}: index reads {fields[0]!r}")
        try:
            table[row] = [_number(field, is_complex) for field in fields[1:]]
        except ValueError:
            raise RawError(f"point {row}: bad value in {fields[1:]}") from None
    return table, end


def _number(text, is_complex):
    if not is_complex:
        return float(text)
    real, imaginary = text.split(",")
    return complex(float(real), float(imaginary))
