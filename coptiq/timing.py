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
WARM_UP = 2


def arrival(hold):
    """enc_clk edge at which the code of the conversion held at hold reaches the output."""
    return hold + CAPTURE + (latency() - 1) * PERIOD


def read_instant(hold):
    """Middle of the cycle in which the code of the conversion held at hold stands on the output."""
    return arrival(hold) + PERIOD / 2


def segment_holds(count):
    """Hold edges of a segment's ramp samples, after its warm-up cycles."""
    return [(WARM_UP + index) * PERIOD + HOLD_OFFSET for index in range(count)]


def channel_segments():
    """First sample and sample count of each segment of the ramp."""
    starts = range(0, RAMP_SAMPLES - 1, SEGMENT_STRIDE)
    return [(first, min(SEGMENT_STRIDE + 1, RAMP_SAMPLES - first)) for first in starts]
