"""Loop gain from a double injection, and its margins."""

from dataclasses import dataclass

import numpy as np

from .checks import increasing, real_axis, same_length, samples
from .errors import MeasureError


@dataclass(frozen=True)
class Margin:
    pm_deg: float
    ugf_hz: float
    gain_db: float
    gain_at_hz: float


def middlebrook(tv, ti):
    """Return ratio T from the voltage and current injection ratios."""
    tv = samples(tv, "voltage injection ratio").astype(complex)
    ti = samples(ti, "current injection ratio").astype(complex)
    same_length(np.atleast_1d(tv), np.atleast_1d(ti), "tv and ti")
    denominator = tv + ti + 2
    if np.any(denominator == 0):
        raise MeasureError("tv + ti + 2 is zero, the injection data are inconsistent")
    return (tv * ti - 1) / denominator


def margins(freq, t, gain_at_hz=1e3):
    freq = real_axis(freq, "frequency")
    t = samples(t, "loop gain").astype(complex)
    same_length(freq, t, "frequency and loop gain")
    if len(freq) < 2:
        raise MeasureError("the loop gain holds fewer than 2 points")
    if np.any(freq <= 0):
        raise MeasureError("frequencies must be positive")
    increasing(freq, "frequency")
    if np.any(t == 0):
        raise MeasureError("loop gain is zero at some frequency")

    log_freq = np.log10(freq)
    gain_db = 20 * np.log10(np.abs(t))
    phase_deg = np.degrees(np.unwrap(np.angle(t)))

    if gain_db[0] <= 0:
        raise MeasureError(f"|T| is {10 ** (gain_db[0] / 20):.3g} at {freq[0]:g} Hz, below 1 at the lowest frequency")

    # A negative-feedback loop starts between 0 deg (below its dominant pole) and about
    # -135 deg (past it, with the next pole near). A sign slip in the deck puts it near
    # +180 or +90 deg instead, which would otherwise read as a margin near 0 or 360 deg.
    if not -150 < phase_deg[0] < 45:
        raise MeasureError(
            f"T has a phase of {phase_deg[0]:.1f} deg at {freq[0]:g} Hz, it must lie between -150 and +45 deg there "
            "(check the injection signs)"
        )

    below = np.nonzero(gain_db < 0)[0]
    if len(below) == 0:
        raise MeasureError(f"|T| never falls to 1 up to {freq[-1]:g} Hz")
    after = below[0]
    fraction = gain_db[after - 1] / (gain_db[after - 1] - gain_db[after])
    log_ugf = log_freq[after - 1] + fraction * (log_freq[after] - log_freq[after - 1])
    phase_at_ugf = phase_deg[after - 1] + fraction * (phase_deg[after] - phase_deg[after - 1])

    if not freq[0] <= gain_at_hz <= freq[-1]:
        raise MeasureError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not hold {gain_at_hz:g} Hz")
    gain_at = np.interp(np.log10(gain_at_hz), log_freq, gain_db)

    return Margin(
        pm_deg=float(180 + phase_at_ugf),
        ugf_hz=float(10.0**log_ugf),
        gain_db=float(gain_at),
        gain_at_hz=float(gain_at_hz),
    )
