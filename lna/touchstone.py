# ------------------------------------------------------------------------------
# touchstone.py    Touchstone 1.1 two-port files
# ------------------------------------------------------------------------------

from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

OPTIONS   = "# GHZ S MA R 50"
UNITS     = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
FORMATS   = ("MA", "DB", "RI")
REFERENCE = 50.0

# Touchstone 1.x puts S21 ahead of S12 on a two-port line
ORDER = ((0, 0), (1, 0), (0, 1), (1, 1))


class TouchstoneError(ValueError):
    pass


@dataclass
class Network:
    frequency: np.ndarray
    s:         np.ndarray
    reference: float = REFERENCE
    header:    list = field(default_factory=list)


# ------------------------------------------------------------------------------
# Writer
# ------------------------------------------------------------------------------

def write(path, frequency, s, header=()):
    """Write a two-port in `# GHZ S MA R 50`: frequency in Hz, s of shape
    (points, 2, 2), header lines as comments above the option line."""
    frequency = np.asarray(frequency, dtype=float)
    s = np.asarray(s, dtype=complex)
    if frequency.ndim != 1 or frequency.size == 0:
        raise TouchstoneError("frequency must be a non-empty vector")
    if s.shape != (frequency.size, 2, 2):
        raise TouchstoneError(f"s has shape {s.shape}, expected ({frequency.size}, 2, 2)")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(s)):
        raise TouchstoneError("frequency and s must be finite")
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise TouchstoneError("frequency must rise from zero or above")
    for line in header:
        if "\n" in line or "\r" in line:
            raise TouchstoneError(f"header line {line!r} holds a line break")

    lines = [f"! {line}".rstrip() for line in header]
    lines.append(OPTIONS)
    lines.append(f"{'! GHz':<14}" + "".join(f"  {f'|S{row + 1}{column + 1}|':<15} {'deg':>10}"
                                              for row, column in ORDER))
    for point, value in zip(frequency, s):
        pairs = "".join(f"  {abs(value[row, column]):.9e} "
                        f"{np.degrees(np.angle(value[row, column])):10.5f}"
                        for row, column in ORDER)
        lines.append(f"{point / 1e9:<14.12g}{pairs}")

    # a crash part way through leaves the old file, never a truncated one
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def options(line, number):
    """Frequency scale, data format and reference impedance of an option line."""
    words = line[1:].upper().split()
    scale, style, reference = UNITS["GHZ"], "MA", REFERENCE
    position = 0
    while position < len(words):
        word = words[position]
        if word in UNITS:
            scale = UNITS[word]
        elif word in FORMATS:
            style = word
        elif word == "S":
            pass
        elif word in ("Y", "Z", "H", "G"):
            raise TouchstoneError(f"line {number}: {word}-parameters are not read, only S")
        elif word == "R" and position + 1 < len(words):
            position += 1
            try:
                reference = float(words[position])
            except ValueError:
                raise TouchstoneError(f"line {number}: reference {words[position]!r} "
                                      f"is no number") from None
            if not reference > 0:
                raise TouchstoneError(f"line {number}: reference must be positive")
        else:
            raise TouchstoneError(f"line {number}: unknown option {word!r}")
        position += 1
    return scale, style, reference


def complex_values(pairs, style):
    first, second = pairs[:, 0], pairs[:, 1]
    if style == "RI":
        return first + 1j * second
    magnitude = 10 ** (first / 20) if style == "DB" else first
    return magnitude * np.exp(1j * np.radians(second))


def read(path):
    """Network of a two-port Touchstone 1.x file; raises TouchstoneError on
    anything but a complete, well-formed file."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise TouchstoneError(f"{path}: {error}") from None
    if text and not text.endswith("\n"):
        raise TouchstoneError(f"{path}: the last line is not complete")

    header, rows, found = [], [], None
    for number, line in enumerate(text.splitlines(), 1):
        data, _, comment = line.partition("!")
        data = data.strip()
        if not data:
            if found is None and line.lstrip().startswith("!"):
                header.append(comment.strip())
            continue
        if data.startswith("#"):
            if found is None:
                found = options(data, number)
            continue
        if found is None:
            raise TouchstoneError(f"{path}: line {number}: data ahead of the option line")
        words = data.split()
        if len(words) != 9:
            raise TouchstoneError(f"{path}: line {number}: {len(words)} numbers, a two-port "
                                  f"line has 9")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise TouchstoneError(f"{path}: line {number}: {data!r} is not all numbers") from None

    if found is None:
        raise TouchstoneError(f"{path}: no option line")
    if not rows:
        raise TouchstoneError(f"{path}: no data")
    scale, style, reference = found
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise TouchstoneError(f"{path}: a value is not finite")
    frequency = table[:, 0] * scale
    if frequency[0] < 0 or np.any(np.diff(frequency) <= 0):
        raise TouchstoneError(f"{path}: frequencies do not rise")

    s = np.empty((frequency.size, 2, 2), dtype=complex)
    for index, (row, column) in enumerate(ORDER):
        s[:, row, column] = complex_values(table[:, 1 + 2 * index:3 + 2 * index], style)
    return Network(frequency, s, reference, header)
