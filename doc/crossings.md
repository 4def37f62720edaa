# Crossing runs

## 1 Results

The shortest bench of each block was run once outside CI at the crossings of the specification's ranges, on the design of the third round, with `make crossings` (sweeps/crossings.toml). The preamplifier and the latch are extracted from their layouts in these runs, and the pixel, sink and bias block are on their schematics. The corners are listed below.

| corner | process | supply | temperature | R and C |
|---|---|---|---|---|
| ss_hot | ss | 1.62 V | 70 C | high |
| ff_cold | ff | 1.98 V | 0 C | low |
| ff_hot_low | ff | 1.62 V | 70 C | low |
| tt_high_rc | tt | 1.80 V | 27 C | high |
| tt_low_rc | tt | 1.80 V | 27 C | low |

The table gives each figure against its row's limit. The pixel loop ran before the auto-zero lines were moved to the last phase of the row before, which does not touch the pixel; the autozero and startup runs are of the final timing.

| bench | limit | ss_hot | ff_cold | ff_hot_low | tt_high_rc | tt_low_rc |
|---|---|---|---|---|---|---|
| pixel_loop, phase margin (deg) | at least 45 | 72.6 | 123.4 | 111.4 | 106.5 | 107.2 |
| autozero, memory (mV) | at most 0.15 | 0.436, missed | 0.015 | 0.100 | 0.177, missed | 0.033 |
| startup, time (us) | at most 100 | not reached in 161 | not reached in 161 | not reached in 161 | not reached in 161 | not reached in 161 |

## 2 Missed cases

The auto-zero memory of the drawn discriminator misses its limit at the slow and hot crossing and at typical process with high R and C. The stages recover from a full-scale row through their diode loads, and the wiring on their outputs, which grows with the capacitance corner, sets how much of the previous row the coupling capacitors store (doc/notes/layout-preamp-output-load.md). The sign-off corners meet the row (0.109, 0.135 and 0.062 mV), and the high-capacitance crossings show that the margin the longer auto-zero bought is not enough. Mending it needs less load on the stage outputs or faster loads, and every corner's rows run again after that. The case is listed in signoff/pending.

The start-up row is missed at every crossing, as at every sign-off corner, because the pixel's load gate keeps the level that its start-up preset leaves (doc/blocks/pixel.md, section 6).

The whole-column benches (column, gain, noise and offset) have not been run at the crossings.
