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

from vouscan import bench, model, search, settle  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import gain as gain_bench                         # noqa: E402
from vouscan.bench import figure                  # noqa: E402
from vouscan.waveforms import MeasurementError    # noqa: E402

COLUMNS = 1024
OFFSET_SEEDS = 8
PARALLEL = 5               # simulations at once, and probes a round of the charge search
BRACKET_E = 30             # charge search first tried within this of the model's point
RESOLUTION_E = 2.0         # a tenth of the agreement limit; two rounds within the bracket

RUN = Path(os.environ.get("SIGNOFF_DIR", "."))

# ----------------------------------------------------------------------------
# Simulation
# ----------------------------------------------------------------------------


def run_deck(name, body, seed=None):
    return bench.run_deck(RUN, ROOT, name, body, seed)


# ----------------------------------------------------------------------------
# Block figures
# ----------------------------------------------------------------------------


# Arrival times of the gain run's hits, from the start of row 0, for pixel 0
# read in frame 2: 5 ns after its frame-1 clamp release, and the start of
# its own row.
ARRIVAL_NS = {"early": 930, "late": 1600}


def gain_and_pedestal(seed):
    """Column-line gain of the worse arrival, the pedestal on the column
    line, the threshold of the gain run, and which arrival was the worse.

    The pedestal is the column line's step from the open sample to the latch
    edge in pixel 1's empty row, signed as the model signs it: a step in the
    direction of a hit is negative, because it lowers the charge needed to
    switch. It is the quantity that the threshold is set against, on the
    same line as the gain.
    """
    results = gain_bench.run(RUN, seed)
    if figure(results, "unsettled_mv", "gain") > SETTLED_MV:
        raise MeasurementError(f"gain deck's slow nodes {results['unsettled_mv']:.2f} mV from settled")
    column = figure(results, "cg_column_uv_per_e", "gain")
    pedestal = figure(results, "column_pedestal_mv", "gain")
    threshold = figure(results, "threshold_mv", "gain")
    if not column > 0:
        raise MeasurementError(f"column-line gain {column:.3f} uV/e- is not positive")
    early, late = (figure(results, f"cg_{name}_uv_per_e", "gain") for name in ("early", "late"))
    return column, pedestal, threshold, "late" if late < early else "early"


