import fcntl
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coptiq import post
from coptiq.measure import MeasurementError
from coptiq.timing import WARM_UP, channel_segments, read_instant, segment_holds

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
ENCODER_LIBRARY = ROOT / "build" / "cosim" / "coptiq_encoder_cosim.so"
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

_VALUE = r"(\"[^\"]*\"|'[^']*'|\{[^}]*\}|[^\s{'\"]+)"   # string, expression or plain value


def _environment(name):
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
        f".include {_environment('SIGNOFF_HEADER')}",
        f".include {_environment('SIGNOFF_NETLIST')}",
    ]
    write_spiceinit(folder)
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# CORES
# signoff counts a command bench as one core, while the channel runs its segments side by side
# and three corners run at once. A run therefore starts only while fewer ngspice processes than
# cores are going on the machine. Oversubscribed, a channel Newton iteration cost 49 ms of CPU
# against 31 ms with one run a core, because the runs then share the caches.
CORES = os.cpu_count() or 1
POLL_SECONDS = 2.0


def ngspice_processes():
    count = 0
    for name in Path("/proc").glob("[0-9]*/comm"):
        try:
            count += name.read_text().strip() == "ngspice"
        except OSError:
            continue
    return count


def _start(argv, folder, gated):
    options = dict(cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if not gated:
        return subprocess.Popen(argv, **options)
    lock_path = ROOT / "build" / "cores.lock"
    lock_path.parent.mkdir(parents=True, exist_ok=True)
    with open(lock_path, "w") as lock:
        while True:
            fcntl.flock(lock, fcntl.LOCK_EX)
            try:
                if ngspice_processes() < CORES:
                    return subprocess.Popen(argv, **options)
            finally:
                fcntl.flock(lock, fcntl.LOCK_UN)
            time.sleep(POLL_SECONDS)


def _run(deck, gated=False):
    process = _start(["ngspice", "-b", deck.name], deck.parent, gated)
    log, _ = process.communicate()
    (deck.parent / "deck.log").write_text(log)
    failed = [line for line in log.splitlines()
              if line.startswith("Error") or "aborted" in line or line.startswith("Cannot open shared library")]
    return process.returncode, failed, log


def _simulate(deck):
    code, failed, _ = _run(deck, gated=True)
    if code != 0 or failed or not (deck.parent / "waves.txt").exists():
        reason = failed[0] if failed else f"exit code {code}"
        raise MeasurementError(f"{deck}: {reason}")
    return deck.parent / "waves.txt"


def simulate_all(decks):
    with ThreadPoolExecutor(max_workers=len(decks)) as pool:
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


def segment_values(first, count):
    """Parameters of the channel deck for one ramp segment."""
    return {
        "encoder_library": f'"{ENCODER_LIBRARY}"',
        "first_sample": first,
        "segment_samples": count,
        "warm_up": WARM_UP,
        "stop_time": f"{_last_read(segment_holds(count)[-1]):.4g}",
    }


def run_channel(folder):
    nodesets = bias_nodesets(folder / "bias_op")
    decks = [
        write_deck(folder / f"segment{index}", "channel.sp", segment_values(first, count), nodesets)
        for index, (first, count) in enumerate(channel_segments())
    ]
    return simulate_all(decks)


# A late bias shows as a gain error that grows with the code, so sign-off wakes the channel
# near code 55 (at tt). The wake near code 8 is the separate bench wake_low.
WAKE_HIGH = [0.744]
WAKE_LOW = [0.45]


def run_wake(folder, inputs=WAKE_HIGH):
    nodesets = bias_nodesets(folder / "bias_op")
    decks = [
        write_deck(folder / f"wake{index}", "wake.sp",
                   {"encoder_library": f'"{ENCODER_LIBRARY}"', "wake_input": level}, nodesets)
        for index, level in enumerate(inputs, start=1)
    ]
    return simulate_all(decks)


def main(argv):
    runs = {
        "channel": (run_channel, post.channel),
        "wake": (run_wake, post.wake),
        "wake_low": (lambda folder: run_wake(folder, WAKE_LOW), post.wake),
    }
    if len(argv) != 1 or argv[0] not in runs:
        sys.stderr.write(f"usage: python3 -m coptiq.segments {{{','.join(runs)}}}\n")
        return 2
    simulate, measure = runs[argv[0]]

    def figures():
        waves = simulate(Path(_environment("SIGNOFF_DIR")))
        return measure(waves, float(_environment("SIGNOFF_VDD")), float(_environment("SIGNOFF_VDDD")))

    return post.report(argv[0], figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
