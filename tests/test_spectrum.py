# ------------------------------------------------------------------------------
# test_spectrum.py    coherent tone amplitudes and record windows
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lna.spectrum import (record_amplitudes, tone_amplitudes, tone_bin,
                          uniform_step, window)

STEP_S = 1e-9     # 1 GHz sampling
COUNT  = 1000     # 1 MHz bins

TONES_HZ   = (37e6, 91e6)
AMPLITUDES = (0.7, 0.05)
PHASES     = (0.3, 1.1)
OFFSET     = 0.2


def record(count=COUNT):
    time = np.arange(count) * STEP_S
    values = OFFSET + sum(amplitude * np.cos(2 * np.pi * frequency * time + phase)
                          for frequency, amplitude, phase
                          in zip(TONES_HZ, AMPLITUDES, PHASES))
    return time, values


def check(measured, expected):
    np.testing.assert_allclose(measured, expected, rtol=1e-6, atol=0)


# ------------------------------------------------------------------------------
# Amplitudes
# ------------------------------------------------------------------------------

def test_unequal_tones_read_back():
    time, values = record()
    measured = tone_amplitudes(values, STEP_S, TONES_HZ)
    check(measured, AMPLITUDES)
    check(record_amplitudes(time, values, TONES_HZ), AMPLITUDES)

    # The check fails on |X|/N and on swapped tones
    with pytest.raises(AssertionError):
        check(measured / 2, AMPLITUDES)
    with pytest.raises(AssertionError):
        check(tone_amplitudes(values, STEP_S, TONES_HZ[::-1]), AMPLITUDES)


def test_bins():
    assert tone_bin(37e6, STEP_S, COUNT) == 37
    assert tone_bin(499e6, STEP_S, COUNT) == 499


@pytest.mark.parametrize("frequency, message", [
    (37.5e6, "off the bin grid"),
    (37e6 + 1e3, "off the bin grid"),
    (500e6, "Nyquist"),
    (600e6, "Nyquist"),
    (0.0, "Nyquist"),
])
def test_bad_tone_raises(frequency, message):
    time, values = record()
    with pytest.raises(ValueError, match=message):
        tone_amplitudes(values, STEP_S, [TONES_HZ[0], frequency])


def test_bad_record_raises():
    time, values = record()
    with pytest.raises(ValueError, match="real and finite"):
        tone_amplitudes(np.where(time > 5e-7, np.nan, values), STEP_S, TONES_HZ)
    with pytest.raises(ValueError, match="real and finite"):
        tone_amplitudes(values + 0j, STEP_S, TONES_HZ)
    with pytest.raises(ValueError, match="not positive"):
        tone_amplitudes(values, 0.0, TONES_HZ)


def test_non_uniform_grid_raises():
    time, values = record()
    time = time.copy()
    time[400] += 0.01 * STEP_S
    with pytest.raises(ValueError, match="not uniform"):
        record_amplitudes(time, values, TONES_HZ)
    with pytest.raises(ValueError, match="not uniform"):
        uniform_step(time)


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def test_window_takes_exact_samples():
    time, values = record(3001)
    part_time, part_values = window(time, values, 1e-6, 1e-6)
    assert len(part_time) == COUNT
    assert part_time[0] == pytest.approx(1e-6, rel=1e-12)
    assert part_time[-1] == pytest.approx(2e-6 - STEP_S, rel=1e-12)
    check(tone_amplitudes(part_values, STEP_S, TONES_HZ), AMPLITUDES)

    # Up to the last sample of the record
    part_time, _ = window(time, values, 2e-6, 1e-6)
    assert len(part_time) == COUNT

    # Start between samples
    part_time, _ = window(time, values, 1.0004e-6, 1e-6)
    assert len(part_time) == COUNT
    assert part_time[0] == pytest.approx(1.001e-6, rel=1e-12)


def test_window_on_accumulated_grid():
    time = np.cumsum(np.full(3001, STEP_S)) - STEP_S
    part_time, _ = window(time, np.zeros_like(time), 1e-6, 1e-6)
    assert len(part_time) == COUNT


@pytest.mark.parametrize("start, length, message", [
    (2.5e-6, 1e-6, "not inside"),
    (-1e-9, 1e-6, "not inside"),
    (1e-6, 1.0005e-6, "whole number"),
])
def test_bad_window_raises(start, length, message):
    time, values = record(3001)
    with pytest.raises(ValueError, match=message):
        window(time, values, start, length)


def test_window_on_non_uniform_grid_raises():
    time, values = record(3001)
    time = time.copy()
    time[1500:] += 0.3 * STEP_S
    with pytest.raises(ValueError, match="not uniform"):
        window(time, values, 1e-6, 1e-6)

    # Outside the window the grid may vary
    part_time, _ = window(time, values, 0.0, 1e-6)
    assert len(part_time) == COUNT
