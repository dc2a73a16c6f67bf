import math
import os
import sys
from pathlib import Path

import numpy as np

from coptiq.measure import MeasurementError, best_fit_deviation, decreasing_steps, ramp_fit, wake_time
from coptiq.readers import read_columns
from coptiq.timing import (CAPTURE, HOLD_OFFSET, PERIOD, RAMP_SAMPLES, UNDER_RANGE_WARM_UP, arrival, channel_segments,
                           read_instant, segment_holds)
from coptiq.waveform import crossings, first_crossing, value_at

DISCHARGE_START = 0.22e-9  # held level is read just before the discharge starts
CODE_BITS = 6


def _columns(path):
    return read_columns(path)


def _parameter(name):
    try:
        return float(os.environ[f"SIGNOFF_{name.upper()}"])
    except (KeyError, ValueError):
        raise MeasurementError(f"SIGNOFF_{name.upper()} is not set to a number") from None


def _edge(columns, name, level, start, stop, direction="rise"):
    if name not in columns:
        raise MeasurementError(f"the waveform file has no {name}")
    return first_crossing(columns["time"], columns[name], level, direction, start, stop)


# VTC

VTC_STEPPED = [(6 + 2 * step + 1, 0.4 + 0.025 * step) for step in range(17)]
# each sample that follows a jump, and its neighbour at the same level that follows none
VTC_HISTORY = [(41, 42), (44, 42), (43, 40), (45, 46)]
# The held node rides on vlift, which falls for about 20 cycles from its operating point and
# then sits lower the higher the recent inputs. The held levels are therefore read in the
# alternation, each where vlift works against it: 0.4 V right after 0.8 V, and 0.8 V right
# after 0.4 V.
VTC_ALTERNATION = 40
VTC_HELD_LOW = 41
VTC_HELD_HIGH = 43
SETTLED_CYCLES = 4             # vlift within its settling band before the alternation


def vtc(folder, vdd, vddd):
    """Converter figures from the stepped and alternating samples of benches/vtc.sp."""
    columns = _columns(Path(folder) / "vtc.txt")
    time = columns["time"]
    half = vdd / 2

    def conversion(sample):
        hold = sample * PERIOD + HOLD_OFFSET
        reference = _edge(columns, "v(edge_ref)", half, hold, hold + 3e-9)
        converter = _edge(columns, "v(edge_conv)", half, hold, hold + 4e-9)
        return hold, reference, converter

    levels, lags = [], []
    for sample, level in VTC_STEPPED:
        _, reference, converter = conversion(sample)
        levels.append(level)
        lags.append(converter - reference)
    levels = np.array(levels)
    lags = np.array(lags)
    slope, intercept = np.polyfit(levels, lags, 1)
    if slope <= 0:
        raise MeasurementError("the converter edge does not move later with the input")

    # Vernier step of the stage after the first, in the lowest sample
    low_hold, low_reference, _ = conversion(VTC_STEPPED[0][0])
    slow_in = _edge(columns, "v(slow0)", half, low_hold, low_hold + 4e-9)
    fast_in = _edge(columns, "v(fast0)", half, low_hold, low_hold + 4e-9)
    slow_out = _edge(columns, "v(slow1)", half, low_hold, low_hold + 5e-9)
    fast_out = _edge(columns, "v(fast1)", half, low_hold, low_hold + 5e-9)
    step = (slow_out - slow_in) - (fast_out - fast_in)
    if step <= 0:
        raise MeasurementError("the Vernier step is not positive")

    # held levels at 0.4 and 0.8 V, read as the discharge is enabled, against the replica trip point
    held_low_hold = VTC_HELD_LOW * PERIOD + HOLD_OFFSET
    high_hold = VTC_HELD_HIGH * PERIOD + HOLD_OFFSET
    low_start = _edge(columns, "v(dis)", half, held_low_hold, held_low_hold + 2e-9)
    high_start = _edge(columns, "v(dis)", half, high_hold, high_hold + 2e-9)
    held_low = value_at(time, columns["v(top_in)"], low_start)
    held_high = value_at(time, columns["v(top_in)"], high_start)
    trip = value_at(time, columns["v(xbias.tr)"], held_low_hold)

    # vlift, read mid-track in every period up to the alternation, settled some cycles before it
    if "v(vlift)" not in columns:
        raise MeasurementError("the waveform file has no v(vlift)")
    instants = np.arange(VTC_ALTERNATION + 1) * PERIOD + MID_TRACK
    lift = [value_at(time, columns["v(vlift)"], instant) for instant in instants]
    lift_settled = settling_time(instants, lift, 0.0)
    if math.isinf(lift_settled):
        raise MeasurementError("vlift is still moving when the alternation starts")
    if lift_settled > instants[-1] - SETTLED_CYCLES * PERIOD:
        raise MeasurementError(f"vlift settles {lift_settled * 1e9:.1f} ns into the run, "
                               f"less than {SETTLED_CYCLES} cycles before the held levels are read")

    history = []
    for jumped, steady in VTC_HISTORY:
        _, reference, converter = conversion(jumped)
        _, steady_reference, steady_converter = conversion(steady)
        history.append(abs((converter - reference) - (steady_converter - steady_reference)))

    span = slope * 0.4
    return {
        "linearity_ps": best_fit_deviation(levels, lags) * 1e12,
        "span_ps": span * 1e12,
        "step_ps": step * 1e12,
        "code_gain": span / step,
        "first_transition_v": (step - intercept) / slope,
        "held_margin_mv": (held_low - trip) * 1e3,
        "vlift_settle_ns": lift_settled * 1e9,
        "vlift_v": value_at(time, columns["v(vlift)"], VTC_HELD_LOW * PERIOD + MID_TRACK),
        "held_headroom_mv": (vdd - held_high) * 1e3,
        "trip_v": trip,
        "reference_edge_ns": (low_reference - low_hold) * 1e9,
        "history_ps": max(history) * 1e12,
    }


