#!/usr/bin/env python3
"""Vernier delay line figures from the edge waveforms that benches/vdl.sp writes."""
import os
import sys

import numpy as np

STAGES = 64
HOLD_EDGE = 8e-9


def fail(message):
    print(f"vdl_post: {message}", file=sys.stderr)
    sys.exit(1)


def read_columns(path):
    try:
        with open(path) as handle:
            names = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        fail(f"cannot read {path}: {error}")
    if data.shape[0] < 10 or data.shape[1] != len(names):
        fail(f"{path} has {data.shape} values for {len(names)} names")
    if not np.all(np.isfinite(data)):
        fail(f"{path} holds values that are not numbers")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def crossing(time, wave, level, rising=True):
    """First crossing of level in the given sense, linearly interpolated."""
    above = wave > level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    if edges.size == 0:
        return None
    i = edges[0]
    fraction = (level - wave[i]) / (wave[i + 1] - wave[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def main():
    run_dir = os.environ.get("SIGNOFF_DIR", ".")
    vdd_text = os.environ.get("SIGNOFF_VDD")
    if vdd_text is None:
        fail("SIGNOFF_VDD is not set")
    half = float(vdd_text) / 2
    waves = read_columns(os.path.join(run_dir, "vdl_edges.txt"))
    time = waves.get("time")
    if time is None:
        fail("no time column")

    def wave(name):
        if name not in waves:
            fail(f"missing vector {name}")
        return waves[name]

    def cross(label, values, level, rising=True):
        value = crossing(time, values, level, rising)
        if value is None:
            fail(f"no crossing for {label}")
        return value

    # INPUT TIME DIFFERENCE
    t_ref = cross("edge_ref", wave("v(edge_ref)"), half)
    t_conv = cross("edge_conv", wave("v(edge_conv)"), half)
    dt = t_conv - t_ref

    # THRESHOLDS FROM EDGE ARRIVALS
    # Arbiter k sees the slow edge where its differential input crosses zero and the
    # fast edge where its clock crosses vdd/2. Its threshold is the input difference that
    # would bring both together. The sense amplifier's own time offset is not in it, so the
    # DNL here is that of the cumulative step. The offset spread comes from vernier_stage.
    thresholds = []
    for k in range(1, STAGES + 1):
        slow = wave(f"v(xvdl.slow{k})") - wave(f"v(xvdl.xstage{k}.slow_mid)")
        t_slow = cross(f"slow edge {k}", slow, 0.0)
        t_clock = cross(f"clock {k}", wave(f"v(xvdl.xstage{k}.clk)"), half)
        thresholds.append(dt - (t_clock - t_slow))
    thresholds = np.array(thresholds)

    steps = np.diff(thresholds)
    lsb = (thresholds[-1] - thresholds[0]) / (STAGES - 1)
    if not lsb > 0:
        fail("thresholds do not increase")
    dnl = steps / lsb - 1

    # LAST DECISION
    sense = np.minimum(wave("v(xvdl.xstage64.outp)"), wave("v(xvdl.xstage64.outm)"))
    t_last = cross("last decision", sense, half, rising=False)

    print(f"dnl_max_lsb = {dnl.max():.4f}")
    print(f"dnl_min_lsb = {dnl.min():.4f}")
    print(f"last_decision_ns = {(t_last - HOLD_EDGE) * 1e9:.4f}")
    print(f"delta_ps = {lsb * 1e12:.4f}")
    print(f"input_dt_ps = {dt * 1e12:.3f}")
    print(f"first_threshold_ps = {thresholds[0] * 1e12:.3f}")
    with open(os.path.join(run_dir, "vdl_thresholds.txt"), "w") as handle:
        handle.write("stage threshold_ps step_lsb\n")
        for k, value in enumerate(thresholds, start=1):
            step = dnl[k - 2] + 1 if k > 1 else float("nan")
            handle.write(f"{k} {value * 1e12:.4f} {step:.4f}\n")


if __name__ == "__main__":
    main()
