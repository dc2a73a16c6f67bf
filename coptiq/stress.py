import os
import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from coptiq.measure import MeasurementError
from coptiq.readers import netlist_lines, read_columns

ROOT = Path(__file__).resolve().parent.parent
WAVES = "stress.txt"
TABLE = "stress_devices.txt"
CELLS = ("sampler", "clockgen")

# Groups held to the limit. The clockgen groups left out (clock gate, enables, encoder clock
# and release) are printed but belong to other phases.
HELD = ("sampler_track_switch", "sampler_boost_capacitor", "sampler_gate_drive", "sampler_sampling_capacitor",
        "clockgen_bottom_plate_phase", "clockgen_track_phase", "clockgen_lift_phase")
START = 6e-9  # the first cycle, which starts from the operating point, is left out
LIMIT = 1.32
# Stretches are timed from 10 mV over the limit, well clear of the solver's tolerance (0.13 mV
# at reltol 1e-4), so they show how long a real excursion lasts.
STRETCH = LIMIT + 0.01

# Terminal order of each device kind, and the pairs read across it
TERMINALS = {
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("top", "bottom"),
    "isolbox": ("well", "nwell", "substrate"),
}
PAIRS = {
    "sg13_lv_nmos": (("g", "s"), ("g", "d"), ("d", "s"), ("s", "b"), ("d", "b"), ("g", "b")),
    "sg13_lv_pmos": (("g", "s"), ("g", "d"), ("d", "s"), ("s", "b"), ("d", "b"), ("g", "b")),
    "cap_cmim": (("top", "bottom"),),
    "isolbox": (("well", "nwell"), ("nwell", "substrate"), ("well", "substrate")),
}

# GATE TO BULK
# A bootstrapped gate sits at the input plus vdd against the substrate, but only while its
# channel is inverted, and the inversion layer at source and drain potential then screens
# the substrate. Gate to bulk is therefore read as gate to channel while the gate is past
# source or drain by more than INVERSION in the conducting direction, and in full otherwise.
INVERSION = 0.3


class Device(NamedTuple):
    name: str
    kind: str
    nodes: dict
    group: str


def subcircuits(text):
    """{name: (ports, [Device])} of the instances in each subcircuit of a netlist.

    A comment line in capitals names the group of the devices below it.
    """
    found, current = {}, None
    for line in netlist_lines(text, comments=True):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = (words[1].lower(), [word.lower() for word in words[2:] if "=" not in word], [])
            group = ""
            continue
        if current is None:
            continue
        if head == ".ends":
            found[current[0]] = (current[1], current[2])
            current = None
        elif line.startswith("*"):
            label = line.lstrip("* ").strip()
            if label and label == label.upper() and re.fullmatch(r"[A-Z][A-Z -]*", label):
                group = label.lower().replace("-", " ").replace(" ", "_")
        elif head.startswith("x"):
            positional = [word.lower() for word in words if "=" not in word]
            kind = positional[-1]
            names = TERMINALS.get(kind, [f"n{index}" for index in range(1, len(positional) - 1)])
            if len(positional) != len(names) + 2:
                raise MeasurementError(f"{current[0]}: {words[0]} has {len(positional) - 2} terminals, "
                                       f"not {len(names)}")
            nodes = dict(zip(names, positional[1:-1]))
            current[2].append(Device(positional[0], kind, nodes, group))
    if current is not None:
        raise MeasurementError(f"subcircuit {current[0]} has no .ends")
    return found


def instances(text, cells):
    """[(instance, cell, {port: net})] of the top-level instances of the given cells in a deck."""
    found, inside = [], False
    for line in netlist_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside and head.startswith("x"):
            positional = [word.lower() for word in words if "=" not in word]
            if positional[-1] in cells:
                found.append((positional[0], positional[-1], positional[1:-1]))
    return found


def labels(cells=CELLS, folder=ROOT / "cells"):
    """{cell: {device: group}} from the commented schematics, since signoff's copy has no comments."""
    found = {}
    for cell in cells:
        _, members = subcircuits((folder / f"{cell}.spice").read_text())[cell]
        found[cell] = {device.name: device.group for device in members}
    return found


def devices(deck_text, cells_text, groups, cells=CELLS):
    """[(instance.device, kind, {terminal: net}, group)] of every device of the cells in the deck."""
    placed = instances(deck_text, cells)
    definitions = subcircuits(cells_text)
    listed = []
    for instance, cell, nets in placed:
        if cell not in definitions:
            raise MeasurementError(f"the netlist has no subcircuit {cell}")
        ports, members = definitions[cell]
        if len(ports) != len(nets):
            raise MeasurementError(f"{instance} has {len(nets)} connections, {cell} has {len(ports)} ports")
        mapping = dict(zip(ports, nets))
        unknown = sorted({device.kind for device in members} - set(TERMINALS))
        if unknown:
            raise MeasurementError(f"{cell} holds {', '.join(unknown)}, which this bench cannot read")
        for device in members:
            nodes = {terminal: mapping.get(node, "0" if node in ("0", "gnd") else f"{instance}.{node}")
                     for terminal, node in device.nodes.items()}
            group = groups.get(cell, {}).get(device.name) or "ungrouped"
            listed.append(Device(f"{instance}.{device.name}", device.kind, nodes, f"{cell}_{group}"))
    for cell in cells:
        if not any(device.group.startswith(cell + "_") for device in listed):
            raise MeasurementError(f"the deck places no {cell}")
    return listed


