import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from typing import NamedTuple

import numpy as np

from coptiq import segments
from coptiq import post
from coptiq.post import ARBITER_DECISION
from coptiq.measure import MeasurementError, dnl_from_thresholds, inl_from_thresholds, step_profile
from coptiq.readers import netlist_lines, read_columns
from coptiq.timing import HOLD_OFFSET, PERIOD, release_width
from coptiq.waveform import crossings, value_at

# ARRAY NAMES
# Instance, port and node names that the code takes from the array. The rest is read from
# the netlist, so a redesigned stage or arbiter needs changes here at most.
ARRAY = "xvdl"
ARRAY_CELL = "vdl_array"
STAGE = "xstage{}"
ARBITER = "xarb"
ARBITER_SLOW = "slow"
ARBITER_FAST = "fast"
ARBITER_HELD = "therm"
STARVED = ("slow_mid", "fast_mid")  # starved nodes of a stage's slow and fast cell
MOS_DEVICES = {"sg13_lv_nmos": "nsg13_lv_nmos", "sg13_lv_pmos": "nsg13_lv_pmos"}
REPLAYED = ("delvto", "factuo", "w", "l")
STAGES = 64

# LINE RUN
# Two conversions, each edge held until the release as the comparators hold theirs. The first
# leaves the history that the second, measured one sees; the measured converter edge lags by
# more than the last threshold at every corner. The times go into the deck's .param line.
LINE_DECK = segments.BENCHES / "vdl.sp"
EDGE_TIMES = {
    "first_reference": 0.7e-9,
    "first_lag": 0.3e-9,
    "release": 8.2e-9,
    "measured_lag": 1.3e-9,  # 64 steps of 15.1 ps at ss_cold and 300 ps, so the edges never meet
}
# The release lasts as long as rel at the corner, and the measured reference edge follows its end
# by the gap it has at tt, so a longer release never overlaps the measured conversion. The last
# decision counts from a hold edge 1.1 ns ahead of that reference edge.
REST_BEFORE_REFERENCE = 0.5e-9
REFERENCE_AFTER_HOLD = 1.1e-9
PREVIOUS_READ = EDGE_TIMES["release"] - 0.1e-9  # the first conversion's decisions, just before release
SAVE_FROM = PREVIOUS_READ - 0.1e-9
LINE_LIMIT = 30e-9
EXTENSION = 0.2e-9
MIDDLE_STAGE = 32  # where the restoring inverter's trip point is read

# ARBITER SEARCH
# Each search step is one short transient of all 64 arbiters, split over the declared count of
# parallel runs.
# Every arbiter sits in a nominal stage with its own draw replayed, loaded by a nominal next
# stage. A first pulse leaves the decision that the line run held before the measured
# conversion. The span is taken about the line's mean step, so it is centred on tap differences
# near zero.
# At tt, reltol 1e-3 moved the flip points by up to 0.09 ps and a 2.5 ps step cap by up to 0.05 ps,
# the DNL by under 0.003 LSB in both cases. reltol 1e-3 saved no time, and the finer cap doubled it.
ARBITER_OPTIONS = "klu method=gear reltol=1e-4"
SEARCH_SPAN = 8e-12  # more than five times the offset sigma at tt
SEARCH_STEPS = 8
# The two ends of a final bracket hold opposite decisions, and each decision kicks back onto its
# own taps before they cross vdd/2, so the tap difference jumps at the flip point. The jump reached
# 0.253 ps at ss_cold. The tolerance is the 0.5 ps that the kickback row allows the same input
# devices' kick onto the next stage.
SEARCH_TOLERANCE = 0.5e-12
UNDECIDED = -1
PREVIOUS_MARGIN = 30e-12
# Every copy is released before the first pulse and again between the pulses, as the line is.
RELEASE_PORT = "relb"  # shared stage port, low while the cells return to rest
RELEASES = ((0.0, 0.3e-9), (0.95e-9, 1.35e-9))
FIRST_EDGE = 0.4e-9
PULSE = 0.5e-9
SECOND_EDGE = 1.9e-9
SEARCH_STOP = 2.85e-9
EDGE_RISE = 40e-12
# Steps of 20 ps moved the interpolated tap crossings by up to 0.7 ps, so the step is capped at 5 ps.
SEARCH_STEP_CAP = 5e-12

# CONVERTER SPAN
# The nominal run also times both converter paths at 0.4 and 0.8 V for the code gain, the
# span over the line's LSB. Samples 3 and 5 are the last at each level.
SPAN_DECK = "vdl_span.sp"
SPAN_SAMPLES = (3, 5)
SPAN_FILE = "span.txt"
SUPPLY_TERM_TT = 0.984  # vddv - Vm of the nominal line at tt (vdl bench, schematic)

