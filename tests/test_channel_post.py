import math

import numpy as np
import pytest

from coptiq.measure import MeasurementError
from coptiq.post import (CAPTURE, HOLD_OFFSET, OVERLAP_ALLOWED_LSB, OVERLAP_NOISE_SIGMAS, PERIOD, arrival, channel,
                         lag_lsb)
from coptiq.segments import UNDER_RANGE_WARM_UP, channel_segments, warm_up_cycles

VDD = 1.2
STEP = 5e-12
RELEASE = 0.25e-9  # stage 1 gives its decision up this long after the capture
LINE_STEP = 10e-12  # mean step of the line, one LSB
EDGE = 20e-12       # rise time of a chain's leading edge


def chain_edge(since, edge, back):
    """A chain node that rises linearly from edge and holds the previous conversion's pulse until back."""
    rising = VDD * np.clip((since - edge) / EDGE, 0.0, 1.0)
    return np.where(since < back, VDD, rising)


def segment_file(path, first, count, code_of, current=-1e-3, decisions=(1.5e-9, 5.0e-9), lag_error=None,
                 warm_up=None):
    """A wrdata file of one channel segment: codes, enc_clk, supply current and two arbiters.

    Each conversion's converter edge trails the reference edge at stage 1 by (code + 0.5) LSB,
    plus lag_error(index) LSB for the segment's conversion index (warm-up cycles included).
    """
    warm_up = warm_up_cycles() if warm_up is None else warm_up
    holds = [(warm_up + index) * PERIOD + HOLD_OFFSET for index in range(count)]
    stop = arrival(holds[-1]) + PERIOD
    time = np.arange(0.0, stop, STEP)
    columns = {"time": time}

    # codes change 100 ps after each arrival edge
    codes = np.zeros_like(time)
    for index, hold in enumerate(holds):
        codes[time >= arrival(hold) + 100e-12] = code_of(first + index)
    for bit in range(6):
        columns[f"v(code{bit})"] = VDD * ((codes.astype(int) >> bit) & 1)

    # enc_clk rises CAPTURE after every hold edge and stays high for half a period
    phase = (time - HOLD_OFFSET - CAPTURE) % PERIOD
    columns["v(enc_clk)"] = np.where(phase < PERIOD / 2, VDD, 0.0)
    columns["i(vdd)"] = np.full_like(time, current)

    # each period's stage 1 lag, the warm-up cycles converting the first sample and the last
    # sample held on to the end
    conversion = np.clip(np.floor((time - HOLD_OFFSET) / PERIOD).astype(int), 0, None)
    samples = [first + min(max(index - warm_up, 0), count - 1) for index in range(conversion.max() + 1)]
    lag = np.array([(code_of(sample) + 0.5 + (lag_error(index) if lag_error else 0.0)) * LINE_STEP
                    for index, sample in enumerate(samples)])[conversion]

    # stage 1 decides early and stage 64 late in every period, 150 ps after the reference edge,
    # and both hold until the release, RELEASE after the next capture and a little later at 64
    for stage, delay in zip((1, 64), decisions):
        since = (time - HOLD_OFFSET) % PERIOD
        leading = delay - 150e-12
        back = CAPTURE - PERIOD + RELEASE + (0.3e-9 if stage == 64 else 0.0)
        converter_lag = lag - (stage - 1) * LINE_STEP
        columns[f"v(xchannel.xvdl.slow{stage})"] = chain_edge(since, leading, back)
        columns[f"v(xchannel.xvdl.fast{stage})"] = chain_edge(since, leading + converter_lag, back)
        decided = (since >= delay) | (since < back)
        columns[f"v(xchannel.xvdl.xstage{stage}.xarb.decision_slow)"] = np.where(decided, 0.0, VDD)
        columns[f"v(xchannel.xvdl.xstage{stage}.xarb.decision_fast)"] = np.full_like(time, VDD)

    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, table, fmt="%.6e")
    return path


def write_ramp(tmp_path, code_of, under_range=(61, 0), **keywords):
    """The four ramp segments and the under-range run, whose two samples read under_range."""
    waves = [
        segment_file(tmp_path / f"segment{index}.txt", first, count, code_of, **keywords)
        for index, (first, count) in enumerate(channel_segments())
    ]
    waves.append(segment_file(tmp_path / "under_range.txt", 0, 2, lambda sample: under_range[sample],
                              warm_up=UNDER_RANGE_WARM_UP, **keywords))
    return waves


