#!/usr/bin/env python3
# ============================================================================
# gain.py   Conversion gain from settled filter nodes
# ============================================================================

import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vouscan import bench, settle                 # noqa: E402
from vouscan.waveforms import MeasurementError    # noqa: E402

FIGURES = ("cg_early_uv_per_e", "cg_late_uv_per_e", "cg_uv_per_e", "cg_highest_uv_per_e",
           "cg_column_uv_per_e", "memory_e", "late_after_read_pct", "column_pedestal_mv",
           "threshold_mv", "typed_gain_error_pct")
FILTERS = [f"xcol.xpix{pixel}.filter" for pixel in range(4)]


def row_zero_s():
    """Start of row 0 as column_settings.inc gives it (t_first)."""
    text = (ROOT / "benches/column_settings.inc").read_text()
    found = re.search(r"^\.param\s+t_first\s*=\s*([0-9.]+)n\s*$", text, re.MULTILINE)
    if not found:
        raise MeasurementError("column_settings.inc gives no t_first in ns")
    return float(found.group(1)) * 1e-9


# The drift runs leave out the discriminator, which loads only the column
# line and the phase lines and not the pixels' filter nodes. In a scratch
# pair of drift runs at tt, started alike, the filter nodes' change over the
# frame differed by at most 1.5 uV with and without it, against 0.2 mV of
# tolerance on the level, and the run without it took 40% less time.
COLUMN_INCLUDE = ".include $ROOT/spice/column.spice\n"
DISCRIMINATOR = re.compile(r"^xpre .*\n^xlat .*\n", re.MULTILINE)


def without_discriminator(body):
    """The gain deck with the column netlist inlined and its preamplifier
    and latch left out; HIT is tied low through 1 MOhm."""
    if body.count(COLUMN_INCLUDE) != 1:
        raise MeasurementError("the gain deck does not include the column netlist once")
    column, count = DISCRIMINATOR.subn("rhit HIT VSS 1meg\n", (ROOT / "spice/column.spice").read_text())
    if count != 1:
        raise MeasurementError("the column netlist has no preamplifier and latch to leave out")
    return body.replace(COLUMN_INCLUDE, column)


def run(folder, seed=None):
    """Figures of the gain deck, started from settled filter nodes, with the
    largest distance of a slow node from settled (unsettled_mv): the hit
    pixels' load gates in the deck itself, and the filter nodes in the last
    of the short runs that found their level."""
    body = (ROOT / "benches/gain.sp").read_text()
    results = settle.settled_run(folder, ROOT, "gain", body, FILTERS, row_zero_s(), seed,
                                 without_discriminator(body))
    results["unsettled_mv"] = max(bench.figure(results, "load_gate_drift_mv", "gain"),
                                  results["filter_distance_mv"])
    return results


def main():
    results = run(Path(os.environ.get("SIGNOFF_DIR", ".")))
    for name in FIGURES + ("unsettled_mv",):
        print(f"{name} = {bench.figure(results, name, 'gain'):.6g}")


if __name__ == "__main__":
    bench.entry(main, "gain")
