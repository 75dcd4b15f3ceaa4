import math

import numpy as np
import pytest

from meas.blocks import (
    capacitance,
    fit_curve,
    ramp_average,
    resistance,
    spice_number,
    split_follower,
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


def split_gains(dda_gain, divider, pole, balance, freq=1e3, leak=1.0):
    loop = dda_gain * divider / 2
    minus = -loop / (leak + loop + 1j * freq / pole)
    return minus, -balance * minus


def test_split_follower_recovers_a_known_dda():
    minus, plus = split_gains(400.0, 0.82, 900.0, 1.012)
    dda = split_follower(minus, plus, 1e3, 0.82)
    assert dda.loop_gain == pytest.approx(164.0, rel=1e-9)
    assert dda.gain == pytest.approx(400.0, rel=1e-9)
    assert dda.pole_hz == pytest.approx(900.0, rel=1e-9)
    assert dda.balance == pytest.approx(1.012, rel=1e-12)
    assert dda.leak == 1


def test_split_follower_with_a_negative_leak():
    # a shadow TA that returns current through its resistor into w lifts the gain from ym1 above 1
    minus, plus = split_gains(30000.0, 0.8, 50.0, 0.996, leak=-1.0)
    assert abs(minus) > 1
    dda = split_follower(minus, plus, 1e3, 0.8)
    assert dda.leak == -1
    assert dda.gain == pytest.approx(30000.0, rel=1e-9)
    assert dda.pole_hz == pytest.approx(50.0, rel=1e-9)
    assert dda.follower(0.8, 1, 1e3, plus=False) == pytest.approx(minus, rel=1e-9)
    assert dda.follower(0.8, 2, 1e3) == pytest.approx(0.996 * 24000.0 / (-1 + 24000.0 + 1j * 1e3 / 50.0), rel=1e-9)


def test_split_follower_predicts_both_connections():
    # x1 and x2 feed back through ym2 alone (L = A d / 2), x3 and x4 through both minus inputs (L = A d)
    minus, plus = split_gains(300.0, 0.8, 1500.0, 1.01)
    dda = split_follower(minus, plus, 1e3, 0.8)
    assert dda.follower(0.8, 1, 1e3, plus=False) == pytest.approx(minus, rel=1e-9)
    assert dda.follower(0.8, 1, 1e3) == pytest.approx(plus, rel=1e-9)
    loop = 240.0
    assert dda.follower(0.8, 2, 1e3) == pytest.approx(1.01 * loop / (1 + loop + 1j * 1e3 / 1500.0), rel=1e-9)
    # a plus side 1% strong lifts a follower through both minus inputs above 1
    assert abs(dda.follower(0.8, 2, 1e3)) > 1


@pytest.mark.parametrize(
    "minus, plus, divider, message",
    [
        (-0.5 + 0.01j, 0.5, 0.9, None),
        (0.99 - 0.01j, 0.99, 0.9, "negative gain"),
        (-1.01 - 0.001j, 1.01, 0.9, "lag"),
        (-0.99 - 0.01j, 0.99, 0.9, "lag"),
        (-0.99 + 0.01j, -0.99, 0.9, "opposite signs"),
        (complex(math.nan, 0), 0.99, 0.9, "NaN"),
        (-0.99 + 0.01j, 0.99, 1.2, "divider"),
        (0, 0.99, 0.9, "zero"),
    ],
)
def test_split_follower_refuses_bad_figures(minus, plus, divider, message):
    if message is None:
        assert split_follower(minus, plus, 1e3, divider).loop_gain == pytest.approx(1.0, rel=1e-3)
        return
    with pytest.raises(MeasureError, match=message):
        split_follower(minus, plus, 1e3, divider)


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
