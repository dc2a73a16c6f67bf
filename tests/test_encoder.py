import subprocess
import sys
from pathlib import Path

import pytest

from coptiq.encoder import RTL, encode, latency

ROOT = Path(__file__).resolve().parent.parent


# LATENCY
def test_latency_is_parsed_from_the_rtl():
    assert RTL == ROOT / "rtl" / "coptiq_encoder.sv"
    assert latency() == 2


def test_latency_follows_the_localparam(tmp_path):
    text = RTL.read_text().replace("localparam int LATENCY = 2;", "localparam int LATENCY = 3;")
    copy = tmp_path / "coptiq_encoder.sv"
    copy.write_text(text)
    assert latency(copy) == 3


@pytest.mark.parametrize(
    "text",
    [
        "module m; endmodule\n",
        "localparam int LATENCY = 2;\nlocalparam int LATENCY = 3;\n",
        "localparam int LATENCY = 1;\n",
        "// localparam int LATENCY = 2;\n",
    ],
)
def test_latency_rejects_a_missing_or_unusable_constant(tmp_path, text):
    copy = tmp_path / "coptiq_encoder.sv"
    copy.write_text(text)
    with pytest.raises(ValueError):
        latency(copy)


def test_spice_params_carry_the_latency():
    done = subprocess.run([sys.executable, "-m", "coptiq", "spice-params"], cwd=ROOT, capture_output=True, text=True, check=True)
    assert done.stdout == ".param encoder_latency=2\n"


# REFERENCE ENCODER
def thermometer(ones, extra=(), holes=()):
    bits = [1 if stage < ones else 0 for stage in range(64)]
    for stage in extra:
        bits[stage] = 1
    for stage in holes:
        bits[stage] = 0
    return bits


@pytest.mark.parametrize(
    "bits, code",
    [
        (thermometer(0), 0),
        (thermometer(1), 1),
        (thermometer(17), 17),
        (thermometer(62), 62),
        (thermometer(63), 63),
        (thermometer(64), 63),
        (thermometer(30, holes=[19]), 29),
        (thermometer(30, extra=[31]), 31),
        (thermometer(0, extra=[63]), 1),
    ],
)
def test_encode(bits, code):
    assert encode(bits) == code


@pytest.mark.parametrize("bits", [None, [], [1] * 63, [1] * 65, [2] + [0] * 63, ["1"] * 64])
def test_encode_rejects(bits):
    with pytest.raises((ValueError, TypeError)):
        encode(bits)
