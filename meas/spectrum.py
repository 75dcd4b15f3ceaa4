"""Tone amplitudes, THD and tone rejection from an ngspice transient."""

import math

import numpy as np

from .checks import increasing, real_axis, same_length
from .errors import MeasureError

POINTS_PER_PERIOD = 64

# Linear interpolation loses about (2 pi f h)^2 / 12 of a tone at step h, so we
# refuse records that step coarser than this. At 20 points it is under 1%.
MIN_RECORD_POINTS_PER_PERIOD = 20


def amplitude(t, v, f, periods=None, settle=None, base=None):
    """Peak amplitude of the component at f (a number or a sequence of them).

    The window is the end of the record and holds a whole number of periods of
    base, which defaults to f itself or to the lowest of several frequencies.
    Every f must be a whole multiple of base.
    """
    values = np.abs(phasor(t, v, f, periods, settle, base))
    return float(values) if np.ndim(f) == 0 else values


def phasor(t, v, f, periods=None, settle=None, base=None):
    """Complex amplitude of the component at f, a e^(jp) for a sin(2 pi f t + p), over amplitude()'s window.

    The phase is taken at the window's start, so two signals of one record can be compared.
    """
    frequencies = np.atleast_1d(np.asarray(f, dtype=float))
    single = np.ndim(f) == 0
    if len(frequencies) == 0 or not np.all(np.isfinite(frequencies)) or np.any(frequencies <= 0):
        raise MeasureError("tone frequencies must be positive numbers")
    base = float(frequencies.min() if base is None else base)
    if not math.isfinite(base) or base <= 0:
        raise MeasureError(f"base frequency {base} is not positive")
    multiples = frequencies / base
    if np.any(np.abs(multiples - np.round(multiples)) > 1e-6 * multiples):
        raise MeasureError(f"tones {frequencies.tolist()} are not whole multiples of {base:g} Hz")

    t = real_axis(t, "time")
    v = real_axis(v, "signal")
    same_length(t, v, "time and signal")
    if len(t) < 2:
        raise MeasureError("the transient holds fewer than 2 points")
    increasing(t, "time")

    start, stop, periods = _window(t, base, periods, settle)
    f_max = frequencies.max()
    _check_resolution(t, start, stop, f_max)

    # uniform resampling over whole periods
    per_period = math.ceil(POINTS_PER_PERIOD * f_max / base)
    count = periods * per_period
    grid = start + (stop - start) * np.arange(count) / count
    resampled = np.interp(grid, t, v)

    phase = 2 * np.pi * np.outer(frequencies, grid - start)
    cosine = resampled @ np.cos(phase).T
    sine = resampled @ np.sin(phase).T
    phasors = 2 / count * (sine + 1j * cosine)
    return complex(phasors[0]) if single else phasors


def thd(t, v, f0, harmonics=9, settle=None):
    """Total harmonic distortion in percent, harmonics 2 to N over the fundamental."""
    if int(harmonics) != harmonics or harmonics < 2:
        raise MeasureError(f"harmonics must be a whole number of at least 2, not {harmonics}")
    tones = f0 * np.arange(1, int(harmonics) + 1)
    amplitudes = amplitude(t, v, tones, settle=settle, base=f0)
    fundamental = amplitudes[0]
    _check_not_zero(v, fundamental, f0)
    return float(100 * np.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental)


def rejection_db(t, v, f_pass, f_stop_list, base, settle=None):
    """Smallest ratio, in dB, of the pass tone to a stop tone, and that stop frequency."""
    stops = [float(f) for f in np.atleast_1d(f_stop_list)]
    if not stops:
        raise MeasureError("no stop-band tone given")
    amplitudes = amplitude(t, v, [f_pass] + stops, settle=settle, base=base)
    _check_not_zero(v, amplitudes[0], f_pass)
    if np.any(amplitudes[1:] == 0):
        raise MeasureError("a stop-band tone has exactly zero amplitude, so its rejection is unbounded")
    ratios = 20 * np.log10(amplitudes[0] / amplitudes[1:])
    worst = int(np.argmin(ratios))
    return float(ratios[worst]), stops[worst]


def _window(t, base, periods, settle):
    period = 1 / base
    first = t[0] if settle is None else max(t[0], float(settle))
    if not math.isfinite(first):
        raise MeasureError(f"settle time {settle} is not a number")
    available = (t[-1] - first) / period
    fits = math.floor(available + 1e-9)
    if periods is None:
        periods = fits
    elif int(periods) != periods:
        raise MeasureError(f"periods must be a whole number, not {periods}")
    elif periods > fits:
        raise MeasureError(
            f"{periods} periods of {base:g} Hz asked for, but only {available:.3g} fit after {first:.6g} s"
        )
    periods = int(periods)
    if periods < 2:
        raise MeasureError(
            f"{available:.3g} periods of {base:g} Hz after {first:.6g} s, at least 2 whole periods are needed"
        )
    stop = t[-1]
    start = max(stop - periods * period, t[0])
    return start, stop, periods


def _check_resolution(t, start, stop, f_max):
    inside = (t >= start) & (t <= stop)
    first = max(int(np.argmax(inside)) - 1, 0)
    last = len(t) - 1 - int(np.argmax(inside[::-1]))
    largest = np.max(np.diff(t[first:last + 1]))
    if largest * f_max * MIN_RECORD_POINTS_PER_PERIOD > 1:
        raise MeasureError(
            f"time step of {largest:.3g} s in the window is too coarse for {f_max:g} Hz, "
            f"the record needs at most {1 / (MIN_RECORD_POINTS_PER_PERIOD * f_max):.3g} s"
        )


def _check_not_zero(v, value, f):
    # Interpolation on a non-uniform grid alone leaves about 1e-6 of the swing in
    # every bin, so we take a tone under 1e-4 of the swing as absent.
    swing = 0.5 * (np.max(v) - np.min(v))
    if swing == 0 or not value > 1e-4 * swing:
        raise MeasureError(f"no component at {f:g} Hz in the signal")
