import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coptiq import post
from coptiq.measure import MeasurementError
from coptiq.timing import UNDER_RANGE_WARM_UP, channel_segments, read_instant, segment_holds, warm_up_cycles

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
ENCODER_LIBRARY = ROOT / "build" / "cosim" / "coptiq_encoder_cosim.so"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

_VALUE = r"(\"[^\"]*\"|'[^']*'|\{[^}]*\}|[^\s{'\"]+)"   # string, expression or plain value


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; this bench runs under signoff")
    return value


def write_spiceinit(folder):
    """One thread, the kit's compiled models and the project root on the source path."""
    folder.mkdir(parents=True, exist_ok=True)
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# DECKS
# A bench deck is complete but for signoff's corner header and cells. A run's copy gets them
# after the title, nodesets ahead of .control, and new values for .param names the deck declares.

def set_parameters(lines, values):
    """The deck's lines with new values for parameters it declares once on its .param lines."""
    lines = list(lines)
    for name, value in values.items():
        pattern = re.compile(r"(?<![\w.])" + re.escape(name) + r"(\s*=\s*)" + _VALUE, re.IGNORECASE)
        found = [index for index, line in enumerate(lines)
                 if line.lower().startswith(".param ") and pattern.search(line)]
        if len(found) != 1:
            raise MeasurementError(f"the deck declares parameter {name} {len(found)} times, not once")
        index = found[0]
        lines[index] = pattern.sub(lambda match: name + match.group(1) + str(value), lines[index], count=1)
    return lines


def write_deck(folder, bench, values=None, nodesets=()):
    """A run folder's deck.sp and .spiceinit from a bench deck, with the corner from signoff."""
    lines = set_parameters((BENCHES / bench).read_text().splitlines(), values or {})
    if ".control" not in lines:
        raise MeasurementError(f"{bench} has no control section")
    control = lines.index(".control")
    lines[control:control] = list(nodesets)
    lines[1:1] = [
        f".include {environment('SIGNOFF_HEADER')}",
        f".include {environment('SIGNOFF_NETLIST')}",
    ]
    write_spiceinit(folder)
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# PARALLEL RUNS
# signoff runs one job a core (-j in the Makefile), and a command that runs decks side by side
# declares how many on its command line (--parallel), so the sign-off's cores are shared by
# count. Every run is waited for, and a run that fails or leaves no waveform fails its bench.

