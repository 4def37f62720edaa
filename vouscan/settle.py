# ============================================================================
# settle.py   Filter nodes of a pixel deck started at their settled level
# ============================================================================

import math
import re

from vouscan import bench
from vouscan.waveforms import MeasurementError

FRAME_S = 800e-9

# One frame, from late in the first pixel's row reset in frame 0 (phase 5
# ends 75 ns into the row, and the lines lag the clock by about a
# nanosecond), so that the frame holds one whole row reset of every pixel
RESET_END_S = 73e-9

# Second start of each filter node, above the first; the last drift run must
# start this close to settled, within so many refinements. A mismatched
# pixel at ff_hot starts up to 40 mV from settled, where the change's slope
# is half of that near settled, so the first secant step overshoots and
# three more runs close in (model bench's spread deck, ff_hot sample 1).
STEP_V = 5e-3
TOLERANCE_V = 0.2e-3
REFINEMENTS = 5

# The filter node settles over tens of microseconds at 27 C and far longer at
# 0 C, which no whole-column run covers. Short runs of the same deck, with
# each filter node held at a chosen level for the operating point, give the
# node's change over one frame against its level at the frame's start; where
# that change is zero the node is settled. The full run starts each filter
# node there.
# The node's change over a frame is a few tens of microvolts near settled,
# about as much as the default tolerances leave, so these runs take reltol
# 1e-4, at which the change is linear in the level to a few microvolts.
DRIFT = """\
.option reltol=1e-4
.control
set num_threads=1
save {saved}
tran 50p {stop:.1f}n 0 250p
{measures}.endc
.end
"""


def _split(body):
    found = re.search(r"^\.control\b.*?^\.endc\b[^\n]*\n?", body, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise MeasurementError("the deck has no .control block")
    return body[:found.start()], body[found.end():]


def period(row_zero_s):
    """Start and end (s) of the frame over which each filter node's change
    is taken, for a deck whose row 0 starts at `row_zero_s`."""
    start = row_zero_s + RESET_END_S
    return start, start + FRAME_S


def with_levels(body, nodes, levels):
    """The deck `body` with each filter node of `nodes` held at its level
    (V, keyed by the node's index) for the operating point."""
    if sorted(levels) != list(range(len(nodes))):
        raise MeasurementError("a filter level is missing")
    for level in levels.values():
        if not 0 < level < 2:
            raise MeasurementError(f"filter level {level} V is not a node voltage of the pixel")
    circuit, _ = _split(body)
    lines = "".join(f".ic v({node})={levels[index]:.6f}\n" for index, node in enumerate(nodes))
    return circuit + lines + body[len(circuit):]


def drift_deck(body, nodes, row_zero_s, levels=None):
    """The deck `body`, with its filter nodes held at `levels` for the
    operating point where given, and its control block replaced by a run of
    one frame that prints each node at the operating point (filter_op_N)
    and at the frame's start and end (filter_start_N, filter_end_N)."""
    if levels is not None:
        body = with_levels(body, nodes, levels)
    circuit, _ = _split(body)
    start, end = period(row_zero_s)
    measures = ""
    for index, node in enumerate(nodes):
        measures += (f"let filter_op_{index} = v({node})[0]\n"
                     f"meas tran filter_start_{index} find v({node}) at={start:.4e}\n"
                     f"meas tran filter_end_{index} find v({node}) at={end:.4e}\n")
        for name in ("op", "start", "end"):
            measures += f'echo "filter_{name}_{index} = $&filter_{name}_{index}"\n'
    saved = " ".join(f"v({node})" for node in nodes)
    return circuit + DRIFT.format(saved=saved, stop=end * 1e9 + 5, measures=measures)


def _figures(results, name, pixel):
    key = f"filter_{name}_{pixel}"
    if key not in results or not math.isfinite(results[key]):
        raise MeasurementError(f"the filter run printed no {key}")
    return results[key]


def _start_and_change(results, pixel):
    start = _figures(results, "start", pixel)
    return start, _figures(results, "end", pixel) - start


def pixel_slope(first, second, pixel):
    """Slope of a pixel's filter change over a frame against its starting
    level, from two drift runs started at least STEP_V / 20 apart. It must
    be negative, or the node is not settling."""
    (start_1, change_1), (start_2, change_2) = (_start_and_change(run, pixel) for run in (first, second))
    if abs(start_2 - start_1) < STEP_V / 20:
        raise MeasurementError(f"pixel {pixel}: the two runs start too close for a slope")
    slope = (change_2 - change_1) / (start_2 - start_1)
    if not slope < 0:
        raise MeasurementError(f"pixel {pixel}: the filter node's change over a frame does not "
                               f"fall with its level (slope {slope:.3g})")
    return slope


def slopes_from(first, second, count):
    return {index: pixel_slope(first, second, index) for index in range(count)}


def settled_levels(results, slopes):
    """Each pixel's settled filter level (V): one Newton step from a drift
    run's start, with the given slopes."""
    levels = {}
    for pixel in slopes:
        start, change = _start_and_change(results, pixel)
        levels[pixel] = start - change / slopes[pixel]
    return levels


def latest_slopes(runs, slopes):
    """Secant slopes from the last two drift runs where they give one, and
    the given slopes elsewhere."""
    latest = dict(slopes)
    for pixel in slopes:
        try:
            latest[pixel] = pixel_slope(runs[-2], runs[-1], pixel)
        except MeasurementError:
            pass
    return latest


def distance(results, slopes):
    """Largest distance (V) of a drift run's filter nodes from settled, from
    their change over the frame and the slope of that change."""
    return max(abs((_figures(results, "end", pixel) - _figures(results, "start", pixel)) / slopes[pixel])
               for pixel in slopes)


def settled_run(folder, root, name, body, nodes, row_zero_s, seed=None, drift_body=None):
    """Run the deck `body` from settled filter nodes (`nodes`). Two drift
    runs STEP_V apart give each node's slope, and secant steps refine the
    level until a drift run starts within TOLERANCE_V of settled, or
    REFINEMENTS runs later. The drift runs take `drift_body` where given, a
    lighter deck with the same pixels and lines. Returns the figures that
    the deck printed, with the last drift run's distance from settled
    (filter_distance_mv)."""
    drifting = body if drift_body is None else drift_body
    run = lambda tag, levels: bench.run_deck(                      # noqa: E731
        folder, root, f"{name}_filter{tag}", drift_deck(drifting, nodes, row_zero_s, levels), seed)
    runs = [run(1, None)]
    runs.append(run(2, {index: _figures(runs[0], "op", index) + STEP_V for index in range(len(nodes))}))
    slopes = slopes_from(runs[0], runs[1], len(nodes))
    while distance(runs[-1], slopes) > TOLERANCE_V and len(runs) < 2 + REFINEMENTS:
        runs.append(run(len(runs) + 1, settled_levels(runs[-1], slopes)))
        slopes = latest_slopes(runs, slopes)
    levels = settled_levels(runs[-1], slopes)
    results = bench.run_deck(folder, root, name, with_levels(body, nodes, levels), seed)
    results["filter_distance_mv"] = distance(runs[-1], slopes) * 1e3
    return results
