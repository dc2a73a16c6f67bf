import os

from coptiq.encoder import latency

# CONVERSION
PERIOD = 8e-9
HOLD_OFFSET = 4e-9        # the bench clock falls 4 ns into each period
CAPTURE = 8.05e-9         # enc_clk edge that captures a conversion, after its hold edge

# RAMP SEGMENTS
# A whole 70-cycle ramp runs for over 30 minutes on one thread, so the ramp runs as
# segments in parallel, each from its own operating point.
RAMP_SAMPLES = 64
SEGMENT_STRIDE = 16       # each segment shares its last sample with the next
# From the operating point, v0 and vlift take about ten cycles to reach their levels under the
# clock. Held at one ramp level for 32 cycles, stage 1's lag after W cycles was compared with
# its lag 16 cycles later, as a segment's first sample is with the previous segment's last.
# Each corner warms up for one cycle more than the first W from which the two stay within
# 0.1 LSB. They then differ by at most 0.07, 0.6 and 0.4 ps (tt, ss_cold, ff_hot), against
# 2.4, 2.1 and 4.0 ps after two cycles. A corner not listed takes the longest.
WARM_UP = {"tt": 10, "ss_cold": 9, "ff_hot": 12}
UNDER_RANGE_WARM_UP = 2   # the under-range run reads a code 0, far from any code edge

# RELEASE
# clockgen's rel at each corner (clockgen bench). A bench that releases the delay line on its own
# takes the same length, because the starved nodes' level at the next conversion depends on it.
RELEASE_WIDTH = {"tt": 0.40e-9, "ss_cold": 0.63e-9, "ff_hot": 0.30e-9}


def warm_up_cycles():
    """Warm-up cycles of a ramp segment at the corner that signoff runs."""
    return WARM_UP.get(os.environ.get("SIGNOFF_CORNER"), max(WARM_UP.values()))


def release_width():
    """Length of rel at the corner that signoff runs."""
    return RELEASE_WIDTH.get(os.environ.get("SIGNOFF_CORNER"), max(RELEASE_WIDTH.values()))


def arrival(hold):
    """enc_clk edge at which the code of the conversion held at hold reaches the output."""
    return hold + CAPTURE + (latency() - 1) * PERIOD


def read_instant(hold):
    """Middle of the cycle in which the code of the conversion held at hold stands on the output."""
    return arrival(hold) + PERIOD / 2


def segment_holds(count, warm_up=None):
    """Hold edges of a segment's ramp samples, after its warm-up cycles."""
    if warm_up is None:
        warm_up = warm_up_cycles()
    return [(warm_up + index) * PERIOD + HOLD_OFFSET for index in range(count)]


def channel_segments():
    """First sample and sample count of each segment of the ramp."""
    starts = range(0, RAMP_SAMPLES - 1, SEGMENT_STRIDE)
    return [(first, min(SEGMENT_STRIDE + 1, RAMP_SAMPLES - first)) for first in starts]
