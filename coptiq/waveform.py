import numpy as np

from coptiq.measure import MeasurementError, _scalar, _vector


def _trace(time, value):
    time = _vector(time, "time", 2)
    value = _vector(value, "value", 2)
    if time.size != value.size:
        raise MeasurementError(f"time has {time.size} points but value has {value.size}")
    if np.any(np.diff(time) < 0):
        raise MeasurementError("time must not decrease")
    return time, value


def crossings(time, value, level, direction):
    """Interpolated instants at which value passes level, rising or falling."""
    time, value = _trace(time, value)
    level = _scalar(level, "level")
    if direction == "rise":
        found = np.nonzero((value[:-1] < level) & (value[1:] >= level))[0]
    elif direction == "fall":
        found = np.nonzero((value[:-1] > level) & (value[1:] <= level))[0]
    else:
        raise MeasurementError(f"direction must be 'rise' or 'fall', not {direction!r}")
    step = value[found + 1] - value[found]
    return time[found] + (level - value[found]) * (time[found + 1] - time[found]) / step


def first_crossing(time, value, level, direction, start, stop):
    """The first crossing inside [start, stop); a window without one is an error."""
    start = _scalar(start, "start")
    stop = _scalar(stop, "stop")
    found = crossings(time, value, level, direction)
    found = found[(found >= start) & (found < stop)]
    if found.size == 0:
        raise MeasurementError(f"no {direction} through {level:g} between {start:g} and {stop:g}")
    return float(found[0])


def value_at(time, value, instant):
    """Value interpolated at an instant inside the trace."""
    time, value = _trace(time, value)
    instant = _scalar(instant, "instant")
    if instant < time[0] or instant > time[-1]:
        raise MeasurementError(f"{instant:g} lies outside the trace, {time[0]:g} to {time[-1]:g}")
    return float(np.interp(instant, time, value))
