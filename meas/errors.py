"""Errors raised when a figure cannot be measured."""


class MeasureError(ValueError):
    """The input does not allow the measurement to be made."""
