# ============================================================================
# search.py   Bisection with parallel probes
# ============================================================================

import numpy as np

from vouscan.waveforms import MeasurementError


def bisect(predicate, low, high, rounds, probes, pool):
    """Point where `predicate` turns from false (at `low`) to true (at
    `high`), narrowed by `rounds` rounds of `probes` evenly spaced probes
    that run together on `pool`. Returns the middle of the last interval and
    its width. The ends are not probed here; a predicate that is not
    monotonic between them raises."""
    if rounds < 1 or probes < 1:
        raise MeasurementError("a search needs at least one round and one probe")
    for _ in range(rounds):
        points = list(np.linspace(low, high, probes + 2)[1:-1])
        answers = list(pool.map(predicate, points))
        below = [point for point, answer in zip(points, answers) if not answer]
        above = [point for point, answer in zip(points, answers) if answer]
        if below and above and max(below) > min(above):
            raise MeasurementError("the answers are not monotonic between the ends")
        low = max(below, default=low)
        high = min(above, default=high)
    return (low + high) / 2, high - low