# CODES

def code_at(columns, instant, vddd):
    """Binary code read from the analog code0 to code5 nodes at an instant."""
    code = 0
    for bit in range(CODE_BITS):
        name = f"v(code{bit})"
        if name not in columns:
            raise MeasurementError(f"the waveform file has no {name}")
        level = value_at(columns["time"], columns[name], instant)
        if abs(level - vddd / 2) < 0.25 * vddd:
            raise MeasurementError(f"{name} sits at {level:.3f} V at {instant:g} s, neither 0 nor 1")
        code += (level > vddd / 2) << bit
    return code


def _average_current(columns, name, start, stop):
    if name not in columns:
        raise MeasurementError(f"the waveform file has no {name}")
    time = columns["time"]
    window = (time >= start) & (time <= stop)
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"{name} has no points between {start:g} and {stop:g}")
    return float(np.trapezoid(columns[name][window], time[window]) / (time[window][-1] - time[window][0]))


# CHANNEL

ARBITER_DECISION = ("decision_slow", "decision_fast")  # equal at rest, apart by vdd once decided

# Segments that share a sample are compared by stage 1's edge lag, which shows a bias that is
# still settling long before a code moves. The warm-up may leave a tenth of an LSB. The lag read
# from the written waveform also scatters by about 0.3 ps from sample to sample along a ramp,
# though a settled channel repeats one held level to 0.01 ps, so three standard deviations of
# the change from one sample to the next are allowed on top.
OVERLAP_ALLOWED_LSB = 0.1
OVERLAP_NOISE_SIGMAS = 3


def _apart(columns, stage):
    names = [f"v(xchannel.xvdl.xstage{stage}.xarb.{node})" for node in ARBITER_DECISION]
    for name in names:
        if name not in columns:
            raise MeasurementError(f"the waveform file has no {name}")
    return np.abs(columns[names[0]] - columns[names[1]])


def _decision(columns, stage, vdd, start, stop):
    """Time at which a stage's arbiter resolves the leading edges that reach it between start and stop."""
    leading = []
    for chain in ("slow", "fast"):
        try:
            leading.append(_edge(columns, f"v(xchannel.xvdl.{chain}{stage})", vdd / 2, start, stop, "rise"))
        except MeasurementError:
            pass
    if not leading:
        raise MeasurementError(f"no leading edge reaches stage {stage} between {start:g} and {stop:g}")
    try:
        return first_crossing(columns["time"], _apart(columns, stage), vdd / 2, "rise", min(leading), stop)
    except MeasurementError:
        raise MeasurementError(f"stage {stage} makes no decision between {start:g} and {stop:g}") from None


def _release(columns, stage, vdd, start, stop):
    """Time at which a stage's arbiter gives up its decision, as both of its inputs return to rest."""
    try:
        return first_crossing(columns["time"], _apart(columns, stage), vdd / 2, "fall", start, stop)
    except MeasurementError:
        raise MeasurementError(f"stage {stage} holds its decision from {start:g} to {stop:g}") from None


