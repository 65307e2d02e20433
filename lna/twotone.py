# ------------------------------------------------------------------------------
# twotone.py    input-referred IP3 from a two-tone record
# ------------------------------------------------------------------------------

import math
from typing import NamedTuple

from lna.spectrum import record_amplitudes

SOURCE_OHM = 50.0


class Intercept(NamedTuple):
    low_side:  float      # from the IM3 product at 2 f_lo - f_hi
    high_side: float      # from the IM3 product at 2 f_hi - f_lo
    worst:     float      # lower of the two


def source_amplitude(power_dbm, resistance=SOURCE_OHM):
    """Open-circuit amplitude of a source with this available power."""
    return math.sqrt(8.0 * resistance * 1e-3 * 10.0 ** (power_dbm / 10.0))


def available_power_dbm(amplitude, resistance=SOURCE_OHM):
    """Available power of a source with this open-circuit amplitude."""
    return 10.0 * math.log10(amplitude ** 2 / (8.0 * resistance) / 1e-3)


def intercept_amplitude(a_lo, a_hi, fund_lo, fund_hi, im3_lo, im3_hi):
    """Input intercept amplitude of each IM3 side, in the units of a_lo."""
    for name, value in (("a_lo", a_lo), ("a_hi", a_hi), ("fund_lo", fund_lo),
                        ("fund_hi", fund_hi), ("im3_lo", im3_lo),
                        ("im3_hi", im3_hi)):
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value} must be positive and finite")

    # IM3 at 2 f_lo - f_hi goes as a_lo^2 a_hi, at 2 f_hi - f_lo as a_lo a_hi^2
    low_side = math.sqrt(a_lo * a_hi * fund_lo / im3_lo)
    high_side = math.sqrt(a_lo * a_hi * fund_hi / im3_hi)
    return Intercept(low_side, high_side, min(low_side, high_side))


def iip3_dbm(power_dbm, fund_lo, fund_hi, im3_lo, im3_hi):
    """IIP3 of each side in dBm for two tones of equal available power."""
    amplitude = source_amplitude(power_dbm)
    sides = intercept_amplitude(amplitude, amplitude, fund_lo, fund_hi,
                                im3_lo, im3_hi)
    return Intercept(*(power_dbm + 10.0 * math.log10(side ** 2 / amplitude ** 2)
                       for side in sides))


def iip3_from_record(time, values, f_lo, f_hi, power_dbm):
    """IIP3 in dBm from a coherent output record of two equal tones."""
    if not 0 < f_lo < f_hi < 2 * f_lo:
        raise ValueError(f"tones {f_lo:g} and {f_hi:g} Hz must satisfy "
                         f"0 < f_lo < f_hi < 2 f_lo")
    frequencies = (f_lo, f_hi, 2 * f_lo - f_hi, 2 * f_hi - f_lo)
    fund_lo, fund_hi, im3_lo, im3_hi = record_amplitudes(time, values,
                                                         frequencies)
    return iip3_dbm(power_dbm, fund_lo, fund_hi, im3_lo, im3_hi)
