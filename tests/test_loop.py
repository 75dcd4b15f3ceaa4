import numpy as np
import pytest

from make_cases import inject, log_grid, two_pole
from meas.errors import MeasureError
from meas.loop import margins, middlebrook

FREQ = log_grid(1.0, 10e6, 20)


def analytic(a0, p1, p2):
    """Unity-gain frequency and phase margin of a0 / ((1 + s/p1)(1 + s/p2))."""
    # (1 + y/p1^2)(1 + y/p2^2) = a0^2 with y = f^2
    y = np.roots([1 / (p1 * p2) ** 2, 1 / p1**2 + 1 / p2**2, 1 - a0**2])
    ugf = np.sqrt(y[y > 0][0].real)
    return ugf, 180 - np.degrees(np.arctan(ugf / p1) + np.arctan(ugf / p2))


def test_one_pole():
    s = 2j * np.pi * FREQ
    result = margins(FREQ, 1e4 / (1 + s / (2 * np.pi * 10.0)))
    assert result.pm_deg == pytest.approx(90.0, abs=0.5)
    assert result.ugf_hz == pytest.approx(1e5, rel=1e-2)
    assert result.gain_db == pytest.approx(40.0, abs=0.05)


@pytest.mark.parametrize("a0, p1, p2", [(1000.0, 100.0, 300e3), (1000.0, 100.0, 80e3), (3e4, 3.0, 40e3)])
def test_two_pole(a0, p1, p2):
    ugf, pm = analytic(a0, p1, p2)
    result = margins(FREQ, two_pole(FREQ, a0, p1, p2))
    assert result.pm_deg == pytest.approx(pm, abs=0.5)
    assert result.ugf_hz == pytest.approx(ugf, rel=1e-2)
    expected_1k = 20 * np.log10(np.abs(two_pole(1000.0, a0, p1, p2)))
    assert result.gain_db == pytest.approx(expected_1k, abs=0.05)


def test_low_margin_loop():
    # second pole below the unity-gain frequency
    ugf, pm = analytic(1e4, 10.0, 20e3)
    assert pm < 30
    result = margins(FREQ, two_pole(FREQ, 1e4, 10.0, 20e3))
    assert result.pm_deg == pytest.approx(pm, abs=0.5)
    assert result.ugf_hz == pytest.approx(ugf, rel=1e-2)


def test_first_crossing_is_taken():
    # a resonance at 1 MHz lifts |T| above 1 again after it crossed at 100 kHz
    s = 2j * np.pi * FREQ
    w = 2 * np.pi * 1e6
    peaked = two_pole(FREQ, 1000.0, 100.0, 1e9) / ((s / w) ** 2 + s / (50 * w) + 1)
    assert np.abs(peaked[FREQ == 1e6]) > 1
    result = margins(FREQ, peaked)
    assert result.ugf_hz == pytest.approx(1e5, rel=2e-2)


@pytest.mark.parametrize("ratio", [0.3 + 0.4j, 2.0 - 5.0j, -0.7 + 0.1j])
def test_middlebrook_recovers_t(ratio):
    t = two_pole(FREQ, 1000.0, 100.0, 300e3)
    r = ratio * (1 + 2j * np.pi * FREQ / (2 * np.pi * 20e3))
    tv, ti = inject(t, r)
    assert np.allclose(middlebrook(tv, ti), t, rtol=1e-9, atol=0)
    swapped = middlebrook(ti, tv)
    assert np.allclose(swapped, t, rtol=1e-9, atol=0)


def test_middlebrook_is_not_tv_alone():
    t = two_pole(FREQ, 1000.0, 100.0, 300e3)
    tv, ti = inject(t, 0.5 + 0.5j)
    assert not np.allclose(tv, t, rtol=1e-2)
    result = margins(FREQ, middlebrook(tv, ti))
    assert result.pm_deg == pytest.approx(analytic(1000.0, 100.0, 300e3)[1], abs=0.5)


def test_never_crosses_raises():
    s = 2j * np.pi * FREQ
    with pytest.raises(MeasureError, match="never falls to 1"):
        margins(FREQ, 1e9 / (1 + s / (2 * np.pi * 1.0)))
    with pytest.raises(MeasureError, match="below 1 at the lowest"):
        margins(FREQ, 0.5 / (1 + s / (2 * np.pi * 10.0)))


def test_bad_input_raises():
    t = two_pole(FREQ, 1000.0, 100.0, 300e3)
    with pytest.raises(MeasureError, match="must lie between"):
        margins(FREQ, -t)
    with pytest.raises(MeasureError, match="increase"):
        margins(FREQ[::-1], t[::-1])
    spoiled = t.copy()
    spoiled[10] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        margins(FREQ, spoiled)
    with pytest.raises(MeasureError, match="1000 Hz"):
        margins(FREQ[FREQ > 2e3], t[FREQ > 2e3] * 1e3)
    with pytest.raises(MeasureError, match="length"):
        middlebrook(t, t[:-1])


def test_sweep_past_the_dominant_pole():
    # A sweep that starts above the dominant pole sees -90 deg on a good loop and +90 deg
    # on a sign-flipped one; only the good one may give a margin.
    freq = np.logspace(4, 8, 201)
    t = two_pole(freq, 1e4, 100.0, 2e6)
    result = margins(freq, t, gain_at_hz=1e4)
    assert result.pm_deg == pytest.approx(180 - 90 - np.degrees(np.arctan(result.ugf_hz / 2e6)), abs=0.5)
    with pytest.raises(MeasureError, match="must lie between"):
        margins(freq, -t, gain_at_hz=1e4)