def stage_one_lag(columns, vdd, hold):
    """Converter edge less reference edge at stage 1, for the conversion held at hold."""
    stop = hold + CAPTURE + PERIOD / 2
    reference = _edge(columns, "v(xchannel.xvdl.slow1)", vdd / 2, hold, stop)
    return _edge(columns, "v(xchannel.xvdl.fast1)", vdd / 2, hold, stop) - reference


def lag_lsb(lags, codes):
    """Lag of one code, from the least-squares line of code against lag over codes 1 to 62."""
    lags = np.asarray(lags, dtype=float)
    codes = np.asarray(codes, dtype=float)
    inside = (codes > 0) & (codes < 63)
    if np.count_nonzero(inside) < 3 or np.ptp(lags[inside]) == 0:
        raise MeasurementError("too few codes inside the range to read the lag of one code")
    slope = np.polyfit(lags[inside], codes[inside], 1)[0]
    if slope <= 0:
        raise MeasurementError("the codes do not rise with the converter lag")
    return 1.0 / slope


def channel(waves, vdd, vddd):
    """Ramp, power and capture figures of the channel segments, in ramp order, then the under-range run's code."""
    segments = channel_segments()
    if len(waves) != len(segments) + 1:
        raise MeasurementError(f"{len(waves)} waveform files for {len(segments)} segments and the under-range run")
    waves, under_range = waves[:-1], waves[-1]
    codes, lags = {}, {}
    shared = {first for first, _ in segments[1:]}
    overlap_lags, overlap_codes, lag_steps = [], [], []
    powers, setup, hold_margin = [], [], []
    for path, (first, count) in zip(waves, segments):
        columns = _columns(path)
        holds = segment_holds(count)
        previous = None
        for index, hold in enumerate(holds):
            code = code_at(columns, read_instant(hold), vddd)
            sample = first + index
            lag = None
            if sample in shared or 0 < code < 63:
                lag = stage_one_lag(columns, vdd, hold)
                if sample in shared and sample in lags:
                    overlap_lags.append(abs(lag - lags[sample]))
                    overlap_codes.append(abs(code - codes[sample]))
                if previous is not None:
                    lag_steps.append(lag - previous)
                lags.setdefault(sample, lag)
            previous = lag
            codes.setdefault(sample, code)
        powers.append(-_average_current(columns, "i(vdd)", holds[0], holds[-1] + PERIOD) * vdd)

        # capture: a conversion's last decision, and the first stage to give its decision up, against enc_clk
        # A line too slow for the period decides stage 64 after the capture, which reads as a
        # negative setup margin, so the search runs on to half a period past it.
        for hold in holds[:-1]:
            capture = _edge(columns, "v(enc_clk)", vdd / 2, hold + CAPTURE - 0.5e-9, hold + CAPTURE + 0.5e-9)
            setup.append(capture - _decision(columns, 64, vdd, hold, hold + CAPTURE + PERIOD / 2))
            hold_margin.append(_release(columns, 1, vdd, capture - 0.5e-9, hold + PERIOD + CAPTURE + 2e-9) - capture)

    ramp = [codes[sample] for sample in sorted(codes)]
    if len(ramp) != RAMP_SAMPLES:
        raise MeasurementError(f"the segments hold {len(ramp)} ramp samples, not {RAMP_SAMPLES}")
    if len(overlap_lags) != len(shared):
        raise MeasurementError(f"{len(overlap_lags)} of the {len(shared)} shared samples were converted by two segments")
    lsb = lag_lsb([lags[sample] for sample in sorted(lags)], [codes[sample] for sample in sorted(lags)])
    if len(lag_steps) < 3:
        raise MeasurementError("too few neighbouring samples inside the range to read the lag's scatter")
    allowed = OVERLAP_ALLOWED_LSB + OVERLAP_NOISE_SIGMAS * float(np.std(lag_steps)) / lsb
    fit = ramp_fit(ramp)
    figures = {f"code_{sample}": code for sample, code in enumerate(ramp)}
    figures.update({
        "decreasing_steps": decreasing_steps(ramp),
        "ramp_error_max_lsb": fit.max_lsb,
        "ramp_error_rms_lsb": fit.rms_lsb,
        "fitted_samples": fit.samples,
        "segment_overlap_lsb": max(overlap_lags) / lsb - allowed,
        "segment_overlap_allowed_lsb": allowed,
        "lag_lsb_ps": lsb * 1e12,
        "segment_overlap_codes": max(overlap_codes),
        "power_mw": float(np.mean(powers)) * 1e3,
        "capture_setup_ns": min(setup) * 1e9,
        "capture_hold_ns": min(hold_margin) * 1e9,
        "under_range_after_full": code_at(_columns(under_range), read_instant(segment_holds(2, UNDER_RANGE_WARM_UP)[-1]), vddd),
    })
    return figures


