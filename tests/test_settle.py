# ------------------------------------------------------------------------------
# test_settle.py    settling time of known waveforms
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from lna.settle import SettleError, settling_time

TAU_S   = 1e-6
DELAY_S = 2e-6
BAND    = 0.01
SETTLE_S = TAU_S * math.log(100)       # exp(-t/tau) = 0.01


def first_order(points_per_tau, length_s=DELAY_S + 10 * TAU_S):
    time = np.linspace(0.0, length_s, round(length_s / TAU_S * points_per_tau) + 1)
    values = np.where(time < DELAY_S, 0.0, 1.0 - np.exp(-(time - DELAY_S) / TAU_S))
    return time, values


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_first_order_step():
    time, values = first_order(1000)
    assert settling_time(time, values, 1.0, BAND, DELAY_S) == pytest.approx(
        SETTLE_S, rel=1e-5)


def test_counted_from_start():
    time, values = first_order(1000)
    early = DELAY_S - 0.5 * TAU_S
    assert settling_time(time, values, 1.0, BAND, early) == pytest.approx(
        SETTLE_S + 0.5 * TAU_S, rel=1e-5)


def test_coarse_grid_is_interpolated():
    # The first sample inside the band lies 3 % late at four points per tau
    time, values = first_order(4)
    assert settling_time(time, values, 1.0, BAND, DELAY_S) == pytest.approx(
        SETTLE_S, rel=0.01)


def test_falling_step():
    time, values = first_order(1000)
    assert settling_time(time, 2.0 - values, 1.0, BAND, DELAY_S) == pytest.approx(
        SETTLE_S, rel=1e-5)


def test_late_exit_is_reported():
    # Ramp enters the band at 0.99 us, then a dip of 0.04 centred on 7 us
    # leaves it from 6.625 us to 7.375 us
    time = np.linspace(0.0, 10e-6, 10001)
    values = np.interp(time, [0.0, 1e-6, 6.5e-6, 7e-6, 7.5e-6, 10e-6],
                       [0.0, 1.0, 1.0, 0.96, 1.0, 1.0])
    assert settling_time(time, values, 1.0, BAND, 0.0) == pytest.approx(
        7.375e-6, rel=1e-9)
    assert settling_time(time, values, 1.0, BAND, 5e-6) == pytest.approx(
        2.375e-6, rel=1e-9)


def test_inside_from_start():
    time = np.linspace(0.0, 10e-6, 1001)
    values = 1.0 + 0.5 * BAND * np.sin(2 * np.pi * 1e6 * time)
    assert settling_time(time, values, 1.0, BAND, 0.0) == 0.0

    time, values = first_order(1000)
    assert settling_time(time, values, 1.0, BAND, DELAY_S + 6 * TAU_S) == 0.0


# ------------------------------------------------------------------------------
# Bad records
# ------------------------------------------------------------------------------

def test_ends_outside_band_raises():
    time, values = first_order(1000, length_s=DELAY_S + 3 * TAU_S)
    with pytest.raises(SettleError, match="still"):
        settling_time(time, values, 1.0, BAND, DELAY_S)


def test_start_outside_record_raises():
    time, values = first_order(100)
    for start in (time[0] - 1e-9, time[-1], time[-1] + 1e-6):
        with pytest.raises(SettleError, match="outside the record"):
            settling_time(time, values, 1.0, BAND, start)


def test_nan_raises():
    time, values = first_order(100)
    with pytest.raises(SettleError, match="finite"):
        settling_time(time, values, np.nan, BAND, DELAY_S)
    values[500] = np.nan
    with pytest.raises(SettleError, match="finite"):
        settling_time(time, values, 1.0, BAND, DELAY_S)
    with pytest.raises(SettleError):
        settling_time(time, values, 1.0, BAND, np.nan)


@pytest.mark.parametrize("band", [0.0, -BAND])
def test_band_not_positive_raises(band):
    time, values = first_order(100)
    with pytest.raises(SettleError, match="positive"):
        settling_time(time, values, 1.0, band, DELAY_S)


def test_bad_time_raises():
    time, values = first_order(100)
    with pytest.raises(SettleError, match="equal arrays"):
        settling_time(time[:-1], values, 1.0, BAND, DELAY_S)
    with pytest.raises(SettleError, match="equal arrays"):
        settling_time(time[:1], values[:1], 1.0, BAND, 0.0)
    with pytest.raises(SettleError, match="must rise"):
        settling_time(time[::-1], values, 1.0, BAND, DELAY_S)


# ------------------------------------------------------------------------------
# Band, time and start edge cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("band", [np.nan, np.inf])
def test_band_not_finite_raises(band):
    time, values = first_order(100)
    with pytest.raises(SettleError):
        settling_time(time, values, 1.0, band, DELAY_S)


def test_nan_time_raises():
    time, values = first_order(100)
    time[500] = np.nan
    with pytest.raises(SettleError):
        settling_time(time, values, 1.0, BAND, DELAY_S)


def test_start_between_samples():
    # Error falls from 1 to 0 over 0 to 1 s and crosses the band at 0.9 s
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([1.0, 0.0, 0.0, 0.0])
    assert settling_time(time, values, 0.0, 0.1, 0.5) == pytest.approx(0.4)
