import os
import subprocess
import sys
from pathlib import Path

from coptiq import post
from coptiq.measure import MeasurementError
from coptiq.segments import ROOT, write_spiceinit

# Sign-off ties slow MOS to high resistors and fast MOS to low ones. The held node's two
# limits are worst with them crossed, so this review run crosses them on the vtc bench.
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CORNERS = {
    "ss_cold_rlow": {"mos": "mos_ss", "res": "res_bcs", "cap": "cap_bcs", "vdd": 1.08, "temp": -20},
    "ff_hot_rhigh": {"mos": "mos_ff", "res": "res_wcs", "cap": "cap_wcs", "vdd": 1.32, "temp": 105},
}
CELLS = ["bias", "clockgen", "sampler", "discharge", "comparator", "vdl_array"]


def write_deck(folder, corner):
    write_spiceinit(folder)
    body = (ROOT / "benches" / "vtc.sp").read_text().splitlines()
    body = [line for line in body[1:] if not line.startswith(".include")]
    lines = [
        f"Coptiq converter transfer at {corner}",
        f".lib {MODELS / 'cornerMOSlv.lib'} {CORNERS[corner]['mos']}",
        f".lib {MODELS / 'cornerRES.lib'} {CORNERS[corner]['res']}",
        f".lib {MODELS / 'cornerCAP.lib'} {CORNERS[corner]['cap']}",
        f".temp {CORNERS[corner]['temp']}",
        f".param vdd={CORNERS[corner]['vdd']} vddd={CORNERS[corner]['vdd']}",
        ".option method=gear reltol=1e-4 rshunt=1e12",
    ] + [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS] + body
    deck = folder / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


def main(argv):
    folder = Path(argv[0]) if argv else ROOT / "build" / "crossed"
    failed = False
    for corner, settings in CORNERS.items():
        deck = write_deck(folder / corner, corner)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
        (deck.parent / "deck.log").write_text(result.stdout + result.stderr)
        try:
            if result.returncode != 0:
                raise MeasurementError(f"ngspice exited with {result.returncode}")
            figures = post.vtc(deck.parent, settings["vdd"], settings["vdd"])
        except (MeasurementError, OSError) as error:
            print(f"{corner}: {error}")
            failed = True
            continue
        for name in ("held_margin_mv", "held_headroom_mv", "trip_v", "linearity_ps", "first_transition_v"):
            print(f"{corner} {name} = {figures[name]:.4g}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