# WAKE

PD_WINDOW = (8e-9, 40e-9)      # power-down deck: PD high from the start, clock running
MID_TRACK = 2e-9
BIAS_LINES = ["vn", "vp", "vbn", "vbc", "vlift", "v0"]
SETTLE_FRACTION = 0.01
SETTLE_FLOOR = 3e-3
# The settled codes are the median codes of the last STILL_CYCLES cycles, which stand only if
# no bias line moves by more than STILL_TOLERANCE over them (about a quarter of an LSB on vbn
# at ss_cold, the most sensitive line). The alternating input leaves a ripple of up to 2 mV
# from one cycle to the next on vn, vp and vlift, so odd and even cycles are compared apart.
STILL_CYCLES = 6
STILL_TOLERANCE = 1e-3


def settling_time(instants, levels, start, final=None):
    """Time from start to the first instant after which every level stays within 1 % (or 3 mV) of final.

    final defaults to the last level. A level outside the band at either of the last two
    readings is still moving and has no settling time in the window, which is infinite.
    """
    instants = np.asarray(instants, dtype=float)
    levels = np.asarray(levels, dtype=float)
    if instants.size < 2 or instants.size != levels.size or not np.all(np.isfinite(levels)):
        raise MeasurementError("settling needs two or more finite levels, one for each instant")
    final = levels[-1] if final is None else float(final)
    band = max(SETTLE_FRACTION * abs(final), SETTLE_FLOOR)
    outside = np.flatnonzero(np.abs(levels - final) > band)
    if outside.size and outside[-1] >= levels.size - 2:
        return math.inf
    first = outside[-1] + 1 if outside.size else 0
    return float(instants[first] - start)


def power_down(path):
    """Supply current of each block and the pin current, averaged over the power-down deck's window."""
    columns = _columns(path)
    blocks = sorted(name for name in columns if name.startswith("vsupply_") and name.endswith("#branch"))
    if not blocks:
        raise MeasurementError(f"{path} has no block supply currents")
    supply = _average_current(columns, "vdd#branch", *PD_WINDOW)
    pin = _average_current(columns, "viref#branch", *PD_WINDOW)
    figures = {
        "pd_current_ua": (abs(supply) + abs(pin)) * 1e6,
        "pd_vdd_ua": -supply * 1e6,
        "pd_iref_ua": pin * 1e6,
    }
    currents = [_average_current(columns, name, *PD_WINDOW) for name in blocks]
    for name, current in zip(blocks, currents):
        figures[f"pd_{name[len('vsupply_'):-len('#branch')]}_ua"] = current * 1e6
    figures["pd_blocks_ua"] = sum(abs(current) for current in currents) * 1e6
    total = sum(currents)
    # every block hangs on vdd through its own source, so they must add up to the supply
    if abs(total + supply) > 1e-3 * abs(supply) + 1e-9:
        raise MeasurementError(f"the blocks draw {total * 1e6:.4g} uA but vdd gives {-supply * 1e6:.4g} uA")
    return figures


def _pd_edges(columns, vdd):
    time = columns["time"]
    if "v(pd)" not in columns:
        raise MeasurementError("the waveform file has no v(pd)")
    falls = crossings(time, columns["v(pd)"], vdd / 2, "fall")
    if falls.size != 1:
        raise MeasurementError(f"PD falls {falls.size} times, not once")
    rises = crossings(time, columns["v(pd)"], vdd / 2, "rise")
    high_from = float(rises[0]) if rises.size else float(time[0])
    return high_from, float(falls[0])


