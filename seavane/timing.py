"""Bench timing"""

# Clock of the benches
CLOCK_DELAY = 0.5e-9
EDGE = 100e-12
START_CYCLES = 3

# Output grid of wrdata after linearize
GRID = 0.25e-9

THRESHOLDS_MV = [8.0 * k for k in range(-3, 4)]
SLICE_NAMES = ["m3", "m2", "m1", "z0", "p1", "p2", "p3"]


def clock_rise(cycle, period):
    """Time of CLK's rising edge that starts a cycle."""
    return CLOCK_DELAY + cycle * period


def level_change(cycle, period):
    """Time at which the input level of a cycle is applied.

    The level moves in the comparison half of the cycle before, once the
    input switches are open, so the sampled value has settled.
    """
    return clock_rise(cycle - 1, period) + 0.7 * period


def level_read(cycle, period):
    """A time inside the sampling half of a cycle."""
    return clock_rise(cycle, period) + 0.25 * period


def overdrive_read(cycle, period):
    """A time late in the comparison half, ahead of PHI3 at every corner."""
    return clock_rise(cycle, period) + 0.5 * period + 3.0e-9


def decision_read(cycle, period):
    """A time at which the latch output of a cycle is held.

    It lies in the next cycle's sampling half, near the time CLKO registers
    it, because a decision near the threshold can still be resolving when
    CLK rises at the slow corners.
    """
    return clock_rise(cycle + 1, period) + 0.45 * period


def code_read(cycle, period):
    """A time at which the encoder shows the code of a cycle's sample.

    CLKO rises as PHI1 falls, so the code of a sample is registered near the
    middle of the next cycle.
    """
    return clock_rise(cycle + 1, period) + 0.9 * period
