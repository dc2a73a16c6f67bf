import itertools
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from coptiq import post, segments, vdl
from coptiq.measure import MeasurementError
from coptiq.readers import read_columns
from coptiq.waveform import value_at

# BENCH NAMES
DECK = segments.BENCHES / "vernier_arbiter.sp"
WAVES = "arbiter.txt"
NOMINAL = ("bias", "vernier_stage")  # cells that drive and load the arbiter, copied without their draw
TAPS = ("slow_out", "fast_out")
NEXT = ("slow_next", "fast_next")  # outputs of the next stage's cells
HELD = "therm"
DECISION = ("xarb.decision_slow", "xarb.decision_fast")
ARBITER_RAIL = "varbiter"
TAP_RAIL = "vtap"
LINE = "vline"

# TIMING
# Source times of the two conversions, written into the deck on every run. The first pair is
# held for 7 ns, as the comparators hold their edges until the release after capture.
FIRST_EDGE = 0.3e-9
RELEASE = 7.3e-9
SECOND_EDGE = 8.3e-9

# SEARCH
# A probe run with both pairs far from the flip point finds the input difference that gives
# equal taps. Each search then bisects the input difference about it and reads the tap difference.
PROBE = 60e-12
PREVIOUS = 30e-12  # tap difference of the first pair, in the direction of the previous decision
SPAN = 8e-12
STEPS = 8
UNDECIDED = -1
# The tap difference of a final bracket's two ends differs from their input difference by the
# interpolation of the crossings and by kickback.
TOLERANCE = 0.25e-12
DECISION_DIFFERENCE = 5e-12
# The fast chain released this much early stands for a stage deep in the line, where the return
# wave reaches the fast tap long before the slow one.
RELEASE_LEAD = 200e-12
RESET_LEVEL = 0.9  # of vdd, both latch outputs before the measured edges arrive


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError("no values to take the worst of")
    return max(values, key=abs)


def flip_point(decide, low, high, steps=STEPS, tolerance=TOLERANCE):
    """Tap difference at which the arbiter turns from 0 to 1, and the width of the final bracket.

    decide(difference) returns the bit held after the measured edges (1, 0 or UNDECIDED) and
    the tap difference it saw. The ends low and high must read 0 and 1.
    """
    bit_low, tap_low = decide(low)
    bit_high, tap_high = decide(high)
    if bit_low != 0 or bit_high != 1:
        raise MeasurementError(f"the range {low * 1e12:.3f} to {high * 1e12:.3f} ps does not bracket the flip point"
                               f" (it reads {bit_low} and {bit_high})")

    # BISECTION
    # A run still metastable at its end sits at the flip point, so the bracket closes on it.
    for _ in range(steps):
        middle = (low + high) / 2
        bit, tap = decide(middle)
        if bit == UNDECIDED:
            tap_low = tap_high = tap
            break
        if bit == 1:
            high, tap_high = middle, tap
        else:
            low, tap_low = middle, tap

    width = tap_high - tap_low
    if abs(width) > tolerance:
        raise MeasurementError(f"the final bracket spans {width * 1e12:.3f} ps of tap difference")
    return (tap_low + tap_high) / 2, width


# ONE RUN

class Outcome(NamedTuple):
    previous_tap: float  # tap difference of the first pair, t_fast - t_slow
    tap: float  # of the measured pair
    bit: int  # held after the measured edges
    held: float  # therm at the release of the first pair
    hold: float  # time both inputs were high after the first decision
    decision: float  # later measured tap to therm (a 1) or decision_fast (a 0) at vdd/2
    next_delays: tuple  # tap to next-stage output of the measured pair, slow then fast
    previous_next_delays: tuple
    charge: float  # arbiter rail over the first conversion, its line left out
    line_charge: float
    tap_charge: float
    glitch: float  # highest therm during the release


def _integral(time, value, start, stop):
    inside = (time >= start) & (time <= stop)
    return float(np.trapezoid(value[inside], time[inside]))


