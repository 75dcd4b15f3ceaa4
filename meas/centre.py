"""Centre frequency, peak gain and Q of a band-pass AC response."""

from dataclasses import dataclass

import numpy as np

from .checks import increasing, real_axis, same_length, samples
from .errors import MeasureError


@dataclass(frozen=True)
class Centre:
    fc_hz: float
    q: float
    peak_gain: float


def centre(freq, h):
    freq = real_axis(freq, "frequency")
    magnitude = np.abs(samples(h, "response"))
    same_length(freq, magnitude, "frequency and response")
    if len(freq) < 5:
        raise MeasureError(f"{len(freq)} frequency points, at least 5 are needed")
    if np.any(freq <= 0):
        raise MeasureError("frequencies must be positive")
    increasing(freq, "frequency")
    if np.any(magnitude == 0):
        raise MeasureError("response is zero at some frequency")

    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        edge = "lowest" if peak == 0 else "highest"
        raise MeasureError(f"peak of |h| is at the {edge} frequency of the sweep, not a band-pass")

    log_freq = np.log10(freq)
    log_fc, peak_gain = _refine_peak(freq, magnitude, peak)

    # half-power points
    log_low = _half_power(log_freq, magnitude, peak_gain, log_fc, side=-1)
    log_high = _half_power(log_freq, magnitude, peak_gain, log_fc, side=+1)

    fc = 10.0**log_fc
    q = fc / (10.0**log_high - 10.0**log_low)
    return Centre(fc_hz=float(fc), q=float(q), peak_gain=float(peak_gain))


def _refine_peak(freq, magnitude, peak):
    """Peak frequency (log10) and gain from the three points around the largest sample.

    We fit the exact form of a second-order band-pass, f^2 / |h|^2 = a z^2 + b z + c
    with z = f^2, because a parabola in dB and log frequency is too coarse once the
    bandwidth nears the grid step. At Q = 10 on 20 points per decade the parabola
    puts the peak gain a quarter off. When the three points do not fit the
    band-pass form we fall back to the parabola.
    """
    around = slice(peak - 1, peak + 2)
    ratio = freq[around] / freq[peak]
    z = ratio**2
    g = z * (magnitude[peak] / magnitude[around]) ** 2
    a, b, c = np.linalg.solve(np.vander(z, 3), g)

    if a > 0 and c > 0:
        z_peak = np.sqrt(c / a)
        denominator = 2 * np.sqrt(a * c) + b
        if z[0] <= z_peak <= z[2] and denominator > 0:
            gain = magnitude[peak] / np.sqrt(denominator)
            if gain >= magnitude[peak]:
                return np.log10(freq[peak]) + 0.5 * np.log10(z_peak), gain

    # parabola in dB against log frequency
    x = np.log10(freq[around])
    y = 20 * np.log10(magnitude[around])
    curve = np.polyfit(x - x[1], y, 2)
    if curve[0] >= 0:
        return x[1], magnitude[peak]
    offset = np.clip(-curve[1] / (2 * curve[0]), x[0] - x[1], x[2] - x[1])
    return x[1] + offset, 10.0 ** (np.polyval(curve, offset) / 20)


def _half_power(log_freq, magnitude, peak_gain, log_fc, side):
    """Log10 of the -3 dB frequency on one side of the peak.

    We interpolate w = sqrt((peak / |h|)^2 - 1) in log frequency rather than dB.
    For a resonance w is close to a straight line through the peak, so one grid
    step across the crossing is enough even at high Q.
    """
    if side < 0:
        outer = np.nonzero(log_freq < log_fc)[0][::-1]
    else:
        outer = np.nonzero(log_freq > log_fc)[0]
    x = np.concatenate(([log_fc], log_freq[outer]))
    w = np.sqrt(np.maximum((peak_gain / np.concatenate(([peak_gain], magnitude[outer]))) ** 2 - 1, 0))

    beyond = np.nonzero(w > 1)[0]
    if len(beyond) == 0:
        edge = "below" if side < 0 else "above"
        raise MeasureError(f"no -3 dB point {edge} the peak within the sweep")
    index = beyond[0]
    fraction = (1 - w[index - 1]) / (w[index] - w[index - 1])
    return x[index - 1] + fraction * (x[index] - x[index - 1])
