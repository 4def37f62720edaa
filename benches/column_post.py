#!/usr/bin/env python3
# ============================================================================
# column_post.py   Column bench decisions, decision time, power
# ============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from vouscan import bench, column                          # noqa: E402
from vouscan.waveforms import read_wrdata                  # noqa: E402

NAMES = ["time", "v(xcol.thr_l)", "v(xcol.latch_l)", "split", "v(hit)", "v(xcol.hit_n)", "i(vmeter)"]


def main():
    pattern = sys.argv[1] if len(sys.argv) > 1 else "alternate"
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    waves = read_wrdata(run / "column.dat", NAMES)
    time = waves["time"]

    rows_needed = (column.COUNTED_FRAMES[-1] + 1) * column.ROWS
    starts = column.row_starts(time, waves["v(xcol.thr_l)"], vdd, rows_needed)

    decisions = column.decide(time, waves["v(hit)"], starts, vdd, pattern)
    for frame, row, got, want in decisions:
        shown = "undecided" if got is None else ("hit" if got else "empty")
        print(f"frame {frame} row {row}: {shown:9s} (want {'hit' if want else 'empty'})")

    latest = column.latest_completion(time, waves["v(xcol.latch_l)"], waves["split"],
                                      waves["v(hit)"], waves["v(xcol.hit_n)"], starts, vdd)

    first = column.COUNTED_FRAMES[0] * column.ROWS
    power = column.average_power(time, waves["i(vmeter)"], vdd, starts[first],
                                 starts[first] + len(column.COUNTED_FRAMES) * column.ROWS * column.ROW_S)

    print(f"wrong = {column.wrong(decisions)}")
    print(f"decision_ns = {latest * 1e9:.3f}")
    print(f"power_uw = {power * 1e6:.3f}")


if __name__ == "__main__":
    bench.entry(main, "column_post")
