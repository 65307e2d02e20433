# ------------------------------------------------------------------------------
# test_rf.py    S-parameters, dB and mu of known two-ports
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from lna.raw import RawError, read_raw
from lna import rf
from lna.rf import db, mu, sparameters


FREQUENCIES_HZ = [2.402e9, 2.441e9, 2.48e9]
OUTPUTS = ("pi_pad_sp.raw", "pi_pad_unequal.raw", "pi_pad_two.raw",
           "pi_pad_partial.raw", "pi_pad_op.raw")


def two_port(s11, s21, s12, s22):
    return {"s11": s11, "s21": s21, "s12": s12, "s22": s22}


def swapped(s):
    return two_port(s["s22"], s["s12"], s["s21"], s["s11"])


# ------------------------------------------------------------------------------
# Hand-worked two-ports
# ------------------------------------------------------------------------------

# Matched 6 dB pad: delta = -0.25, |S22 - delta S11*| = 0, mu = 1 / 0.25
ATTENUATOR = two_port(0.0, 0.5, 0.5, 0.0)

# Lossless matched line: delta = -1, mu = 1 / 1
LINE = two_port(0.0, 1.0, 1.0, 0.0)

# Pi pad 150, 37.5, 50 ohm (the ngspice case below)
#   delta = (-1/16)(-1/4) - (3/8)^2 = 1/64 - 9/64 = -1/8
#   |S22 - delta S11*| = |-1/4 - 1/128| = 33/128
#   mu = (1 - 1/256) / (33/128 + 18/128) = (255/256) / (51/128) = 2.5
# Swapped, |-1/16 - 1/32| = 3/32 and mu = (15/16) / (3/32 + 9/64) = 4
UNEQUAL_PAD = two_port(-1 / 16, 3 / 8, 3 / 8, -1 / 4)

# Active device, S11 = 0.5j, S22 = 0.4, S21 S12 = 0.8
#   delta = 0.2j - 0.8, delta S11* = (0.2j - 0.8)(-0.5j) = 0.1 + 0.4j
#   |S22 - delta S11*| = |0.3 - 0.4j| = 0.5
#   mu = (1 - 0.25) / (0.5 + 0.8) = 15/26
# Swapped, delta S11* = (0.2j - 0.8)(0.4) = -0.32 + 0.08j
#   |0.5j + 0.32 - 0.08j| = |0.32 + 0.42j| = sqrt(0.2788)
#   mu = (1 - 0.16) / (sqrt(0.2788) + 0.8)
# Dropping the conjugate gives |0.5 + 0.4j| = sqrt(0.41) instead of 0.5
ACTIVE = two_port(0.5j, 2.0, 0.4, 0.4)


@pytest.mark.parametrize("s, expected", [
    (ATTENUATOR, 4.0),
    (LINE, 1.0),
    (UNEQUAL_PAD, 2.5),
    (ACTIVE, 15 / 26),
])
def test_mu_known(s, expected):
    assert mu(s) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("s, expected", [
    (UNEQUAL_PAD, 4.0),
    (ACTIVE, 0.84 / (math.sqrt(0.2788) + 0.8)),
])
def test_mu_port_swap(s, expected):
    assert mu(swapped(s)) == pytest.approx(expected, rel=1e-12)
    assert abs(mu(swapped(s)) / mu(s) - 1) > 0.05


def test_mu_keeps_conjugate():
    without = 0.75 / (math.sqrt(0.41) + 0.8)
    assert abs(mu(ACTIVE) / without - 1) > 0.05


def test_mu_over_frequency():
    cases = (ATTENUATOR, LINE, UNEQUAL_PAD, ACTIVE)
    stacked = {key: np.array([case[key] for case in cases], complex)
               for key in ATTENUATOR}
    np.testing.assert_allclose(mu(stacked), [4.0, 1.0, 2.5, 15 / 26], rtol=1e-12)


def test_mu_not_finite_raises():
    with pytest.raises(ValueError, match="not finite"):
        mu(two_port(np.nan, 0.5, 0.5, 0.0))


# ------------------------------------------------------------------------------
# dB
# ------------------------------------------------------------------------------

