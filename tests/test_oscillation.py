import math

import numpy as np
import pytest

from make_cases import time_grid
from meas.errors import MeasureError
from meas.oscillation import excursion, frequency, phase, startup, swing

F = 1013.7
W = 2 * np.pi * F
T = time_grid(10.4e-3, 1 / (300 * F), seed=21)


def test_frequency():
    f, periods = frequency(T, 0.3 + 0.05 * np.sin(W * T + 1.0))
    assert f == pytest.approx(F, rel=1e-5)
    # 10.5 periods in the record, with its first rising crossing 0.84 periods in
    assert periods == 9


def test_frequency_ignores_harmonics_and_ripple():
    v = 0.3 + 0.05 * np.sin(W * T) + 0.01 * np.sin(3 * W * T) + 0.002 * np.sin(40 * W * T)
    assert frequency(T, v)[0] == pytest.approx(F, rel=1e-4)


def test_frequency_of_a_growing_start():
    v = 0.3 + 1e-3 * np.exp(300 * T) * np.sin(W * T)
    assert frequency(T, v, level=0.3)[0] == pytest.approx(F, rel=1e-5)


@pytest.mark.parametrize(
    "v, match",
    [
        (np.full_like(T, 0.3), "no oscillation"),
        (0.3 + 0.5e-3 * np.sin(W * T), "no oscillation"),
        (0.3 + 0.02 * np.exp(-T / 0.6e-3) * np.sin(W * T), "no oscillation"),
        (0.3 + 0.02 * np.exp(-T / 2.5e-3) * np.sin(W * T), "stops"),
        (0.3 + 0.002 * np.exp(-T / 12e-3) * np.sin(W * T), "dies out"),
        (0.3 + 0.05 * np.sin(W * T / 5), "at least 2"),
    ],
)
def test_no_oscillation_raises(v, match):
    with pytest.raises(MeasureError, match=match):
        frequency(T, v)


@pytest.mark.parametrize("lead_deg", [90.0, -90.0, 179.0, -30.0])
def test_phase(lead_deg):
    reference = 0.3 + 0.04 * np.sin(W * T + 0.3) + 0.002 * np.sin(2 * W * T)
    signal = 0.3 + 0.1 * np.sin(W * T + 0.3 + math.radians(lead_deg))
    assert phase(T, reference, signal, F) == pytest.approx(lead_deg, abs=0.01)
    assert phase(T, signal, reference, F) == pytest.approx(-lead_deg, abs=0.01)


def test_phase_needs_both_signals():
    with pytest.raises(MeasureError, match="signal holds no component"):
        phase(T, np.sin(W * T), np.full_like(T, 0.3), F)
    with pytest.raises(MeasureError, match="reference holds no component"):
        phase(T, np.full_like(T, 0.3), np.sin(W * T), F)


@pytest.mark.parametrize("dc, picked", [(0.021, "high"), (-0.021, "low")])
def test_swing_and_excursion(dc, picked):
    result = swing(T, 0.3 + dc + 0.098 * np.sin(W * T + 0.4), F)
    assert result.peak == pytest.approx(0.098, rel=1e-3)
    assert result.mean == pytest.approx(0.3 + dc, abs=1e-5)
    assert excursion(result, 0.3) == pytest.approx(0.119, rel=1e-3)
    assert excursion(result, 0.3) == pytest.approx(abs(getattr(result, picked) - 0.3))


def test_swing_over_whole_periods_only():
    v = 0.3 + 0.05 * np.sin(W * T) + np.where(T < 2e-3, 0.2, 0.0)
    assert swing(T, v, F, periods=5).peak == pytest.approx(0.05, rel=1e-3)
    with pytest.raises(MeasureError, match="whole periods"):
        swing(T, v, F, periods=11)
    with pytest.raises(MeasureError, match="whole periods"):
        swing(T, v, F, periods=1)


EDGE, SIGMA, A0, FINAL = 1e-3, 250.0, 0.3e-3, 0.04
RUN = time_grid(60e-3, 1 / (200 * 1000.0), seed=22)


def van_der_pol(t, a0=A0, sigma=SIGMA, final=FINAL, edge=EDGE, f=1000.0):
    after = np.maximum(t - edge, 0)
    spread = (final / a0) ** 2 - 1
    size = final / np.sqrt(1 + spread * np.exp(-2 * sigma * after))
    return 0.3 + np.where(t >= edge, size * np.sin(2 * np.pi * f * after), 0.0)


def time_to(level, a0=A0, sigma=SIGMA, final=FINAL):
    return math.log(((final / a0) ** 2 - 1) / (1 / level**2 - 1)) / (2 * sigma)


def test_startup():
    result = startup(RUN, van_der_pol(RUN), EDGE, growth_band=(0.01, 0.1))
    assert result.time == pytest.approx(time_to(0.9), rel=2e-3)
    assert result.final == pytest.approx(FINAL, rel=1e-3)
    assert result.growth_per_s == pytest.approx(SIGMA, rel=0.01)
    assert startup(RUN, van_der_pol(RUN), EDGE, level=0.5).time == pytest.approx(time_to(0.5), rel=2e-3)


def test_startup_grows_from_its_seed():
    # ten times the seed is ln(10) / sigma earlier
    small = startup(RUN, van_der_pol(RUN), EDGE).time
    large = startup(RUN, van_der_pol(RUN, a0=10 * A0), EDGE).time
    assert small - large == pytest.approx(math.log(10) / SIGMA, rel=0.01)


@pytest.mark.parametrize(
    "v, match",
    [
        (np.full_like(RUN, 0.3), "no oscillation"),
        (0.3 + 0.02 * np.exp(-RUN / 0.6e-3) * np.sin(2e3 * np.pi * RUN), "no oscillation"),
        (van_der_pol(RUN, sigma=80.0), "not settled"),
        (van_der_pol(RUN, final=0.5e-3, a0=0.1e-3), "no oscillation"),
    ],
)
def test_startup_without_a_settled_oscillation_raises(v, match):
    with pytest.raises(MeasureError, match=match):
        startup(RUN, v, EDGE)


def test_startup_checks_its_arguments():
    with pytest.raises(MeasureError, match="outside the run"):
        startup(RUN, van_der_pol(RUN), 0.1)
    with pytest.raises(MeasureError, match="growth rate"):
        startup(RUN, van_der_pol(RUN, a0=0.02), EDGE, growth_band=(0.01, 0.1))
