"""The model's node equations, linearised, solved in the frequency domain (python3 -m model.run linear)."""

import math

import numpy as np

from .run import ModelError

W1, W2, W3, W4, V1, VC1, VO, VA1, VA2 = range(9)

# the mode cell opens two of C2's fifty units in oscillator mode, as genshade.sv does
C2_OPEN_OSC = 2.0 / 50.0


def matrix(p, s, osc=False, ta4_scale=1.0, ta3_scale=1.0):
    """M x = b for the nine states at s, with b = vin times the column from input()."""
    m = np.zeros((9, 9), complex)

    def dda(row, k, half):
        gain, divider = p[f"dda{k}_gain"], p[f"dda{k}_div"]
        m[row, row] = s / (2 * math.pi * p[f"dda{k}_pole"]) + p[f"dda{k}_leak"] + gain * divider * (0.5 if half else 1.0)
        return gain * divider, p[f"dda{k}_balance"]

    loop, _ = dda(W1, 1, True)
    m[W1, VA1] = loop / 2
    loop, balance = dda(W2, 2, True)
    m[W2, V1] = -loop * balance / 2
    m[W2, VA2] = loop / 2
    for row, k in ((W3, 3), (W4, 4)):
        loop, balance = dda(row, k, False)
        m[row, VO] = -loop * balance

    m[VA1, VA1] = s * p["c_va1"] + 1 / p["ta3_ro"] + 1 / p["r_s1"]
    m[VA1, W3] = -(ta3_scale * p["ta3_g"] - s * p["ta3_cx"] + 1 / p["r_s1"])

    coupling = s * p["cc_va2"] * p["dda2_div"] / 2
    ta4 = ta4_scale * p["ta4_g"] - s * p["ta4_cx"]
    m[VA2, VA2] = s * p["c_va2"] + 1 / p["ta4_ro"] + 1 / p["r_s2"] - coupling
    m[VA2, W4] = -((-ta4 if osc else ta4) + 1 / p["r_s2"])
    m[VA2, W2] = -coupling

    m[V1, V1] = s * p["c_v1"] + 1 / p["ta1_ro"] + 1 / p["r_lead"]
    m[V1, VC1] = -1 / p["r_lead"]
    m[V1, W1] = -(p["ta1_g"] - s * p["ta1_cx"])
    m[VC1, VC1] = s * p["c1"] + 1 / p["r_lead"]
    m[VC1, V1] = -1 / p["r_lead"]
    m[VO, VO] = s * (p["c2"] * (1 - C2_OPEN_OSC if osc else 1) + p["c_vo"]) + 1 / p["ta2_ro"]
    m[VO, W2] = -(p["ta2_g"] - s * p["ta2_cx"])
    return m


def input_column(p, s):
    column = np.zeros(9, complex)
    column[W2] = p["dda2_gain"] * p["dda2_div"] * p["dda2_balance"] / 2
    column[V1] = s * p["cc_v1"]
    return column


def response(p, f, ta4_scale=1.0, ta3_scale=1.0):
    """out / vin of the filter at f."""
    s = 2j * math.pi * f
    return complex(np.linalg.solve(matrix(p, s, False, ta4_scale, ta3_scale), input_column(p, s))[W3])


def pole(p, guess, osc=False, ta4_scale=1.0, ta3_scale=1.0):
    """The root of det M(s) nearest the guess, by Newton's method on the determinant."""
    # Near a pair of poles that almost meet, the steps only halve, so the loop ends on a small
    # step rather than on a count.
    s = complex(guess)
    step = s
    for _ in range(200):
        value = np.linalg.det(matrix(p, s, osc, ta4_scale, ta3_scale))
        step_size = 1e-7 * abs(s)
        slope = (np.linalg.det(matrix(p, s + step_size, osc, ta4_scale, ta3_scale)) - value) / step_size
        if slope == 0:
            break
        step = value / slope
        s -= step
        if abs(step) < 1e-10 * abs(s):
            return s
    if abs(step) < 1e-7 * abs(s):
        return s
    raise ModelError(f"no pole found near {guess:.4g}")


def oscillator(p):
    """Natural frequency of the filter, and the oscillator's frequency and A2 where it sustains."""
    w0 = math.sqrt(p["ta1_g"] * p["ta2_g"] * (1 + p["ta3_g"] * p["r_s1"]) / (p["c1"] * p["c2"]))
    filter_pole = pole(p, complex(-w0 / 4, w0))
    low, high = 0.5 / (p["ta4_g"] * p["r_s2"]), 2.0 / (p["ta4_g"] * p["r_s2"])
    growth_low = pole(p, complex(0, w0), True, low).real
    growth_high = pole(p, complex(0, w0), True, high).real
    if not growth_low < 0 < growth_high:
        raise ModelError(f"the oscillator does not start between A2 = 0.5 and 2 (growth {growth_low:.3g} to {growth_high:.3g} /s)")
    for _ in range(100):
        middle = (low + high) / 2
        sustain = pole(p, complex(0, w0), True, middle)
        if sustain.real < 0:
            low = middle
        else:
            high = middle
        if high - low < 1e-9 * middle:
            break
    return abs(filter_pole) / (2 * math.pi), sustain.imag / (2 * math.pi), middle * p["ta4_g"] * p["r_s2"]