def _trace(columns, node):
    if node == "0":
        return np.zeros_like(columns["time"])
    name = f"v({node})"
    if name not in columns:
        raise MeasurementError(f"the waveform file has no {name}")
    return columns[name]


def pair_voltage(kind, first, second, voltages):
    """|V(first) - V(second)| over time, gate to bulk screened by an inverted channel."""
    difference = np.abs(voltages[first] - voltages[second])
    if (first, second) != ("g", "b"):
        return difference
    sign = 1.0 if kind == "sg13_lv_nmos" else -1.0
    gate_source = sign * (voltages["g"] - voltages["s"])
    gate_drain = sign * (voltages["g"] - voltages["d"])
    inverted = np.maximum(gate_source, gate_drain) > INVERSION
    channel = np.maximum(np.abs(gate_source), np.abs(gate_drain))
    return np.where(inverted, np.minimum(difference, channel), difference)


class Stress(NamedTuple):
    device: str
    kind: str
    group: str
    pair: str
    volts: float
    time: float
    over: float  # longest stretch above STRETCH, s


def longest_above(time, values, level):
    """Longest stretch of time over which values stay above level, crossings interpolated."""
    above = values > level
    if not above.any():
        return 0.0
    edges = np.flatnonzero(np.diff(above.astype(int)))
    crossings = []
    for index in edges:
        fraction = (level - values[index]) / (values[index + 1] - values[index])
        crossings.append(time[index] + fraction * (time[index + 1] - time[index]))
    bounds = ([time[0]] if above[0] else []) + crossings + ([time[-1]] if above[-1] else [])
    return max(bounds[index + 1] - bounds[index] for index in range(0, len(bounds), 2))


def stresses(columns, listed, start=START, level=STRETCH):
    """The worst pair of each device after start, and its longest stretch above level."""
    time = columns["time"]
    window = time >= start
    if np.count_nonzero(window) < 2:
        raise MeasurementError(f"the waveforms end before {start * 1e9:g} ns")
    time = time[window]
    worst = []
    for device in listed:
        voltages = {terminal: _trace(columns, node)[window] for terminal, node in device.nodes.items()}
        best, over = None, 0.0
        for first, second in PAIRS[device.kind]:
            across = pair_voltage(device.kind, first, second, voltages)
            index = int(np.argmax(across))
            over = max(over, longest_above(time, across, level))
            if best is None or across[index] > best[0]:
                best = (float(across[index]), f"{first}{second}", float(time[index]))
        worst.append(Stress(device.name, device.kind, device.group, best[1], best[0], best[2], over))
    return worst


def figures(worst, held=HELD):
    """Worst MOS voltage of every group and over the held groups, and the worst MIM voltage.

    MIM capacitors have a dielectric of their own and are printed apart.
    """
    result = {}
    transistors = [item for item in worst if item.kind != "cap_cmim"]
    for item in transistors:
        name = f"stress_{item.group}_v"
        result[name] = max(result.get(name, 0.0), item.volts)
    counted = [item for item in transistors if item.group in held]
    missing = set(held) - {item.group for item in counted}
    if missing:
        raise MeasurementError(f"no transistors in {', '.join(sorted(missing))}")
    capacitors = [item.volts for item in worst if item.kind == "cap_cmim"]
    if capacitors:
        result["stress_mim_max_v"] = max(capacitors)
    result["devices_over_limit"] = float(sum(item.volts > LIMIT for item in counted))
    result["longest_10mv_over_ps"] = max(item.over for item in counted) * 1e12
    result["sampler_stress_max_v"] = max(item.volts for item in counted)
    return result


def measure(folder):
    folder = Path(folder)
    columns = read_columns(folder / WAVES)
    listed = devices((folder / "run.sp").read_text(), (folder / "cells.spice").read_text(), labels())
    worst = stresses(columns, listed)
    lines = [f"{item.device} {item.group} {item.pair} {item.volts:.4f} {item.time * 1e9:.3f} {item.over * 1e12:.1f}"
             for item in sorted(worst, key=lambda item: -item.volts)]
    (folder / TABLE).write_text("device group pair volts time_ns over_ps\n" + "\n".join(lines) + "\n")
    return figures(worst)


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set; this bench runs under signoff")
        result = measure(folder)
    except (MeasurementError, OSError, ValueError) as error:
        sys.stderr.write(f"sampler_stress: {error}\n")
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
