#!/usr/bin/env python3
# ============================================================================
# model_array.py   Common array threshold over the corners' model runs
# ============================================================================

# Reads the channel that each model run of a sign-off run left in its folder
# (build/signoff/vouscan by default), sets one threshold for the array from
# the worst corner and prints each corner's efficiency and fake-hit
# probability at that threshold. Run by make model-array after a sign-off run.

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vouscan import model                          # noqa: E402
from vouscan.waveforms import MeasurementError     # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = 1024
POPULATION_SEED = 7


def population(channel, sample):
    return model.draw_population(channel, COLUMNS, seed=1000 * sample + POPULATION_SEED)


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/vouscan"
    runs = model.load_runs(folder, CORNERS)
    keys = sorted(runs)
    populations = [population(runs[key], key[1]) for key in keys]
    threshold, worst = model.common_threshold(populations)
    corner, sample = keys[worst]

    print(f"common threshold {threshold:.4f} mV on the column line, set by {corner} sample {sample}")
    print(f"{'corner':<10} {'sample':>6} {'own mV':>9} {'e-':>8} {'efficiency':>11} {'fake-hit':>14} {'log10':>9}")
    for (corner, sample), pixels in zip(keys, populations):
        own = model.threshold_for_efficiency(pixels)
        log10 = model.fake_hit_log10(pixels, threshold)
        electrons = threshold * 1e3 / runs[(corner, sample)].gain_column_uv_per_e
        print(f"{corner:<10} {sample:>6} {own:>9.4f} {electrons:>8.1f} "
              f"{model.efficiency_at(pixels, threshold):>11.6f} "
              f"{model.probability_text(log10):>14} {log10:>9.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"model_array: {error}", file=sys.stderr)
        sys.exit(1)
