#!/usr/bin/env python3
# ============================================================================
# arrival.py   Live fraction of the frame against hit arrival time
# ============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vouscan import arrival, bench, search        # noqa: E402
from vouscan.bench import figure                  # noqa: E402
from vouscan.waveforms import MeasurementError    # noqa: E402

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))
PARALLEL = 6
ROUNDS = 3

# Arrival times are counted from the start of pixel 0's row in frame 1, whose
# read is the first after a reset and clamp of every pixel. The dead window
# lies between the read (end of phase 2) and the clamp release (end of phase
# 9); each edge is bracketed by a live and a dead arrival. Pixel 2 carries a
# hit read in frame 1 and takes the same test hit at the same time of its own
# row, so that every arrival is judged on the reading in progress as well.
# The live checks include arrivals 5 and 35 ns after the clamp release.
FIRST_EDGE_NS = (10.0, 100.0)
SECOND_EDGE_NS = (100.0, 300.0)
LIVE_CHECKS_NS = (130.0, 160.0, 450.0, 790.0)

# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

DECK = """\
* arrival: one 820 e- hit on pixel 0, and on pixel 2 after an earlier one
.include $ROOT/benches/column_settings.inc
.param threshold = {{410 * cg_typical}}
.include $ROOT/benches/sense_diode.inc
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc
rprst prst_a prst 200
ihit sense0 0 pulse(0 65.6n {{t_first + 800n + {arrival}n}} 1n 1n 1n 1)
iearlier sense2 0 pulse(0 65.6n {{t_first + 900n}} 1n 1n 1n 1)
ihit2 sense2 0 pulse(0 65.6n {{t_first + 1200n + {arrival}n}} 1n 1n 1n 1)
.option gmin=1e-15 abstol=1e-15 method=gear
.control
set num_threads=1
save v(xcol.thr_l) v(half) v(hit)
tran 50p 1850n 0 250p
meas tran t_frame1 when v(xcol.thr_l)=v(half) rise=5
meas tran t_progress when v(xcol.thr_l)=v(half) rise=7
meas tran t_frame2 when v(xcol.thr_l)=v(half) rise=9
let t_read1 = t_frame1 + 199e-9
let t_read2 = t_frame2 + 199e-9
let t_read_progress = t_progress + 199e-9
meas tran hit1 find v(hit) at=$&t_read1
meas tran hit2 find v(hit) at=$&t_read2
meas tran hit_progress find v(hit) at=$&t_read_progress
let row_start = t_frame1 * 1e9
let read1 = hit1 / v(half)[0] / 2
let read2 = hit2 / v(half)[0] / 2
let progress = hit_progress / v(half)[0] / 2
echo "row_start_ns = $&row_start"
echo "read1 = $&read1"
echo "read2 = $&read2"
echo "progress = $&progress"
.endc
.end
"""


# The row starts on the threshold line, a bridge and two drivers after the
# clock edge at 837.5 ns.
ROW_START_NS = 837.5
ROW_START_SLACK_NS = 5.0
row_starts = []


def counted(arrival_ns):
    results = bench.run_deck(RUN, ROOT, f"arrival_{arrival_ns:.2f}", DECK.format(arrival=arrival_ns))
    start = figure(results, "row_start_ns", "arrival")
    if abs(start - ROW_START_NS) > ROW_START_SLACK_NS:
        raise MeasurementError(f"pixel 0's row of frame 1 starts at {start:.2f} ns, not near {ROW_START_NS} ns")
    row_starts.append(start)
    return arrival.counted_right(figure(results, "read1", "arrival"), figure(results, "read2", "arrival"),
                                 figure(results, "progress", "arrival"))


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------


def main():
    ends = FIRST_EDGE_NS + SECOND_EDGE_NS[1:] + LIVE_CHECKS_NS
    with ThreadPoolExecutor(PARALLEL) as pool:
        answers = dict(zip(ends, pool.map(counted, ends)))
        for point in (FIRST_EDGE_NS[0], SECOND_EDGE_NS[1]) + LIVE_CHECKS_NS:
            if not answers[point]:
                raise MeasurementError(f"a hit arriving at {point} ns is not counted")
        if answers[FIRST_EDGE_NS[1]]:
            raise MeasurementError(f"a hit arriving at {FIRST_EDGE_NS[1]} ns is counted")

    # Both edges are searched at once, each on its own share of the cores
    lost = lambda point: not counted(point)    # noqa: E731
    with ThreadPoolExecutor(2) as edges, ThreadPoolExecutor(PARALLEL // 2) as first, \
            ThreadPoolExecutor(PARALLEL // 2) as second:
        start_job = edges.submit(search.bisect, lost, *FIRST_EDGE_NS, ROUNDS, PARALLEL // 2, first)
        end_job = edges.submit(search.bisect, counted, *SECOND_EDGE_NS, ROUNDS, PARALLEL // 2, second)
        start, start_width = start_job.result()
        end, end_width = end_job.result()

    # Edges counted from the row start as the threshold line shows it
    delay = max(row_starts) - ROW_START_NS
    if max(row_starts) - min(row_starts) > 0.1:
        raise MeasurementError("the row starts at different times in the runs")
    print(f"row_delay_ns = {delay:.2f}")
    print(f"dead_start_ns = {start - delay:.2f}")
    print(f"dead_end_ns = {end - delay:.2f}")
    print(f"search_width_ns = {max(start_width, end_width):.2f}")
    print(f"dead_ns = {end - start:.2f}")
    print(f"live_fraction = {arrival.live_fraction(start * 1e-9, end * 1e-9):.4f}")


if __name__ == "__main__":
    bench.entry(main, "arrival")
