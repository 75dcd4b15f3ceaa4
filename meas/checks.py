"""Input checks shared by the measurements."""

import numpy as np

from .errors import MeasureError


def real_axis(values, what):
    values = np.asarray(values)
    if np.iscomplexobj(values):
        if np.any(values.imag != 0):
            raise MeasureError(f"{what} has an imaginary part")
        values = values.real
    return _finite(values.astype(float), what)


def samples(values, what):
    values = np.asarray(values)
    if not np.issubdtype(values.dtype, np.number) or np.issubdtype(values.dtype, np.bool_):
        raise MeasureError(f"{what} is not numeric")
    if np.iscomplexobj(values):
        return _finite(values.astype(complex), what)
    return _finite(values.astype(float), what)


def increasing(axis, what):
    if np.any(np.diff(axis) <= 0):
        raise MeasureError(f"{what} must increase strictly from point to point")


def same_length(first, second, names):
    if first.ndim != 1 or second.ndim != 1:
        raise MeasureError(f"{names} must be one-dimensional")
    if len(first) != len(second):
        raise MeasureError(f"{names} differ in length ({len(first)} and {len(second)})")


def _finite(values, what):
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what} holds NaN or inf")
    return values
