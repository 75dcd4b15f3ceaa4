"""Worst case over a set of named figures."""

import math
from numbers import Real

from .errors import MeasureError


def worst(values, sense):
    if sense not in ("min", "max"):
        raise MeasureError(f"sense must be 'min' or 'max', not {sense!r}")
    try:
        items = list(values.items())
    except AttributeError:
        raise MeasureError("worst() takes a mapping of names to numbers") from None
    if not items:
        raise MeasureError("no values to pick the worst from")

    for key, value in items:
        if isinstance(value, bool) or not isinstance(value, Real):
            raise MeasureError(f"value of {key!r} is not a number: {value!r}")
        if not math.isfinite(value):
            raise MeasureError(f"value of {key!r} is {value}")

    pick = min if sense == "min" else max
    key, value = pick(items, key=lambda item: item[1])
    return key, float(value)
