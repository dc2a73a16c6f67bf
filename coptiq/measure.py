from typing import NamedTuple

import numpy as np

TOP_CODE = 63


class MeasurementError(ValueError):
    pass


class RampFit(NamedTuple):
    max_lsb: float
    rms_lsb: float
    samples: int


# INPUT CHECKS

def _vector(values, name, shortest=1):
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values)
    except ValueError as error:
        raise MeasurementError(f"{name} is not a list of numbers: {error}") from None
    if array.dtype.kind not in "biuf":
        raise MeasurementError(f"{name} holds something other than numbers")
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if array.size < shortest:
        raise MeasurementError(f"{name} needs at least {shortest} values, not {array.size}")
    array = array.astype(float)
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinity")
    return array


def _scalar(value, name):
    if value is None:
        raise MeasurementError(f"{name} is missing")
    if isinstance(value, (str, bytes, bool)):
        raise MeasurementError(f"{name} is not a number")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is NaN or infinite")
    return number


def _codes(values, name="codes", shortest=1):
    codes = _vector(values, name, shortest)
    if np.any(codes != np.round(codes)) or np.any(codes < 0) or np.any(codes > TOP_CODE):
        raise MeasurementError(f"{name} must be whole numbers from 0 to {TOP_CODE}")
    return codes


def _same_length(first, second, names):
    if first.size != second.size:
        raise MeasurementError(f"{names[0]} has {first.size} values but {names[1]} has {second.size}")


def _line_residuals(x, y):
    if np.ptp(x) == 0:
        raise MeasurementError("every x value is the same, so no line can be fitted")
    slope, intercept = np.polyfit(x, y, 1)
    return y - (slope * x + intercept)


# FIGURES

def best_fit_deviation(x, y):
    """Largest |y - line| from the least-squares line of y against x, in y's unit."""
    x = _vector(x, "x", 3)
    y = _vector(y, "y", 3)
    _same_length(x, y, ("x", "y"))
    return float(np.max(np.abs(_line_residuals(x, y))))


def ramp_fit(codes):
    """Code error from the best-fit line of code against sample index.

    The leading run of code 0 and the trailing run of code 63 are clipped by the
    range and left out. Every sample between them is fitted in its place, so a 0
    or 63 in mid-ramp (a sparkle) counts in the error.
    """
    codes = _codes(codes)
    index = np.arange(codes.size, dtype=float)
    above_bottom = np.flatnonzero(codes > 0)
    below_top = np.flatnonzero(codes < TOP_CODE)
    first = above_bottom[0] if above_bottom.size else codes.size
    stop = below_top[-1] + 1 if below_top.size else 0
    kept = (index >= first) & (index < stop)
    if np.count_nonzero(kept) < 3:
        raise MeasurementError(f"only {np.count_nonzero(kept)} samples lie between the clipped ends, at least 3 are needed")
    error = _line_residuals(index[kept], codes[kept])
    return RampFit(float(np.max(np.abs(error))), float(np.sqrt(np.mean(error**2))), int(np.count_nonzero(kept)))


def decreasing_steps(codes):
    """Number of places where the next code is lower than the one before."""
    codes = _codes(codes)
    return int(np.count_nonzero(np.diff(codes) < 0))


def _endpoint_lsb(thresholds):
    thresholds = _vector(thresholds, "thresholds", 3)
    lsb = (thresholds[-1] - thresholds[0]) / (thresholds.size - 1)
    if lsb <= 0:
        raise MeasurementError("the last threshold is not later than the first, so the LSB is not positive")
    return thresholds, lsb


def dnl_from_thresholds(thresholds):
    """DNL in LSB of each step between consecutive stage thresholds.

    The LSB is the endpoint-fitted mean step, (last - first) / (count - 1).
    Returns the DNL array, its largest and its smallest value.
    """
    thresholds, lsb = _endpoint_lsb(thresholds)
    dnl = np.diff(thresholds) / lsb - 1.0
    return dnl, float(np.max(dnl)), float(np.min(dnl))


def inl_from_thresholds(thresholds):
    """Endpoint-corrected INL in LSB of each stage threshold, and its largest magnitude.

    The line through the first and last thresholds is the reference, so both ends read 0.
    """
    thresholds, lsb = _endpoint_lsb(thresholds)
    inl = (thresholds - thresholds[0]) / lsb - np.arange(thresholds.size)
    return inl, float(np.max(np.abs(inl)))


class StepProfile(NamedTuple):
    mean: float
    spread: float  # largest |step / mean - 1|
    first_last: float  # mean of the first eight steps over the mean of the last eight


def step_profile(steps, group=8):
    """Line-average step, the largest deviation of one step from it, and first eight against last eight."""
    steps = _vector(steps, "steps", 2 * group)
    mean = float(np.mean(steps))
    last = float(np.mean(steps[-group:]))
    if mean <= 0 or last <= 0:
        raise MeasurementError("the steps have no positive mean")
    return StepProfile(mean, float(np.max(np.abs(steps / mean - 1.0))), float(np.mean(steps[:group])) / last)


def wake_time(times, codes, pd_fall, settle_count=1):
    """Time from PD falling to the first code after which every code stays within 1 LSB of settled.

    times are the instants at which the codes appear. The settled code is the
    median of the last settle_count codes of the run. Only codes after PD falls
    count, so a code held at reset cannot pass for a settled one.
    """
    times = _vector(times, "times")
    codes = _codes(codes)
    _same_length(times, codes, ("times", "codes"))
    if np.any(np.diff(times) <= 0):
        raise MeasurementError("times must increase")
    pd_fall = _scalar(pd_fall, "pd_fall")
    settle_count = _scalar(settle_count, "settle_count")
    if settle_count != int(settle_count) or settle_count < 1:
        raise MeasurementError("settle_count must be a whole number of at least 1")
    settle_count = int(settle_count)

    awake = times > pd_fall
    if np.count_nonzero(awake) < settle_count:
        raise MeasurementError(f"fewer than {settle_count} codes appear after PD falls")
    times, codes = times[awake], codes[awake]
    settled = np.median(codes[-settle_count:])

    # LAST RUN WITHIN 1 LSB
    outside = np.flatnonzero(np.abs(codes - settled) > 1.0)
    first = outside[-1] + 1 if outside.size else 0
    if first == codes.size:
        raise MeasurementError("the last code is more than 1 LSB from the settled code")
    return float(times[first] - pd_fall)
