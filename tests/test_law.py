import math

import pytest

from meas.errors import MeasureError
from meas.law import control_current, q_hold


def test_q_hold_at_twice_f_core():
    a1, a2 = q_hold(2000.0, 1000.0, 2.4, 2.0)
    assert a1 == pytest.approx(3.0)
    assert a2 == pytest.approx(1.2 * 2 - 1)


def test_q_hold_below_f_core_is_negative():
    a1, a2 = q_hold(500.0, 1000.0, 2.0)
    assert a1 == pytest.approx(-0.75)
    assert a2 == pytest.approx(-0.5)


def test_control_current_known():
    # g (r_s || r_o) = 100 nS * 5 MOhm = 0.5 at 2 nA, so a = 1.5 takes 6 nA
    current, clipped = control_current(1.5, 100e-9, 10e6, 10e6, 2e-9)
    assert current == pytest.approx(6e-9)
    assert not clipped


def test_control_current_negative_gain_is_zero():
    assert control_current(-0.2, 100e-9, 10e6, 10e6, 2e-9) == (0.0, True)


@pytest.mark.parametrize("arguments", [(0.0, 785.0, 2.1), (1000.0, -785.0, 2.1), (1000.0, 785.0, math.nan)])
def test_q_hold_bad_input(arguments):
    with pytest.raises(MeasureError):
        q_hold(*arguments)


@pytest.mark.parametrize("arguments", [(math.nan, 1e-7, 1e7, 1e9, 1e-9), (0.5, 0.0, 1e7, 1e9, 1e-9),
                                       (0.5, 1e-7, 1e7, -1e9, 1e-9), (0.5, 1e-7, 1e7, 1e9, math.inf)])
def test_control_current_bad_input(arguments):
    with pytest.raises(MeasureError):
        control_current(*arguments)
