import numpy as np
import pytest

from make_cases import biquad, log_grid
from meas.centre import centre
from meas.errors import MeasureError

FREQ = log_grid(10.0, 100e3, 20)


@pytest.mark.parametrize("f0, q", [(1000.0, 2.0), (800.0, 2.0), (1600.0, 0.7), (1000.0, 10.0)])
def test_biquad(f0, q):
    result = centre(FREQ, biquad(FREQ, f0, q))
    assert result.fc_hz == pytest.approx(f0, rel=5e-3)
    assert result.q == pytest.approx(q, rel=2e-2)
    assert result.peak_gain == pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("q", [0.7, 2.0, 10.0])
def test_off_grid_centres(q):
    # every position of the peak between two grid points
    for f0 in np.logspace(np.log10(800), np.log10(1600), 25):
        result = centre(FREQ, biquad(FREQ, f0, q))
        assert result.fc_hz == pytest.approx(f0, rel=5e-3)
        assert result.q == pytest.approx(q, rel=2e-2)


def test_gain_and_magnitude_input():
    h = biquad(FREQ, 1234.0, 2.5)
    reference = centre(FREQ, h)
    for gain in (0.05, 3.0, -7.0):
        scaled = centre(FREQ, gain * h)
        assert scaled.fc_hz == pytest.approx(reference.fc_hz, rel=1e-9)
        assert scaled.q == pytest.approx(reference.q, rel=1e-9)
        assert scaled.peak_gain == pytest.approx(abs(gain) * reference.peak_gain, rel=1e-9)
    assert centre(FREQ, np.abs(h)) == reference
    assert centre(FREQ + 0j, h) == reference


def test_gain_and_width_are_not_swapped():
    # a broad peak and a narrow one with the same centre
    broad = centre(FREQ, biquad(FREQ, 1000.0, 1.0))
    narrow = centre(FREQ, biquad(FREQ, 1000.0, 4.0))
    assert broad.q == pytest.approx(1.0, rel=2e-2)
    assert narrow.q == pytest.approx(4.0, rel=2e-2)


def test_low_pass_raises():
    s = 2j * np.pi * FREQ
    low_pass = 1 / (1 + s / (2 * np.pi * 1000.0))
    with pytest.raises(MeasureError, match="lowest frequency"):
        centre(FREQ, low_pass)
    with pytest.raises(MeasureError, match="highest frequency"):
        centre(FREQ, 1 / low_pass)


def test_missing_half_power_point_raises():
    freq = log_grid(700.0, 100e3, 20)
    with pytest.raises(MeasureError, match="below the peak"):
        centre(freq, biquad(freq, 1000.0, 1.0))
    freq = log_grid(10.0, 1300.0, 20)
    with pytest.raises(MeasureError, match="above the peak"):
        centre(freq, biquad(freq, 1000.0, 1.0))


def test_bad_input_raises():
    h = biquad(FREQ, 1000.0, 2.0)
    for bad in (np.nan, np.inf):
        spoiled = h.copy()
        spoiled[30] = bad
        with pytest.raises(MeasureError, match="NaN or inf"):
            centre(FREQ, spoiled)
    spoiled_freq = FREQ.copy()
    spoiled_freq[3] = np.nan
    with pytest.raises(MeasureError, match="NaN or inf"):
        centre(spoiled_freq, h)
    with pytest.raises(MeasureError, match="increase"):
        centre(FREQ[::-1], h[::-1])
    swapped = FREQ.copy()
    swapped[[40, 41]] = swapped[[41, 40]]
    with pytest.raises(MeasureError, match="increase"):
        centre(swapped, h)
    with pytest.raises(MeasureError, match="length"):
        centre(FREQ, h[:-1])
    with pytest.raises(MeasureError, match="at least 5"):
        centre(FREQ[59:63], h[59:63])
    with pytest.raises(MeasureError, match="imaginary"):
        centre(FREQ + 1j, h)