EDGES_FILE = "vdl_edges.txt"
TAPS_FILE = "vdl_taps.txt"
THRESHOLDS_FILE = "vdl_thresholds.txt"

_DRAW = re.compile(r"^@n\.(\S+)\.(n\w+)\[(\w+)\]\s*=\s*(\S+)\s*$", re.IGNORECASE)


def _first(time, value, level, direction, missing, after=None):
    found = crossings(time, value, level, direction)
    if after is not None:
        found = found[found > after]
    if found.size == 0:
        raise MeasurementError(missing)
    return float(found[0])


# NETLIST

class Instance(NamedTuple):
    name: str
    nets: tuple
    cell: str
    parameters: str


class Cell(NamedTuple):
    name: str
    ports: tuple
    instances: tuple
    elements: tuple


def _instance(line):
    tokens = line.lower().split()
    named = next((index for index, token in enumerate(tokens) if "=" in token), len(tokens))
    if named < 3:
        raise MeasurementError(f"cannot read the instance line: {line}")
    return Instance(tokens[0], tuple(tokens[1:named - 1]), tokens[named - 1], " ".join(tokens[named:]))


def read_cells(text):
    """{name: Cell} of every subcircuit in a netlist."""
    cells = {}
    current = None
    for line in netlist_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise MeasurementError(f"subcircuit {current[0]} has no .ends")
            tokens = line.lower().split()
            if len(tokens) < 2:
                raise MeasurementError(f"cannot read the subcircuit line: {line}")
            ports = tuple(token for token in tokens[2:] if "=" not in token and token != "params:")
            current = (tokens[1], ports, [], [])
        elif keyword == ".ends":
            if current is None:
                raise MeasurementError(".ends without .subckt")
            name, ports, instances, elements = current
            cells[name] = Cell(name, ports, tuple(instances), tuple(elements))
            current = None
        elif current is not None:
            if keyword.startswith("x"):
                current[2].append(_instance(line))
            else:
                current[3].append(line)
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return cells


def _find(cell, name):
    found = [instance for instance in cell.instances if instance.name == name]
    if len(found) != 1:
        raise MeasurementError(f"{cell.name} holds {len(found)} instances named {name}, not one")
    return found[0]


def _connections(instance, cells):
    if instance.cell not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {instance.cell}")
    ports = cells[instance.cell].ports
    if len(ports) != len(instance.nets):
        raise MeasurementError(f"{instance.name} connects {len(instance.nets)} nets to the {len(ports)} ports of {instance.cell}")
    return dict(zip(ports, instance.nets))


class Layout(NamedTuple):
    stage_cell: str
    ports: tuple  # stage ports in order
    held_port: str
    inputs: tuple  # stage ports of the slow and the fast chain input
    taps: tuple  # stage ports that the arbiter compares, slow then fast
    shared: dict  # stage port: top-level net, the same for every stage
    own: tuple  # stage ports with a net of each stage's own
    slow: tuple  # top-level tap node of the slow chain, stage 0 to 64
    fast: tuple
    held: tuple  # top-level node of the held bit, stage 1 to 64
    loads: tuple  # array-level elements on a stage's own nets, with {port} fields


