# -----------------------------------------------------------------------------
# __init__.py  bhal measurement package
# -----------------------------------------------------------------------------

from bhal.raw import Plot, RawFileError, last_plot, read_raw
from bhal.measure import (
    MeasureError,
    corner_frequency,
    gain_db,
    natural_frequency,
    natural_frequency_3pt,
    overshoot_percent,
    phase_crossing,
    settling_time,
    thd_percent,
    window_mean,
)

__all__ = [
    "Plot",
    "RawFileError",
    "last_plot",
    "read_raw",
    "MeasureError",
    "corner_frequency",
    "gain_db",
    "natural_frequency",
    "natural_frequency_3pt",
    "overshoot_percent",
    "phase_crossing",
    "settling_time",
    "thd_percent",
    "window_mean",
]
