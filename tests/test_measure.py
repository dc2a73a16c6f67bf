import math

import numpy as np
import pytest

from coptiq import measure
from coptiq.measure import (
    MeasurementError,
    best_fit_deviation,
    decreasing_steps,
    dnl_from_thresholds,
    ramp_fit,
    wake_time,
)



def garbled(size):
    """Missing, empty, NaN, infinite, text and two-dimensional stand-ins for a list of the given size."""
    with_nan = [1.0] * size
    with_nan[size // 2] = math.nan
    with_inf = [1.0] * size
    with_inf[-1] = math.inf
    return [None, [], with_nan, with_inf, ["1"] * size, "1" * size, [[1, 2]] * size]


# BEST-FIT DEVIATION
# The residual [1, -3, 2, 1, -1] is orthogonal to a constant and to x = 0..4,
# so the least-squares line of line + residual is the line itself.
X = np.arange(5.0)
RESIDUAL = np.array([1.0, -3.0, 2.0, 1.0, -1.0])


@pytest.mark.parametrize(
    "residual, expected",
    [
        (RESIDUAL, 3.0),
        (-RESIDUAL, 3.0),
        (RESIDUAL[::-1], 3.0),
        (0.5 * RESIDUAL, 1.5),
    ],
)
def test_best_fit_deviation_known(residual, expected):
    y = 0.7 * X - 4.0 + residual
    assert best_fit_deviation(X, y) == pytest.approx(expected, abs=1e-12)


def test_best_fit_deviation_worst_sign_either_way():
    # Worst is negative (-3) while the largest positive is 2, then mirrored
    assert best_fit_deviation(X, 2 * X + RESIDUAL) == pytest.approx(3.0)
    assert best_fit_deviation(X, 2 * X - RESIDUAL) == pytest.approx(3.0)


def test_best_fit_deviation_line_is_fitted_not_endpoints():
    # An endpoint line through (0, 0) and (4, 1) leaves 0 at the ends, the fit does not
    assert best_fit_deviation(X, [0.0, 0.0, 0.0, 0.0, 1.0]) == pytest.approx(0.4)


def test_best_fit_deviation_scales_with_unit():
    y = 1e-12 * (5 * X + RESIDUAL)
    assert best_fit_deviation(1e-3 * X, y) == pytest.approx(3e-12)


@pytest.mark.parametrize("bad", garbled(5))
def test_best_fit_deviation_rejects_garbled(bad):
    with pytest.raises(MeasurementError):
        best_fit_deviation(X, bad)
    with pytest.raises(MeasurementError):
        best_fit_deviation(bad, X)


def test_best_fit_deviation_rejects_bad_shapes():
    with pytest.raises(MeasurementError):
        best_fit_deviation(X, X[:4])
    with pytest.raises(MeasurementError):
        best_fit_deviation([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        best_fit_deviation([1.0, 1.0, 1.0], [1.0, 2.0, 3.0])


# RAMP FIT
def clipped_ramp():
    """64 samples: three below range, codes 1 to 59 one per sample, then clipped at 63."""
    codes = np.clip(np.arange(64) - 2, 0, 63)
    codes[62:] = 63
    return codes


def test_ramp_fit_exact_ramp_ignores_clipped_ends():
    codes = clipped_ramp()
    fit = ramp_fit(codes)
    assert fit.max_lsb == pytest.approx(0.0, abs=1e-9)
    assert fit.rms_lsb == pytest.approx(0.0, abs=1e-9)
    assert fit.samples == 59


def test_ramp_fit_known_error_positive_worst():
    # +2 at 20 with -1 on either side keeps the fitted line where it was
    codes = clipped_ramp()
    codes[19] -= 1
    codes[20] += 2
    codes[21] -= 1
    fit = ramp_fit(codes)
    assert fit.max_lsb == pytest.approx(2.0)
    assert fit.rms_lsb == pytest.approx(math.sqrt(6 / 59))


def test_ramp_fit_known_error_negative_worst():
    codes = clipped_ramp()
    codes[39] += 1
    codes[40] -= 2
    codes[41] += 1
    fit = ramp_fit(codes)
    assert fit.max_lsb == pytest.approx(2.0)
    assert fit.rms_lsb == pytest.approx(math.sqrt(6 / 59))


def test_ramp_fit_two_codes_a_sample():
    codes = np.clip(2 * np.arange(40) - 5, 0, 63)
    codes[10] += 1
    codes[11] -= 1
    codes[30] -= 1
    codes[31] += 1
    fit = ramp_fit(codes)
    assert fit.max_lsb == pytest.approx(1.0)
    assert fit.rms_lsb == pytest.approx(math.sqrt(4 / fit.samples))


@pytest.mark.parametrize("sparkle", [0, 63])
def test_ramp_fit_counts_a_sparkle_in_mid_ramp(sparkle):
    # Samples 3 to 61 are fitted, centred on 32, where the ramp reads 30. An error d there
    # leaves d (1 - 1/59) after the fit, and -d/59 at each of the other 58 samples.
    codes = clipped_ramp()
    codes[32] = sparkle
    error = sparkle - 30
    fit = ramp_fit(codes)
    assert fit.samples == 59
    assert fit.max_lsb == pytest.approx(abs(error) * 58 / 59)
    assert fit.rms_lsb == pytest.approx(abs(error) * math.sqrt(58) / 59)


def test_ramp_fit_drops_only_the_clipped_runs_at_the_ends():
    # a 0 just after the leading zeros and a 63 just before the trailing ones are sparkles
    codes = clipped_ramp()
    codes[4] = 0
    codes[60] = 63
    assert ramp_fit(codes).samples == 59
    codes = clipped_ramp()
    codes[:3] = 1
    codes[62:] = 58
    assert ramp_fit(codes).samples == 64


# DECREASING STEPS
@pytest.mark.parametrize(
    "codes, expected",
    [
        ([0, 1, 2, 3, 63], 0),
        ([5, 5, 5, 6], 0),
        ([0, 2, 1, 3, 2], 2),
        ([3, 2, 1], 2),
        ([1, 2, 3], 0),
        ([10, 9, 20, 19, 30, 31], 2),
        ([7], 0),
    ],
)
def test_decreasing_steps(codes, expected):
    assert decreasing_steps(codes) == expected


@pytest.mark.parametrize("bad", garbled(4) + [[1, 64], [1.5, 2]])
def test_decreasing_steps_rejects(bad):
    with pytest.raises(MeasurementError):
        decreasing_steps(bad)


# DNL FROM THRESHOLDS
def test_dnl_uniform_steps_is_zero():
    dnl, largest, smallest = dnl_from_thresholds(10e-12 * np.arange(64))
    assert dnl.shape == (63,)
    assert largest == pytest.approx(0.0, abs=1e-9)
    assert smallest == pytest.approx(0.0, abs=1e-9)


def test_dnl_known_steps():
    # Steps 10, 20, 5, 5 ps: LSB is 10 ps from the end points
    dnl, largest, smallest = dnl_from_thresholds(1e-12 * np.array([100.0, 110.0, 130.0, 135.0, 140.0]))
    np.testing.assert_allclose(dnl, [0.0, 1.0, -0.5, -0.5], atol=1e-9)
    assert largest == pytest.approx(1.0)
    assert smallest == pytest.approx(-0.5)


def test_dnl_known_steps_reversed_order():
    dnl, largest, smallest = dnl_from_thresholds([0.0, 5.0, 10.0, 30.0, 40.0])
    np.testing.assert_allclose(dnl, [-0.5, -0.5, 1.0, 0.0], atol=1e-12)
    assert largest == pytest.approx(1.0)
    assert smallest == pytest.approx(-0.5)


def test_dnl_largest_is_not_the_largest_magnitude():
    # Steps 10, 2, 14, 14: the narrow step is the worst, but largest DNL is +0.4
    dnl, largest, smallest = dnl_from_thresholds([0.0, 10.0, 12.0, 26.0, 40.0])
    np.testing.assert_allclose(dnl, [0.0, -0.8, 0.4, 0.4], atol=1e-12)
    assert largest == pytest.approx(0.4)
    assert smallest == pytest.approx(-0.8)


def test_dnl_reports_a_step_backwards():
    dnl, largest, smallest = dnl_from_thresholds([0.0, 10.0, 5.0, 30.0])
    np.testing.assert_allclose(dnl, [0.0, -1.5, 1.5])
    assert largest == pytest.approx(1.5)
    assert smallest == pytest.approx(-1.5)


@pytest.mark.parametrize("bad", garbled(5) + [[0.0, 1.0], [40.0, 20.0, 0.0], [5.0, 7.0, 5.0]])
def test_dnl_rejects(bad):
    with pytest.raises(MeasurementError):
        dnl_from_thresholds(bad)


# WAKE TIME
PD_FALL = 100e-9
TIMES = 6e-9 + 8e-9 * np.arange(30)


def wake_codes(after):
    """Code 0 up to PD falling, then the given codes, then 32 to the end."""
    awake = TIMES > PD_FALL
    codes = np.full(TIMES.size, 0)
    first = np.flatnonzero(awake)[0]
    codes[first : first + len(after)] = after
    codes[first + len(after) :] = 32
    return codes, first


def test_wake_time_known():
    codes, first = wake_codes([0, 0, 5, 20, 28, 31, 33, 32])
    # The first code within 1 LSB of 32 that stays there is the 31, five codes in
    assert TIMES[first] == pytest.approx(102e-9)
    assert wake_time(TIMES, codes, PD_FALL) == pytest.approx(42e-9)


@pytest.mark.parametrize("late", [30, 34])
def test_wake_time_late_excursion_either_side(late):
    codes, first = wake_codes([0, 31, 32, 33, late, 32, 31])
    assert wake_time(TIMES, codes, PD_FALL) == pytest.approx(TIMES[first + 5] - PD_FALL)


@pytest.mark.parametrize("edge", [31, 33])
def test_wake_time_one_lsb_is_settled_either_side(edge):
    codes, first = wake_codes([0, edge, 32, edge, 32])
    assert wake_time(TIMES, codes, PD_FALL) == pytest.approx(TIMES[first + 1] - PD_FALL)


def test_wake_time_ignores_codes_before_pd_falls():
    # Settled at 0, as the reset codes were: the wake time is the first code after PD falls
    codes = np.zeros(TIMES.size, dtype=int)
    first = np.flatnonzero(TIMES > PD_FALL)[0]
    assert wake_time(TIMES, codes, PD_FALL) == pytest.approx(TIMES[first] - PD_FALL)


def test_wake_time_settled_from_several_codes():
    codes, first = wake_codes([0, 10, 31, 32])
    codes[-3:] = [33, 32, 40]
    # The final 40 alone sets the settled code, and no code before it is near
    assert wake_time(TIMES, codes, PD_FALL) == pytest.approx(TIMES[-1] - PD_FALL)
    # The median of the last three is 33, and the final 40 is more than 1 LSB from it
    with pytest.raises(MeasurementError):
        wake_time(TIMES, codes, PD_FALL, settle_count=3)
    codes[-1] = 33
    assert wake_time(TIMES, codes, PD_FALL, settle_count=3) == pytest.approx(TIMES[first + 3] - PD_FALL)


@pytest.mark.parametrize("bad", garbled(TIMES.size))
def test_wake_time_rejects_codes(bad):
    with pytest.raises(MeasurementError):
        wake_time(TIMES, bad, PD_FALL)


@pytest.mark.parametrize("bad", garbled(TIMES.size))
def test_wake_time_rejects_times(bad):
    codes, _ = wake_codes([0, 32])
    with pytest.raises(MeasurementError):
        wake_time(bad, codes, PD_FALL)


@pytest.mark.parametrize("bad", [None, "100n", math.nan, [1.0, 2.0]])
def test_wake_time_rejects_pd_fall(bad):
    codes, _ = wake_codes([0, 32])
    with pytest.raises(MeasurementError):
        wake_time(TIMES, codes, bad)


def test_wake_time_rejects_inconsistent_runs():
    codes, _ = wake_codes([0, 32])
    with pytest.raises(MeasurementError):
        wake_time(TIMES[::-1], codes, PD_FALL)
    with pytest.raises(MeasurementError):
        wake_time(TIMES[:-1], codes, PD_FALL)
    with pytest.raises(MeasurementError):
        wake_time(TIMES, codes, TIMES[-1] + 1e-9)
    with pytest.raises(MeasurementError):
        wake_time(TIMES, codes, PD_FALL, settle_count=0)


# ENDPOINT INL AND STEP PROFILE

def test_inl_of_a_bowed_line():
    thresholds = np.arange(9.0) * 10.0
    thresholds[4] += 5.0  # half an LSB late in the middle
    inl, worst = measure.inl_from_thresholds(thresholds)
    assert inl[0] == pytest.approx(0) and inl[-1] == pytest.approx(0)
    assert worst == pytest.approx(0.5)
    assert inl[4] == pytest.approx(0.5)


def test_inl_takes_the_largest_magnitude_in_either_order():
    early = np.arange(9.0) * 10.0
    early[2] -= 7.0
    early[6] += 3.0
    late = early.copy()
    late[2], late[6] = 20.0 + 3.0, 60.0 - 7.0
    assert measure.inl_from_thresholds(early)[1] == pytest.approx(0.7)
    assert measure.inl_from_thresholds(late)[1] == pytest.approx(0.7)


@pytest.mark.parametrize("bad", [None, [1.0, 2.0], [3.0, 2.0, 1.0], [0.0, float("nan"), 2.0], "abc"])
def test_inl_rejects_bad_thresholds(bad):
    with pytest.raises(MeasurementError):
        measure.inl_from_thresholds(bad)


def test_step_profile_of_a_graded_line():
    steps = np.full(64, 10.0)
    steps[:8] = 10.5
    steps[-8:] = 9.5
    steps[30] = 12.0
    profile = measure.step_profile(steps)
    assert profile.mean == pytest.approx(10.0 + 2.0 / 64)
    assert profile.spread == pytest.approx(12.0 / profile.mean - 1.0)
    assert profile.first_last == pytest.approx(10.5 / 9.5)


def test_step_profile_takes_the_largest_deviation_in_either_direction():
    low = np.full(16, 10.0)
    low[3] = 7.0
    low[9] = 12.0
    high = low.copy()
    high[3], high[9] = 12.0, 7.0
    assert measure.step_profile(low).spread == pytest.approx(measure.step_profile(high).spread)
    assert measure.step_profile(low).spread == pytest.approx(1.0 - 7.0 / (159.0 / 16))


@pytest.mark.parametrize("bad", [None, np.full(15, 10.0), np.full(16, -1.0), [10.0] * 15 + [float("inf")]])
def test_step_profile_rejects_bad_steps(bad):
    with pytest.raises(MeasurementError):
        measure.step_profile(bad)
