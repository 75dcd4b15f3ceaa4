"""The Q-hold law of the shadow stages and the control currents that give it."""

import math

from .errors import MeasureError


def q_hold(f, f_core, q_core, q=2.0):
    """A1 and A2 that put the centre at f with Q held at q, from the core's own centre and Q.

    1 + A1 = (f / f_core)^2 and 1 + A2 = (q_core / q) sqrt(1 + A1). Either may come out
    negative below f_core, where the law asks for less than the core gives.
    """
    for name, value in (("centre", f), ("f_core", f_core), ("Q_core", q_core), ("Q", q)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value:g}")
    a1 = (f / f_core) ** 2 - 1
    a2 = (q_core / q) * math.sqrt(1 + a1) - 1
    return a1, a2


def control_current(a, g, r_s, r_o, ictl_ref):
    """Control current that gives the stage gain a, and whether it was held at zero.

    The stage's TA has transconductance g at the control current ictl_ref and scales in
    proportion to its current, and it drives r_s in parallel with its own output
    resistance r_o, so a = (ictl / ictl_ref) g (r_s || r_o) at DC. A negative a cannot be
    reached, so its current is zero.
    """
    if not math.isfinite(a):
        raise MeasureError(f"stage gain must be a number, not {a}")
    for name, value in (("g", g), ("r_s", r_s), ("r_o", r_o), ("ictl_ref", ictl_ref)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value:g}")
    if a < 0:
        return 0.0, True
    load = r_s * r_o / (r_s + r_o)
    return a * ictl_ref / (g * load), False
