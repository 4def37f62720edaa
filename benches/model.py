#!/usr/bin/env python3
# ============================================================================
# model.py   Model of the hit decision from this corner's simulations
# ============================================================================

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from vouscan import bench, model, search          # noqa: E402
from vouscan.bench import figure                  # noqa: E402
from vouscan.waveforms import MeasurementError    # noqa: E402

COLUMNS = 1024
OFFSET_SEEDS = 8
PARALLEL = 5               # simulations at once, and probes a round of the charge search
BRACKET_E = 80             # charge search first tried within this of the model's point
RESOLUTION_E = 1.0

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------


def run_deck(name, body, seed=None):
    return bench.run_deck(RUN, ROOT, name, body, seed)


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------


def gain_and_pedestal(seed):
    """Column-line gain, the pedestal referred to the column line, and the
    threshold of the gain run.

    The empty row's margin at the first stage's inputs holds the threshold
    as the reference side passes it and every pedestal; referred to the
    column line through the input division, less the threshold, it is the
    pedestal that the model adds.
    """
    results = run_deck("gain", (ROOT / "benches/gain.sp").read_text(), seed)
    column = figure(results, "cg_column_uv_per_e", "gain")
    division = figure(results, "cg_uv_per_e", "gain") / column
    threshold = figure(results, "threshold_mv", "gain")
    margin = figure(results, "empty_margin_mv", "gain")
    if not 0 < division <= 1:
        raise MeasurementError(f"input division {division:.3f} out of range")
    return column, margin / division - threshold, threshold


def noise_e():
    done = subprocess.run([sys.executable, str(ROOT / "benches/noise.py")], capture_output=True,
                          text=True, timeout=1800)
    found = re.search(r"^enc_e = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE)
    if done.returncode or not found:
        raise MeasurementError(f"noise bench failed: {done.stderr.strip()}")
    return float(found.group(1))


def offset_mv(tag, seed):
    results = run_deck(f"offset_{tag}", (ROOT / "benches/offset.sp").read_text(), seed)
    return figure(results, "residual_mv", f"offset {tag}")


# ----------------------------------------------------------------------------
# Transistor switching point
# ----------------------------------------------------------------------------

SWITCHING = """\
* switching point: one injected charge on pixel 0
.param threshold  = {threshold_v}
.include $ROOT/benches/column_settings.inc
.include $ROOT/benches/sense_diode.inc
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc
* Read by pixel 0 in frame 2 (row 8), injected 375 ns after its frame-1 release
ihit sense0 0 pulse(0 {current} {{t_first + 1300n}} 1n 1n 1n 1)
.option gmin=1e-15 abstol=1e-15 method=gear
.control
set num_threads=1
save v(xcol.thr_l) v(half) v(hit)
tran 50p 1850n 0 250p
meas tran t_row when v(xcol.thr_l)=v(half) rise=9
let t_sample = t_row + 199e-9
meas tran hit_level find v(hit) at=$&t_sample
let decision = hit_level / v(half)[0] / 2
echo "decision = $&decision"
.endc
.end
"""


def decides_hit(charge_e, threshold_v):
    body = SWITCHING.format(threshold_v=threshold_v, current=65.6e-9 * charge_e / 820)
    level = figure(run_deck(f"switching_{charge_e:.2f}", body), "decision", "switching")
    if 0.1 < level < 0.9:
        raise MeasurementError(f"undecided at {charge_e:.2f} e-: {level:.2f} of VDD")
    return level >= 0.9


def rounds_for(width_e):
    """Rounds of PARALLEL probes that narrow `width_e` to RESOLUTION_E."""
    return max(1, int(np.ceil(np.log(width_e / RESOLUTION_E) / np.log(PARALLEL + 1))))


def switching_point_e(threshold_v, predicted_e):
    """Charge bisected to better than 1 e-, first within BRACKET_E of the
    model's point, whose ends are checked, and over 0 to 820 e- where an end
    does not hold."""
    decides = lambda charge: decides_hit(charge, threshold_v)    # noqa: E731
    low = max(0.0, predicted_e - BRACKET_E)
    high = min(model.HIT_E, predicted_e + BRACKET_E)
    with ThreadPoolExecutor(PARALLEL) as pool:
        ends = list(pool.map(decides, [low, high]))
        if ends != [False, True]:
            low, high = 0.0, model.HIT_E
            ends = list(pool.map(decides, [low, high]))
            if ends != [False, True]:
                raise MeasurementError(f"no switching point between 0 and 820 e-: {ends}")
        return search.bisect(decides, low, high, rounds_for(high - low), PARALLEL, pool)


# ----------------------------------------------------------------------------
# Estimate
# ----------------------------------------------------------------------------


def main():
    sample = os.environ.get("SIGNOFF_SEED") or None
    base = 1000 * int(sample) if sample else 0
    with ThreadPoolExecutor(PARALLEL) as pool:
        gain_job = pool.submit(gain_and_pedestal, int(sample) if sample else None)
        noise_job = pool.submit(noise_e)
        nominal_job = pool.submit(offset_mv, "nominal", int(sample) if sample else None)
        offsets = list(pool.map(lambda k: offset_mv(f"seed{k}", base + 101 + k), range(OFFSET_SEEDS)))
        gain, pedestal, threshold_mv = gain_job.result()
        noise, nominal = noise_job.result(), nominal_job.result()

    channel = model.Channel(gain_column_uv_per_e=gain, noise_e=noise, offset_mv=nominal,
                            offset_sigma_mv=float(np.std(offsets, ddof=1)), pedestal_mv=pedestal)
    population = model.column_offsets_mv(channel, COLUMNS, seed=base + 7)
    threshold = model.threshold_for_efficiency(channel, population)
    fake = model.fake_hit_probability(channel, population, threshold)

    print(f"gain_column_uv_per_e = {gain:.4f}")
    print(f"noise_e = {noise:.3f}")
    print(f"offset_mv = {nominal:.4f}")
    print(f"offset_sigma_mv = {channel.offset_sigma_mv:.4f}")
    print(f"pedestal_mv = {pedestal:.4f}")
    print(f"threshold_e = {threshold * 1e3 / gain:.2f}")
    print(f"gain_run_threshold_mv = {threshold_mv:.3f}")
    print(f"efficiency = {model.efficiency_at(channel, population, threshold):.6f}")
    print(f"fake_hit_probability = {fake:.4e}")

    # Agreement with the transistors, at the typical corner without mismatch
    if os.environ.get("SIGNOFF_CORNER") == "tt" and not sample:
        threshold_v = threshold_mv * 1e-3
        predicted = model.switching_point_e(channel, threshold_mv)
        measured, width = switching_point_e(threshold_v, predicted)
        print(f"model_switching_e = {predicted:.2f}")
        print(f"transistor_switching_e = {measured:.2f}")
        print(f"search_width_e = {width:.2f}")
        print(f"agreement_e = {abs(predicted - measured):.2f}")


if __name__ == "__main__":
    bench.entry(main, "model")
