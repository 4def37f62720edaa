#!/usr/bin/env python3
# ============================================================================
# make_plots.py   Datasheet plots from the model and a column run
# ============================================================================

# Writes s_curve.png, noise_frame.png and column_rows.png beside itself.
# The model plots read the channel that each corner's model run of a sign-off
# run left (build/signoff/vouscan by default, or the folder given with
# --signoff); the column plot reads the waveform table of a column bench run,
# given with --column.

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt       # noqa: E402
import numpy as np                    # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from vouscan import model              # noqa: E402
from vouscan.waveforms import read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
CORNERS = ("tt", "ss_cold", "ff_hot")
COLUMNS = 1024
POPULATION_SEED = 7


def nominal_channels(folder):
    """Each corner's channel of its first mismatch sample, and the common
    threshold that the worst of them sets."""
    runs = model.load_runs(folder, CORNERS)
    chosen = {corner: min(key for key in runs if key[0] == corner) for corner in CORNERS}
    populations = {corner: model.draw_population(runs[key], COLUMNS, 1000 * key[1] + POPULATION_SEED)
                   for corner, key in chosen.items()}
    threshold, _ = model.common_threshold(list(populations.values()))
    return {corner: runs[key] for corner, key in chosen.items()}, populations, threshold


def s_curve(channels, populations, threshold):
    charge = np.linspace(0, 900, 901)
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        pixels = populations[corner]
        noise = channels[corner].noise_e
        typical = np.median(model.switching_points_e(pixels, threshold))
        line, = axis.plot(charge, model.s_curve(charge, typical, noise),
                          label=f"{corner}, {noise:.1f} e- rms")
        axis.fill_between(charge, model.s_curve(charge, model.hardest_points_e(pixels, threshold).max(), noise),
                          model.s_curve(charge, model.easiest_points_e(pixels, threshold).min(), noise),
                          color=line.get_color(), alpha=0.2)
    axis.axvline(820, color="grey", linestyle=":")
    axis.set_xlabel("charge collected in the live window (e-)")
    axis.set_ylabel("hit probability")
    axis.set_title(f"S-curves at the common threshold, {threshold:.2f} mV (model)", fontsize=10)
    axis.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(HERE / "s_curve.png")


def noise_frame(channels):
    frame = np.logspace(np.log10(800e-9), np.log10(200e-6), 200)
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        channel = channels[corner]
        axis.plot(frame * 1e6, model.noise_for_frame(channel.noise_e, channel.shot_e, frame), label=corner)
    axis.axhline(25, color="grey", linestyle=":")
    axis.set_xscale("log")
    axis.set_xlabel("frame time (us)")
    axis.set_ylabel("ENC at 70 C (e- rms)")
    axis.set_title("Noise against frame length (model)")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(HERE / "noise_frame.png")


def column_rows(table):
    waves = read_wrdata(table, ["time", "v(hit)", "v(xcol.latch_l)"])
    time = waves["time"] * 1e6
    fig, axis = plt.subplots(figsize=(6, 2.6), dpi=100)
    axis.plot(time, waves["v(xcol.latch_l)"], color="lightgrey", label="LATCH")
    axis.plot(time, waves["v(hit)"], label="HIT")
    axis.axvspan(0, time[np.searchsorted(time, 1.64)], color="whitesmoke")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_title("Column at tt, 12 decisions after two start-up frames")
    axis.legend(fontsize=8, loc="upper left")
    fig.tight_layout()
    fig.savefig(HERE / "column_rows.png")


if __name__ == "__main__":
    parser = argparse.ArgumentParser()
    parser.add_argument("--signoff", type=Path, default=ROOT / "build/signoff/vouscan")
    parser.add_argument("--column", type=Path)
    arguments = parser.parse_args()
    channels, populations, threshold = nominal_channels(arguments.signoff)
    s_curve(channels, populations, threshold)
    noise_frame(channels)
    if arguments.column:
        column_rows(arguments.column)
