"""Frequency, phase, swing and start-up of the oscillator from a transient."""

import math
from dataclasses import dataclass

import numpy as np

from .checks import increasing, real_axis, same_length
from .errors import MeasureError
from .spectrum import phasor

# A crossing counts once the signal has passed a band of this share of its half swing about the
# mid level, so ripple near the level cannot add crossings.
HYSTERESIS = 0.25


@dataclass
class Swing:
    peak: float
    mean: float
    high: float
    low: float


@dataclass
class Startup:
    time: float
    final: float
    growth_per_s: float


def _trace(t, v, what="signal"):
    t = real_axis(t, "time")
    v = real_axis(v, what)
    same_length(t, v, f"time and {what}")
    if len(t) < 10:
        raise MeasureError(f"{len(t)} time points, at least 10 are needed")
    increasing(t, "time")
    return t, v


def _after(t, v, settle):
    if settle is None:
        return t, v
    if not math.isfinite(settle):
        raise MeasureError(f"settle time {settle} is not a number")
    keep = t >= settle
    if np.count_nonzero(keep) < 10:
        raise MeasureError(f"fewer than 10 time points after {settle:g} s")
    return t[keep], v[keep]


def rising_crossings(t, v, level, band):
    """Times at which v rises through level, each after v has been below level - band."""
    times = []
    armed = False
    for index in range(1, len(v)):
        if v[index] < level - band:
            armed = True
        elif armed and v[index - 1] < level <= v[index]:
            times.append(t[index - 1] + (t[index] - t[index - 1]) * (level - v[index - 1]) / (v[index] - v[index - 1]))
            armed = False
    return np.array(times)


def frequency(t, v, settle=None, min_amplitude=1e-3, level=None):
    """Frequency from the rising crossings of a level, over the whole periods between the first and last.

    The level defaults to the middle of the highest and lowest value, which is right for a steady
    oscillation; a record that grows or decays must be given its DC level.

    The record must oscillate to its end: a half swing under min_amplitude, fewer than two whole
    periods, or a tail longer than two periods without a crossing is an error.
    """
    t, v = _after(*_trace(t, v), settle)
    half = (np.max(v) - np.min(v)) / 2
    if not half >= min_amplitude:
        raise MeasureError(f"no oscillation: the half swing is {1e3 * half:.3g} mV, under {1e3 * min_amplitude:g} mV")
    if level is None:
        level = (np.max(v) + np.min(v)) / 2
    times = rising_crossings(t, v, level, HYSTERESIS * half)
    if len(times) < 3:
        raise MeasureError(f"no oscillation: {max(len(times) - 1, 0)} whole periods in the record, at least 2 are needed")
    period = (times[-1] - times[0]) / (len(times) - 1)
    if t[-1] - times[-1] > 2 * period:
        raise MeasureError(
            f"the oscillation stops: no crossing in the last {1e3 * (t[-1] - times[-1]):.3g} ms, "
            f"{(t[-1] - times[-1]) / period:.3g} periods"
        )
    last = t >= t[-1] - period
    if not (np.max(v[last]) - np.min(v[last])) / 2 >= min_amplitude:
        raise MeasureError(f"the oscillation dies out: its last period swings under {1e3 * min_amplitude:g} mV")
    return 1 / period, len(times) - 1


def phase(t, reference, signal, f, settle=None):
    """Phase of signal against reference at f, in degrees from -180 to 180, over whole periods at the end."""
    t, reference = _trace(t, reference, "reference")
    _, signal = _trace(t, signal)
    first = phasor(t, reference, f, settle=settle)
    second = phasor(t, signal, f, settle=settle)
    for what, value, trace in (("reference", first, reference), ("signal", second, signal)):
        swing = (np.max(trace) - np.min(trace)) / 2
        if not abs(value) > 1e-3 * swing or swing == 0:
            raise MeasureError(f"the {what} holds no component at {f:g} Hz")
    return float(math.degrees(np.angle(second / first)))