def wake_case(path, vdd, vddd):
    """Wake time of each input of one wake run, its settled codes, and when each bias line settles.

    Odd samples hold the input near code 55 and even samples the one near code 5.
    """
    columns = _columns(path)
    time = columns["time"]
    end = time[-1]
    _, pd_fall = _pd_edges(columns, vdd)
    holds = np.arange(HOLD_OFFSET, end, PERIOD)
    holds = holds[(holds > pd_fall) & (read_instant(holds) < end)]
    if holds.size < 2 * STILL_CYCLES:
        raise MeasurementError(f"only {holds.size} codes follow PD falling")
    codes = np.array([code_at(columns, instant, vddd) for instant in read_instant(holds)])
    odd = np.rint((holds - HOLD_OFFSET) / PERIOD).astype(int) % 2 == 1
    still = holds[-STILL_CYCLES:]

    # BIAS LINES
    figures = {}
    instants = np.arange(MID_TRACK, end, PERIOD)
    instants = instants[(instants > pd_fall) & (instants < end)]
    window = instants >= still[0] - PERIOD
    parity = np.rint((instants - MID_TRACK) / PERIOD).astype(int) % 2
    settles = []
    for line in BIAS_LINES:
        name = f"v(xchannel.{line})"
        if name not in columns:
            raise MeasurementError(f"the waveform file has no {name}")
        levels = np.array([value_at(time, columns[name], instant) for instant in instants])
        movement = max(float(np.ptp(levels[window & (parity == side)])) for side in (0, 1))
        figures[f"still_{line}_mv"] = movement * 1e3
        if movement > STILL_TOLERANCE:
            raise MeasurementError(f"{line} moves by {movement * 1e3:.2f} mV over the last {STILL_CYCLES} cycles, "
                                   f"more than {STILL_TOLERANCE * 1e3:g} mV, so no code is shown settled")
        running = float(np.mean(levels[window]))
        settle = settling_time(instants, levels, pd_fall, running)
        figures[f"running_{line}_v"] = running
        figures[f"settle_{line}_ns"] = settle * 1e9
        settles.append(settle)
    figures["bias_settle_ns"] = max(settles) * 1e9

    # CODES
    times = []
    for label, chosen in (("high", odd), ("low", ~odd)):
        settled = codes[chosen & (holds >= still[0])]
        if np.ptp(settled) > 1:
            raise MeasurementError(f"the {label} input's codes {settled.tolist()} in the last {STILL_CYCLES} "
                                   "cycles differ by more than 1 LSB")
        found = wake_time(arrival(holds[chosen]), codes[chosen], pd_fall, settle_count=settled.size)
        figures[f"wake_{label}_ns"] = found * 1e9
        figures[f"settled_{label}_code"] = float(np.median(settled))
        times.append(found)
    figures["wake_ns"] = max(times) * 1e9
    figures["wake_cycles"] = int(np.ceil(max(times) / PERIOD - 1e-6))
    return figures


def wake(waves, vdd, vddd):
    """Power-down currents of the power-down deck, then the wake figures of the wake run.

    The wake run may be the reason it failed, in place of its waveform file. Any error of the
    wake carries the power-down figures, which report prints ahead of it.
    """
    if len(waves) != 2:
        raise MeasurementError(f"{len(waves)} results for the power-down deck and the wake run")
    figures = power_down(waves[0])
    try:
        if isinstance(waves[1], Exception):
            raise waves[1]
        columns = _columns(waves[1])
        high_from, pd_fall = _pd_edges(columns, vdd)
        # whole cycles from the second after PD rises to the last that ends before it falls
        start = (np.floor(high_from / PERIOD) + 1) * PERIOD
        stop = start + np.floor((pd_fall - start) / PERIOD) * PERIOD
        figures["pd_current_wake_ua"] = (abs(_average_current(columns, "i(vdd)", start, stop))
                                         + abs(_average_current(columns, "i(viref)", start, stop))) * 1e6
        figures.update(wake_case(waves[1], vdd, vddd))
    except MeasurementError as error:
        error.figures = figures
        raise
    return figures


def wake_short(waves, vdd, vddd):
    """Wake figures of the run with 40 ns of power-down from the running state."""
    if len(waves) != 1:
        raise MeasurementError(f"{len(waves)} waveform files for one short-pulse wake")
    return wake_case(waves[0], vdd, vddd)


# ENTRY

BENCHES = {"vtc": vtc}


def report(name, compute):
    """Print the figures that compute returns as name = number lines, or the error and 1."""
    try:
        figures = compute()
    except (MeasurementError, OSError, ValueError) as error:
        for figure, value in getattr(error, "figures", {}).items():
            print(f"{figure} = {value:.6g}")
        sys.stderr.write(f"{name}: {error}\n")
        return 1
    for figure, value in figures.items():
        print(f"{figure} = {value:.6g}")
    return 0


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.stderr.write(f"usage: python3 -m coptiq.post {{{','.join(BENCHES)}}}\n")
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return report(argv[0], lambda: BENCHES[argv[0]](folder, _parameter("vdd"), _parameter("vddd")))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
