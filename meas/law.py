"""The Q-hold law of the shadow stages and the control currents that give it."""

import math

import numpy as np

from .errors import MeasureError


def q_hold(f, f_core, q_core, q=2.0, a1_core=0.0, a2_core=0.0):
    """A1 and A2 that put the centre at f with Q held at q, from the core's own centre and Q.

    1 + A1 = (f / f_core)^2 and 1 + A2 = (q_core / q) sqrt(1 + A1) where the stages give
    nothing with their currents off. Where they still give a1_core and a2_core there (the
    shadow TAs leak at ff_hot), f_core and q_core already hold those gains, so the law
    scales them instead: 1 + A1 = (1 + a1_core)(f / f_core)^2 and
    1 + A2 = (1 + a2_core)(q_core / q) sqrt((1 + A1) / (1 + a1_core)). Either may come out
    below its core gain below f_core, where the law asks for less than the core gives.
    """
    for name, value in (("centre", f), ("f_core", f_core), ("Q_core", q_core), ("Q", q)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value:g}")
    for name, value in (("core A1", a1_core), ("core A2", a2_core)):
        if not (math.isfinite(value) and value > -1):
            raise MeasureError(f"{name} must be a number above -1, not {value:g}")
    ratio = (f / f_core) ** 2
    a1 = (1 + a1_core) * ratio - 1
    a2 = (1 + a2_core) * (q_core / q) * math.sqrt(ratio) - 1
    return a1, a2


def stage_gain(v_stage, v_out):
    """Shadow stage gain A from the stage output and vo, both phasors at a low frequency.

    va = (1 + A) vo, so A = Re(va / vo) - 1. The phasors may be one-point vectors.
    """
    values = []
    for name, value in (("stage output", v_stage), ("vo", v_out)):
        array = np.asarray(value, dtype=complex).ravel()
        if array.size != 1:
            raise MeasureError(f"{name} must be one value, not {array.size}")
        if not np.isfinite(array[0]):
            raise MeasureError(f"{name} is NaN or inf")
        values.append(complex(array[0]))
    if values[1] == 0:
        raise MeasureError("vo is zero, so the stage gain is undefined")
    return (values[0] / values[1]).real - 1


def scale_current(current, target, now, zero=0.0):
    """Control current that moves a stage from gain now to target, and whether it is out of reach.

    The stage gain is taken as a straight line in its current through zero, the gain with the
    current off, and now, the gain at current. A target at or below zero cannot be reached,
    so the current returned is zero with the flag set.
    """
    for name, value in (("target", target), ("gain", now), ("gain at zero current", zero)):
        if not math.isfinite(value):
            raise MeasureError(f"{name} must be a number, not {value}")
    if not (math.isfinite(current) and current > 0):
        raise MeasureError(f"control current must be positive, not {current:g}")
    if not now > zero:
        raise MeasureError(f"the stage gain {now:.4g} does not rise above {zero:.4g}, its value with the current off")
    if target <= zero:
        return 0.0, True
    return current * (target - zero) / (now - zero), False


def correct_centre(current, f, f_measured, f_core):
    """ictl_f corrected once from the centre it gave, so that the centre moves to f.

    The centre goes as sqrt(1 + A1) with A1 in proportion to the current on top of the core's
    own, so f^2 - f_core^2 is taken as proportional to ictl_f.
    """
    for name, value in (("current", current), ("centre", f), ("measured centre", f_measured), ("f_core", f_core)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value:g}")
    if not f_measured > f_core:
        raise MeasureError(f"measured centre {f_measured:.5g} Hz does not lie above f_core ({f_core:.5g} Hz)")
    if not f > f_core:
        raise MeasureError(f"centre {f:.5g} Hz does not lie above f_core ({f_core:.5g} Hz)")
    return current * (f**2 - f_core**2) / (f_measured**2 - f_core**2)


def correct_q(current, q, q_measured, a2, a2_core=0.0):
    """ictl_q corrected once from the Q it gave, so that Q moves to q.

    Q goes as 1 / (1 + A2) at a fixed centre, so the damping stage is asked for
    1 + A2 = (1 + a2) q_measured / q, with A2 in proportion to the current on top of a2_core,
    the stage's gain with its current off. A Q that needs less damping than the core gives is
    out of reach, and the current returned is zero with the flag set.
    """
    for name, value in (("current", current), ("Q", q), ("measured Q", q_measured)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"{name} must be positive, not {value:g}")
    target = (1 + a2) * q_measured / q - 1
    return scale_current(current, target, a2, a2_core)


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
