"""Spread of a figure over mismatch samples, with an upper confidence bound on sigma."""

import math
import re

import numpy as np

from .errors import MeasureError

# one-sided normal quantile for 95% confidence
Z_95 = 1.6448536


def read_figure(text, name, where):
    """The value printed as 'name = number' in a bench's output; exactly one must be there."""
    found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
    if len(found) != 1:
        raise MeasureError(f"{where}: {len(found)} lines give {name}, expected exactly one")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{where}: {name} is not a number: '{found[0]}'") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {name} is {value}")
    return value


def chi2_lower(k, z=Z_95):
    """Lower quantile of chi-square with k degrees of freedom (Wilson and Hilferty)."""
    h = 2 / (9 * k)
    return k * (1 - h - z * math.sqrt(h)) ** 3


def spread(values):
    values = np.asarray(values, dtype=float)
    if len(values) < 3:
        raise MeasureError(f"{len(values)} samples, at least 3 are needed")
    mean = float(np.mean(values))
    sigma = float(np.std(values, ddof=1))
    k = len(values) - 1
    sigma_upper = sigma * math.sqrt(k / chi2_lower(k))
    return dict(
        samples=len(values),
        mean=mean,
        sigma=sigma,
        sigma_upper95=sigma_upper,
        low_3sigma=mean - 3 * sigma,
        high_3sigma=mean + 3 * sigma,
        low_3sigma_upper95=mean - 3 * sigma_upper,
        high_3sigma_upper95=mean + 3 * sigma_upper,
        lowest=float(np.min(values)),
        highest=float(np.max(values)),
    )
