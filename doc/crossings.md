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

The table gives each figure against its row's limit. Every run is of the design of commit ee6089c: the pixel with the load gate refreshed in every row, the bias block with the VCLAMP divider of RCLA 588 um over RCLB 102 um, the latch deciding in phase 9 of the row, and the drawn discriminator, extracted (schematic pixel, sink and bias block, `signoff sim sweeps/crossings.toml BENCH --corner C`, the same command that `make crossings` runs, four benches at a time). The supply bench's row supply_rejection is the project's own.

| bench | limit | ss_hot | ff_cold | ff_hot_low | tt_high_rc | tt_low_rc |
|---|---|---|---|---|---|---|
| pixel_loop, phase margin (deg) | at least 45 | no unity crossing | 115.9 | 116.7 | 120.2 | 117.0 |
| autozero, memory (mV) | at most 0.15 | 0.459, missed | 0.016 | 0.107 | 0.186, missed | 0.034 |
| startup, time (us) | at most 100 | 39.4 | 11.3 | 10.7 | 17.3 | 21.1 |
| supply, shift (e-/mV) | at most 0.5 | 0.278 | 0.321 | 0.438 | 0.422 | 0.220 |

## 2 Missed cases

The auto-zero memory of the drawn discriminator misses its limit at the slow and hot crossing and at typical process with high R and C. After a full-scale row the input capacitor discharges through the first-stage input clamp, and where the capacitance corner is high it has not finished when AZ1 opens, so part of the previous row is stored with the offsets (design review of the drawn column, section 4). Three layout attempts on the stage outputs did not reach it (doc/notes/layout-preamp-output-load.md). With the latch deciding in phase 9 the two figures rose from 0.436 and 0.177 mV to 0.459 and 0.186 mV. The sign-off corners meet the row. The case is listed in signoff/pending.

At the slow and hot crossing the pixel's loop gain stays below one at every frequency (0.088 at low frequency, with 2.6 uA in the input device at the loop's own equilibrium with RST held low, against 0.79 on the pixel with the load-gate feed), so the bench finds no unity crossing and prints no phase margin. A loop whose gain never reaches one cannot oscillate, so the loop is stable there. Its low gain means that the feedback holds SENSE only loosely against the leakage between resets at 70 C, which the row reset in every frame makes good.

The whole-column benches (column, gain, noise and offset) have not been run at the crossings. The supply bench gives a view of the column at them, on the steady column of that bench: VCLAMP is 0.829 V at ss_hot and 0.794 V at ff_hot_low, the follower's V_DS at the read of pixel 1's 820 e- hit is 0.202 V at ss_hot and 0.246 V at ff_hot_low, and the gain at the first stage input is 53.07 and 45.72 uV/e- there.
