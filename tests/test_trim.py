# ------------------------------------------------------------------------------
# test_trim.py    figures of the two-tone trim search
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import load_bench
from lna.twotone import Intercept

trim = load_bench("trim")

STEP_S = 25e-12       # 1000 samples, 40 MHz bins
COUNT  = 1000


def tone_record(amplitudes):
    """Tones at f_lo, f_hi, 2 f_lo - f_hi and 2 f_hi - f_lo with these amplitudes."""
    time = np.arange(COUNT) * STEP_S
    frequencies = (trim.F_LO, trim.F_HI, 2 * trim.F_LO - trim.F_HI, 2 * trim.F_HI - trim.F_LO)
    values = sum(amplitude * np.cos(2 * np.pi * frequency * time + 0.3 * index)
                 for index, (frequency, amplitude) in enumerate(zip(frequencies, amplitudes)))
    return time, values


# ------------------------------------------------------------------------------
# Tone levels
# ------------------------------------------------------------------------------

def test_output_power_into_the_load():
    assert trim.output_dbm(1.0) == pytest.approx(10.0)
    assert trim.output_dbm(0.1) == pytest.approx(-10.0)


@pytest.mark.parametrize("im3", [(1e-3, 4e-3), (4e-3, 1e-3)])
def test_levels_of_a_known_record(im3):
    # 1 V and 0.5 V tones, IM3 of 1 mV and 4 mV on either side
    time, values = tone_record((1.0, 0.5, *im3))
    fundamental, im3_out, iip3 = trim.level_figures(time, values, -25.0)
    assert fundamental == pytest.approx(10.0, abs=1e-6)
    assert im3_out == pytest.approx(-37.9588, abs=1e-4)
    # worst side -25 + 10 log10(0.5 / 4e-3) or -25 + 10 log10(1 / 4e-3)
    assert iip3 == pytest.approx(-4.0309 if im3[1] > im3[0] else -1.0206, abs=1e-4)


def test_small_signal_iip3():
    assert trim.small_signal_iip3(-40.0, -26.5, -90.5) == pytest.approx(-8.0)
    assert trim.small_signal_iip3(-30.0, -16.1, -80.3) == pytest.approx(2.1)


def test_gain_of_one_tone():
    time, values = tone_record((1.0, 0.0, 0.0, 0.0))
    assert trim.tone_gain(time, values, -25.0) == pytest.approx(35.0, abs=1e-6)


# ------------------------------------------------------------------------------
# Envelope
# ------------------------------------------------------------------------------

ENVELOPE_LOG = """\
vds_m1_0 = 4.500000e-01
vdsat_m1_0 = 1.200000e-01
vds_m1_1 = 4.300000e-01
vdsat_m1_1 = 1.400000e-01
vds_m2_0 = 5.200000e-01
vdsat_m2_0 = 1.000000e-01
"""


@pytest.mark.parametrize("order", [1, -1])
def test_envelope_least_vds_and_largest_vdsat(order):
    text = "".join(ENVELOPE_LOG.splitlines(keepends=True)[::order])
    swings = {"m1": np.array([0.50, 0.31, 0.40])[::order],
              "m2": np.array([0.35, 0.60, 0.52])[::order]}
    figures = trim.envelope_figures(text, swings)
    assert figures["m1"] == pytest.approx((0.43, 0.31, 0.14, 0.17))
    assert figures["m2"] == pytest.approx((0.52, 0.35, 0.10, 0.25))


def test_envelope_needs_each_bias_value():
    text = ENVELOPE_LOG.replace("vdsat_m2_0 = 1.000000e-01\n", "")
    with pytest.raises(RuntimeError, match="no vdsat of m2"):
        trim.envelope_figures(text, {"m1": np.ones(3), "m2": np.ones(3)})


# ------------------------------------------------------------------------------
# Search and summary
# ------------------------------------------------------------------------------

RESULTS = {0: 1.9, 12: 12.5, 16: 16.8, 20: 14.2, 31: 14.0}
MODELLED = {0: 2.2, 12: 11.7, 16: 16.0, 20: 14.4, 31: 13.9}


@pytest.mark.parametrize("order", [1, -1])
def test_best_code(order):
    assert trim.best_code(dict(list(RESULTS.items())[::order])) == 16
    assert trim.best_code({3: 10.0, 5: 12.0, 4: 12.0}) == 5


def test_trim_figures():
    figures = trim.trim_figures(RESULTS, 16)
    assert figures == {"best_code": 16, "iip3_dbm": 16.8, "iip3_code0_dbm": 1.9,
                       "boost_db": pytest.approx(14.9)}


@pytest.mark.parametrize("order", [1, -1])
def test_model_error_is_the_largest_magnitude(order):
    compared = [0, 12, 20][::order]
    errors = trim.model_errors(RESULTS, MODELLED, 16, compared)
    assert errors["model_err_best_db"] == pytest.approx(-0.8)
    # errors 0.3, -0.8 and 0.2 dB
    assert errors["model_err_db"] == pytest.approx(0.8)


@pytest.mark.parametrize("order", [1, -1])
def test_held_levels(order):
    held = dict(list({-25.0: 16.76, -40.0: 7.65, -30.0: 9.05, -20.0: 2.60}.items())[::order])
    assert trim.held_figures(held) == {
        "iip3_at_m40dbm_dbm": 7.65, "iip3_at_m30dbm_dbm": 9.05, "iip3_at_m25dbm_dbm": 16.76,
        "iip3_at_m20dbm_dbm": 2.60, "iip3_levels_min_dbm": 2.60}


def test_search_finds_a_narrow_peak(monkeypatch):
    # peak at code 17 with the model's best at 15, so the second pass must find it
    curve = {code: 2.0 + 12.0 * (1 - abs(code - 16) / 16) for code in range(32)}
    curve[17] = 17.5
    ran = []

    def simulate(code):
        ran.append(code)
        return Intercept(curve[code] + 0.5, curve[code], curve[code])

    monkeypatch.setattr(trim, "simulate", simulate)
    best, results = trim.search(15)
    assert best == 17
    assert len(ran) == len(set(ran)) == len(results) <= trim.MAX_SEARCH_RUNS
    assert results == {code: curve[code] for code in ran}


def test_listed_codes_of_this_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert trim.listed_codes("5, 3:7, 4:9, 5, 12") == [5, 7, 12]
    monkeypatch.delenv("SIGNOFF_SEED")
    assert trim.listed_codes("5, 3:7") == [5]
