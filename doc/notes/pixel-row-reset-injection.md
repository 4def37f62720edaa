# Row reset release step with and without the dummy

The row reset switch (M7, nfet_01v8) leaves its channel charge and its overlap feedthrough on SENSE when RST falls. SENSE floats from then until the next reset, so the amplifier holds the resulting step at AMP_OUT for the whole frame. The clamp stores it, but a large step moves the amplifier off its reset point and changes its gain from corner to corner.

Three arrangements were simulated side by side under the row timing, each with its own column sink and sensing diode on the committed bias block (scratch deck, schematic, `signoff sim` at each corner, gmin 1e-18). The step is AMP_OUT 74 ns after the release minus AMP_OUT just before it, with the clamp closed. The signal is the column line at the next read minus its level at the latch, for 820 e-.

| arrangement | AMP_OUT step tt / ss_cold / ff_hot (mV) | SENSE step (mV) | signal at the column line (mV) |
|---|---|---|---|
| M7 W 0.84 um with M13 W 0.42 um on RSTB (kept) | +8.7 / +11.0 / -20.0 | -1.06 / -1.25 / +2.72 | 49.6 / 50.6 / 45.3 |
| M7 W 0.42 um, no dummy | +141 / +121 / +162 | -17.1 / -10.4 / -22.4 | 53.4 / 54.5 / 47.5 |
| M7 W 0.84 um, no dummy | +278 / +199 / +304 | -34.3 / -24.7 / -42.7 | 51.3 / 52.8 / 45.1 |

The dummy cuts the step by a factor of 8 to 25. Its channel forms one inverter delay after M7's has gone, so it takes back the share of M7's charge that went to SENSE. At ff_hot it takes back slightly more than that share, and the step changes sign. Both devices are at L 0.15 um, so M7's SENSE-side overlap equals the dummy's two overlaps.

Without the dummy the signal is 4 to 8% larger, because the output then rests 120 to 300 mV above the reset point, where the amplifier's gain is higher. That gain depends on the injection and so on the corner, and the clamp-closed settling of a step of that size leaves up to 5 mV at the clamp release, so the dummy is kept.

What is left of the step after the release, with the clamp closed, is listed below (same runs). It is a pedestal that is the same in every frame, because the row reset has already removed the previous hit.

| time after the reset release | tt | ss_cold | ff_hot |
|---|---|---|---|
| 12.5 ns | -2.74 mV | -4.90 mV | +6.12 mV |
| 25 ns | -0.56 mV | -1.92 mV | +2.21 mV |
| 37.5 ns | -0.01 mV | -0.68 mV | +0.76 mV |
| 50 ns | +0.06 mV | -0.20 mV | +0.22 mV |
| 62.5 ns | +0.03 mV | -0.04 mV | +0.04 mV |

At 70 to 81 uV/e- at AMP_OUT, 50 ns leave at most 3 e- and 37.5 ns at most 11 e-, against 0.5 e- at the 75 ns of the present timing. The clamp window can therefore close two phases earlier (reset in phase 5, clamp release at the end of phase 9) for a pedestal of at most 3 e-, which shortens the dead window by 25 ns.
