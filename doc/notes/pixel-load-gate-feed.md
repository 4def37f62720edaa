# Load-gate feed: conductance against gain for an early hit

## 1 Design

M3 feeds the load gate from VLOAD. It is a native nfet_03v3_nvt of W 0.42 um, L 0.8 um (the longest native bin at that width) in weak inversion, with its gate on VFEED. The bias block sets VFEED from 24 copies of M3 (doc/notes/bias-feed-replica.md), so that M3 conducts 1.3 to 2.1 nS at zero V_DS at tt, ss_cold, ff_hot and the slow and hot crossing. M3 took the place of the earlier diode-connected lvt device, which carried femtoamperes.

Between resets SENSE floats, M1's current is fixed and AMP_OUT follows the load gate, so C1 keeps its charge and the feed discharges only the load gate's capacitance to fixed nodes. A hit raises the load gate by most of the output step, and the feed lets that share decay during the frame. The same time constant sets how fast the load gate reaches its operating point after the preset's release, so a faster start-up costs gain for a hit early in the frame. The row reset returns part of a load-gate error in every frame, which makes the start-up settle about twice as slowly as a hit decays.

## 2 Measurements

The start-up figures below are from `signoff sim signoff/vouscan.toml startup --corner C` and `signoff sim sweeps/crossings.toml startup --corner ss_hot` (schematic). The gain for a hit 25 ns after the clamp release comes from a scratch copy of benches/gain.sp with the hit moved 350 ns earlier (schematic, `signoff sim` at tt); the gain bench's own hit arrives 375 ns after the release.

| run | feed at tt | startup.time_us at tt | gain, hit 375 ns after the release | gain, hit 25 ns after the release | memory of the previous frame, gain bench's hit unless marked |
|---|---|---|---|---|---|
| lvt M3 without feed (before) | femtoamperes | 161, not reached | 55.02 uV/e- | 54.99 uV/e- | 0.41 e- (early hit) |
| ideal 1 GOhm resistor (scratch pixel netlist) | 1.0 nS | 67.4 us | not run | 51.59 uV/e- (-6.2%) | 3.3 e- (early hit) |
| native M3 on VFEED, first divider | 1.36 nS | 51.4 us | 53.22 uV/e- (-3.3%) | not run | 6.9 e- |
| native M3 on VFEED, final | 1.60 nS | 46.6 us | 53.05 uV/e- (-3.6%) | 50.76 uV/e- (-7.7%) | 9.6 e- (13.0 e- early hit) |

The gain loss for a hit at the start of the frame is 7.7% at tt, against the target of about 2%, and it is unmet. The loss grows with the feed's conductance and is largest at ff_hot (2.08 nS): the same scratch copy gives 41.73 uV/e- there, 15.5% below the 49.40 uV/e- of the gain bench without the feed (the early hit was not run without the feed at ff_hot), 21% below the typical gain, with 60 e- carried into the next frame and a column pedestal of -4.8 mV (`signoff sim` at ff_hot, scratch configuration). At the gain bench's own arrival time the gain falls by 3.6% at tt, 2.6% at ss_cold (57.35 against 58.87 uV/e-) and 5.4% at ff_hot (46.74 against 49.40 uV/e-), and ff_hot stays 11.9% below typical against the 15% allowed (`signoff sim signoff/vouscan.toml gain --corner C`). Two measurements show the trade: 1 nS gives 6.2% and 67 us, 1.6 nS gives 7.7% and 47 us at tt. A loss of 2% would need a feed about 3.7 times weaker (0.43 nS at tt). Scaling the settling after the release (25.6 us at tt, 40.8 us at ss_cold) by the same factor gives about 117 us at tt and 170 us at ss_cold, beyond the 100 us of the row (estimate from the figures above). The feed is therefore sized for the start-up row with margin at ss_cold (61.8 us at 1.29 nS), and the loss is stated. The gain bench's figure (hit 375 ns after the release) stays 33% above the 40 uV/e- limit.

The memory of the previous frame in the gain bench grows from 0.4 e- to 9.6 e- at tt (2.3 e- at ss_cold, 34.9 e- at ff_hot), because the droop during the hit's frame leaves the load gate low at the next reset and the feed returns it during the next frame. It is the same in every frame that follows a hit, and the hit-train ratios are 1.0001 (hit in every frame) and 0.9931 (every other frame) at tt, and 0.9303 and 0.9120 at ff_hot, against 1.0061 and 1.0085 there without the feed (`signoff sim signoff/vouscan.toml hit_train --corner C`). At ff_hot the hundredth hit reads lower than the first, because the droop of every earlier frame leaves the load gate below its operating point. The margin to the 0.85 limit falls from 0.16 to 0.06.