def _run(deck):
    process = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=subprocess.PIPE,
                             stderr=subprocess.STDOUT, text=True)
    log = process.stdout
    (deck.parent / "deck.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.startswith("Error") or "aborted" in line or line.startswith("Cannot open shared library")]
    return process.returncode, failed, log


def _simulate(deck):
    code, failed, _ = _run(deck)
    if code != 0 or failed or not (deck.parent / "waves.txt").exists():
        reason = failed[0] if failed else f"exit code {code}"
        raise MeasurementError(f"{deck}: {reason}")
    return deck.parent / "waves.txt"


def simulate_all(decks, parallel):
    if parallel < 1:
        raise MeasurementError(f"{parallel} parallel runs")
    with ThreadPoolExecutor(max_workers=min(parallel, len(decks))) as pool:
        return list(pool.map(_simulate, decks))


# BIAS OPERATING POINT
# The whole channel's operating point failed at some corners and input levels, with the
# solver stuck on the self-biased replicas. The bias alone converges, so its levels are
# solved first and handed to each run as nodesets.

def bias_nodesets(folder):
    """Nodeset lines for the channel's bias, from the levels that the bias_op deck prints."""
    deck = write_deck(folder, "bias_op.sp")
    probes = re.findall(r'^echo "(\S+) = ', deck.read_text(), re.MULTILINE)
    code, _, log = _run(deck)
    levels = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name in probes:
            levels[name] = float(value)
    if code != 0 or not probes or set(levels) != set(probes):
        raise MeasurementError(f"{deck}: the bias operating point did not solve")
    return [f".nodeset v(xchannel.{probe})={level:.6g}" for probe, level in levels.items()]


# BENCHES

def _last_read(last_hold):
    """Time by which the code of the conversion held at last_hold has been read."""
    return read_instant(last_hold) + 1e-9


def segment_values(first, count, warm_up=None):
    """Parameters of the channel deck for one ramp segment."""
    if warm_up is None:
        warm_up = warm_up_cycles()
    return {
        "encoder_library": f'"{ENCODER_LIBRARY}"',
        "first_sample": first,
        "segment_samples": count,
        "warm_up": warm_up,
        "stop_time": f"{_last_read(segment_holds(count, warm_up)[-1]):.4g}",
    }


# An input below range trips its comparator as soon as it is enabled, so right after a high code
# it shows whether both chains are back at rest in time (design review X3). The last of the
# channel's runs holds such a pair.
UNDER_RANGE = (0.79, 0.2)


def under_range_values():
    values = segment_values(0, 2, UNDER_RANGE_WARM_UP)
    values.update({"ramp_start": UNDER_RANGE[0], "ramp_end": UNDER_RANGE[1]})
    return values


def run_channel(folder, parallel):
    nodesets = bias_nodesets(folder / "bias_op")
    decks = [
        write_deck(folder / f"segment{index}", "channel.sp", segment_values(first, count), nodesets)
        for index, (first, count) in enumerate(channel_segments())
    ]
    decks.append(write_deck(folder / "under_range", "channel.sp", under_range_values(), nodesets))
    return simulate_all(decks, parallel)


# WAKE
# A late bias shows as a gain error that grows with the code, and the low end shows the
# offset, so each wake run alternates between inputs near codes 55 and 5. Each corner's
# levels are read off its own ramp (channel bench, clean-clone run of commit 50bb88a): the
# middle of code 55's and code 5's samples. The ramp reaches only code 48 at ss_cold, so the
# high level there is the top of the input range.
WAKE_INPUTS = {
    "tt": (0.7714, 0.4381),
    "ss_cold": (0.8, 0.4095),
    "ff_hot": (0.673, 0.4381),
}

# PD from the running state for 40 ns, five cycles of track middles apart
SHORT_PULSE = {"pd_initial": 0, "pd_rise": "1.8e-08", "pd_fall": "5.8e-08", "stop_time": "2.82e-07"}


def wake_values(corner, pulse=None):
    """Parameters of the wake deck at a corner, with the long power-down unless pulse is given."""
    if corner not in WAKE_INPUTS:
        raise MeasurementError(f"no wake inputs for corner {corner}")
    high, low = WAKE_INPUTS[corner]
    values = {"encoder_library": f'"{ENCODER_LIBRARY}"', "wake_high": high, "wake_low": low}
    values.update(pulse or {})
    return values


def channel_blocks(text):
    """The instances of cells/channel.spice at the top level, each on its own supply source."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.startswith("*"):
            lines.append(line.strip())
    try:
        body = lines[[line.lower().startswith(".subckt channel ") for line in lines].index(True) + 1:]
        body = body[:[line.lower().startswith(".ends") for line in body].index(True)]
    except ValueError:
        raise MeasurementError("the channel subcircuit was not found") from None
    blocks = []
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("x") or "vdd" not in words[1:-1]:
            raise MeasurementError(f"{words[0]} in the channel has no vdd pin")
        name = words[0]
        nodes = [f"vdd_{name}" if word == "vdd" else word for word in words[1:-1]]
        blocks.append(" ".join([name, *nodes, words[-1]]))
        blocks.append(f"vsupply_{name} vdd vdd_{name} 0")
    return blocks


def power_down_deck(folder):
    deck = write_deck(folder, "power_down.sp")
    blocks = channel_blocks((ROOT / "cells" / "channel.spice").read_text())
    (folder / "channel_blocks.spice").write_text("\n".join(blocks) + "\n")
    return deck


def run_wake(folder, parallel):
    """The power-down currents, then the wake from a long power-down or the reason it failed.

    The power-down deck is short and runs first, so its figures stand even when the wake fails.
    """
    nodesets = bias_nodesets(folder / "bias_op")
    currents = _simulate(power_down_deck(folder / "power_down"))
    deck = write_deck(folder / "wake", "wake.sp", wake_values(environment("SIGNOFF_CORNER")), nodesets)
    try:
        return [currents, _simulate(deck)]
    except MeasurementError as error:
        return [currents, error]


def run_wake_short(folder, parallel):
    """The wake after 40 ns of power-down from the running state."""
    nodesets = bias_nodesets(folder / "bias_op")
    deck = write_deck(folder / "wake_short", "wake.sp", wake_values(environment("SIGNOFF_CORNER"), SHORT_PULSE),
                      nodesets)
    return simulate_all([deck], parallel)


def parse_parallel(argv):
    """The bench name and the declared count of parallel runs from [NAME, --parallel, N]."""
    if len(argv) == 3 and argv[1] == "--parallel" and argv[2].isdigit() and int(argv[2]) >= 1:
        return argv[0], int(argv[2])
    if len(argv) == 1:
        return argv[0], 1
    raise MeasurementError(f"cannot read the arguments {' '.join(argv)}")


def main(argv):
    runs = {
        "channel": (run_channel, post.channel),
        "wake": (run_wake, post.wake),
        "wake_short": (run_wake_short, post.wake_short),
    }
    try:
        name, parallel = parse_parallel(argv)
    except MeasurementError:
        name, parallel = None, 0
    if name not in runs:
        sys.stderr.write(f"usage: python3 -m coptiq.segments {{{','.join(runs)}}} [--parallel N]\n")
        return 2
    simulate, measure = runs[name]

    def figures():
        waves = simulate(Path(environment("SIGNOFF_DIR")), parallel)
        return measure(waves, float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VDDD")))

    return post.report(name, figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