def array_layout(cells, bench_text):
    """Where the taps, the held bits and the shared nets of every stage are."""
    if ARRAY_CELL not in cells:
        raise MeasurementError(f"the netlist has no subcircuit {ARRAY_CELL}")
    array = cells[ARRAY_CELL]
    top = [_instance(line) for line in netlist_lines(bench_text) if line.lower().startswith(ARRAY + " ")]
    if len(top) != 1:
        raise MeasurementError(f"the bench deck holds {len(top)} instances named {ARRAY}, not one")
    outer = dict(zip(array.ports, top[0].nets))
    if len(array.ports) != len(top[0].nets):
        raise MeasurementError(f"{ARRAY} does not connect every port of {ARRAY_CELL}")

    def top_level(net):
        return outer.get(net, f"{ARRAY}.{net}")

    stages = [_find(array, STAGE.format(stage)) for stage in range(1, STAGES + 1)]
    kinds = {stage.cell for stage in stages}
    if len(kinds) != 1:
        raise MeasurementError(f"the stages are not all one cell: {sorted(kinds)}")
    stage_cell = cells[stages[0].cell]
    nets = [_connections(stage, cells) for stage in stages]
    arbiter = _connections(_find(stage_cell, ARBITER), cells)
    for port in (ARBITER_SLOW, ARBITER_FAST, ARBITER_HELD):
        if port not in arbiter:
            raise MeasurementError(f"the arbiter has no port {port}")
        if arbiter[port] not in stage_cell.ports:
            raise MeasurementError(f"the arbiter's {port} is not a port of {stage_cell.name}")
    taps = (arbiter[ARBITER_SLOW], arbiter[ARBITER_FAST])

    inputs = []
    for tap in taps:
        found = [port for port in stage_cell.ports if nets[1][port] == nets[0][tap]]
        if len(found) != 1:
            raise MeasurementError(f"stage 2 does not take its input from the {tap} of stage 1")
        inputs.append(found[0])
    shared = {port: top_level(nets[0][port]) for port in stage_cell.ports
              if all(net[port] == nets[0][port] for net in nets)}
    own = tuple(port for port in stage_cell.ports if port not in shared)

    # ARRAY-LEVEL LOADS
    ports_of = {nets[0][port]: port for port in own if port not in inputs}
    shared_ports = {nets[0][port]: port for port in shared}
    loads = []
    for line in array.elements:
        tokens = line.split()
        if tokens[0][0].lower() not in "crl" or len(tokens) < 4:
            continue
        nodes = [token.lower() for token in tokens[1:3]]
        if any(node in ports_of for node in nodes) and all(node in ports_of or node in shared_ports for node in nodes):
            fields = ["{" + ports_of.get(node, shared_ports.get(node)) + "}" for node in nodes]
            loads.append(" ".join([tokens[0] + "_{copy}"] + fields + tokens[3:]))

    slow = [top_level(nets[0][inputs[0]])] + [top_level(net[taps[0]]) for net in nets]
    fast = [top_level(nets[0][inputs[1]])] + [top_level(net[taps[1]]) for net in nets]
    held = [top_level(net[arbiter[ARBITER_HELD]]) for net in nets]
    return Layout(stage_cell.name, stage_cell.ports, arbiter[ARBITER_HELD], tuple(inputs), taps, shared, own, tuple(slow), tuple(fast), tuple(held), tuple(loads))


def arbiter_devices(cells, layout):
    """Paths of the MOS devices inside the arbiter, from the arbiter instance down, with their model instance."""
    arbiter = cells[_find(cells[layout.stage_cell], ARBITER).cell]
    devices = []

    def walk(cell, prefix):
        for instance in cell.instances:
            path = prefix + instance.name
            if instance.cell in cells:
                walk(cells[instance.cell], path + ".")
            elif instance.cell in MOS_DEVICES:
                devices.append((path, MOS_DEVICES[instance.cell]))
            else:
                raise MeasurementError(f"{path} in the arbiter is a {instance.cell}, whose mismatch draw is not replayed")

    walk(arbiter, "")
    if not devices:
        raise MeasurementError("the arbiter holds no MOS device")
    return devices


def _nominal_line(instance, cells):
    if instance.cell in cells:
        return f"{instance.name} {' '.join(instance.nets)} {instance.cell}_nominal {instance.parameters}".rstrip()
    return f"{instance.name} {' '.join(instance.nets)} {instance.cell} {instance.parameters} mm_ok=0"


def nominal_cells(cells, top):
    """Copies of top and every cell below it, named NAME_nominal, with every kit device's draw off.

    A copy of top without its arbiter, named TOP_load, loads the taps of each copy in the search.
    """
    order = []

    def visit(name):
        if name in order:
            return
        for instance in cells[name].instances:
            if instance.cell in cells:
                visit(instance.cell)
        order.append(name)

    visit(top)
    lines = []
    for name in order:
        cell = cells[name]
        lines.append(f".subckt {name}_nominal {' '.join(cell.ports)}")
        lines += [_nominal_line(instance, cells) for instance in cell.instances]
        lines += list(cell.elements)
        lines.append(f".ends {name}_nominal")

    cell = cells[top]
    lines.append(f".subckt {top}_load {' '.join(cell.ports)}")
    lines += [_nominal_line(instance, cells) for instance in cell.instances if instance.name != ARBITER]
    lines += list(cell.elements)
    lines.append(f".ends {top}_load")
    return lines


# DRAWN DEVICE VALUES

def _arbiter_path(stage):
    return f"{ARRAY}.{STAGE.format(stage)}.{ARBITER}"


