"""Q drift over a retuning sweep, with Q interpolated at the ends of the range."""

import numpy as np

from .errors import MeasureError

MIN_INSIDE = 5


def q_drift(settings, low, high, q_nominal):
    """Spread of Q from low to high as a share of q_nominal, in percent.

    settings is a list of (fc, q). Q at exactly low and high is interpolated, linearly in
    fc, between the settings either side, so the sweep must reach past both ends and hold
    at least MIN_INSIDE settings between them.
    """
    if not low < high:
        raise MeasureError(f"tuning range {low:g} to {high:g} Hz is empty")
    if not q_nominal > 0:
        raise MeasureError(f"nominal Q must be positive, not {q_nominal:g}")
    ordered = sorted(settings)
    fc = np.array([setting[0] for setting in ordered], dtype=float)
    q = np.array([setting[1] for setting in ordered], dtype=float)
    if len(np.unique(fc)) != len(fc):
        raise MeasureError("two settings share one centre frequency")

    if not fc[0] < low:
        raise MeasureError(f"no setting lies below {low:g} Hz (lowest centre {fc[0]:.4g} Hz)")
    if not fc[-1] > high:
        raise MeasureError(f"no setting lies above {high:g} Hz (highest centre {fc[-1]:.4g} Hz)")
    inside = (fc >= low) & (fc <= high)
    if np.count_nonzero(inside) < MIN_INSIDE:
        raise MeasureError(
            f"{np.count_nonzero(inside)} settings lie within {low:g} to {high:g} Hz, at least {MIN_INSIDE} are needed"
        )

    q_low, q_high = np.interp([low, high], fc, q)
    span = np.concatenate(([q_low], q[inside], [q_high]))
    return 100 * (np.max(span) - np.min(span)) / q_nominal, float(q_low), float(q_high)
