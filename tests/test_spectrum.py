import numpy as np
import pytest

from make_cases import time_grid
from meas.errors import MeasureError
from meas.spectrum import amplitude, rejection_db, thd

F0 = 1000.0
W0 = 2 * np.pi * F0
T = time_grid(20e-3, 1 / (400 * F0), seed=11)


def tone(second=0.0, third=0.0, signs=(1, 1)):
    return (
        0.1
        + np.sin(W0 * T + 0.3)
        + signs[0] * second * np.sin(2 * W0 * T + 1.0)
        + signs[1] * third * np.cos(3 * W0 * T)
    )


def test_grid_is_non_uniform():
    steps = np.diff(T)
    assert steps.max() > 2 * steps.min()


def test_known_harmonics():
    assert thd(T, tone(0.02, 0.01), F0) == pytest.approx(100 * np.hypot(0.02, 0.01), abs=0.01)


def test_pure_tone():
    assert thd(T, tone(), F0) < 0.01


def test_harmonic_signs_do_not_matter():
    values = [thd(T, tone(0.02, 0.01, signs), F0) for signs in ((1, 1), (-1, 1), (1, -1), (-1, -1))]
    assert np.ptp(values) < 1e-3
    assert values[0] == pytest.approx(2.236, abs=0.01)


def test_each_harmonic_counts():
    assert thd(T, tone(0.0, 0.03), F0) == pytest.approx(3.0, abs=0.01)
    ninth = tone() + 0.04 * np.sin(9 * W0 * T)
    assert thd(T, ninth, F0) == pytest.approx(4.0, abs=0.02)
    assert thd(T, ninth, F0, harmonics=8) < 0.01


def test_amplitude():
    v = 0.3 + 0.05 * np.sin(W0 * T + 2.0) + 0.002 * np.sin(3 * W0 * T)
    assert amplitude(T, v, F0) == pytest.approx(0.05, rel=1e-3)
    assert amplitude(T, v, 3 * F0, base=F0) == pytest.approx(0.002, rel=1e-3)
    both = amplitude(T, v, [F0, 2 * F0, 3 * F0])
    assert both == pytest.approx([0.05, 0.0, 0.002], rel=1e-3, abs=1e-7)
    assert amplitude(T, v, F0, periods=2) == pytest.approx(0.05, rel=1e-3)


def test_window_is_at_the_end():
    growing = (1 - np.exp(-T / 1e-3)) * np.sin(W0 * T)
    assert amplitude(T, growing, F0, periods=2) == pytest.approx(1.0, rel=1e-3)
    early = T <= 10.5e-3
    assert amplitude(T[early], growing[early], F0, periods=2) == pytest.approx(1.0, rel=1e-3)


def test_settle_skips_the_start():
    v = np.sin(W0 * T) + 0.5 * np.exp(-T / 0.5e-3)
    assert amplitude(T, v, F0, settle=6e-3) == pytest.approx(1.0, rel=1e-3)
    assert abs(amplitude(T, v, F0) - 1.0) > 1e-3


def three_tones(gains, t):
    drive = 0.02
    tones = (100.0, 1000.0, 10000.0)
    return sum(gain * drive * np.sin(2 * np.pi * f * t + index) for index, (f, gain) in enumerate(zip(tones, gains)))


@pytest.mark.parametrize("gains, worst_hz", [((0.25, 2.0, 0.2), 100.0), ((0.2, 2.0, 0.25), 10000.0)])
@pytest.mark.parametrize("stops", [[100.0, 10000.0], [10000.0, 100.0]])
def test_rejection(gains, worst_hz, stops):
    t = time_grid(20e-3, 2e-6, seed=5)
    value, picked = rejection_db(t, three_tones(gains, t), 1000.0, stops, base=100.0)
    assert picked == worst_hz
    assert value == pytest.approx(20 * np.log10(2.0 / 0.25), abs=0.02)


def test_short_record_raises():
    t = time_grid(1.9e-3, 2e-6, seed=6)
    with pytest.raises(MeasureError, match="at least 2 whole periods"):
        thd(t, np.sin(W0 * t), F0)
    with pytest.raises(MeasureError, match="at least 2 whole periods"):
        amplitude(T, np.sin(W0 * T), F0, settle=18.5e-3)
    with pytest.raises(MeasureError, match="only"):
        amplitude(T, np.sin(W0 * T), F0, periods=21)
    t = time_grid(25e-3, 2e-6, seed=6)
    with pytest.raises(MeasureError, match="at least 2 whole periods"):
        rejection_db(t, three_tones((0.25, 2.0, 0.2), t), 1000.0, [100.0, 10000.0], base=100.0, settle=6e-3)


def test_bad_input_raises():
    v = np.sin(W0 * T)
    with pytest.raises(MeasureError, match="increase"):
        thd(T[::-1], v, F0)
    spoiled = v.copy()
    spoiled[100] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        thd(T, spoiled, F0)
    with pytest.raises(MeasureError, match="no component"):
        thd(T, np.full_like(T, 0.3), F0)
    with pytest.raises(MeasureError, match="no component"):
        thd(T, np.sin(2 * W0 * T), F0)
    with pytest.raises(MeasureError, match="multiples"):
        amplitude(T, v, [1000.0, 1500.0], base=1000.0)
    with pytest.raises(MeasureError, match="too coarse"):
        thd(T[::8], v[::8], F0)
    with pytest.raises(MeasureError, match="length"):
        thd(T, v[:-1], F0)