def noise_e():
    """Total equivalent noise charge and its leakage shot-noise part."""
    done = subprocess.run([sys.executable, str(ROOT / "benches/noise.py")], capture_output=True,
                          text=True, timeout=1800)
    total = re.search(r"^enc_e = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE)
    shot = re.search(r"^enc_shot_e = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE)
    if done.returncode or not total or not shot:
        raise MeasurementError(f"noise bench failed: {done.stderr.strip()}")
    return float(total.group(1)), float(shot.group(1))


def offset_mv(tag, seed):
    results = run_deck(f"offset_{tag}", (ROOT / "benches/offset.sp").read_text(), seed)
    return figure(results, "residual_mv", f"offset {tag}")


# ----------------------------------------------------------------------------
# Pixel spreads
# ----------------------------------------------------------------------------

# Each chain is one pixel with its own sink, column line and line drivers, and
# the shared bias block, as in the hit-train bench. Frame 2 reads empty, frame
# 4 reads 820 e- collected at the gain run's two arrival times, at the start
# of frame 4's row (even chains) or 5 ns after frame 3's clamp release (odd
# chains), and frame 5 reads empty again. The latch samples
# are those of the row timing, in phase 9 before the clamp release. The
# time step is the hit-train bench's: a 250 ps cap moves every chain's
# pedestal by the same 0.02 mV at tt and leaves the spreads, at three times
# the run time. With an abstol of 1e-18 the shared preset line, which
# carries no current, stops the first time point for some mismatch draws;
# 1e-16 A stays well below the sensing diode's leakage at 0 C. The drift
# runs' reltol of 1e-4 finds no operating point at gmin 1e-18 for some draws
# at ss_cold, so gmin is 1e-16 S as well, 0.07 fA at the filter node.
CHAINS = 12
SETTLED_MV = 1.0           # slow nodes at most this far from settled
ARRIVALS = ("800n", "130n")

SPREAD_HEAD = """\
* pixel spreads: {chains} pixel chains under one mismatch draw
.include $ROOT/benches/sense_diode.inc
.option gmin=1e-16 abstol=1e-16 method=gear
.param frame = 800n
.param phase = 12.5n
vdd     vdd 0 {{vdd}}
xbias   vdd 0 vrst vclamp vload vfb vbn vbc vbp vcm bias
vsel    sel_a   0 {{vdd}}
vclamp  clamp_a 0 pulse(0 {{vdd}} {{5*phase}} 200p 200p {{5*phase-200p}} {{frame}})
* RST is held for the first 20 ns, so that the operating point is that of a
* pixel reset to its own level with its load gate at VLOAD. The filter nodes
* start at their settled levels (vouscan/settle.py).
vreset  rst_a   rst_hold pulse(0 {{vdd}} {{5*phase}} 200p 200p {{phase-200p}} {{frame}})
vhold   rst_hold 0       pwl(0 {{vdd}} 20n {{vdd}} 20.2n 0)
vpreset prst_a  0 0
"""

SPREAD_CHAIN = """\
xdsel1{k} vdd 0 sel_a   sel{k}_n   line_driver
xdsel2{k} vdd 0 sel{k}_n sel{k}     line_driver
xdcl1{k}  vdd 0 clamp_a clamp{k}_n line_driver
xdcl2{k}  vdd 0 clamp{k}_n clamp{k} line_driver
xdrs1{k}  vdd 0 rst_a   rst{k}_n   line_driver
xdrs2{k}  vdd 0 rst{k}_n rst{k}     line_driver
xdrs3{k}  vdd 0 rst{k}  rstb{k}    line_driver
xdpr1{k}  vdd 0 prst_a  prst{k}_n  line_driver
xdpr2{k}  vdd 0 prst{k}_n prst{k}   line_driver
cwsel{k}  sel{k}   0 6f
cwcl{k}   clamp{k} 0 6f
cwrs{k}   rst{k}   0 6f
cwrsb{k}  rstb{k}  0 6f
xpix{k}   vdd 0 sense{k} rst{k} rstb{k} prst{k} clamp{k} sel{k} vrst vclamp vload vfb col{k} pixel
dsense{k} 0 sense{k} sense_diode
ihit{k}   sense{k} 0 pulse(0 65.6n {{3*frame + {arrival}}} 1n 1n 1n 1)
xsink{k}  col{k} vbn vbc 0 column_sink
ccol{k}   col{k} 0 300f
.nodeset v(sense{k})=0.64 v(xpix{k}.amp_out)=0.66 v(xpix{k}.filter)=0.66 v(xpix{k}.load_gate)=1.1
"""

SPREAD_MEASURE = """\
meas tran empty_read{k}  find v(col{k}) at=1.6375u
meas tran empty_latch{k} find v(col{k}) at=1.7125u
meas tran hit_read{k}    find v(col{k}) at=3.2375u
meas tran hit_latch{k}   find v(col{k}) at=3.3125u
meas tran next_read{k}   find v(col{k}) at=4.0375u
meas tran next_latch{k}  find v(col{k}) at=4.1125u
let pedestal{k} = (empty_read{k} - empty_latch{k}) * 1e3
let signal{k}   = (hit_read{k} - hit_latch{k}) * 1e3
let next{k}     = (next_read{k} - next_latch{k}) * 1e3
echo "pedestal{k}_mv = $&pedestal{k}"
echo "signal{k}_mv = $&signal{k}"
echo "next{k}_mv = $&next{k}"
"""


def spread_deck(chains):
    chain_lines = "".join(SPREAD_CHAIN.format(k=k, arrival=ARRIVALS[k % 2]) for k in range(chains))
    measures = "".join(SPREAD_MEASURE.format(k=k) for k in range(chains))
    saved = " ".join(f"v(col{k})" for k in range(chains))
    return (SPREAD_HEAD.format(chains=chains) + chain_lines
            + f".control\nset num_threads=1\nsave {saved}\ntran 1n 4.2u\n{measures}.endc\n.end\n")


def pixel_spreads(seed):
    """Relative gain sigma, pedestal sigma (mV on the column line), the mean
    gains of the early and the late hit, and the shift of the frame after a
    hit, as the decision level moves (mV on the column line)."""
    filters = [f"xpix{k}.filter" for k in range(CHAINS)]
    results = settle.settled_run(RUN, ROOT, "spread", spread_deck(CHAINS), filters, 0.0, seed)
    if results["filter_distance_mv"] > SETTLED_MV:
        raise MeasurementError(f"spread deck's filter nodes {results['filter_distance_mv']:.2f} mV "
                               f"from settled")
    reading = lambda name: np.array([figure(results, f"{name}{k}_mv", "spread")    # noqa: E731
                                     for k in range(CHAINS)])
    pedestals, signals, following = reading("pedestal"), reading("signal"), reading("next")
    gains = (signals - pedestals) / model.HIT_E
    if np.any(gains <= 0):
        raise MeasurementError("a chain shows no signal for its hit")
    late, early = gains[0::2], gains[1::2]
    spread = np.concatenate([late / np.mean(late), early / np.mean(early)])
    # A reading that rises after a hit lowers the charge needed to switch.
    memory = -float(np.mean(following - pedestals))
    return (float(np.std(spread, ddof=2)), float(np.std(pedestals, ddof=1)),
            float(np.mean(early)), float(np.mean(late)), memory)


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
.include $ROOT/benches/settled_start.inc
* Read by pixel 0 in frame 2 (row 8), injected at the gain run's worse arrival
ihit sense0 0 pulse(0 {current} {{t_first + {arrival}}} 1n 1n 1n 1)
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


def decides_hit(charge_e, threshold_v, arrival):
    body = SWITCHING.format(threshold_v=threshold_v, current=65.6e-9 * charge_e / 820,
                            arrival=f"{ARRIVAL_NS[arrival]}n")
    level = figure(run_deck(f"switching_{charge_e:.2f}", body), "decision", "switching")
    if 0.1 < level < 0.9:
        raise MeasurementError(f"undecided at {charge_e:.2f} e-: {level:.2f} of VDD")
    return level >= 0.9


def rounds_for(width_e):
    """Rounds of PARALLEL probes that narrow `width_e` to RESOLUTION_E."""
    return max(1, int(np.ceil(np.log(width_e / RESOLUTION_E) / np.log(PARALLEL + 1))))


def switching_point_e(threshold_v, predicted_e, arrival):
    """Charge bisected to RESOLUTION_E or better, first within BRACKET_E of the
    model's point, whose ends are checked, and over 0 to 820 e- where an end
    does not hold."""
    decides = lambda charge: decides_hit(charge, threshold_v, arrival)    # noqa: E731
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
        spread_job = pool.submit(pixel_spreads, base + 301)
        nominal_job = pool.submit(offset_mv, "nominal", int(sample) if sample else None)
        offsets = list(pool.map(lambda k: offset_mv(f"seed{k}", base + 101 + k), range(OFFSET_SEEDS)))
        gain, pedestal, threshold_mv, arrival = gain_job.result()
        (noise, shot), nominal = noise_job.result(), nominal_job.result()
        gain_sigma, pedestal_sigma, early_gain, late_gain, memory = spread_job.result()
    early_ratio = model.harder_arrival_ratio(early_gain, late_gain, arrival)

    channel = model.Channel(gain_column_uv_per_e=gain, noise_e=noise, offset_mv=nominal,
                            offset_sigma_mv=float(np.std(offsets, ddof=1)), pedestal_mv=pedestal,
                            gain_sigma=gain_sigma, pedestal_sigma_mv=pedestal_sigma, shot_e=shot,
                            early_gain_ratio=early_ratio, memory_mv=memory)
    channel.save(RUN / "channel.json")
    population = model.draw_population(channel, COLUMNS, seed=base + 7)
    threshold = model.threshold_for_efficiency(population)
    fake_log10 = model.fake_hit_log10(population, threshold)

    print(f"gain_column_uv_per_e = {gain:.4f}")
    print(f"noise_e = {noise:.3f}")
    print(f"offset_mv = {nominal:.4f}")
    print(f"offset_sigma_mv = {channel.offset_sigma_mv:.4f}")
    print(f"pedestal_mv = {pedestal:.4f}")
    print(f"gain_sigma_pct = {100 * gain_sigma:.3f}")
    print(f"pedestal_sigma_mv = {pedestal_sigma:.4f}")
    print(f"early_gain_ratio = {early_ratio:.4f}")
    print(f"memory_e = {memory * 1e3 / gain:.2f}")
    print(f"threshold_mv = {threshold:.4f}")
    print(f"threshold_e = {threshold * 1e3 / gain:.2f}")
    print(f"gain_run_threshold_mv = {threshold_mv:.3f}")
    print(f"efficiency = {model.efficiency_at(population, threshold):.6f}")
    print(f"fake_hit_probability = {model.probability_text(fake_log10)}")
    print(f"fake_hit_log10 = {fake_log10:.3f}")

    # Agreement with the transistors, at the typical corner without mismatch
    if os.environ.get("SIGNOFF_CORNER") == "tt" and not sample:
        threshold_v = threshold_mv * 1e-3
        predicted = model.switching_point_e(channel, threshold_mv)
        measured, width = switching_point_e(threshold_v, predicted, arrival)
        print(f"switching_arrival_ns = {ARRIVAL_NS[arrival]}")
        print(f"model_switching_e = {predicted:.2f}")
        print(f"transistor_switching_e = {measured:.2f}")
        print(f"search_width_e = {width:.2f}")
        print(f"agreement_e = {abs(predicted - measured):.2f}")


if __name__ == "__main__":
    bench.entry(main, "model")
