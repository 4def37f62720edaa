# ============================================================================
# column.py   Decisions, decision time and power of the column bench
# ============================================================================

import numpy as np

from vouscan.waveforms import MeasurementError, crossings

ROW_S = 200e-9
CLOCK_S = 12.5e-9
ROWS = 4
COUNTED_FRAMES = (2, 3, 4)
SAMPLE_AFTER_START_S = 199e-9   # the decision of a row is read at its end
SPLIT_SHARE = 0.8               # latch outputs apart by this share of VDD
RAIL_SHARE = 0.1                # a logic level within this share of a rail


def expected_hit(frame, row, pattern="alternate"):
    """Hits alternate between rows. In the alternate pattern each pixel also
    alternates from frame to frame; in the rows pattern pixels 0 and 2 are
    hit in every frame."""
    if pattern == "alternate":
        return (frame + row) % 2 == 0
    if pattern == "rows":
        return row % 2 == 0
    raise MeasurementError(f"no hit pattern {pattern!r}")


def row_starts(time, line, vdd, rows_needed):
    """Row starts, taken from the rising edges of a line that rises once a
    row, at its start (the threshold line). Every row must last exactly 16
    clocks."""
    starts = crossings(time, line, vdd / 2, +1)
    if len(starts) < rows_needed:
        raise MeasurementError(f"{len(starts)} rows seen, {rows_needed} needed")
    lengths = np.diff(starts[:rows_needed])
    clocks = lengths / CLOCK_S
    bad = np.nonzero(np.abs(clocks - 16) > 0.08)[0]
    if len(bad):
        first = bad[0]
        raise MeasurementError(f"row {first} lasts {clocks[first]:.2f} clocks, not 16")
    return starts[:rows_needed]


def level(value, vdd):
    """1, 0, or None where the value is not within RAIL_SHARE of a rail."""
    if value > (1 - RAIL_SHARE) * vdd:
        return 1
    if value < RAIL_SHARE * vdd:
        return 0
    return None


def decide(time, hit, starts, vdd, pattern="alternate"):
    """Decision of every counted row: a list of (frame, row, got, want)."""
    result = []
    for frame in COUNTED_FRAMES:
        for row in range(ROWS):
            start = starts[frame * ROWS + row]
            got = level(float(np.interp(start + SAMPLE_AFTER_START_S, time, hit)), vdd)
            result.append((frame, row, got, expected_hit(frame, row, pattern)))
    return result


def wrong(decisions):
    return sum(1 for _, _, got, want in decisions if got is None or bool(got) != want)


def completion_time(time, clock, split, q, q_bar, start, vdd):
    """Time after `start` at which a row's decision is complete: the latch
    clock has risen, the StrongARM outputs have split, and the held outputs
    have reached the rails they keep until the row ends."""
    end = start + ROW_S
    window = (time >= start) & (time <= end)
    t, clk = time[window], clock[window]
    rises = crossings(t, clk, vdd / 2, +1)
    if len(rises) != 1:
        raise MeasurementError(f"row at {start * 1e9:.1f} ns: {len(rises)} latch edges")
    after = t >= rises[0]
    apart = np.abs(split[window]) > SPLIT_SHARE * vdd
    resolved = np.nonzero(after & apart)[0]
    if not len(resolved):
        raise MeasurementError(f"row at {start * 1e9:.1f} ns: latch never resolved")
    split_time = t[resolved[0]]

    final_q = level(float(q[window][-1]), vdd)
    final_q_bar = level(float(q_bar[window][-1]), vdd)
    if final_q is None or final_q_bar is None or final_q == final_q_bar:
        raise MeasurementError(f"row at {start * 1e9:.1f} ns: outputs not complementary")
    settled = np.array([level(a, vdd) == final_q and level(b, vdd) == final_q_bar
                        for a, b in zip(q[window], q_bar[window])])
    unsettled = np.nonzero(~settled)[0]
    held_time = t[unsettled[-1] + 1] if len(unsettled) else t[0]
    return max(split_time, held_time) - start


def latest_completion(time, clock, split, q, q_bar, starts, vdd):
    """The slowest counted row's completion time after its row start."""
    return max(completion_time(time, clock, split, q, q_bar, starts[frame * ROWS + row], vdd)
               for frame in COUNTED_FRAMES for row in range(ROWS))


def average_power(time, current, vdd, start, end):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 10:
        raise MeasurementError("too few points to average the supply current")
    t = time[window]
    energy = np.trapezoid(current[window], t) * vdd
    return energy / (t[-1] - t[0])
