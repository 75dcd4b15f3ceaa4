import math

import numpy as np
import pytest

from meas.errors import MeasureError
from meas.worst import worst


@pytest.mark.parametrize(
    "values",
    [
        {"tt": 61.0, "ss_cold": 52.5, "ff_hot": 70.2},
        {"ff_hot": 70.2, "ss_cold": 52.5, "tt": 61.0},
        {"ss_cold": 52.5, "tt": 61.0, "ff_hot": 70.2},
    ],
)
def test_min_and_max_in_every_order(values):
    assert worst(values, "min") == ("ss_cold", 52.5)
    assert worst(values, "max") == ("ff_hot", 70.2)


def test_negative_and_numpy_values():
    values = {"a": np.float64(-3.0), "b": np.int64(2), "c": -1}
    assert worst(values, "min") == ("a", -3.0)
    assert worst(values, "max") == ("b", 2.0)


def test_single_value():
    assert worst({"only": 1.5}, "min") == ("only", 1.5)


@pytest.mark.parametrize(
    "values, message",
    [
        ({}, "no values"),
        ({"a": 1.0, "b": math.nan}, "nan"),
        ({"a": 1.0, "b": math.inf}, "inf"),
        ({"a": 1.0, "b": "2.0"}, "not a number"),
        ({"a": True}, "not a number"),
        ({"a": None}, "not a number"),
        ([("a", 1.0)], "mapping"),
    ],
)
def test_bad_values_raise(values, message):
    with pytest.raises(MeasureError, match=message):
        worst(values, "min")


def test_bad_sense_raises():
    with pytest.raises(MeasureError, match="sense"):
        worst({"a": 1.0}, "mean")
