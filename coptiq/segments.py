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


# A late bias shows as a gain error that grows with the code, so sign-off wakes the channel
# near code 55 (at tt). The wake near code 8 is the separate bench wake_low.
WAKE_HIGH = [0.744]
WAKE_LOW = [0.45]


def run_wake(folder, parallel, inputs=WAKE_HIGH):
    nodesets = bias_nodesets(folder / "bias_op")
    decks = [
        write_deck(folder / f"wake{index}", "wake.sp",
                   {"encoder_library": f'"{ENCODER_LIBRARY}"', "wake_input": level}, nodesets)
        for index, level in enumerate(inputs, start=1)
    ]
    return simulate_all(decks, parallel)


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
        "wake_low": (lambda folder, parallel: run_wake(folder, parallel, WAKE_LOW), post.wake),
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