def test_db():
    assert db(0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert db(-0.5) == pytest.approx(-6.0206, abs=1e-4)
    assert db(0.3 + 0.4j) == pytest.approx(-6.0206, abs=1e-4)
    np.testing.assert_allclose(db([1.0, 10.0, 0.1]), [0.0, 20.0, -20.0], atol=1e-12)


@pytest.mark.parametrize("value", [0.0, np.nan, [0.5, 0.0], [0.5, np.nan]])
def test_db_raises(value):
    with pytest.raises(ValueError, match="0 or NaN"):
        db(value)


# ------------------------------------------------------------------------------
# ngspice sp of the pads
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def folder(run_case):
    return run_case("pi_pad_sp.cir", OUTPUTS)


def test_matched_pad(folder):
    s = sparameters(read_raw(folder / "pi_pad_sp.raw"))
    assert sorted(s) == ["frequency", "s11", "s12", "s21", "s22"]
    assert s["frequency"].dtype == float
    np.testing.assert_allclose(s["frequency"], FREQUENCIES_HZ, rtol=1e-12)

    np.testing.assert_allclose(s["s21"], 0.5, atol=1e-9)
    np.testing.assert_allclose(s["s12"], 0.5, atol=1e-9)
    np.testing.assert_allclose(s["s11"], 0.0, atol=1e-9)
    np.testing.assert_allclose(s["s22"], 0.0, atol=1e-9)
    np.testing.assert_allclose(db(s["s21"]), -6.0206, atol=1e-4)
    np.testing.assert_allclose(mu(s), 4.0, rtol=1e-6)


def test_unequal_pad(folder):
    s = sparameters(read_raw(folder / "pi_pad_unequal.raw"))
    for key in UNEQUAL_PAD:
        np.testing.assert_allclose(s[key], UNEQUAL_PAD[key], atol=1e-9, err_msg=key)
    np.testing.assert_allclose(mu(s), 2.5, rtol=1e-6)


def test_two_plots_raise(folder):
    plots = read_raw(folder / "pi_pad_two.raw")
    assert len(plots) == 2
    with pytest.raises(RawError, match="expected one sp plot, found 2"):
        sparameters(plots)


def test_real_plot_raises(folder):
    plots = read_raw(folder / "pi_pad_op.raw")
    assert not plots[0].complex
    with pytest.raises(RawError, match="not complex"):
        sparameters(plots)


def test_missing_vector_raises(folder):
    with pytest.raises(RawError, match="no vector 's_2_2'"):
        sparameters(read_raw(folder / "pi_pad_partial.raw"))


def test_no_plot_raises():
    with pytest.raises(RawError, match="found 0"):
        sparameters([])


# ------------------------------------------------------------------------------
# Port pairs of a four-port sp run
# ------------------------------------------------------------------------------

def four_port_plot():
    from lna.raw import Plot
    vectors = {"frequency": np.array([1e9, 2e9], dtype=complex)}
    for row in range(1, 5):
        for column in range(1, 5):
            vectors[f"s_{row}_{column}"] = np.array([row + 0.1 * column, -row], dtype=complex)
    return Plot("four ports", "", "AC Analysis", True, vectors)


def test_port_pair_picks_its_own_vectors():
    s = sparameters([four_port_plot()], ports=(3, 4))
    assert s["s11"][0] == pytest.approx(3.3)
    assert s["s21"][0] == pytest.approx(4.3)
    assert s["s12"][0] == pytest.approx(3.4)
    assert s["s22"][0] == pytest.approx(4.4)


def test_port_pair_order_is_input_first():
    forward = sparameters([four_port_plot()], ports=(3, 4))
    reverse = sparameters([four_port_plot()], ports=(4, 3))
    assert reverse["s11"][0] == forward["s22"][0]
    assert reverse["s21"][0] == forward["s12"][0]


def test_missing_port_raises():
    with pytest.raises(RawError):
        sparameters([four_port_plot()], ports=(3, 5))


# supply impedance
def series_rlc(frequency, r=2.0, l=1e-9, c=100e-12):
    """A bond L in parallel with a capacitor C damped by R in series."""
    omega = 2 * np.pi * frequency
    return 1 / (1 / (1j * omega * l) + 1 / (r + 1 / (1j * omega * c)))


def test_impedance_peak_of_damped_resonance():
    frequency = np.linspace(0.1e9, 2e9, 2000)
    z = series_rlc(frequency)
    peak, at, centre = rf.impedance(frequency, z, 1e9)
    resonance = 1 / (2 * np.pi * np.sqrt(1e-9 * 100e-12))
    assert at == pytest.approx(resonance, rel=0.05)
    assert peak == pytest.approx(abs(series_rlc(at)), rel=1e-9)
    assert peak > 2.0 and peak < 10.0
    assert centre == pytest.approx(abs(series_rlc(1e9)), rel=1e-3)


def test_impedance_picks_largest_in_either_order():
    frequency = np.array([1e9, 2e9, 3e9])
    assert rf.impedance(frequency, [1.0, 5.0, 3.0], 2e9)[:2] == (5.0, 2e9)
    assert rf.impedance(frequency, [3.0, 1.0, 5.0], 2e9)[:2] == (5.0, 3e9)
    assert rf.impedance(frequency, [5.0, 1.0, 3.0], 1.5e9)[2] == pytest.approx(3.0)


@pytest.mark.parametrize("frequency, values, at", [
    ([1e9], [1.0], 1e9),
    ([1e9, 2e9], [1.0, float("nan")], 1.5e9),
    ([2e9, 1e9], [1.0, 2.0], 1.5e9),
    ([1e9, 2e9], [1.0, 2.0, 3.0], 1.5e9),
    ([1e9, 2e9], [1.0, 2.0], 3e9),
])
def test_impedance_refuses_garbled_sweeps(frequency, values, at):
    with pytest.raises(ValueError):
        rf.impedance(frequency, values, at)
