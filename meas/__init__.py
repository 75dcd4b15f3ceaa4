"""Measurements that turn ngspice output into sign-off figures."""

from .centre import Centre, centre
from .errors import MeasureError
from .loop import Margin, margins, middlebrook
from .raw import Plot, RawError, find_plot, find_plots, read_raw, vector
from .spectrum import amplitude, rejection_db, thd
from .worst import worst

__all__ = [
    "Centre",
    "Margin",
    "MeasureError",
    "Plot",
    "RawError",
    "amplitude",
    "centre",
    "find_plot",
    "find_plots",
    "margins",
    "middlebrook",
    "read_raw",
    "rejection_db",
    "thd",
    "vector",
    "worst",
]
