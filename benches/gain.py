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


def run(folder, seed=None):
    """Figures of the gain deck, started from settled filter nodes, with the
    largest distance of a slow node from settled (unsettled_mv): the hit
    pixels' load gates in the deck itself, and the filter nodes in the last
    of the short runs that found their level."""
    body = (ROOT / "benches/gain.sp").read_text()
    results = settle.settled_run(folder, ROOT, "gain", body, FILTERS, row_zero_s(), seed)
    results["unsettled_mv"] = max(bench.figure(results, "load_gate_drift_mv", "gain"),
                                  results["filter_distance_mv"])
    return results


def main():
    results = run(Path(os.environ.get("SIGNOFF_DIR", ".")))
    for name in FIGURES + ("unsettled_mv",):
        print(f"{name} = {bench.figure(results, name, 'gain'):.6g}")


if __name__ == "__main__":
    bench.entry(main, "gain")
