# ------------------------------------------------------------------------------
# test_twotone.py    IIP3 of a known cubic
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np
import pytest

from lna.raw import read_raw
from lna.spectrum import tone_amplitudes, window
from lna.twotone import (available_power_dbm, iip3_dbm, iip3_from_record,
                         intercept_amplitude, source_amplitude)

CASES = Path(__file__).parent / "cases"

F_LO_HZ = 2.44e9
F_HI_HZ = 2.48e9
STEP_S  = 25e-12      # 40 GHz sampling
COUNT   = 1000        # 25 ns window, 40 MHz bins
A1      = 4.0
INTERCEPT = 2.0       # sqrt(4/3 |a1/a3|)
TOLERANCE_DB = 0.05


def cubic_record(a3, a_lo, a_hi):
    time = np.arange(COUNT) * STEP_S
    x = (a_lo * np.cos(2 * np.pi * F_LO_HZ * time + 0.4)
         + a_hi * np.cos(2 * np.pi * F_HI_HZ * time + 1.3))
    return time, A1 * x + a3 * x ** 3


def cubic_a3(sign):
    return sign * 4.0 * A1 / (3.0 * INTERCEPT ** 2)


def outputs(values):
    frequencies = (F_LO_HZ, F_HI_HZ, 2 * F_LO_HZ - F_HI_HZ, 2 * F_HI_HZ - F_LO_HZ)
    return tone_amplitudes(values, STEP_S, frequencies)


def error_db(amplitude, expected=INTERCEPT):
    return 20.0 * math.log10(amplitude / expected)


# ------------------------------------------------------------------------------
# Cubic on unequal tones
# ------------------------------------------------------------------------------

# a_lo = 2 a_hi and both near -40 dB of the intercept, so compression stays
# below 0.01 dB and any mispairing of tones moves the answer by 3 dB
A_LO = 0.02
A_HI = 0.01


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_cubic_intercept(sign):
    time, values = cubic_record(cubic_a3(sign), A_LO, A_HI)
    fund_lo, fund_hi, im3_lo, im3_hi = outputs(values)
    assert fund_lo / fund_hi == pytest.approx(2.0, rel=1e-3)
    assert im3_lo / im3_hi == pytest.approx(2.0, rel=1e-6)

    sides = intercept_amplitude(A_LO, A_HI, fund_lo, fund_hi, im3_lo, im3_hi)
    for side in sides:
        assert abs(error_db(side)) < TOLERANCE_DB
    assert sides.worst == min(sides.low_side, sides.high_side)


def test_mispaired_tones_give_wrong_answer():
    time, values = cubic_record(cubic_a3(-1.0), A_LO, A_HI)
    fund_lo, fund_hi, im3_lo, im3_hi = outputs(values)

    swapped = intercept_amplitude(A_LO, A_HI, fund_hi, fund_lo, im3_lo, im3_hi)
    assert error_db(swapped.low_side) == pytest.approx(-3.01, abs=0.05)
    assert error_db(swapped.high_side) == pytest.approx(3.01, abs=0.05)

    swapped = intercept_amplitude(A_LO, A_HI, fund_lo, fund_hi, im3_hi, im3_lo)
    assert error_db(swapped.low_side) == pytest.approx(3.01, abs=0.05)
    assert error_db(swapped.high_side) == pytest.approx(-3.01, abs=0.05)


def test_factor_of_two_is_caught():
    time, values = cubic_record(cubic_a3(-1.0), A_LO, A_HI)
    arguments = dict(zip(("a_lo", "a_hi", "fund_lo", "fund_hi", "im3_lo", "im3_hi"),
                         (A_LO, A_HI, *outputs(values))))
    for name in arguments:
        for factor in (0.5, 2.0):
            changed = dict(arguments, **{name: arguments[name] * factor})
            sides = intercept_amplitude(**changed)[:2]
            assert max(abs(error_db(side)) for side in sides) > 1.0, name


def test_bad_inputs_raise():
    with pytest.raises(ValueError, match="im3_hi"):
        intercept_amplitude(1.0, 1.0, 1.0, 1.0, 1e-3, 0.0)
    with pytest.raises(ValueError, match="a_lo"):
        intercept_amplitude(float("nan"), 1.0, 1.0, 1.0, 1e-3, 1e-3)


# ------------------------------------------------------------------------------
# Available power
# ------------------------------------------------------------------------------

