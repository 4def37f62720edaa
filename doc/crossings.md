# Crossing runs

## 1 Results

The shortest bench of each block was run once outside CI at the crossings of the specification's ranges with `make crossings` (sweeps/crossings.toml). The preamplifier and the latch are extracted from their layouts in these runs, and the pixel, sink and bias block are on their schematics. The corners are listed below.

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 70 C | high |
| ff_cold | ff | 1.98 V | 0 C | low |
| ff_hot_low | ff | 1.62 V | 70 C | low |
| tt_high_rc | tt | 1.80 V | 27 C | high |
| tt_low_rc | tt | 1.80 V | 27 C | low |

The table gives each figure against its row's limit. Every run is of the design of commit 22ea8c1: the pixel with the load-gate feed, the bias block with the clamp level that falls with the supply (RCLA 576 um over RCLB 114 um, doc/notes/bias-supply-rejection.md, attempt 4), and the drawn discriminator, extracted (schematic pixel, sink and bias block, `signoff sim sweeps/crossings.toml BENCH --corner C`, the same command that `make crossings` runs, eight runs at a time). The pixel_loop, autozero and startup figures are the same, to the printed digits, as those of the earlier runs before the divider's last change; the pixel loop at ss_hot again has a low-frequency loop gain of 0.789 and no unity crossing. The supply bench was added to the crossings with that change; its row supply_rejection is the project's own.

| bench | limit | ss_hot | ff_cold | ff_hot_low | tt_high_rc | tt_low_rc |
|---|---|---|---|---|---|---|
| pixel_loop, phase margin (deg) | at least 45 | no unity crossing, loop gain 0.79 | 115.9 | 124.6 | 120.3 | 117.1 |
| autozero, memory (mV) | at most 0.15 | 0.436, missed | 0.015 | 0.100 | 0.177, missed | 0.033 |
| startup, time (us) | at most 100 | 56.2 | 35.4 | 38.6 | 52.2 | 41.0 |
| supply, shift (e-/mV) | at most 0.5 | 0.357 | 0.079 | 0.395 | 0.303 | 0.324 |

## 2 Missed cases

The auto-zero memory of the drawn discriminator misses its limit at the slow and hot crossing and at typical process with high R and C. The stages recover from a full-scale row through their diode loads, and the wiring on their outputs, which grows with the capacitance corner, sets how much of the previous row the coupling capacitors store (doc/notes/layout-preamp-output-load.md). The sign-off corners meet the row, and the high-capacitance crossings show that the margin that the longer auto-zero bought is not enough. Mending it needs less load on the stage outputs or faster loads, and every corner's rows run again after that. The case is listed in signoff/pending.

At the slow and hot crossing the pixel's loop gain stays below one at every frequency (0.79 at low frequency), so the bench finds no unity crossing and prints no phase margin. A loop whose gain never reaches one cannot oscillate, so the loop is stable there. Its low gain means that the feedback holds SENSE only loosely against the leakage between resets at 70 C, which the row reset in every frame makes good.

The whole-column benches (column, gain, noise and offset) have not been run at the crossings. The supply bench gives a view of the column at them, on the steady column of that bench: VCLAMP is 0.813 V at ss_hot and 0.777 V at ff_hot_low, the follower's V_DS at the read of pixel 1's 820 e- hit is 0.213 V at ss_hot and 0.258 V at ff_hot_low, and the gain at the first stage input is 52.79 and 43.79 uV/e- there.