def draw_prints(devices):
    return [f"print @n.{_arbiter_path(stage)}.{path}.{model}[{name}]"
            for stage in range(1, STAGES + 1) for path, model in devices for name in REPLAYED]


def read_draws(log, devices):
    """[{(path, model, parameter): value}] of every stage's arbiter, from the prints in a run log."""
    printed = {}
    for line in log.splitlines():
        found = _DRAW.match(line.strip())
        if found:
            try:
                printed[(found.group(1).lower(), found.group(2).lower(), found.group(3).lower())] = float(found.group(4))
            except ValueError:
                raise MeasurementError(f"cannot read the drawn value in: {line.strip()}") from None
    draws = []
    for stage in range(1, STAGES + 1):
        draw = {}
        for path, model in devices:
            for name in REPLAYED:
                key = (f"{_arbiter_path(stage)}.{path}", model, name)
                if key not in printed or not np.isfinite(printed[key]):
                    raise MeasurementError(f"the line run printed no {name} of {key[0]}")
                draw[(path, model, name)] = printed[key]
        draws.append(draw)
    return draws


# LINE RUN

def _vector(node):
    return f"v({node})"


def line_vectors(layout):
    vectors = ["v(edge_ref)", "v(edge_conv)"]
    vectors += [_vector(node) for node in layout.slow + layout.fast + layout.held]
    for stage in range(1, STAGES + 1):
        vectors += [_vector(f"{_arbiter_path(stage)}.{node}") for node in ARBITER_DECISION]
    vectors += [_vector(net) for net in layout.shared.values() if net not in ("0", "gnd")]
    vectors += [_vector(f"{ARRAY}.{STAGE.format(MIDDLE_STAGE)}.{node}") for node in STARVED]
    return vectors


def line_times():
    """The line run's edge times at the corner that signoff runs."""
    times = dict(EDGE_TIMES, release_width=release_width())
    times["measured_reference"] = times["release"] + times["release_width"] + REST_BEFORE_REFERENCE
    return times


def hold_edge():
    """Hold edge of the measured conversion, from which the last decision counts."""
    return line_times()["measured_reference"] - REFERENCE_AFTER_HOLD


