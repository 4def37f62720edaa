#!/usr/bin/env python3
# ============================================================================
# make_plots.py   Datasheet plots from the model and a column run
# ============================================================================

# Writes s_curve.png, noise_frame.png and column_rows.png beside itself.
# The model plots take the parameters below, typed from the noise bench at
# 70 C in the sign-off run of the third design round (extracted
# discriminator, schematic pixel); the column plot reads the waveform table
# of a column bench run, given as the first argument.

import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt       # noqa: E402
import numpy as np                    # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from vouscan import model              # noqa: E402
from vouscan.waveforms import read_wrdata  # noqa: E402

HERE = Path(__file__).resolve().parent
NOISE_E = {"tt": 12.7, "ss_cold": 12.6, "ff_hot": 13.9}     # noise bench, 70 C
SHOT_E = {"tt": 1.8, "ss_cold": 1.7, "ff_hot": 1.4}
SWITCHING_E = 410.0


def s_curve():
    charge = np.linspace(0, 900, 901)
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, noise in NOISE_E.items():
        axis.plot(charge, model.s_curve(charge, SWITCHING_E, noise), label=f"{corner}, {noise} e- rms")
    axis.axvline(820, color="grey", linestyle=":")
    axis.set_xlabel("collected charge (e-)")
    axis.set_ylabel("hit probability")
    axis.set_title("S-curve at a 410 e- threshold (model)")
    axis.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(HERE / "s_curve.png")


def noise_frame():
    frame = np.logspace(np.log10(800e-9), np.log10(200e-6), 200)
    fig, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner, noise in NOISE_E.items():
        axis.plot(frame * 1e6, model.noise_for_frame(noise, SHOT_E[corner], frame), label=corner)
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
    s_curve()
    noise_frame()
    if len(sys.argv) > 1:
        column_rows(sys.argv[1])
