import math

import numpy as np
import pytest

from meas.errors import MeasureError
from meas.law import control_current, correct_centre, correct_q, q_hold, scale_current, stage_gain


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


# core gains, stage gain, current scaling and the centre correction

def test_q_hold_with_core_gains():
    # the stages give 0.21 and 0.1 with their currents off, and the core sits at 1 kHz, Q 2.2
    a1, a2 = q_hold(1100.0, 1000.0, 2.2, 2.0, a1_core=0.21, a2_core=0.1)
    assert a1 == pytest.approx(1.21 * 1.21 - 1)
    assert a2 == pytest.approx(1.1 * 1.1 * 1.1 - 1)


def test_q_hold_core_gains_of_zero_give_the_plain_law():
    assert q_hold(1000.0, 800.0, 2.16, 2.0, 0.0, 0.0) == pytest.approx(q_hold(1000.0, 800.0, 2.16, 2.0))


def test_q_hold_at_f_core_keeps_the_core_gains():
    assert q_hold(995.0, 995.0, 2.0, 2.0, 0.22, 0.11) == pytest.approx((0.22, 0.11))


@pytest.mark.parametrize("gains", [(-1.0, 0.0), (0.0, -1.5), (math.nan, 0.0), (0.0, math.inf)])
def test_q_hold_bad_core_gains(gains):
    with pytest.raises(MeasureError, match="core A"):
        q_hold(1000.0, 800.0, 2.1, 2.0, *gains)


def test_stage_gain_known():
    assert stage_gain(1.5 + 0j, 1.0 + 0j) == pytest.approx(0.5)
    # a phase shift common to both cancels, and the phasors may be one-point vectors
    turn = np.exp(0.7j)
    assert stage_gain(np.array([1.62 * 0.01 * turn]), np.array([0.01 * turn])) == pytest.approx(0.62)


def test_stage_gain_is_not_inverted():
    assert stage_gain(2.0, 1.0) == pytest.approx(1.0)
    assert stage_gain(1.0, 2.0) == pytest.approx(-0.5)


def test_stage_gain_takes_the_in_phase_part():
    # a quadrature part from the stage's delay does not count
    assert stage_gain(1.3 + 0.2j, 1.0) == pytest.approx(0.3)


@pytest.mark.parametrize("stage, out, message", [
    (1.5, 0.0, "zero"),
    (np.nan, 1.0, "NaN"),
    (1.5, np.inf, "NaN"),
    (np.array([]), 1.0, "one value"),
    (np.array([1.5, 1.6]), 1.0, "one value"),
])
def test_stage_gain_bad_input(stage, out, message):
    with pytest.raises(MeasureError, match=message):
        stage_gain(stage, out)


def test_scale_current_proportional():
    current, out_of_reach = scale_current(2e-9, 0.6, 0.3)
    assert current == pytest.approx(4e-9)
    assert not out_of_reach
    assert scale_current(2e-9, 0.3, 0.6)[0] == pytest.approx(1e-9)


def test_scale_current_about_the_gain_at_zero_current():
    # 0.22 with the current off and 0.32 at 1 nA: 0.27 needs half of it, not 0.84 of it
    current, out_of_reach = scale_current(1e-9, 0.27, 0.32, zero=0.22)
    assert current == pytest.approx(0.5e-9)
    assert not out_of_reach


def test_scale_current_below_the_gain_at_zero_current():
    assert scale_current(1e-9, 0.2, 0.32, zero=0.22) == (0.0, True)


@pytest.mark.parametrize("arguments, message", [
    ((1e-9, 0.5, 0.2, 0.2), "does not rise"),
    ((1e-9, 0.5, 0.1, 0.2), "does not rise"),
    ((0.0, 0.5, 0.3), "positive"),
    ((-1e-9, 0.5, 0.3), "positive"),
    ((1e-9, math.nan, 0.3), "number"),
    ((1e-9, 0.5, math.inf), "number"),
])
def test_scale_current_bad_input(arguments, message):
    with pytest.raises(MeasureError, match=message):
        scale_current(*arguments)


def test_correct_centre_known():
    # f_core 800 Hz, and 1.5 nA gave 1100 Hz: 1 kHz takes (1000^2 - 800^2) / (1100^2 - 800^2) of it
    assert correct_centre(1.5e-9, 1000.0, 1100.0, 800.0) == pytest.approx(1.5e-9 * 0.36 / 0.57)


def test_correct_centre_moves_the_right_way():
    low = correct_centre(1e-9, 1000.0, 990.0, 800.0)
    high = correct_centre(1e-9, 1000.0, 1010.0, 800.0)
    assert low > 1e-9 > high
    assert correct_centre(1e-9, 1000.0, 1000.0, 800.0) == pytest.approx(1e-9)


@pytest.mark.parametrize("arguments, message", [
    ((1e-9, 1000.0, 790.0, 800.0), "measured centre"),
    ((1e-9, 1000.0, 800.0, 800.0), "measured centre"),
    ((1e-9, 790.0, 900.0, 800.0), "does not lie above"),
    ((0.0, 1000.0, 900.0, 800.0), "positive"),
    ((1e-9, 1000.0, math.nan, 800.0), "positive"),
    ((1e-9, 1000.0, 900.0, -800.0), "positive"),
])
def test_correct_centre_bad_input(arguments, message):
    with pytest.raises(MeasureError, match=message):
        correct_centre(*arguments)


def test_correct_q_known_answer():
    # Q read 2.1 at 1 + A2 = 1.4 asks for 1 + A2 = 1.47, so the current grows by 0.47 / 0.4
    current, below = correct_q(2e-9, 2.0, 2.1, 0.4)
    assert not below
    assert current == pytest.approx(2e-9 * 0.47 / 0.4, rel=1e-9)
    # a low Q asks for less current, and the core's own gain is taken off first
    assert correct_q(2e-9, 2.0, 1.9, 0.4)[0] < 2e-9
    assert correct_q(2e-9, 2.0, 2.1, 0.4, a2_core=0.1)[0] == pytest.approx(2e-9 * (1.47 - 1.1) / 0.3, rel=1e-9)


def test_correct_q_below_the_core_is_out_of_reach():
    assert correct_q(2e-9, 2.0, 1.0, 0.4, a2_core=0.1) == (0.0, True)


@pytest.mark.parametrize("arguments", [(0.0, 2.0, 2.1, 0.4), (2e-9, 2.0, math.nan, 0.4), (2e-9, -2.0, 2.1, 0.4), (2e-9, 2.0, 2.1, math.inf)])
def test_correct_q_bad_inputs(arguments):
    with pytest.raises(MeasureError):
        correct_q(*arguments)

