import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from coptiq.measure import MeasurementError
from coptiq.post import HOLD_OFFSET, PERIOD, arrival

ROOT = Path(__file__).resolve().parent.parent
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# A whole 70-cycle ramp runs for over 30 minutes on one thread, so the ramp runs as
# segments in parallel, each from its own operating point.
JOBS = 4
RAMP_SAMPLES = 64
SEGMENT_STRIDE = 16                # each segment shares its last sample with the next
WARM_UP = 2

CHANNEL_SAVES = [
    "v(clk)", "v(enc_clk)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)", "v(code5)",
    "i(vdd)", "i(viref)",
    "v(xchannel.xvdl.xstage1.outp)", "v(xchannel.xvdl.xstage1.outm)",
    "v(xchannel.xvdl.xstage64.outp)", "v(xchannel.xvdl.xstage64.outm)",
]
WAKE_SAVES = [
    "v(pd)", "v(clk)", "v(enc_clk)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)", "v(code5)",
    "i(vdd)", "i(viref)",
    "v(xchannel.vn)", "v(xchannel.vp)", "v(xchannel.vbn)", "v(xchannel.vbc)", "v(xchannel.vlift)", "v(xchannel.v0)",
]


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; this bench runs under signoff")
    return value


def _last_read(last_hold):
    """Time by which the code of the conversion held at last_hold has been read."""
    return arrival(last_hold) + PERIOD / 2 + 1e-9


def _prepare(folder, operating_point):
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    init = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {pdk / name}" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init + [operating_point]) + "\n")


# SOLVER SETTINGS
# The running channel's operating point failed at ff_hot by gmin and source stepping, even
# from the bias nodesets below, and a 200 ns transient with the sources held at their first
# values finds it, so the ramp segments go straight to that at reltol 1e-3 (the transient
# failed at ss_cold with 3e-3). In power-down that transient alone failed at tt, and the
# usual steps failed at ss_cold with 1e-3, so the wake runs try the usual steps first at 3e-3.
# Either way, a few ps of timing error is far below a code.
RAMP_OP = "optran 0 0 0 1n 200n 0"
RAMP_OPTIONS = ".option klu reltol=1e-3"
POWER_DOWN_OP = "optran 1 1 1 1n 200n 0"
WAKE_OPTIONS = ".option klu reltol=3e-3"


# BIAS OPERATING POINT
# The whole channel's operating point failed at some corners and input levels, with the
# solver stuck on the self-biased replicas. The bias alone converges, so its levels are
# solved first and handed to each segment as nodesets.
BIAS_PORTS = ["vn", "vp", "vbn", "vbc", "vlift", "v0"]
BIAS_INNER = ["nref", "pb", "pinmid", "pdb", "g0", "a0", "tr", "lh", "lx", "gl", "drm", "drc", "cbm",
              "rc", "rcb", "dly", "boost", "boostb"]


def bias_nodesets(folder):
    """Nodeset lines for the channel's bias, from an operating point of the bias alone."""
    _prepare(folder, POWER_DOWN_OP)
    probes = BIAS_PORTS + [f"xbias.{node}" for node in BIAS_INNER]
    lines = [
        "Coptiq bias operating point",
        f".include {_environment('SIGNOFF_HEADER')}",
        f".include {_environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'benches' / 'bias_op.sp'}",
        ".control",
        "op",
    ] + [f'echo "{probe} = $&v({probe})"' for probe in probes] + [".endc", ".end"]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "deck.log").write_text(log)
    levels = {}
    for line in log.splitlines():
        name, _, value = line.partition(" = ")
        if name in probes:
            levels[name] = float(value)
    if result.returncode != 0 or set(levels) != set(probes):
        raise MeasurementError(f"{deck}: the bias operating point did not solve")
    nodesets = []
    for probe, level in levels.items():
        nodesets.append(f".nodeset v(xchannel.{probe})={level:.6g}")
    return nodesets


def write_deck(folder, title, body, params, saves, stop, nodesets, operating_point, options):
    """One ngspice deck around a bench body, with the corner header and netlist from signoff."""
    _prepare(folder, operating_point)
    lines = [
        title,
        f".include {_environment('SIGNOFF_HEADER')}",
        f".include {_environment('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'cells' / 'channel.spice'}",
        f".include {ROOT / 'benches' / 'encoder_cosim.inc'}",
        f'.param encoder_library="{ROOT / "build" / "cosim" / "coptiq_encoder_cosim.so"}"',
        ".param " + " ".join(f"{name}={value}" for name, value in params.items()),
        f".include {ROOT / 'benches' / body}",
        *nodesets,
        options,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(saves),
        f"tran 50p {stop:.4g}",
        "wrdata waves.txt " + " ".join(saves),
        ".endc",
        ".end",
    ]
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def _simulate(deck):
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (deck.parent / "deck.log").write_text(log)
    failed = [line for line in log.splitlines() if line.startswith("Error") or "aborted" in line]
    if result.returncode != 0 or failed or not (deck.parent / "waves.txt").exists():
        reason = failed[0] if failed else f"exit code {result.returncode}"
        raise MeasurementError(f"{deck}: {reason}")
    return deck.parent / "waves.txt"


def simulate_all(decks):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(_simulate, decks))


# BENCHES

def channel_segments():
    """First sample and sample count of each segment of the ramp."""
    starts = range(0, RAMP_SAMPLES - 1, SEGMENT_STRIDE)
    return [(first, min(SEGMENT_STRIDE + 1, RAMP_SAMPLES - first)) for first in starts]


def run_channel(folder):
    nodesets = bias_nodesets(folder / "bias_op")
    decks = []
    for index, (first, count) in enumerate(channel_segments()):
        last_hold = (WARM_UP + count - 1) * PERIOD + HOLD_OFFSET
        decks.append(write_deck(
            folder / f"segment{index}",
            f"Coptiq channel, ramp samples {first} to {first + count - 1}",
            "channel.sp",
            {"first_sample": first, "segment_samples": count},
            CHANNEL_SAVES,
            _last_read(last_hold),
            nodesets,
            RAMP_OP,
            RAMP_OPTIONS,
        ))
    return simulate_all(decks)


# A late bias shows as a gain error that grows with the code, so sign-off wakes the channel
# near code 55 (at tt). The wake near code 8 is the separate bench wake_low.
WAKE_HIGH = [0.744]
WAKE_LOW = [0.45]
WAKE_STOP = 258e-9


def run_wake(folder, inputs=WAKE_HIGH):
    nodesets = bias_nodesets(folder / "bias_op")
    decks = []
    for index, level in enumerate(inputs, start=1):
        decks.append(write_deck(
            folder / f"wake{index}",
            f"Coptiq channel waking from power-down, input {level} V",
            "wake.sp",
            {"wake_input": level},
            WAKE_SAVES,
            WAKE_STOP,
            nodesets,
            POWER_DOWN_OP,
            WAKE_OPTIONS,
        ))
    return simulate_all(decks)


def main(argv):
    from coptiq import post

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