def outcome(columns, vdd, previous):
    """The measured figures of one run, whose first pair left the decision previous."""
    time = columns["time"]
    half = vdd / 2

    def wave(name):
        key = name.lower() if name.startswith("i(") else f"v({name})".lower()
        if key not in columns:
            raise MeasurementError(f"the waveform file has no {key}")
        return columns[key]

    # ARRIVALS
    arrivals = {}
    for node in TAPS + NEXT:
        for pair, after in (("first", FIRST_EDGE), ("second", SECOND_EDGE)):
            arrivals[node, pair] = vdl._first(time, wave(node), half, "rise", f"the {pair} edge never reaches {node}", after)
    slow, fast = TAPS
    later_first = max(arrivals[slow, "first"], arrivals[fast, "first"])
    falls = [vdl._first(time, wave(node), half, "fall", f"{node} is never released", later_first) for node in TAPS]
    previous_tap = arrivals[fast, "first"] - arrivals[slow, "first"]
    tap = arrivals[fast, "second"] - arrivals[slow, "second"]

    # PREVIOUS DECISION AND HOLD
    held_wave, decision_slow, decision_fast = wave(HELD), wave(DECISION[0]), wave(DECISION[1])
    held = value_at(time, held_wave, min(falls) - 10e-12)
    if (held > 0.75 * vdd) != bool(previous) or 0.25 * vdd < held < 0.75 * vdd:
        raise MeasurementError(f"the first pair leaves therm at {held:.3f} V, not the previous decision {previous}")
    hold = min(falls) - later_first

    # RESET
    earlier = min(arrivals[slow, "second"], arrivals[fast, "second"])
    for name, value in zip(DECISION, (decision_slow, decision_fast)):
        level = value_at(time, value, earlier)
        if level < RESET_LEVEL * vdd:
            raise MeasurementError(f"{name} is at {level:.3f} V when the measured edges arrive")

    # MEASURED DECISION
    end = held_wave[-1]
    bit = UNDECIDED if 0.25 * vdd < end < 0.75 * vdd else int(end > half)
    later = max(arrivals[slow, "second"], arrivals[fast, "second"])
    decision = np.nan
    if bit == 1:
        decision = vdl._first(time, held_wave, half, "rise", "therm never rises", earlier) - later
    elif bit == 0:
        decision = vdl._first(time, decision_fast, half, "fall", "decision_fast never falls", earlier) - later

    next_delays = tuple(arrivals[after, "second"] - arrivals[before, "second"] for before, after in zip(TAPS, NEXT))
    previous_next_delays = tuple(arrivals[after, "first"] - arrivals[before, "first"] for before, after in zip(TAPS, NEXT))

    # CHARGE OF THE FIRST CONVERSION
    # From its edges to the measured pair's, so the release and any glitch on it are counted.
    start, stop = FIRST_EDGE, SECOND_EDGE
    line = wave(f"i({LINE})")
    line_charge = _integral(time, np.maximum(line, 0.0), start, stop)
    total = -_integral(time, wave(f"i({ARBITER_RAIL})"), start, stop)
    tap_charge = -_integral(time, wave(f"i({TAP_RAIL})"), start, stop)
    inside = (time > min(falls)) & (time < earlier)
    glitch = float(np.max(held_wave[inside])) if np.any(inside) else np.nan
    return Outcome(previous_tap, tap, bit, held, hold, decision, next_delays, previous_next_delays,
                   total - line_charge, line_charge, tap_charge, glitch)


# DECKS

def deck_text(header, netlist, nominal, values):
    """The bench deck with the corner, the cells, their nominal copies and the run's parameters."""
    timing = {"first_edge": FIRST_EDGE, "release": RELEASE, "second_edge": SECOND_EDGE}
    lines = segments.set_parameters(DECK.read_text().splitlines(),
                                    {name: f"{value:.6g}" for name, value in {**timing, **values}.items()})
    lines[1:1] = [f".include {header}", f".include {netlist}"] + nominal
    return "\n".join(lines) + "\n"


def nominal_copies(netlist):
    cells = vdl.read_cells(Path(netlist).read_text())
    lines = []
    for name in NOMINAL:
        if name not in cells:
            raise MeasurementError(f"the netlist has no subcircuit {name}")
        lines += vdl.nominal_cells(cells, name)
    return _unique_cells(lines)


def _unique_cells(lines):
    """The lines with every subcircuit defined once, as two copied trees can share a cell."""
    kept, seen, skipping = [], set(), False
    for line in lines:
        if line.startswith(".subckt "):
            name = line.split()[1]
            skipping = name in seen
            seen.add(name)
        if not skipping:
            kept.append(line)
        if line.startswith(".ends"):
            skipping = False
    return kept


