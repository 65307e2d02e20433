# ------------------------------------------------------------------------------
# worst.py    worst case over corners, codes and frequencies
# ------------------------------------------------------------------------------

import math
import numbers

SENSES = ("min", "max")


def worst(values, sense):
    """(key, value) of the worst entry: smallest for "min", largest for "max"."""
    if sense not in SENSES:
        raise ValueError(f"sense {sense!r} must be 'min' or 'max'")
    if not values:
        raise ValueError("no values to pick from")
    for key, value in values.items():
        if isinstance(value, bool) or not isinstance(value, numbers.Real):
            raise ValueError(f"{key}: {value!r} is not a number")
        if math.isnan(value):
            raise ValueError(f"{key}: value is NaN")

    pick = min if sense == "min" else max
    return pick(values.items(), key=lambda item: item[1])
