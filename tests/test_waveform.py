import math

import numpy as np
import pytest

from coptiq.measure import MeasurementError
from coptiq.waveform import crossings, first_crossing, value_at

# A triangle from 0 to 1.2 V and back, 1 ns up and 1 ns down, twice:
# it passes 0.6 V rising at 0.5 and 2.5 ns and falling at 1.5 and 3.5 ns.
TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
TRIANGLE = np.array([0.0, 1.2, 0.0, 1.2, 0.0])


# CROSSINGS

def test_rising_crossings_are_interpolated():
    assert crossings(TIME, TRIANGLE, 0.6, "rise") == pytest.approx([0.5e-9, 2.5e-9], abs=1e-15)


def test_falling_crossings_are_interpolated():
    assert crossings(TIME, TRIANGLE, 0.6, "fall") == pytest.approx([1.5e-9, 3.5e-9], abs=1e-15)


def test_level_moves_the_crossing():
    # 0.3 V is a quarter of the way up, so the edge is at 0.25 ns, not 0.5 ns
    assert crossings(TIME, TRIANGLE, 0.3, "rise")[0] == pytest.approx(0.25e-9, abs=1e-15)


def test_no_crossing_gives_an_empty_array():
    assert crossings(TIME, TRIANGLE, 2.0, "rise").size == 0


def test_unknown_direction_fails():
    with pytest.raises(MeasurementError):
        crossings(TIME, TRIANGLE, 0.6, "up")


@pytest.mark.parametrize(
    "time, value",
    [
        (None, TRIANGLE),
        (TIME, None),
        ([], []),
        (TIME, TRIANGLE[:-1]),
        (TIME[::-1], TRIANGLE),
        (TIME, [0.0, math.nan, 0.0, 1.2, 0.0]),
        (TIME, ["0", "1", "0", "1", "0"]),
    ],
)
def test_garbled_trace_fails(time, value):
    with pytest.raises(MeasurementError):
        crossings(time, value, 0.6, "rise")


# FIRST CROSSING IN A WINDOW

def test_window_picks_the_second_edge():
    assert first_crossing(TIME, TRIANGLE, 0.6, "rise", 1e-9, 4e-9) == pytest.approx(2.5e-9, abs=1e-15)


def test_empty_window_fails():
    with pytest.raises(MeasurementError):
        first_crossing(TIME, TRIANGLE, 0.6, "rise", 0.6e-9, 2.4e-9)


# VALUE AT AN INSTANT

def test_value_is_interpolated():
    assert value_at(TIME, TRIANGLE, 0.25e-9) == pytest.approx(0.3)
    assert value_at(TIME, TRIANGLE, 1.25e-9) == pytest.approx(0.9)


def test_instant_outside_the_trace_fails():
    with pytest.raises(MeasurementError):
        value_at(TIME, TRIANGLE, 5e-9)
    with pytest.raises(MeasurementError):
        value_at(TIME, TRIANGLE, None)
