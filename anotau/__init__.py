"""All-pass delay section measurements"""

from anotau.allpass import (
    BAND,
    AllPassFit,
    MeasurementError,
    fit_allpass,
    group_delay,
    noise_average,
    read_wrdata,
    read_wrdata_real,
    ripple_db,
)
from anotau.trim import best_code, trim_steps

__all__ = [
    "BAND",
    "AllPassFit",
    "MeasurementError",
    "best_code",
    "fit_allpass",
    "group_delay",
    "noise_average",
    "read_wrdata",
    "read_wrdata_real",
    "ripple_db",
    "trim_steps",
]
