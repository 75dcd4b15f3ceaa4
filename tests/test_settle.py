import numpy as np
import pytest

from meas import MeasureError
from meas.settle import settle_time
from meas.tuning import q_drift

T = np.linspace(0, 0.6, 3001)


def test_exponential_settles_at_known_time():
    v = 0.3 - 0.3 * np.exp(-T / 20e-3)
    assert settle_time(T, v, 0.3, 10e-3) == pytest.approx(20e-3 * np.log(30), rel=1e-3)


def test_settling_from_above_and_below_alike():
    rising = 0.3 - 0.1 * np.exp(-T / 50e-3)
    falling = 0.3 + 0.1 * np.exp(-T / 50e-3)
    assert settle_time(T, rising, 0.3, 10e-3) == pytest.approx(settle_time(T, falling, 0.3, 10e-3))


def test_last_exit_counts_not_first_entry():
    # in the band from 100 ms, out again from 200 to 250 ms
    v = np.where(T < 0.1, 0.0, 0.3) + np.where((T > 0.2) & (T < 0.25), 0.05, 0.0)
    assert settle_time(T, v, 0.3, 10e-3) == pytest.approx(0.25, abs=1e-3)


def test_latch_after_passing_through_the_band_fails():
    v = np.minimum(0.3 * T / 30e-3, 0.59)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(T, v, 0.3, 10e-3)


def test_trace_that_never_settles_fails():
    v = 0.3 - 0.3 * np.exp(-T / 1.0)
    with pytest.raises(MeasureError, match="not settled"):
        settle_time(T, v, 0.3, 10e-3)


def test_trace_already_in_the_band_settles_at_start():
    assert settle_time(T, np.full_like(T, 0.302), 0.3, 10e-3) == 0.0


@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_garbled_trace_fails(bad):
    v = np.full_like(T, 0.3)
    v[10] = bad
    with pytest.raises(MeasureError, match="NaN or inf"):
        settle_time(T, v, 0.3, 10e-3)


def test_short_or_unordered_time_fails():
    with pytest.raises(MeasureError, match="at least 10"):
        settle_time(T[:5], T[:5], 0.3, 10e-3)
    with pytest.raises(MeasureError, match="increase"):
        settle_time(T[::-1], T, 0.3, 10e-3)


SWEEP = [(700, 2.3), (850, 2.05), (1000, 2.0), (1200, 1.95), (1350, 1.92), (1500, 1.9), (1800, 1.5)]


def test_q_interpolated_at_the_ends():
    drift, q_low, q_high = q_drift(SWEEP, 800, 1600, 2.0)
    assert q_low == pytest.approx(2.3 - 0.25 * 100 / 150)
    assert q_high == pytest.approx(1.9 - 0.4 * 100 / 300)
    assert drift == pytest.approx(100 * (q_low - q_high) / 2.0)


def test_order_of_settings_does_not_matter():
    assert q_drift(SWEEP[::-1], 800, 1600, 2.0) == q_drift(SWEEP, 800, 1600, 2.0)


def test_spread_inside_counts():
    # a dip in the middle is wider than the ends
    sweep = [(700, 2.0), (850, 2.0), (1000, 2.0), (1200, 1.5), (1350, 2.0), (1500, 2.0), (1800, 2.0)]
    assert q_drift(sweep, 800, 1600, 2.0)[0] == pytest.approx(25.0)


def test_sweep_short_of_either_end_fails():
    with pytest.raises(MeasureError, match="below 800"):
        q_drift(SWEEP[1:], 800, 1600, 2.0)
    with pytest.raises(MeasureError, match="above 1600"):
        q_drift(SWEEP[:-1], 800, 1600, 2.0)


def test_too_few_settings_inside_fails():
    with pytest.raises(MeasureError, match="at least 5"):
        q_drift([SWEEP[0], *SWEEP[2:5], SWEEP[-1]], 800, 1600, 2.0)
