from coptiq.encoder import encode, latency
from coptiq.measure import (
    MeasurementError,
    RampFit,
    best_fit_deviation,
    decreasing_steps,
    dnl_from_thresholds,
    ramp_fit,
    wake_time,
)
from coptiq.readers import read_figures, read_wrdata

__all__ = [
    "MeasurementError",
    "RampFit",
    "best_fit_deviation",
    "decreasing_steps",
    "dnl_from_thresholds",
    "encode",
    "latency",
    "ramp_fit",
    "read_figures",
    "read_wrdata",
    "wake_time",
]
