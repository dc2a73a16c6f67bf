import os
import sys
from pathlib import Path

import numpy as np

from coptiq.measure import MeasurementError
from coptiq.readers import read_wrdata
from coptiq.waveform import crossings

STAGES = 64
HOLD_EDGE = 8e-9  # hold edge of the measured conversion, the reference for the last decision
EDGES_FILE = "vdl_edges.txt"
THRESHOLDS_FILE = "vdl_thresholds.txt"


def _first(time, value, level, direction, missing):
    found = crossings(time, value, level, direction)
    if found.size == 0:
        raise MeasurementError(missing)
    return float(found[0])


def read_edges(path):
    """{vector name: column} of the waveform file that the vdl bench writes."""
    names, table = read_wrdata(Path(path))
    if names is None:
        raise MeasurementError(f"{path} has no vector names")
    columns = {name.lower(): table[:, index] for index, name in enumerate(names)}
    if "time" not in columns:
        raise MeasurementError(f"{path} has no time column")
    return columns


def thresholds(columns, vdd):
    """Input time differences at which each arbiter would see both edges together, and the input difference."""
    time = columns["time"]
    half = vdd / 2

    def wave(name):
        if name not in columns:
            raise MeasurementError(f"the waveform file has no {name}")
        return columns[name]

    def edge(label, value, level):
        return _first(time, value, level, "rise", f"{label} never rises through {level:g} V")

    # INPUT TIME DIFFERENCE
    reference = edge("edge_ref", wave("v(edge_ref)"), half)
    converter = edge("edge_conv", wave("v(edge_conv)"), half)
    difference = converter - reference

    # EDGE ARRIVALS
    # The slow edge reaches arbiter k where its differential input crosses zero, and the fast
    # edge where its clock crosses vdd/2. The sense amplifier's own time offset is not included,
    # so this is the DNL of the cumulative step. The offset spread is the vernier_stage bench's.
    levels = []
    for stage in range(1, STAGES + 1):
        slow_input = wave(f"v(xvdl.slow{stage})") - wave(f"v(xvdl.xstage{stage}.slow_mid)")
        slow = edge(f"the slow edge of stage {stage}", slow_input, 0.0)
        fast = edge(f"the clock of stage {stage}", wave(f"v(xvdl.xstage{stage}.clk)"), half)
        levels.append(difference - (fast - slow))
    return np.array(levels), difference


def last_decision(columns, vdd):
    """Instant at which the last sense amplifier has decided, one of its outputs below vdd/2."""
    for name in ("v(xvdl.xstage64.outp)", "v(xvdl.xstage64.outm)"):
        if name not in columns:
            raise MeasurementError(f"the waveform file has no {name}")
    lower = np.minimum(columns["v(xvdl.xstage64.outp)"], columns["v(xvdl.xstage64.outm)"])
    time = columns["time"]
    return _first(time, lower, vdd / 2, "fall", f"stage {STAGES} has not decided by {time[-1] * 1e9:.3f} ns")


def figures(columns, vdd):
    """The vdl figures, and the threshold and step of every stage."""
    levels, difference = thresholds(columns, vdd)
    lsb = (levels[-1] - levels[0]) / (STAGES - 1)
    if not lsb > 0:
        raise MeasurementError("the thresholds do not increase from the first stage to the last")
    steps = np.diff(levels) / lsb
    dnl = steps - 1
    decided = last_decision(columns, vdd)
    results = {
        "dnl_max_lsb": float(dnl.max()),
        "dnl_min_lsb": float(dnl.min()),
        "last_decision_ns": (decided - HOLD_EDGE) * 1e9,
        "delta_ps": lsb * 1e12,
        "input_dt_ps": difference * 1e12,
        "first_threshold_ps": levels[0] * 1e12,
    }
    return results, levels, steps


def write_thresholds(path, levels, steps):
    lines = ["stage threshold_ps step_lsb"]
    for stage, level in enumerate(levels, start=1):
        step = steps[stage - 2] if stage > 1 else float("nan")
        lines.append(f"{stage} {level * 1e12:.4f} {step:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        sys.stderr.write("vdl: SIGNOFF_VDD is not set to a number\n")
        return 1
    try:
        results, levels, steps = figures(read_edges(folder / EDGES_FILE), vdd)
        write_thresholds(folder / THRESHOLDS_FILE, levels, steps)
    except (MeasurementError, OSError) as error:
        sys.stderr.write(f"vdl: {error}\n")
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