def test_segments_cover_the_ramp_with_one_shared_sample():
    segments = channel_segments()
    assert segments[0] == (0, 17)
    assert len(segments) == 4
    assert segments[-1][0] + segments[-1][1] == 64
    for (first, count), (following, _) in zip(segments, segments[1:]):
        assert first + count - 1 == following


def test_ideal_ramp_is_exact(tmp_path):
    waves = write_ramp(tmp_path, lambda sample: sample)
    figures = channel(waves, VDD, VDD)
    assert figures["code_0"] == 0 and figures["code_63"] == 63
    assert figures["decreasing_steps"] == 0
    assert figures["ramp_error_max_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert figures["segment_overlap_lsb"] == pytest.approx(-OVERLAP_ALLOWED_LSB, abs=0.01)
    assert figures["segment_overlap_codes"] == 0
    assert figures["lag_lsb_ps"] == pytest.approx(LINE_STEP * 1e12)
    assert figures["under_range_after_full"] == 0
    # 1 mA from 1.2 V is 1.2 mW, and the sign of the supply current is undone
    assert figures["power_mw"] == pytest.approx(1.2, rel=1e-3)


def test_capture_margins_follow_the_decisions(tmp_path):
    # enc_clk rises CAPTURE after a hold edge, CAPTURE - 5.0 ns after the last decision,
    # and stage 1 gives its decision up RELEASE after it
    waves = write_ramp(tmp_path, lambda sample: sample)
    figures = channel(waves, VDD, VDD)
    assert figures["capture_setup_ns"] == pytest.approx(CAPTURE * 1e9 - 5.0, abs=0.01)
    assert figures["capture_hold_ns"] == pytest.approx(RELEASE * 1e9, abs=0.01)


def test_a_stage_that_never_decides_fails(tmp_path):
    waves = write_ramp(tmp_path, lambda sample: sample)
    text = waves[1].read_text().splitlines()
    names = text[0].split()
    column = names.index("v(xchannel.xvdl.xstage64.xarb.decision_slow)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = f"{VDD:.6e}"
    waves[1].write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError, match="stage 64 makes no decision"):
        channel(waves, VDD, VDD)


def test_an_under_range_sample_that_repeats_the_code_before_it_is_read(tmp_path):
    waves = write_ramp(tmp_path, lambda sample: sample, under_range=(61, 61))
    assert channel(waves, VDD, VDD)["under_range_after_full"] == 61


def test_one_decrease_is_counted_and_fitted(tmp_path):
    # sample 40 reads 3 codes low: one decrease, and an error near 3 LSB
    waves = write_ramp(tmp_path, lambda sample: sample - 3 if sample == 40 else sample)
    figures = channel(waves, VDD, VDD)
    assert figures["decreasing_steps"] == 1
    assert 2.5 < figures["ramp_error_max_lsb"] < 3.1


# SEGMENT OVERLAP
# Segment 2 starts at sample 32, which segment 1 converts last, after its 16 other samples.
# Samples 1 to 62 have lags, which give 61 steps from one sample to the next in a segment. A
# single sample that is off by e LSB moves one of them, and their standard deviation becomes
# e sqrt(60) / 61, three of which are allowed on top of the warm-up's tenth of an LSB.

def allowed_with_one_sample_off(error):
    return OVERLAP_ALLOWED_LSB + OVERLAP_NOISE_SIGMAS * abs(error) * math.sqrt(60) / 61


@pytest.mark.parametrize("error", [0.75, -0.75])
def test_a_warm_up_error_below_one_code_is_seen_in_either_direction(tmp_path, error):
    waves = write_ramp(tmp_path, lambda sample: sample)
    segment_file(waves[2], 32, 17, lambda sample: sample, lag_error=lambda index: error if index == warm_up_cycles() else 0.0)
    figures = channel(waves, VDD, VDD)
    assert figures["segment_overlap_codes"] == 0
    assert figures["segment_overlap_allowed_lsb"] == pytest.approx(allowed_with_one_sample_off(error), abs=1e-3)
    assert figures["segment_overlap_lsb"] == pytest.approx(0.75 - allowed_with_one_sample_off(error), abs=1e-3)


def test_the_earlier_segment_of_a_pair_can_be_the_one_that_is_off(tmp_path):
    waves = write_ramp(tmp_path, lambda sample: sample)
    last = warm_up_cycles() + 16
    segment_file(waves[1], 16, 17, lambda sample: sample, lag_error=lambda index: 0.5 if index == last else 0.0)
    figures = channel(waves, VDD, VDD)
    assert figures["segment_overlap_lsb"] == pytest.approx(0.5 - allowed_with_one_sample_off(0.5), abs=1e-3)


def test_a_shared_sample_that_reads_another_code_is_counted(tmp_path):
    # the later segment reads sample 48 two codes high, and the ramp keeps the earlier reading
    waves = write_ramp(tmp_path, lambda sample: sample)
    segment_file(waves[3], 48, 16, lambda sample: sample + 2 if sample == 48 else sample)
    figures = channel(waves, VDD, VDD)
    assert figures["segment_overlap_codes"] == 2
    assert figures["segment_overlap_lsb"] == pytest.approx(2 - allowed_with_one_sample_off(2), abs=1e-3)
    assert figures["code_48"] == 48


def test_scatter_along_the_ramp_widens_the_allowance(tmp_path):
    # every other conversion reads 0.1 LSB late, so the steps alternate 0.2 LSB about their mean
    waves = write_ramp(tmp_path, lambda sample: sample, lag_error=lambda index: 0.1 * (index % 2))
    figures = channel(waves, VDD, VDD)
    assert figures["segment_overlap_allowed_lsb"] == pytest.approx(OVERLAP_ALLOWED_LSB + OVERLAP_NOISE_SIGMAS * 0.1, abs=2e-3)


def test_a_shared_sample_without_its_converter_edge_fails(tmp_path):
    waves = write_ramp(tmp_path, lambda sample: sample)
    text = waves[2].read_text().splitlines()
    column = text[0].split().index("v(xchannel.xvdl.fast1)")
    rows = [line.split() for line in text[1:]]
    for row in rows:
        row[column] = "0.000000e+00"
    waves[2].write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    with pytest.raises(MeasurementError, match="no rise"):
        channel(waves, VDD, VDD)


def test_the_lag_of_one_code_leaves_out_clipped_codes():
    # 10 ps a code from 1 to 4, with clipped codes at lags that would bend the line
    lags = [0.0, 5e-12, 15e-12, 25e-12, 35e-12, 45e-12, 700e-12]
    assert lag_lsb(lags, [0, 0, 1, 2, 3, 4, 63]) == pytest.approx(10e-12)
    # codes that fall as the lag grows, or too few inside the range, are errors
    with pytest.raises(MeasurementError):
        lag_lsb(lags, [0, 0, 4, 3, 2, 1, 63])
    with pytest.raises(MeasurementError):
        lag_lsb(lags, [0, 0, 0, 0, 63, 1, 63])


def test_missing_segment_fails(tmp_path):
    waves = write_ramp(tmp_path, lambda sample: sample)
    with pytest.raises(MeasurementError):
        channel(waves[:-1], VDD, VDD)


def test_segment_without_codes_fails(tmp_path):
    waves = write_ramp(tmp_path, lambda sample: sample)
    text = waves[3].read_text().splitlines()
    waves[3].write_text("\n".join(text[:50]) + "\n")
    with pytest.raises(MeasurementError):
        channel(waves, VDD, VDD)


def test_a_decision_after_the_capture_is_found():
    # a line too slow for the period: stage 64's edges and decision come after enc_clk
    from coptiq.post import _decision
    hold = HOLD_OFFSET
    time = np.arange(0.0, hold + 2 * PERIOD, STEP)
    edge = hold + CAPTURE + 0.1e-9
    columns = {
        "time": time,
        "v(xchannel.xvdl.slow64)": np.where(time >= edge, VDD, 0.0),
        "v(xchannel.xvdl.fast64)": np.zeros_like(time),
        "v(xchannel.xvdl.xstage64.xarb.decision_slow)": np.where(time >= edge + 0.15e-9, 0.0, VDD),
        "v(xchannel.xvdl.xstage64.xarb.decision_fast)": np.full_like(time, VDD),
    }
    found = _decision(columns, 64, VDD, hold, hold + CAPTURE + PERIOD / 2)
    assert found - (hold + CAPTURE) == pytest.approx(0.25e-9, abs=STEP)
