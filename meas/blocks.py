"""Block figures for the real-number model: TA curve fits, follower gain and pole, admittances."""

import math
import re
from dataclasses import dataclass

import numpy as np

from .checks import increasing, real_axis, same_length, samples
from .errors import MeasureError

CURVE_ORDER = 7
MIN_CURVE_POINTS = 21


@dataclass(frozen=True)
class Curve:
    g: float
    terms: tuple
    umax: float

    def current(self, u):
        u = np.clip(np.asarray(u, dtype=float), -self.umax, self.umax)
        powers = np.vander(u, CURVE_ORDER + 1, increasing=True)[:, 1:]
        return self.g * powers @ np.concatenate(([1.0], self.terms))


@dataclass(frozen=True)
class Dda:
    loop_gain: float
    gain: float
    pole_hz: float
    balance: float
    leak: float = 1.0

    def follower(self, divider, feedback_inputs, freq, plus=True):
        """Follower gain at freq with the output on 1 or 2 minus inputs, from the plus side or from ym1."""
        loop = self.gain * divider * feedback_inputs / 2
        gain = loop / (self.leak + loop + 1j * freq / self.pole_hz)
        return self.balance * gain if plus else -gain


def fit_curve(u, current, slope=None):
    """Least-squares fit of current = g (u + a2 u^2 + ... + a7 u^7) over the whole sweep.

    The sweep must be centred on u = 0, where the fixture holds its operating point, and
    the current is taken relative to its value there, because the model holds no offset.
    With slope given, g is that slope and only a2 to a7 are fitted.
    """
    u = real_axis(u, "sweep")
    current = real_axis(current, "current")
    same_length(u, current, "sweep and current")
    if len(u) < MIN_CURVE_POINTS:
        raise MeasureError(f"{len(u)} sweep points, at least {MIN_CURVE_POINTS} are needed")
    increasing(u, "sweep")
    zero = np.nonzero(np.isclose(u, 0.0, rtol=0, atol=1e-12 + 1e-9 * np.ptp(u)))[0]
    if len(zero) != 1:
        raise MeasureError("the sweep must hold u = 0 exactly once")
    umax = min(-u[0], u[-1])
    if umax <= 0 or max(-u[0], u[-1]) > 1.01 * umax:
        raise MeasureError(f"the sweep from {u[0]:g} to {u[-1]:g} is not centred on zero")

    # fit in x = u / umax, which keeps the matrix well conditioned
    x = u / umax
    y = current - current[zero[0]]
    powers = np.vander(x, CURVE_ORDER + 1, increasing=True)[:, 1:]
    if slope is None:
        scaled, *_ = np.linalg.lstsq(powers, y, rcond=None)
        g = scaled[0] / umax
    else:
        g = float(slope)
        if not math.isfinite(g):
            raise MeasureError(f"slope is {g}")
        scaled, *_ = np.linalg.lstsq(powers[:, 1:], y - g * u, rcond=None)
        scaled = np.concatenate(([g * umax], scaled))
    if not g > 0:
        raise MeasureError(f"transconductance is {g:g}, not positive")
    terms = tuple(float(scaled[n - 1] / (g * umax**n)) for n in range(2, CURVE_ORDER + 1))
    return Curve(g=float(g), terms=terms, umax=float(umax))


def ramp_average(u, current, step):
    """The curve of a sweep that ramps up and back down, on a grid of the given step.

    The rising and the falling ramp are each interpolated onto the grid and averaged, so a
    current in proportion to du/dt (a capacitance charged by the sweep) cancels.
    """
    u = real_axis(u, "sweep")
    current = real_axis(current, "current")
    same_length(u, current, "sweep and current")
    if not (math.isfinite(step) and step > 0):
        raise MeasureError(f"grid step {step} must be positive")
    branches = []
    for sign in (1, -1):
        segment = _longest_run(np.sign(np.diff(u)) == sign)
        if segment is None:
            raise MeasureError("the sweep has no {} ramp".format("rising" if sign > 0 else "falling"))
        start, stop = segment
        branch = slice(start, stop + 2)
        order = slice(None, None, sign)
        branches.append((u[branch][order], current[branch][order]))
    low = max(branch[0][0] for branch in branches)
    high = min(branch[0][-1] for branch in branches)
    count = int(math.floor(min(-low, high) / step + 1e-9))
    if count < 1:
        raise MeasureError(f"the ramps span {low:g} to {high:g}, which holds no grid point either side of zero")
    grid = step * np.arange(-count, count + 1)
    return grid, np.mean([np.interp(grid, *branch) for branch in branches], axis=0)


def _longest_run(mask):
    best = None
    start = None
    for index, flag in enumerate(list(mask) + [False]):
        if flag and start is None:
            start = index
        elif not flag and start is not None:
            if best is None or index - 1 - start > best[1] - best[0]:
                best = (start, index - 1)
            start = None
    return best


def split_follower(minus, plus, freq, divider):
    """DDA gain, open-loop pole, leak and side balance from a follower fed back through ym2 alone.

    minus and plus are w / ym1 and w / yp1 at freq. A one-pole DDA gives
    minus = -L / (k + L + j f / f_a) with L = A d / 2, so -1 / minus = 1 + k / L + j f / (f_a L),
    and plus = -balance minus. The leak k is the DDA's own output conductance with its load, over
    the output conductance alone, and only its sign can be told from k / L: it is 1, or -1 where a
    shadow TA returns more current through its resistor into w than the output stage conducts.
    """
    if not (math.isfinite(freq) and freq > 0):
        raise MeasureError(f"frequency {freq} must be positive")
    if not (math.isfinite(divider) and 0 < divider <= 1):
        raise MeasureError(f"divider gain {divider:g} must lie in (0, 1]")
    minus, plus = (complex(value) for value in samples(np.asarray([minus, plus]), "split follower gains"))
    if minus == 0:
        raise MeasureError("the gain from ym1 is zero")
    inverse = -1 / minus
    if not inverse.real > 0 or inverse.real == 1:
        raise MeasureError(f"the gain from ym1 is {minus:.5g}, which is not a follower's negative gain")
    leak = 1.0 if inverse.real > 1 else -1.0
    # with 0 < k / L + 1 < 1, L is above 1, so the follower with k = -1 is stable
    loop = 1 / abs(inverse.real - 1)
    if not inverse.imag > 0:
        raise MeasureError(f"the gain from ym1 is {minus:.5g}, which is not the lag of a single pole")
    balance = (-plus / minus).real
    if not balance > 0:
        raise MeasureError(f"plus and minus sides have opposite signs ({plus:.5g} against {minus:.5g})")
    return Dda(loop_gain=loop, gain=2 * loop / divider, pole_hz=freq / (loop * inverse.imag), balance=balance, leak=leak)


def capacitance(admittance, freq):
    """Capacitance from the imaginary part of an admittance."""
    value = complex(samples(np.asarray([admittance]), "admittance")[0]).imag / (2 * math.pi * freq)
    if not value > 0:
        raise MeasureError(f"capacitance {value:g} F is not positive")
    return value


def resistance(admittance):
    """Resistance from the real part of an admittance."""
    conductance = complex(samples(np.asarray([admittance]), "admittance")[0]).real
    if not conductance > 0:
        raise MeasureError(f"conductance {conductance:g} S is not positive")
    return 1 / conductance


_SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """A SPICE number with its scale suffix (1.63meg, 20f); units after the suffix are ignored."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise MeasureError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * _SUFFIXES.get(match.group(2), 1.0)
