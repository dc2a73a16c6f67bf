import re
from pathlib import Path

RTL = Path(__file__).resolve().parent.parent / "rtl" / "coptiq_encoder.sv"
STAGES = 64
TOP_CODE = 63

_LATENCY = re.compile(r"^\s*localparam\s+int\s+LATENCY\s*=\s*(\d+)\s*;", re.MULTILINE)


def latency(path=RTL):
    """Register stages from therm to code, as the RTL states them."""
    found = _LATENCY.findall(Path(path).read_text())
    if len(found) != 1:
        raise ValueError(f"{path}: expected one 'localparam int LATENCY', found {len(found)}")
    stages = int(found[0])
    if stages < 2:
        raise ValueError(f"{path}: LATENCY {stages} is below the two registers of the encoder")
    return stages


def encode(therm):
    """Code for one captured thermometer, therm[0] being stage 1."""
    bits = list(therm)
    if len(bits) != STAGES or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"a thermometer has {STAGES} bits of 0 or 1")
    return min(sum(bits), TOP_CODE)

