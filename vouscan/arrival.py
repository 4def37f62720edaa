# ============================================================================
# arrival.py   Live fraction of a frame from hit arrival times
# ============================================================================

import math

from vouscan.waveforms import MeasurementError

FRAME_S = 800e-9


def decided_hit(level):
    """True for a read that reports a hit. A read is the held latch output as
    a share of VDD, and must sit near a rail."""
    if not math.isfinite(level) or 0.1 < level < 0.9:
        raise MeasurementError(f"undecided read at {level:.2f} of VDD")
    return level >= 0.9


def counted_once(first_read, second_read):
    """A hit is counted correctly when exactly one of the two reads that can
    carry it reports it."""
    return decided_hit(first_read) + decided_hit(second_read) == 1


def counted_right(first_read, second_read, progress_read):
    """A hit arriving at a given time is counted correctly when its own reads
    count it once and the reading in progress on a pixel that carries an
    earlier hit, and takes this one at the same time of its own row, still
    reports its hit."""
    own = counted_once(first_read, second_read)
    return decided_hit(progress_read) and own


def live_fraction(dead_start_s, dead_end_s, frame_s=FRAME_S):
    """Share of a frame in which an arriving hit is counted, for one dead
    window from `dead_start_s` to `dead_end_s` within the frame."""
    if not 0 <= dead_start_s <= dead_end_s <= frame_s:
        raise MeasurementError(f"dead window {dead_start_s:.3e} to {dead_end_s:.3e} s "
                               f"does not lie within a {frame_s:.3e} s frame")
    return 1 - (dead_end_s - dead_start_s) / frame_s
