import math

import numpy as np
import pytest

from coptiq.encoder import latency
from coptiq.measure import MeasurementError
from coptiq.post import PERIOD, _average_current, arrival, code_at, settling_time

VDDD = 1.2


def code_columns(codes, spacing=PERIOD):
    """Analog code0 to code5 nodes holding one code a period, with 20 ps edges."""
    time = []
    for index in range(len(codes)):
        time += [index * spacing + 20e-12, (index + 1) * spacing]
    columns = {"time": np.array(time)}
    for bit in range(6):
        levels = []
        for code in codes:
            level = VDDD if (code >> bit) & 1 else 0.0
            levels += [level, level]
        columns[f"v(code{bit})"] = np.array(levels)
    return columns


# CODE READOUT

@pytest.mark.parametrize("code", [0, 1, 32, 37, 62, 63])
def test_code_is_read_from_its_bits(code):
    columns = code_columns([code])
    assert code_at(columns, PERIOD / 2, VDDD) == code


def test_bit_order_is_not_swapped():
    # code0 is the least significant bit: 1 and 32 differ only in order
    columns = code_columns([1, 32])
    assert code_at(columns, PERIOD / 2, VDDD) == 1
    assert code_at(columns, 1.5 * PERIOD, VDDD) == 32


def test_code_between_levels_fails():
    columns = code_columns([5])
    columns["v(code2)"] = np.full_like(columns["v(code2)"], VDDD / 2)
    with pytest.raises(MeasurementError):
        code_at(columns, PERIOD / 2, VDDD)


def test_missing_bit_fails():
    columns = code_columns([5])
    del columns["v(code4)"]
    with pytest.raises(MeasurementError):
        code_at(columns, PERIOD / 2, VDDD)


# ARRIVAL

def test_arrival_counts_the_stated_latency():
    # capture 8.05 ns after the hold edge, then one period for each further register
    assert arrival(4e-9) == pytest.approx(4e-9 + 8.05e-9 + (latency() - 1) * PERIOD)


# SUPPLY CURRENT

def test_average_current_is_time_weighted():
    # 1 mA for the first nanosecond, 0 for the next three: 0.25 mA on average
    time = np.array([0.0, 1e-9, 1.0001e-9, 4e-9])
    columns = {"time": time, "i(vdd)": np.array([1e-3, 1e-3, 0.0, 0.0])}
    assert _average_current(columns, "i(vdd)", 0.0, 4e-9) == pytest.approx(0.25e-3, rel=1e-3)


def test_average_current_window_without_points_fails():
    columns = {"time": np.array([0.0, 1e-9]), "i(vdd)": np.array([1.0, 1.0])}
    with pytest.raises(MeasurementError):
        _average_current(columns, "i(vdd)", 2e-9, 3e-9)


# SETTLING

def test_settling_time_of_an_exponential():
    # 0.6 V settling with a 10 ns time constant from a 0.6 V error: within 1 % (6 mV)
    # once exp(-t/10 ns) < 0.01, at 46.05 ns, so the first 2 ns sample after it is 48 ns
    instants = np.arange(0, 400e-9, 2e-9)
    levels = 0.6 - 0.6 * np.exp(-instants / 10e-9)
    assert settling_time(instants, levels, 0.0) == pytest.approx(48e-9)


def test_settling_floor_of_3_mv_holds_for_small_levels():
    # a 0.1 V level with a 2 mV wobble is settled: 3 mV is wider than 1 %
    instants = np.arange(0, 100e-9, 2e-9)
    levels = 0.1 + 0.002 * np.cos(np.arange(instants.size))
    levels[-1] = 0.1
    assert settling_time(instants, levels, 0.0) == 0.0


def test_late_excursion_counts():
    instants = np.arange(10) * 1e-9
    levels = np.full(10, 0.5)
    levels[6] = 0.6
    assert settling_time(instants, levels, 0.0) == pytest.approx(7e-9)
    assert settling_time(instants, levels, 2e-9) == pytest.approx(5e-9)


def test_level_still_moving_has_no_settling_time():
    instants = np.arange(10) * 1e-9
    assert math.isinf(settling_time(instants, np.linspace(0.0, 0.9, 10), 0.0))


def test_garbled_levels_fail():
    instants = np.arange(10) * 1e-9
    with pytest.raises(MeasurementError):
        settling_time(instants, [0.5] * 9 + [math.nan], 0.0)
    with pytest.raises(MeasurementError):
        settling_time(instants, [0.5] * 9, 0.0)