class Bench:
    """Runs of the deck in folders of their own under one folder, counted in order."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder, self.header, self.netlist, self.vdd = Path(folder), header, netlist, vdd
        self.nominal = nominal_copies(netlist)
        self.counter = itertools.count(1)
        self.count = 0

    def run(self, previous_difference, difference, previous, release_lead=0.0):
        number = next(self.counter)
        self.count = max(self.count, number)
        folder = self.folder / f"run{number}"
        segments.write_spiceinit(folder)
        deck = folder / "deck.sp"
        deck.write_text(deck_text(self.header, self.netlist, self.nominal, {
            "previous_difference": previous_difference, "difference": difference, "release_lead": release_lead}))
        (folder / WAVES).unlink(missing_ok=True)
        code, failed, _ = segments._run(deck)
        if code != 0 or failed or not (folder / WAVES).exists():
            reason = failed[0] if failed else f"exit code {code}" if code else f"no {WAVES}"
            raise MeasurementError(f"{deck}: {reason}")
        columns = {name.lower(): column for name, column in read_columns(folder / WAVES).items()}
        return outcome(columns, self.vdd, previous)


# FIGURES

def measure(folder, header, netlist, vdd, parallel=2):
    bench = Bench(folder, header, netlist, vdd)

    # CENTRE
    probe = bench.run(PROBE, -PROBE, 1)
    if probe.bit != 0:
        raise MeasurementError(f"the probe's measured pair, {probe.tap * 1e12:.2f} ps apart at the taps, reads {probe.bit}")
    centre = (PROBE - probe.previous_tap - PROBE - probe.tap) / 2

    # FLIP POINTS AFTER A 0 AND AFTER A 1
    outcomes = {0: [], 1: []}

    def search(previous):
        sign = 1 if previous else -1

        def decide(difference):
            found = bench.run(centre + sign * PREVIOUS, difference, previous)
            outcomes[previous].append(found)
            return found.bit, found.tap

        return flip_point(decide, centre - SPAN, centre + SPAN)

    with ThreadPoolExecutor(max_workers=parallel) as pool:
        (after_zero, zero_width), (after_one, one_width) = pool.map(search, (0, 1))

    # DECISION AT 5 PS, THE BIT CHANGING
    flip = (after_zero + after_one) / 2
    runs = ((0, flip + DECISION_DIFFERENCE, 0.0), (1, flip - DECISION_DIFFERENCE, 0.0), (0, flip - DECISION_DIFFERENCE, RELEASE_LEAD))
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        one, zero, late = pool.map(
            lambda job: bench.run(centre + (PREVIOUS if job[0] else -PREVIOUS), centre + job[1], job[0], job[2]), runs)
    if one.bit != 1 or zero.bit != 0 or late.bit != 0:
        raise MeasurementError("a run 5 ps from the flip point reads the other way")

    # KICKBACK
    # Each chain's next-stage delay when its edge wins against when it loses, 5 ps and 30 ps
    # from the flip point.
    first_zero, first_one = outcomes[0][0], outcomes[1][0]
    kicks = [one.next_delays[0] - zero.next_delays[0], zero.next_delays[1] - one.next_delays[1],
             first_one.previous_next_delays[0] - first_zero.previous_next_delays[0],
             first_zero.previous_next_delays[1] - first_one.previous_next_delays[1]]

    everything = [probe, one, zero, late] + outcomes[0] + outcomes[1]
    ones = [found for found in outcomes[1]]
    zeros = [found for found in outcomes[0]]
    return {
        "offset_after_zero_ps": after_zero * 1e12,
        "offset_after_one_ps": after_one * 1e12,
        "offset_ps": worst([after_zero, after_one]) * 1e12,
        "history_ps": (after_zero - after_one) * 1e12,
        "bracket_ps": max(abs(zero_width), abs(one_width)) * 1e12,
        "kickback_ps": worst(kicks) * 1e12,
        "decision_one_ps": one.decision * 1e12,
        "decision_zero_ps": zero.decision * 1e12,
        "hold_ns": min(found.hold for found in everything) * 1e9,
        "held_one_v": min(found.held for found in ones),
        "held_zero_v": max(found.held for found in zeros),
        "charge_one_fc": first_one.charge * 1e15,
        "charge_zero_fc": first_zero.charge * 1e15,
        "line_charge_one_fc": first_one.line_charge * 1e15,
        "line_charge_zero_fc": first_zero.line_charge * 1e15,
        "glitch_v": first_zero.glitch,
        "late_release_glitch_v": late.glitch,
        "late_release_charge_zero_fc": (late.charge + late.line_charge) * 1e15,
        "tap_charge_one_fc": first_one.tap_charge * 1e15,
        "runs": bench.count,
    }


def main(argv):
    def figures():
        _, parallel = segments.parse_parallel(["arbiter"] + argv)
        return measure(Path(segments.environment("SIGNOFF_DIR")), segments.environment("SIGNOFF_HEADER"),
                       segments.environment("SIGNOFF_NETLIST"), float(segments.environment("SIGNOFF_VDD")), parallel)

    return post.report("arbiter", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