def line_deck(bench_text, header, netlist, layout, devices):
    """The line run's deck: the bench circuit, a stop on stage 64's decision and the draw prints."""
    lines = bench_text.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasurementError(f"{LINE_DECK.name} does not end with .end")
    times = line_times()
    lines = segments.set_parameters(lines, {name: f"{value:g}" for name, value in times.items()})
    lines = lines[:1] + [f".include {header}", f".include {netlist}"] + lines[1:-1]

    # STOP ON THE LAST STAGE
    # A set-only flag arms the stop once the release is over, so the first conversion's decision at
    # stage 64 cannot end the run.
    # The stop also waits for both edges, because the arbiter decides on the first one and the
    # thresholds need the arrival of the second.
    slow, fast = layout.slow[-1], layout.fast[-1]
    plus, minus = (f"{_arbiter_path(STAGES)}.{node}" for node in ARBITER_DECISION)
    lines += [
        "",
        f"barm 0 stop_armed i = (time > {times['release'] + times['release_width']:g} && v({slow}) < vdd/4 && v({fast}) < vdd/4"
        f" && abs(v({plus}) - v({minus})) < vdd/4) ? 0.01*(1 - v(stop_armed)) : 0",
        "carm stop_armed 0 1p",
        f"bdecided last_decided 0 v = (v(stop_armed) > 0.5 && v({slow}) > vdd/2 && v({fast}) > vdd/2)"
        f" ? abs(v({plus}) - v({minus}))/vdd : 0",
    ]

    # CONTROL
    vectors = line_vectors(layout)
    control = [
        "",
        "* OPERATING POINT",
        "* The direct operating point diverges at ss_cold and stepping stops on a singular matrix,",
        "* so every corner starts from a 1 us transient with the sources held.",
        ".control",
        "set numdgt=12",
        "optran 0 0 0 1n 1u 0",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    control += [f"save {' '.join(vectors[start:start + 8])}" for start in range(0, len(vectors), 8)]
    control += [
        "save v(last_decided)",
        "stop when v(last_decided) > 0.5",
        f"tran 2p {LINE_LIMIT:g} {SAVE_FROM:g} 3p",
        "let stopped = time[length(time) - 1]",
        f"if stopped < {LINE_LIMIT * 0.9999:g}",
        "delete all",
        f"let until = stopped + {EXTENSION:g}",
        "stop when time > until",
        "resume",
        "end",
        f"wrdata {EDGES_FILE} {' '.join(vectors)}",
    ]
    control += draw_prints(devices)
    control += [".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def read_edges(path):
    """{vector name in lower case: column} of a waveform file that the vdl bench writes."""
    return {name.lower(): column for name, column in read_columns(path).items()}


class LineEdges(NamedTuple):
    reference: float
    converter: float
    slow: np.ndarray  # arrival at each slow tap, stage 0 to 64
    fast: np.ndarray
    decided: np.ndarray  # decision of each stage, 1 to 64
    previous: np.ndarray  # each stage's bit in the first conversion, before the release
    levels: dict  # stage port: level of its shared net at the start of the saved data
    swing: float  # vddv - Vm, the starved node's fall to the restoring inverter's trip point


def line_edges(columns, vdd, layout):
    """Arrival times of the measured conversion at every tap, and each stage's decision."""
    half = vdd / 2

    def wave(node):
        name = _vector(node).lower()
        if name not in columns:
            raise MeasurementError(f"the waveform file has no {name}")
        return columns[name]

    time = columns["time"]
    reference = _first(time, wave("edge_ref"), half, "rise", "edge_ref never rises")
    converter = _first(time, wave("edge_conv"), half, "rise", "edge_conv never rises")

    # TAP ARRIVALS
    # Each edge is tracked from the tap before it, so an edge of the previous conversion still
    # in the line is never taken for the measured one.
    slow, fast = [], []
    for stage in range(STAGES + 1):
        after_slow = reference if stage == 0 else slow[-1]
        after_fast = converter if stage == 0 else fast[-1]
        slow.append(_first(time, wave(layout.slow[stage]), half, "rise",
                           f"the slow edge never reaches stage {stage}", after_slow))
        fast.append(_first(time, wave(layout.fast[stage]), half, "rise",
                           f"the fast edge never reaches stage {stage}", after_fast))

    # DECISIONS
    # Each arbiter holds the first conversion's decision until the release and must be back at
    # rest, its bit low, when the measured edges arrive.
    decided, previous = [], []
    for stage in range(1, STAGES + 1):
        arrival = min(slow[stage], fast[stage])
        plus, minus = (wave(f"{_arbiter_path(stage)}.{node}") for node in ARBITER_DECISION)
        apart = np.abs(plus - minus)
        if value_at(time, apart, arrival) > half:
            raise MeasurementError(f"the arbiter of stage {stage} still holds a decision when the measured edges arrive")
        decided.append(_first(time, apart, half, "rise",
                              f"stage {stage} has not decided by {time[-1] * 1e9:.3f} ns", arrival))
        bit = wave(layout.held[stage - 1])
        if value_at(time, bit, arrival) > 0.25 * vdd:
            raise MeasurementError(f"the bit of stage {stage} is not back at rest when the measured edges arrive")
        held = value_at(time, bit, PREVIOUS_READ)
        if 0.25 * vdd < held < 0.75 * vdd:
            raise MeasurementError(f"the bit of stage {stage} is at {held:.3f} V before the release")
        previous.append(held > half)

    levels = {}
    for port, net in layout.shared.items():
        levels[port] = 0.0 if net in ("0", "gnd") else float(wave(net)[0])

    # SUPPLY TERM
    # The trip point is the starved node's level as its restoring inverter's output crosses
    # vdd/2, on both cells of the middle stage, against vddv as the measured edges enter.
    trips = []
    for chain, node in zip((slow, fast), STARVED):
        starved = wave(f"{ARRAY}.{STAGE.format(MIDDLE_STAGE)}.{node}")
        trips.append(value_at(time, starved, chain[MIDDLE_STAGE]))
    rail = [net for port, net in layout.shared.items() if port == "vddv"]
    if len(rail) != 1:
        raise MeasurementError("the stage has no shared vddv port")
    swing = value_at(time, wave(rail[0]), reference) - float(np.mean(trips))
    return LineEdges(reference, converter, np.array(slow), np.array(fast), np.array(decided), np.array(previous),
                     levels, swing)


# FIGURES
# Tap difference: t_fast - t_slow at an arbiter's inputs, positive when the slow edge comes first.
# An arbiter's offset is the tap difference at which it flips, and it holds a 1 for any larger
# difference. A stage's threshold is the input difference (edge_conv after edge_ref) at which its
# tap difference equals its offset.

def figures(edges, offsets):
    """The vdl figures, the thresholds and their DNL."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.shape != (STAGES,) or not np.all(np.isfinite(offsets)):
        raise MeasurementError(f"expected {STAGES} finite arbiter offsets")
    difference = edges.converter - edges.reference
    taps = edges.fast - edges.slow
    levels = difference - taps[1:] + offsets
    dnl, highest, lowest = dnl_from_thresholds(levels)
    _, inl = inl_from_thresholds(levels)
    lsb = (levels[-1] - levels[0]) / (STAGES - 1)

    # STEP FROM ARRIVALS
    profile = step_profile(taps[:-1] - taps[1:])
    results = {
        "dnl_max_lsb": highest,
        "dnl_min_lsb": lowest,
        "array_inl_lsb": inl,
        "delta_ps": lsb * 1e12,
        "line_step_ps": profile.mean * 1e12,
        "stage_step_spread": profile.spread,
        "first8_last8_ratio": profile.first_last,
        "last_decision_ns": (edges.decided[-1] - hold_edge()) * 1e9,
        "supply_term_v": edges.swing,
        "arbiter_offset_mean_ps": float(np.mean(offsets)) * 1e12,
        "arbiter_offset_sigma_ps": float(np.std(offsets, ddof=1)) * 1e12,
    }
    return results, levels, dnl


def write_thresholds(path, levels, dnl, offsets):
    lines = ["stage threshold_ps dnl_lsb offset_ps"]
    for stage, level in enumerate(levels, start=1):
        step = dnl[stage - 2] if stage > 1 else float("nan")
        lines.append(f"{stage} {level * 1e12:.4f} {step:.4f} {offsets[stage - 1] * 1e12:.4f}")
    Path(path).write_text("\n".join(lines) + "\n")


# ARBITER SEARCH

def search_flips(decide, low, high, steps=SEARCH_STEPS):
    """Flip point of every arbiter, in tap difference, by bisection of all of them at once.

    decide(differences, only=None) returns for each arbiter 1 or 0 for the bit it held, or
    UNDECIDED, and the tap difference it saw; with only, it runs those arbiters (indices from 0)
    alone and returns theirs. low and high are input differences that must give 0 and 1 at every
    arbiter. Returns the flip points and the width of each final bracket.
    """
    start_low = np.array(low, dtype=float)
    start_high = np.array(high, dtype=float)
    low, high = start_low.copy(), start_high.copy()
    tap_low = np.full(low.shape, np.nan)
    tap_high = np.full(high.shape, np.nan)
    metastable = np.zeros(low.shape, dtype=bool)

    # BISECTION
    # An arbiter still metastable at the end of a step sits at its flip point, so its bracket
    # closes on that step.
    for _ in range(steps):
        middle = (low + high) / 2
        held, taps = decide(middle)
        ones, zeros, open_ = held == 1, held == 0, low < high
        metastable |= open_ & ~ones & ~zeros
        high = np.where(open_ & ~zeros, middle, high)
        tap_high = np.where(open_ & ~zeros, taps, tap_high)
        low = np.where(open_ & ~ones, middle, low)
        tap_low = np.where(open_ & ~ones, taps, tap_low)

    # RANGE ENDS
    # Only an arbiter whose bracket still ends at the range, or closed on a metastable step, runs
    # at the range ends, so a usual search needs no deck for them.
    wrong = []
    for ends, wanted, found in ((start_low, 0, tap_low), (start_high, 1, tap_high)):
        check = np.flatnonzero(np.isnan(found) | metastable)
        if check.size:
            held, taps = decide(ends, only=check)
            wrong += list(check[held != wanted])
            unset = np.isnan(found[check])
            found[check[unset]] = taps[unset]
    if wrong:
        names = " ".join(str(index + 1) for index in sorted(set(wrong)))
        raise MeasurementError(f"the search range does not bracket the flip point of arbiters {names}")

    spread = np.flatnonzero(np.abs(tap_high - tap_low) > SEARCH_TOLERANCE)
    if spread.size:
        names = " ".join(str(index + 1) for index in spread)
        raise MeasurementError(f"the final brackets of arbiters {names} span more than {SEARCH_TOLERANCE * 1e12:g} ps of tap difference")
    return (tap_low + tap_high) / 2, tap_high - tap_low


def _node(port, copy, role="copy"):
    return f"{port}_{role}{copy}"


def _release_points(high):
    points = []
    for start, stop in RELEASES:
        if start > 0:
            points += [start - EDGE_RISE, high]
        points += [start, 0.0, stop, 0.0, stop + EDGE_RISE, high]
    return " ".join(f"{value:.6g}" for value in points)


def arbiter_deck(header, nominal, layout, levels, draws, previous, differences, centre, copies, options=ARBITER_OPTIONS):
    """One search step: every arbiter in a nominal stage, with its own draw and input difference."""
    lines = ["Coptiq Vernier arbiters alone, each with its own mismatch draw replayed",
             f".include {header}", f".option {options}", ""]
    lines += nominal

    # SHARED NETS
    lines.append("")
    for port, net in layout.shared.items():
        if net not in ("0", "gnd"):
            if port == RELEASE_PORT:
                lines.append(f"vshared_{port} shared_{port} 0 pwl({_release_points(levels[port])})")
            else:
                lines.append(f"vshared_{port} shared_{port} 0 {levels[port]:.6g}")

    def shared(port):
        return "0" if layout.shared[port] in ("0", "gnd") else f"shared_{port}"

    # COPIES
    vectors = []
    for copy in copies:
        before = centre + (PREVIOUS_MARGIN if previous[copy - 1] else -PREVIOUS_MARGIN)
        times = {
            layout.inputs[0]: (FIRST_EDGE, SECOND_EDGE),
            layout.inputs[1]: (FIRST_EDGE + before, SECOND_EDGE + differences[copy - 1]),
        }
        lines.append("")
        fall = FIRST_EDGE + PULSE
        for port, (first, second) in times.items():
            corners = [0, 0, first, 0, first + EDGE_RISE, "{vdd}", fall, "{vdd}", fall + EDGE_RISE, 0,
                       second, 0, second + EDGE_RISE, "{vdd}"]
            points = " ".join(value if isinstance(value, str) else f"{value:.6g}" for value in corners)
            lines.append(f"v{_node(port, copy)} {_node(port, copy)} 0 pwl({points})")
        nets = [shared(port) if port in layout.shared else _node(port, copy) for port in layout.ports]
        lines.append(f"xcopy{copy} {' '.join(nets)} {layout.stage_cell}_nominal")
        load = []
        for port in layout.ports:
            if port in layout.shared:
                load.append(shared(port))
            elif port in layout.inputs:
                load.append(_node(layout.taps[layout.inputs.index(port)], copy))
            else:
                load.append(_node(port, copy, "load"))
        lines.append(f"xload{copy} {' '.join(load)} {layout.stage_cell}_load")
        fields = {port: (shared(port) if port in layout.shared else _node(port, copy)) for port in layout.ports}
        for template in layout.loads:
            lines.append(template.format(copy=copy, **fields))
        vectors += [_vector(_node(port, copy)) for port in layout.taps]
        vectors.append(_vector(_node(layout.held_port, copy)))

    # CONTROL
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames"]
    for copy in copies:
        for (path, model, name), value in draws[copy - 1].items():
            lines.append(f"alter @n.xcopy{copy}.{ARBITER}.{path}.{model}[{name}] = {value:.12g}")
    lines += [f"save {' '.join(vectors[start:start + 8])}" for start in range(0, len(vectors), 8)]
    lines += [f"tran 1p {SEARCH_STOP:g} 0 {SEARCH_STEP_CAP:g}", f"wrdata {TAPS_FILE} {' '.join(vectors)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def arbiter_outcome(columns, vdd, layout, previous, copies):
    """The bit each copy held after the measured edges (1, 0 or UNDECIDED), and the tap difference it saw."""
    time = columns["time"]
    half = vdd / 2

    def wave(port, copy):
        name = _vector(_node(port, copy)).lower()
        if name not in columns:
            raise MeasurementError(f"the search waveform file has no {name}")
        return columns[name]

    ones, taps = [], []
    for copy in copies:
        arrivals = [_first(time, wave(port, copy), half, "rise",
                           f"the {port} edge of arbiter {copy} never arrives", SECOND_EDGE)
                    for port in layout.taps]
        taps.append(arrivals[1] - arrivals[0])
        held = wave(layout.held_port, copy)
        before = value_at(time, held, FIRST_EDGE + PULSE - EDGE_RISE)
        if (before > 0.75 * vdd) != bool(previous[copy - 1]) or 0.25 * vdd < before < 0.75 * vdd:
            raise MeasurementError(f"arbiter {copy} does not repeat the line run's previous decision")
        if value_at(time, held, SECOND_EDGE) > 0.25 * vdd:
            raise MeasurementError(f"arbiter {copy} is not back at rest before the measured edges")
        after = held[-1]
        ones.append(UNDECIDED if 0.25 * vdd < after < 0.75 * vdd else int(after > half))
    return np.array(ones), np.array(taps)


def converter_span(columns, vdd):
    """Converter edge lag at 0.8 V minus that at 0.4 V, from the span run."""
    time = columns["time"]
    lags = []
    for sample in SPAN_SAMPLES:
        hold = sample * PERIOD + HOLD_OFFSET
        edges = []
        for name in ("v(edge_ref)", "v(edge_conv)"):
            if name not in columns:
                raise MeasurementError(f"the span file has no {name}")
            edges.append(_first(time, columns[name], vdd / 2, "rise", f"{name} never rises after sample {sample}", hold))
        lags.append(edges[1] - edges[0])
    span = lags[1] - lags[0]
    if not span > 0:
        raise MeasurementError("the converter edge does not move later with the input")
    return span


# RUNS

def _simulate(folder, text, waves):
    """Run one deck in its own folder and return its log; a failed run is an error."""
    segments.write_spiceinit(folder)
    deck = folder / "deck.sp"
    deck.write_text(text)
    return _run_written(deck, waves)


def _run_written(deck, waves):
    folder = deck.parent
    (folder / waves).unlink(missing_ok=True)
    code, failed, log = segments._run(deck)
    if code != 0 or failed or not (folder / waves).exists():
        reason = failed[0] if failed else f"exit code {code}" if code else f"no {waves}"
        raise MeasurementError(f"{deck}: {reason}")
    return log


def arbiter_offsets(folder, header, nominal, layout, edges, draws, vdd, parallel, options=ARBITER_OPTIONS):
    """Flip point of every arbiter with its own draw, and the width of its final bracket."""
    centre = float(np.mean((edges.fast - edges.slow)[:-1] - (edges.fast - edges.slow)[1:]))
    count = 0

    parts = np.array_split(np.arange(1, STAGES + 1), parallel)

    def run(step, copies, differences):
        text = arbiter_deck(header, nominal, layout, edges.levels, draws, edges.previous, differences, centre,
                            copies, options)
        _simulate(step, text, TAPS_FILE)
        return arbiter_outcome(read_edges(step / TAPS_FILE), vdd, layout, edges.previous, copies)

    def decide(differences, only=None):
        nonlocal count
        count += 1
        jobs = parts if only is None else [np.asarray(only) + 1]
        steps = [folder / f"step{count}" / f"part{index}" for index in range(len(jobs))]
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            found = list(pool.map(lambda job: run(*job, differences), zip(steps, jobs)))
        return np.concatenate([ones for ones, _ in found]), np.concatenate([taps for _, taps in found])

    low = np.full(STAGES, centre - SEARCH_SPAN)
    high = np.full(STAGES, centre + SEARCH_SPAN)
    return search_flips(decide, low, high)


def measure(folder, vdd, parallel):
    header = segments.environment("SIGNOFF_HEADER")
    netlist = segments.environment("SIGNOFF_NETLIST")
    cells = read_cells(Path(netlist).read_text())
    bench = LINE_DECK.read_text()
    layout = array_layout(cells, bench)
    devices = arbiter_devices(cells, layout)

    log = _simulate(folder / "line", line_deck(bench, header, netlist, layout, devices), EDGES_FILE)
    edges = line_edges(read_edges(folder / "line" / EDGES_FILE), vdd, layout)
    if "condition met" not in log:
        raise MeasurementError(f"the stop on stage {STAGES} never fired within {LINE_LIMIT * 1e9:g} ns")
    draws = read_draws(log, devices)

    nominal = nominal_cells(cells, layout.stage_cell)
    offsets, _ = arbiter_offsets(folder / "arbiters", header, nominal, layout, edges, draws, vdd, parallel)
    results, levels, dnl = figures(edges, offsets)
    write_thresholds(folder / THRESHOLDS_FILE, levels, dnl, offsets)

    # CODE GAIN, NOMINAL RUN ONLY
    if not os.environ.get("SIGNOFF_SEED"):
        _run_written(segments.write_deck(folder / "span", SPAN_DECK), SPAN_FILE)
        span = converter_span(read_edges(folder / "span" / SPAN_FILE), vdd)
        results["span_ps"] = span * 1e12
        results["code_gain"] = span / (results["delta_ps"] * 1e-12)
        results["code_gain_supply_corrected"] = results["code_gain"] * results["supply_term_v"] / SUPPLY_TERM_TT
    return results


def main(argv):
    def figures():
        _, parallel = segments.parse_parallel(["vdl"] + argv)
        return measure(Path(segments.environment("SIGNOFF_DIR")), float(segments.environment("SIGNOFF_VDD")), parallel)

    return post.report("vdl", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
