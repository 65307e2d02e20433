# ------------------------------------------------------------------------------
# rf.py    Two-port figures from S-parameters
# ------------------------------------------------------------------------------

import numpy as np

from .raw import RawError


def sparameters(plots, ports=(1, 2)):
    """Frequency and two-port S-parameters from the one plot of an ngspice sp
    run, for the pair of port numbers given (input first)."""
    if len(plots) != 1:
        raise RawError(f"expected one sp plot, found {len(plots)}")
    plot = plots[0]
    if not plot.complex:
        raise RawError(f"plot {plot.name!r} is not complex, so it is no sp run")
    found = {"frequency": plot.vector("frequency").real}
    for row, port_row in enumerate(ports, 1):
        for column, port_column in enumerate(ports, 1):
            found[f"s{row}{column}"] = plot.vector(f"s_{port_row}_{port_column}")
    return found


def db(values):
    values = np.abs(np.asarray(values))
    if np.any(values == 0) or not np.all(np.isfinite(values)):
        raise ValueError("a magnitude of 0 or NaN has no dB value")
    return 20 * np.log10(values)


def mu(s):
    """Edwards-Sinsky stability factor seen from the input port."""
    delta = s["s11"] * s["s22"] - s["s12"] * s["s21"]
    value = (1 - np.abs(s["s11"]) ** 2) / (
        np.abs(s["s22"] - delta * np.conj(s["s11"])) + np.abs(s["s12"] * s["s21"]))
    if not np.all(np.isfinite(value)):
        raise ValueError("mu is not finite")
    return value


def impedance(frequency, values, at):
    """Peak of |Z| over a sweep, with its frequency, and |Z| at the frequency
    `at` by linear interpolation; `at` must lie within the sweep."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude = np.abs(np.asarray(values))
    if frequency.size < 2 or frequency.shape != magnitude.shape:
        raise ValueError("an impedance sweep needs two or more points of equal length")
    if not np.all(np.isfinite(magnitude)) or not np.all(np.diff(frequency) > 0):
        raise ValueError("the sweep is not finite and rising in frequency")
    if not frequency[0] <= at <= frequency[-1]:
        raise ValueError(f"{at / 1e9:.3f} GHz lies outside the sweep")
    peak = int(np.argmax(magnitude))
    return magnitude[peak], frequency[peak], float(np.interp(at, frequency, magnitude))
