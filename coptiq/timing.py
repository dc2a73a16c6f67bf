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
# clock. Held at one ramp level, stage 1's lag after 10 cycles was within 0.004 LSB (tt) and
# 0.03 LSB (ss_cold) of its lag 16 cycles later, against 0.24 and 0.16 LSB after 2 cycles.
WARM_UP = 10
UNDER_RANGE_WARM_UP = 2   # its codes are 0 and near 61, far from any code edge


def arrival(hold):
    """enc_clk edge at which the code of the conversion held at hold reaches the output."""
    return hold + CAPTURE + (latency() - 1) * PERIOD


def read_instant(hold):
    """Middle of the cycle in which the code of the conversion held at hold stands on the output."""
    return arrival(hold) + PERIOD / 2


def segment_holds(count, warm_up=WARM_UP):
    """Hold edges of a segment's ramp samples, after its warm-up cycles."""
    return [(warm_up + index) * PERIOD + HOLD_OFFSET for index in range(count)]


def channel_segments():
    """First sample and sample count of each segment of the ramp."""
    starts = range(0, RAMP_SAMPLES - 1, SEGMENT_STRIDE)
    return [(first, min(SEGMENT_STRIDE + 1, RAMP_SAMPLES - first)) for first in starts]
