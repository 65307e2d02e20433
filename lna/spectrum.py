# ------------------------------------------------------------------------------
# spectrum.py    coherent FFT tone amplitudes
# ------------------------------------------------------------------------------

import numpy as np

BIN_TOLERANCE  = 1e-6     # bins
GRID_TOLERANCE = 1e-4     # of one time step


def tone_amplitudes(values, step, frequencies, tolerance=BIN_TOLERANCE):
    """Amplitudes 2|X[k]|/N of the tones of a uniformly sampled real record."""
    values = np.asarray(values)
    if values.ndim != 1 or len(values) < 4:
        raise ValueError(f"record must be one vector of 4 or more samples, "
                         f"has shape {values.shape}")
    if np.iscomplexobj(values) or not np.all(np.isfinite(values)):
        raise ValueError("record must be real and finite")
    if not step > 0:
        raise ValueError(f"sample interval {step} is not positive")

    count = len(values)
    bins = [tone_bin(frequency, step, count, tolerance) for frequency in frequencies]
    spectrum = np.fft.rfft(values.astype(float))
    return 2.0 * np.abs(spectrum[bins]) / count


def record_amplitudes(time, values, frequencies, tolerance=BIN_TOLERANCE):
    """Tone amplitudes of a record given with its time vector."""
    return tone_amplitudes(values, uniform_step(time), frequencies, tolerance)


def tone_bin(frequency, step, count, tolerance=BIN_TOLERANCE):
    """FFT bin of a tone, which must sit on the grid and below Nyquist."""
    position = frequency * step * count
    index = int(round(position))
    if abs(position - index) > tolerance:
        raise ValueError(f"{frequency:g} Hz is off the bin grid of "
                         f"{1 / (step * count):g} Hz (bin {position:.6f})")
    if not 0 < index < count / 2:
        raise ValueError(f"{frequency:g} Hz is not between DC and Nyquist "
                         f"({0.5 / step:g} Hz)")
    return index


def uniform_step(time, tolerance=GRID_TOLERANCE):
    """Sample interval of a time vector, which must be uniform."""
    time = np.asarray(time, float)
    if time.ndim != 1 or len(time) < 2:
        raise ValueError("time vector needs two or more samples")
    step = (time[-1] - time[0]) / (len(time) - 1)
    error = np.max(np.abs(np.diff(time) - step))
    if not step > 0 or error > tolerance * step:
        raise ValueError(f"time grid is not uniform (step {step:g} s, "
                         f"worst deviation {error:g} s); run linearize first")
    return step


def window(time, values, start, length, tolerance=GRID_TOLERANCE):
    """The N samples of [start, start + length) from a linearized record."""
    time = np.asarray(time, float)
    values = np.asarray(values)
    if time.ndim != 1 or values.shape != time.shape:
        raise ValueError(f"time {time.shape} and values {values.shape} differ")
    if len(time) < 2 or not length > 0:
        raise ValueError("record or window is empty")

    # Window bounds
    slack = 1e-9 * length
    if start < time[0] - slack or start + length > time[-1] + slack:
        raise ValueError(f"window {start:g} s + {length:g} s is not inside the "
                         f"record {time[0]:g} s to {time[-1]:g} s")
    inside = (time >= start - slack) & (time <= start + length + slack)
    step = uniform_step(time[inside], tolerance)

    # Whole number of steps
    count = int(round(length / step))
    if abs(length / step - count) > tolerance:
        raise ValueError(f"window length {length:g} s is not a whole number "
                         f"of {step:g} s steps")
    first = int(np.searchsorted(time, start - tolerance * step))
    if first + count > len(time):
        raise ValueError("window runs past the end of the record")
    return time[first:first + count], values[first:first + count]
