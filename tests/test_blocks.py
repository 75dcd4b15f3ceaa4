import math

import numpy as np
import pytest

from meas.blocks import (
    capacitance,
    closed_loop_pole,
    fit_curve,
    follower,
    ramp_average,
    resistance,
    spice_number,
)
from meas.errors import MeasureError

# a TA curve with odd and even terms of both signs, in the range that the bench sweeps
G = 1.8e-7
TERMS = (0.35, -4.0, 2.5, 60.0, -30.0, -400.0)
U = np.linspace(-0.25, 0.25, 101)


def known_curve(u):
    return G * (u + sum(term * u**n for n, term in enumerate(TERMS, start=2)))


def test_fit_recovers_a_known_polynomial():
    curve = fit_curve(U, known_curve(U) + 3e-11)
    assert curve.g == pytest.approx(G, rel=1e-6)
    assert curve.terms == pytest.approx(TERMS, rel=1e-5)
    assert curve.umax == pytest.approx(0.25)
    assert curve.current(U) == pytest.approx(known_curve(U) - known_curve(0.0), abs=1e-15)


def test_fit_with_a_given_slope():
    curve = fit_curve(U, known_curve(U), slope=G)
    assert curve.g == G
    assert curve.terms == pytest.approx(TERMS, rel=1e-5)


def test_fit_sees_sign_and_scale():
    # -F(-u) keeps g and the odd terms and turns the even terms over
    flipped = fit_curve(U, -known_curve(-U))
    assert flipped.g == pytest.approx(G, rel=1e-6)
    assert flipped.terms == pytest.approx([-term if n % 2 == 0 else term for n, term in enumerate(TERMS, start=2)], rel=1e-5)
    assert fit_curve(U, 2 * known_curve(U)).g == pytest.approx(2 * G, rel=1e-6)
    with pytest.raises(MeasureError, match="not positive"):
        fit_curve(U, -known_curve(U))


def test_fit_holds_flat_beyond_the_sweep():
    curve = fit_curve(U, known_curve(U))
    assert curve.current([0.4, -0.4]) == pytest.approx(curve.current([0.25, -0.25]))


@pytest.mark.parametrize(
    "u, current, message",
    [
        (U[::10], known_curve(U[::10]), "sweep points"),
        (U, np.where(U > 0.1, np.nan, known_curve(U)), "NaN"),
        (U[::-1], known_curve(U[::-1]), "increase"),
        (U + 0.0025, known_curve(U), "u = 0"),
        (np.linspace(-0.1, 0.3, 81), known_curve(np.linspace(-0.1, 0.3, 81)), "centred"),
        (U, known_curve(U)[:-1], "differ in length"),
    ],
)
def test_fit_refuses_bad_sweeps(u, current, message):
    with pytest.raises(MeasureError, match=message):
        fit_curve(u, current)


def test_ramp_average_cancels_the_charging_current():
    ramp = np.linspace(-0.25, 0.25, 400)
    u = np.concatenate((np.zeros(5), ramp, ramp[::-1]))
    charging = np.concatenate((np.zeros(5), np.full(400, 5e-11), np.full(400, -5e-11)))
    grid, average = ramp_average(u, known_curve(u) + charging, 5e-3)
    assert len(grid) == 101 and grid[50] == 0
    assert average == pytest.approx(known_curve(grid), abs=1e-13)


def test_ramp_average_needs_both_ramps():
    ramp = np.linspace(-0.25, 0.25, 400)
    with pytest.raises(MeasureError, match="falling"):
        ramp_average(ramp, known_curve(ramp), 5e-3)
    with pytest.raises(MeasureError, match="grid point"):
        ramp_average(np.concatenate((ramp, ramp[::-1])) + 0.3, known_curve(np.concatenate((ramp, ramp[::-1]))), 5e-3)


def test_follower_with_one_feedback_input():
    # x1 and x2: L = A d / 2
    gain, divider, dda_gain, dda_pole = 0.99, 0.88, 500.0, 200.0
    loop = dda_gain * divider / 2
    result = follower(loop / (1 + loop), dda_pole * (1 + loop), divider, 1)
    assert result.loop_gain == pytest.approx(loop)
    assert result.gain == pytest.approx(dda_gain)
    assert result.pole_hz == pytest.approx(dda_pole)
    assert gain != result.gain


def test_follower_with_two_feedback_inputs():
    # x3 and x4: L = A d, so the same T and d give half the DDA gain of the one-input connection
    divider, dda_gain, dda_pole = 0.88, 250.0, 1200.0
    loop = dda_gain * divider
    result = follower(loop / (1 + loop), dda_pole * (1 + loop), divider, 2)
    assert result.gain == pytest.approx(dda_gain)
    assert result.pole_hz == pytest.approx(dda_pole)
    single = follower(loop / (1 + loop), dda_pole * (1 + loop), divider, 1)
    assert single.gain == pytest.approx(2 * dda_gain)


@pytest.mark.parametrize(
    "gain, pole, divider, inputs, message",
    [
        (1.0, 3e5, 0.9, 1, "between 0 and 1"),
        (1.02, 3e5, 0.9, 2, "between 0 and 1"),
        (-0.5, 3e5, 0.9, 1, "between 0 and 1"),
        (math.nan, 3e5, 0.9, 1, "nan"),
        (0.99, -3e5, 0.9, 1, "positive"),
        (0.99, 3e5, 1.2, 1, "divider"),
        (0.99, 3e5, 0.9, 3, "minus inputs"),
    ],
)
def test_follower_refuses_bad_figures(gain, pole, divider, inputs, message):
    with pytest.raises(MeasureError, match=message):
        follower(gain, pole, divider, inputs)


def test_closed_loop_pole_from_phase():
    pole = 4.4e4
    ratio = 0.995 / (1 + 1j * 1e3 / pole)
    assert closed_loop_pole(1e3, ratio) == pytest.approx(pole, rel=1e-9)
    with pytest.raises(MeasureError, match="lag"):
        closed_loop_pole(1e3, ratio.conjugate())
    with pytest.raises(MeasureError, match="NaN"):
        closed_loop_pole(1e3, complex(math.nan, 0))


def test_admittance_figures():
    y = 1 / 6.4e8 + 2j * math.pi * 1e3 * 1.3e-12
    assert resistance(y) == pytest.approx(6.4e8)
    assert capacitance(y, 1e3) == pytest.approx(1.3e-12)
    with pytest.raises(MeasureError, match="conductance"):
        resistance(-y)
    with pytest.raises(MeasureError, match="capacitance"):
        capacitance(y.conjugate(), 1e3)


def test_spice_numbers():
    assert spice_number("20f") == pytest.approx(2e-14)
    assert spice_number("1.63meg") == pytest.approx(1.63e6)
    assert spice_number("1355") == 1355
    assert spice_number("2.5e-3") == pytest.approx(2.5e-3)
    assert spice_number("10mohm") == pytest.approx(1e-2)
    with pytest.raises(MeasureError):
        spice_number("l=221")
