# ------------------------------------------------------------------------------
# test_worst.py    worst-case picker
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from lna.worst import worst

S21_DB = {"tt": 12.8, "ss_hot": 10.9, "ff_cold": 13.6}


@pytest.mark.parametrize("order", [1, -1])
def test_both_orders_and_senses(order):
    values = dict(list(S21_DB.items())[::order])
    assert worst(values, "min") == ("ss_hot", 10.9)
    assert worst(values, "max") == ("ff_cold", 13.6)


@pytest.mark.parametrize("order", [1, -1])
def test_two_values_both_orders(order):
    values = dict(list({"code 0": -8.4, "code 12": 1.7}.items())[::order])
    assert worst(values, "min") == ("code 0", -8.4)
    assert worst(values, "max") == ("code 12", 1.7)


def test_keys_and_numbers_of_any_kind():
    values = {(2.402e9, "tt"): np.float64(-9.1), (2.48e9, "tt"): -12, 5: np.inf}
    assert worst(values, "min") == ((2.48e9, "tt"), -12)
    assert worst(values, "max") == (5, np.inf)


@pytest.mark.parametrize("values, sense, message", [
    ({}, "min", "no values"),
    ({"tt": 1.0, "ss_hot": float("nan")}, "min", "ss_hot: value is NaN"),
    ({"tt": np.nan}, "max", "NaN"),
    ({"tt": 1.0, "ss_hot": "0.5"}, "min", "not a number"),
    ({"tt": None}, "max", "not a number"),
    ({"tt": True}, "max", "not a number"),
    ({"tt": 1.0 + 0j}, "max", "not a number"),
    ({"tt": 1.0}, "lower", "sense"),
])
def test_bad_input_raises(values, sense, message):
    with pytest.raises(ValueError, match=message):
        worst(values, sense)
