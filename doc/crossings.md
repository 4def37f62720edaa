# Crossing runs

## 1 Results

The shortest bench of each block was run once outside CI at three crossings of the specification's ranges, on the schematic, with `make crossings` (sweeps/crossings.toml). The corners are ss_hot (ss, 1.62 V, 70 C, high R and C), ff_cold (ff, 1.98 V, 0 C, low R and C) and ff_hot_low (ff, 1.62 V, 70 C, low R and C). The table gives each figure against its row's limit.

| bench | limit | ss_hot | ff_cold | ff_hot_low |
|---|---|---|---|---|
| pixel_loop, phase margin (deg) | at least 45 | 75.8 | 121.2 | 112.5 |
| autozero, memory (mV) | at most 0.15 | 0.027 | 0.010 | 0.009 |
| startup, time (us) | at most 100 | 400, not reached | 29.1 | 63.2 |

## 2 Missed case

At ss_hot the bias block is ready 15.5 us after the ramp, but the pixel's output does not enter its start-up window within the 400 us run. The window of VRST that serves both tt and ff_hot is narrow (about 30 mV), and the slow and hot crossing falls outside it. The case is listed in signoff/pending, together with the crossings not yet run: passives against transistors (a typical process with high or low R and C), and the column, gain, noise and offset benches at the crossings.