def swing(t, v, f, settle=None, periods=None):
    """Peak (half the peak-to-peak), mean, highest and lowest value over whole periods of f at the end."""
    t, v = _after(*_trace(t, v), settle)
    if not (math.isfinite(f) and f > 0):
        raise MeasureError(f"frequency {f} is not positive")
    available = math.floor((t[-1] - t[0]) * f + 1e-9)
    count = available if periods is None else int(periods)
    if count < 2 or count > available:
        raise MeasureError(f"{count} periods of {f:g} Hz asked for, {available} whole periods in the record")
    start = t[-1] - count / f
    window_v = v[t >= start]
    high, low = float(np.max(window_v)), float(np.min(window_v))

    # the mean over exactly whole periods, on a uniform grid because the steps are uneven
    points = count * 256
    mean = float(np.mean(np.interp(start + (t[-1] - start) * np.arange(points) / points, t, v)))
    return Swing(peak=(high - low) / 2, mean=mean, high=high, low=low)


def excursion(result, reference):
    """Largest distance of the swing from a reference level: its DC error plus its peak."""
    return max(result.high - reference, reference - result.low)


def envelope(t, v, centre):
    """Peak of |v - centre| in each half cycle about centre, with its time.

    The stretch before the first crossing counts as one half cycle, because a start-up sits there
    at its seed; the stretch after the last crossing is cut short by the run's end and is dropped.
    """
    x = v - centre
    sign = np.signbit(x)
    edges = np.nonzero(sign[1:] != sign[:-1])[0] + 1
    bounds = np.concatenate(([0], edges))
    times, peaks = [], []
    for start, stop in zip(bounds[:-1], bounds[1:]):
        index = start + int(np.argmax(np.abs(x[start:stop])))
        times.append(t[index])
        peaks.append(abs(x[index]))
    return np.array(times), np.array(peaks)


def startup(t, v, edge, level=0.9, tail=0.1, tolerance=0.05, min_amplitude=1e-3, growth_band=None):
    """Time from edge until the envelope first reaches level times the final amplitude.

    The final amplitude is the mean envelope over the last share `tail` of the run, and every
    half cycle there must lie within tolerance of it, so a run that is still growing or has died
    out fails. The growth rate is a straight fit of the log envelope between the shares
    growth_band of the final amplitude.
    """
    t, v = _trace(t, v)
    if not t[0] <= edge < t[-1]:
        raise MeasureError(f"the mode edge at {edge:g} s lies outside the run, {t[0]:g} to {t[-1]:g} s")
    if not 0 < tail < 1 or not 0 < level < 1 or not tolerance > 0:
        raise MeasureError("tail and level must lie between 0 and 1, and the tolerance above 0")
    t, v = t[t >= edge], v[t >= edge]
    end = t[-1] - tail * (t[-1] - t[0])

    centre = float(np.max(v[t >= end]) + np.min(v[t >= end])) / 2
    times, peaks = envelope(t, v, centre)
    last = times >= end
    if np.count_nonzero(last) < 4:
        raise MeasureError(
            f"no oscillation at the end of the run: {np.count_nonzero(last)} half cycles after {1e3 * end:.4g} ms, at least 4 are needed"
        )
    final = float(np.mean(peaks[last]))
    if not final >= min_amplitude:
        raise MeasureError(f"no oscillation: the final amplitude is {1e3 * final:.3g} mV, under {1e3 * min_amplitude:g} mV")
    spread = np.max(np.abs(peaks[last] / final - 1))
    if spread > tolerance:
        raise MeasureError(
            f"the amplitude has not settled: the envelope moves {100 * spread:.3g}% about {1e3 * final:.4g} mV "
            f"over the last {100 * tail:g}% of the run, against {100 * tolerance:g}%"
        )

    target = level * final
    above = np.nonzero(peaks >= target)[0]
    first = int(above[0])
    if first == 0:
        crossing = times[0]
    else:
        t0, t1, p0, p1 = times[first - 1], times[first], peaks[first - 1], peaks[first]
        crossing = t0 + (t1 - t0) * (math.log(target) - math.log(p0)) / (math.log(p1) - math.log(p0)) if p0 > 0 else t1

    growth = math.nan
    if growth_band is not None:
        low, high = growth_band[0] * final, growth_band[1] * final
        rising = (times <= crossing) & (peaks >= low) & (peaks <= high)
        if np.count_nonzero(rising) < 4:
            raise MeasureError(
                f"{np.count_nonzero(rising)} half cycles on the way up between {1e3 * low:.3g} and {1e3 * high:.3g} mV, "
                "at least 4 are needed for the growth rate"
            )
        growth = float(np.polyfit(times[rising], np.log(peaks[rising]), 1)[0])
    return Startup(time=float(crossing - edge), final=final, growth_per_s=growth)
