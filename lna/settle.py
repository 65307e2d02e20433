# ------------------------------------------------------------------------------
# settle.py    Settling time of a waveform against its final value
# ------------------------------------------------------------------------------

import numpy as np


class SettleError(ValueError):
    pass


def settling_time(time, values, final, band, start):
    """Time from start until values stay within band of final to the end of the record.

    A record that ends outside the band has not settled, and raises.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise SettleError("time and values must be equal arrays of two or more points")
    finite = np.all(np.isfinite(time)) and np.all(np.isfinite(values))
    if not (finite and np.isfinite(final) and np.isfinite(band)) or band <= 0:
        raise SettleError("time, values, final value and band must be finite, the band positive")
    if np.any(np.diff(time) <= 0):
        raise SettleError("time must rise")
    if not time[0] <= start < time[-1]:
        raise SettleError(f"start {start:g} s lies outside the record")

    outside = np.abs(values - final) > band
    if outside[-1]:
        raise SettleError(f"still {abs(values[-1] - final):.3g} from the final value at the end "
                          f"of the record ({time[-1]:.3g} s), band {band:.3g}")
    # the sample at or before start counts, so a crossing inside its step is kept
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    after = np.nonzero(outside[first:])[0] + first
    if after.size == 0:
        return 0.0
    last = after[-1]

    # crossing into the band, interpolated
    t0, t1 = time[last], time[last + 1]
    e0, e1 = abs(values[last] - final), abs(values[last + 1] - final)
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    return max(crossing - start, 0.0)
