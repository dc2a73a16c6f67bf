import sys
from pathlib import Path

import numpy as np

from coptiq.post import HOLD_OFFSET, PERIOD, VTC_STEPPED, _columns, _edge, code_at
from coptiq.timing import WARM_UP, channel_segments, read_instant, segment_holds


def vtc_points(folder, vdd):
    columns = _columns(Path(folder) / "vtc.txt")
    levels, lags = [], []
    for sample, level in VTC_STEPPED:
        hold = sample * PERIOD + HOLD_OFFSET
        reference = _edge(columns, "v(edge_ref)", vdd / 2, hold, hold + 3e-9)
        converter = _edge(columns, "v(edge_conv)", vdd / 2, hold, hold + 4e-9)
        levels.append(level)
        lags.append((converter - reference) * 1e12)
    return np.array(levels), np.array(lags)


def ramp_codes(folder, vddd, corner):
    codes = {}
    for index, (first, count) in enumerate(channel_segments()):
        columns = _columns(Path(folder) / f"segment{index}" / "waves.txt")
        for offset, hold in enumerate(segment_holds(count, WARM_UP[corner])):
            codes.setdefault(first + offset, code_at(columns, read_instant(hold), vddd))
    return np.array([codes[sample] for sample in sorted(codes)])


def main(argv):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    if len(argv) != 3:
        sys.stderr.write("usage: python3 -m coptiq.plots VTC_FOLDERS(corner=folder,...) CHANNEL_FOLDER OUT\n")
        return 2
    out = Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    supplies = {"tt": 1.2, "ss_cold": 1.08, "ff_hot": 1.32}

    # CONVERTER TRANSFER
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    for item in argv[0].split(","):
        corner, folder = item.split("=")
        levels, lags = vtc_points(folder, supplies[corner])
        line = np.polyval(np.polyfit(levels, lags, 1), levels)
        top.plot(levels, lags, "o-", markersize=3, label=corner)
        bottom.plot(levels, lags - line, "o-", markersize=3, label=corner)
    top.set_ylabel("converter lag (ps)")
    bottom.set_ylabel("deviation from fit (ps)")
    bottom.set_xlabel("input (V)")
    bottom.axhline(4, color="grey", linestyle="--")
    bottom.axhline(-4, color="grey", linestyle="--")
    top.legend()
    figure.tight_layout()
    figure.savefig(out / "vtc.png", dpi=90)

    # RAMP
    codes = ramp_codes(argv[1], supplies["tt"], "tt")
    figure, axis = plt.subplots(figsize=(6, 3.2))
    axis.step(np.arange(codes.size), codes, where="mid")
    axis.set_xlabel("ramp sample (0.4 to 0.8 V)")
    axis.set_ylabel("code")
    figure.tight_layout()
    figure.savefig(out / "ramp_tt.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