def test_source_amplitude():
    assert source_amplitude(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert source_amplitude(-25.0) == pytest.approx(0.0355656, rel=1e-6)
    assert source_amplitude(0.0, 25.0) == pytest.approx(math.sqrt(0.2), rel=1e-12)
    assert available_power_dbm(source_amplitude(-25.0)) == pytest.approx(-25.0)


@pytest.mark.parametrize("sign", [-1.0, 1.0])
def test_iip3_dbm_from_record(sign):
    power_dbm = -25.0
    amplitude = source_amplitude(power_dbm)
    time, values = cubic_record(cubic_a3(sign) * (INTERCEPT / (50 * amplitude)) ** 2,
                                amplitude, amplitude)
    expected = available_power_dbm(50 * amplitude)

    sides = iip3_from_record(time, values, F_LO_HZ, F_HI_HZ, power_dbm)
    for side in sides:
        assert side == pytest.approx(expected, abs=TOLERANCE_DB)
    assert sides.worst == pytest.approx(power_dbm + 20 * math.log10(50), abs=0.05)

    assert iip3_dbm(power_dbm, *outputs(values)) == sides


# ------------------------------------------------------------------------------
# Unequal sides
# ------------------------------------------------------------------------------

def tone_record(fund_lo, fund_hi, im3_lo, im3_hi):
    time = np.arange(COUNT) * STEP_S
    frequencies = (F_LO_HZ, F_HI_HZ, 2 * F_LO_HZ - F_HI_HZ, 2 * F_HI_HZ - F_LO_HZ)
    amplitudes = (fund_lo, fund_hi, im3_lo, im3_hi)
    phases = (0.4, 1.3, -0.5, 2.2)
    values = sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                 for frequency, amplitude, phase in zip(frequencies, amplitudes, phases))
    return time, values


def test_iip3_sides_of_unequal_tones():
    # The upper tone 6 dB below the lower and its IM3 12 dB above, so swapping the
    # tones or the IM3 bins moves each side by 3 dB or more.
    # low side  -25 + 10 log10(2 / 1e-3)   =  8.0103 dBm
    # high side -25 + 10 log10(1 / 4e-3)   = -1.0206 dBm
    time, values = tone_record(2.0, 1.0, 1e-3, 4e-3)
    sides = iip3_from_record(time, values, F_LO_HZ, F_HI_HZ, -25.0)
    assert sides.low_side == pytest.approx(8.0103, abs=0.01)
    assert sides.high_side == pytest.approx(-1.0206, abs=0.01)
    assert sides.worst == sides.high_side


def test_iip3_of_cubic_with_upper_tone_attenuated():
    # equal tones through the cubic, then the upper output tone halved
    power_dbm = -25.0
    amplitude = source_amplitude(power_dbm)
    time, values = cubic_record(cubic_a3(-1.0) * (INTERCEPT / (50 * amplitude)) ** 2,
                                amplitude, amplitude)
    spectrum = np.fft.rfft(values)
    spectrum[round(F_HI_HZ * STEP_S * COUNT)] *= 0.5
    values = np.fft.irfft(spectrum, COUNT)

    # low side -25 + 20 log10(50) = 8.9794 dBm, high side 3.0103 dB below it
    sides = iip3_from_record(time, values, F_LO_HZ, F_HI_HZ, power_dbm)
    assert sides.low_side == pytest.approx(8.9794, abs=TOLERANCE_DB)
    assert sides.high_side == pytest.approx(5.9691, abs=TOLERANCE_DB)
    assert sides.worst == sides.high_side


def test_iip3_from_record_raises():
    time, values = cubic_record(cubic_a3(-1.0), A_LO, A_HI)
    with pytest.raises(ValueError, match="f_lo < f_hi"):
        iip3_from_record(time, values, F_HI_HZ, F_LO_HZ, -25.0)
    with pytest.raises(ValueError, match="off the bin grid"):
        iip3_from_record(time, values, F_LO_HZ, 2.47e9, -25.0)


# ------------------------------------------------------------------------------
# ngspice record
# ------------------------------------------------------------------------------

def test_ngspice_cubic(tmp_path, ngspice):
    deck = (CASES / "cubic_two_tone.cir").read_text()
    ngspice(deck, tmp_path, "cubic_two_tone.cir", ["cubic_two_tone.raw"])
    parameters = dict(re.findall(r"^\.param\s+(\w+)\s*=\s*(\S+)", deck, re.M))
    a1, a3 = float(parameters["a1"]), float(parameters["a3"])
    assert float(parameters["amplitude"]) == pytest.approx(source_amplitude(-25.0),
                                                           rel=1e-6)

    plot = read_raw(tmp_path / "cubic_two_tone.raw")[0]
    time, values = window(plot.vector("time"), plot.vector("v(out)"), 0.0, 25e-9)
    sides = iip3_from_record(time, values, F_LO_HZ, F_HI_HZ, -25.0)
    expected = available_power_dbm(math.sqrt(4.0 / 3.0 * abs(a1 / a3)))
    for side in sides:
        assert side == pytest.approx(expected, abs=TOLERANCE_DB)
