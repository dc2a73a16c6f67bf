import shutil
from pathlib import Path

import numpy as np
import pytest

from coptiq.measure import MeasurementError
from coptiq.post import HOLD_OFFSET, PERIOD, VTC_HELD_HIGH, VTC_HELD_LOW, VTC_HISTORY, VTC_STEPPED, vtc

VDD = 1.2
WRITTEN = Path(__file__).parent / "cases" / "written"
SAMPLES = 47
EDGE = 20e-12                # every edge is a 20 ps ramp, so vdd/2 is crossed 10 ps after it starts
REFERENCE = 1.1e-9           # reference edge after the hold edge
DISCHARGE = 0.38e-9          # dis rises this long after the hold edge
SLOPE = 1.6e-9               # converter lag against input, s/V: a 640 ps span over 0.4 V
LOW_LAG = -22e-12            # converter lag at 0.4 V
TRIP = 0.42


def level(sample):
    """Input of benches/vtc.sp at a sample: 0.4 V, two samples a 25 mV step from 6, then the alternation."""
    if sample >= 40:
        return [0.8, 0.4, 0.4, 0.8, 0.4, 0.8, 0.8][sample - 40]
    return 0.4 + 0.025 * (max(sample - 6, 0) // 2)


def pulses(rises, falls):
    """Break points of a train of pulses, low before the first rise."""
    points = [(0.0, 0.0)]
    for rise, fall in zip(rises, falls):
        points += [(rise, 0.0), (rise + EDGE, VDD), (fall, VDD), (fall + EDGE, 0.0)]
    return points


def settling_lift(time):
    """vlift falling from its operating point to 0.2 V with a 40 ns time constant."""
    return 0.2 + 0.075 * np.exp(-time / 40e-9)


def write_vtc(name, residual=None, history=None, held=(0.60, 0.95), lift=settling_lift, swap=None):
    """A vtc.txt of known figures in tests/cases/written/NAME, which the test writes itself.

    residual and history add picoseconds to the converter lag of single samples. held gives the
    held node at samples 42 and 46, vlift settles from 0.275 to 0.2 V with lift_tau, and swap
    exchanges two columns.
    """
    residual = residual or {}
    history = history or {}
    holds = np.arange(SAMPLES) * PERIOD + HOLD_OFFSET
    lags = [LOW_LAG + SLOPE * (level(sample) - 0.4) + 1e-12 * (residual.get(sample, 0.0) + history.get(sample, 0.0))
            for sample in range(SAMPLES)]
    release = holds + 7e-9

    # chains of the first two stages: a 10 ps step from 80 ps slow and 70 ps fast cells
    traces = {
        "v(dis)": pulses(holds + DISCHARGE, holds + 5e-9),
        "v(edge_ref)": pulses(holds + REFERENCE, release),
        "v(edge_conv)": pulses(holds + REFERENCE + np.array(lags), release),
        "v(slow0)": pulses(holds + 1.2e-9, release),
        "v(slow1)": pulses(holds + 1.28e-9, release),
        "v(fast0)": pulses(holds + 1.25e-9, release),
        "v(fast1)": pulses(holds + 1.32e-9, release),
        "v(xbias.tr)": [(0.0, TRIP)],
    }

    # held node: 0.2 V above the input, but for the two samples read, changing 7 ns into each period
    top = [(0.0, level(0) + 0.2)]
    for sample in range(1, SAMPLES):
        value = {VTC_HELD_LOW: held[0], VTC_HELD_HIGH: held[1]}.get(sample, level(sample) + 0.2)
        top += [(holds[sample - 1] + 7e-9, top[-1][1]), (holds[sample - 1] + 7e-9 + EDGE, value)]
    traces["v(top_in)"] = top
    end = SAMPLES * PERIOD + 2e-9
    lift_time = np.linspace(0.0, end, 1001)
    traces["v(vlift)"] = list(zip(lift_time, lift(lift_time)))
    time = np.unique(np.concatenate([[end]] + [[point[0] for point in trace] for trace in traces.values()]))
    columns = {"time": time}
    for signal, trace in traces.items():
        instants, values = zip(*(trace + [(end, trace[-1][1])]))
        columns[signal] = np.interp(time, instants, values)
    if swap:
        columns[swap[0]], columns[swap[1]] = columns[swap[1]], columns[swap[0]]

    folder = WRITTEN / name
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    names = list(columns)
    with open(folder / "vtc.txt", "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[signal] for signal in names]), fmt="%.9e")
    return folder


# A residual of 1, -2, 1 ps on three neighbouring levels sums to zero and has no slope, so the
# fitted line is the one without it and the deviation is 2 ps.
BEND = {VTC_STEPPED[6][0]: 1.0, VTC_STEPPED[7][0]: -2.0, VTC_STEPPED[8][0]: 1.0}


def test_known_converter():
    figures = vtc(write_vtc("known", residual=BEND), VDD, VDD)
    assert figures["linearity_ps"] == pytest.approx(2.0, abs=1e-3)
    assert figures["span_ps"] == pytest.approx(640.0, abs=1e-3)
    assert figures["step_ps"] == pytest.approx(10.0, abs=1e-3)
    assert figures["code_gain"] == pytest.approx(64.0, abs=1e-2)
    # the line reaches one step of lag 32 ps above its -22 ps at 0.4 V, which is 20 mV higher
    assert figures["first_transition_v"] == pytest.approx(0.42, abs=1e-5)
    assert figures["reference_edge_ns"] == pytest.approx(1.11, abs=1e-6)
    assert figures["history_ps"] == pytest.approx(0.0, abs=1e-3)


def test_held_levels_are_read_late_against_the_trip_point():
    figures = vtc(write_vtc("held"), VDD, VDD)
    assert figures["held_margin_mv"] == pytest.approx((0.60 - TRIP) * 1e3, abs=1e-3)
    assert figures["held_headroom_mv"] == pytest.approx((VDD - 0.95) * 1e3, abs=1e-3)
    assert figures["trip_v"] == pytest.approx(TRIP)
    # within 3 mV of its reading at 322 ns once 0.075 exp(-t / 40 ns) < 3 mV, after 128.8 ns,
    # which the mid-track reading at 130 ns is the first to see
    assert figures["vlift_settle_ns"] == pytest.approx(130.0, abs=1e-6)
    assert figures["vlift_v"] == pytest.approx(0.2, abs=1e-4)


def test_a_held_node_below_the_trip_point_gives_a_negative_margin():
    figures = vtc(write_vtc("below", held=(0.39, 0.95)), VDD, VDD)
    assert figures["held_margin_mv"] == pytest.approx(-30.0, abs=1e-3)


def test_held_levels_read_before_vlift_settles_fail():
    # vlift is read mid-track up to 322 ns, where the alternation starts, and must be settled by
    # 290 ns: a 75 mV drop at 300 ns is first seen settled at 306 ns
    with pytest.raises(MeasurementError, match="vlift settles 306.0 ns"):
        vtc(write_vtc("late_lift", lift=lambda time: np.where(time < 300e-9, 0.275, 0.2)), VDD, VDD)
    vtc(write_vtc("lift_in_time", lift=lambda time: np.where(time < 280e-9, 0.275, 0.2)), VDD, VDD)
    # 4.2 mV between the last two readings, 8 ns apart
    with pytest.raises(MeasurementError, match="still moving"):
        vtc(write_vtc("moving_lift", lift=lambda time: 0.275 - 0.2 * time / 378e-9), VDD, VDD)


@pytest.mark.parametrize("history, expected", [
    ({41: 0.3, 44: -0.5, 43: 0.2, 45: -0.1}, 0.5),
    ({41: -0.3, 44: 0.5, 43: -0.2, 45: 0.1}, 0.5),
    ({41: 0.1, 44: 0.2, 43: -0.3, 45: 0.7}, 0.7),
    ({41: 0.7, 44: 0.2, 43: -0.3, 45: 0.1}, 0.7),
])
def test_history_is_the_largest_difference_of_either_sign_and_order(history, expected):
    assert {jumped for jumped, _ in VTC_HISTORY} == set(history)
    figures = vtc(write_vtc("history", history=history), VDD, VDD)
    assert figures["history_ps"] == pytest.approx(expected, abs=1e-3)


def test_a_history_error_on_the_steady_sample_counts_against_every_pair_that_uses_it():
    # sample 42 is the steady neighbour of both 41 and 44
    figures = vtc(write_vtc("steady", history={42: 0.4}), VDD, VDD)
    assert figures["history_ps"] == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("swap, message", [
    (("v(edge_ref)", "v(edge_conv)"), "does not move later"),
    (("v(slow0)", "v(fast0)"), "step is not positive"),
])
def test_swapped_edges_fail(swap, message):
    with pytest.raises(MeasurementError, match=message):
        vtc(write_vtc("swapped", swap=swap), VDD, VDD)


def test_a_missing_column_fails():
    folder = write_vtc("missing")
    text = (folder / "vtc.txt").read_text().splitlines()
    column = text[0].split().index("v(vlift)")
    rows = [line.split() for line in text]
    (folder / "vtc.txt").write_text("\n".join(" ".join(row[:column] + row[column + 1:]) for row in rows) + "\n")
    with pytest.raises(MeasurementError, match="vlift"):
        vtc(folder, VDD, VDD)


def test_no_waveform_file_fails():
    folder = WRITTEN / "empty"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    with pytest.raises(OSError):
        vtc(folder, VDD, VDD)
