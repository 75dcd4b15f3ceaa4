"""Settling time of a start-up transient against the operating point it must reach."""

import numpy as np

from .checks import increasing, real_axis, same_length
from .errors import MeasureError


def settle_time(t, v, target, tol, tail=0.1):
    """Time after which |v - target| stays within tol.

    The error must stay within tol over the last share `tail` of the run, so a trace that
    latches or never settles fails rather than giving a short time. The time is the last
    point where the error falls through tol, interpolated.
    """
    t = real_axis(t, "time")
    v = real_axis(v, "trace")
    same_length(t, v, "time and trace")
    if len(t) < 10:
        raise MeasureError(f"{len(t)} time points, at least 10 are needed")
    increasing(t, "time")
    if not tol > 0:
        raise MeasureError(f"tolerance must be positive, not {tol:g}")
    if not 0 < tail < 1:
        raise MeasureError(f"tail share must lie between 0 and 1, not {tail:g}")

    error = np.abs(v - target)
    end = t[-1] - tail * (t[-1] - t[0])
    last = error[t >= end]
    if np.max(last) > tol:
        raise MeasureError(
            f"not settled: the error reaches {1e3 * np.max(last):.3g} mV over the last "
            f"{100 * tail:g}% of the run ({1e3 * end:.4g} to {1e3 * t[-1]:.4g} ms), against {1e3 * tol:g} mV"
        )

    outside = np.nonzero(error > tol)[0]
    if len(outside) == 0:
        return float(t[0])
    index = outside[-1]
    e0, e1 = error[index], error[index + 1]
    return float(t[index] + (t[index + 1] - t[index]) * (e0 - tol) / (e0 - e1))
