# Clamp level and pixel output moved apart under a supply step

## 1 Failure

benches/supply.sp runs two columns on one sequencer. One of them has its supply stepped by 50 mV (10 ns edges) midway between pixel 0's clamp release and its next read, up before row 8 and back down before row 12. Each reading is the gain bench's change at the first stage input, and the shift is its distance from the same row of the column on the steady supply, divided by the conversion gain of the same run. With VCLAMP taken from a long nfet_01v8 diode fed by two series pfet_01v8 from VDD (gate at VSS), the shift was far above the 0.5 e-/mV of row supply_rejection at every corner. The table gives the moves of VCLAMP (at the latch edge of row 8) and of pixel 0's AMP_OUT (1 ns before the threshold edge of row 8) for the step up, both against the steady column.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCLAMP move | +14.9 mV | +14.8 mV | +14.8 mV |
| AMP_OUT move | -8.67 mV | -6.06 mV | -8.21 mV |
| reading, step up | +16.26 mV | +14.37 mV | +15.68 mV |
| reading, step down | -16.00 mV | -14.03 mV | -15.51 mV |
| shift (worse step) | 5.91 e-/mV | 4.89 e-/mV | 6.39 e-/mV |

The ss_cold figures come from `signoff sim signoff/vouscan.toml supply --corner ss_cold` (schematic). At tt and ff_hot the first version of the bench printed the readings and the gain (55.01 and 49.08 uV/e-) but failed on its last lines, and the shift was worked out from those printed figures.

## 2 Cause

The reading carries the clamp level stored at the release plus the change of AMP_OUT since, and its second sample is the clamp node reset to VCLAMP. It therefore shifts by the move of VCLAMP less that of AMP_OUT, about 0.69 times that difference at the first stage input. The old reference rose by 0.30 V/V with the supply, because its feed current grows with VDD.

AMP_OUT falls when the supply rises. The row lines are driven from the column's own supply, and the only line that reaches SENSE between resets is the complement of the row reset, which holds the gate of the dummy switch M13 at VDD. A supply step then reaches the floating SENSE through that gate, and the amplifier's gain of about 8 turns it into a larger step of the opposite sign. The runs below do not separate M13 from the other lines, so this path is inferred. In a scratch copy of the bench whose line drivers stay on the steady supply (schematic, tt), AMP_OUT rises by 6.72 mV for the same step, SENSE moves by 0.19 mV, and the shift is 2.10 e-/mV. The coupling through the lines therefore moves AMP_OUT by about -15.4 mV for a 50 mV step. That slope also depends on the corner (-0.17 V/V at tt, -0.12 V/V at ss_cold and -0.16 V/V at ff_hot), so a clamp level with a fixed slope can match it only within a window.

A reference taken from the bias block's pixel replica cannot follow this, because the replica has no dummy switch and no floating SENSE, and its loop moves SREP by only 5 mV per volt of supply (scratch DC sweep of the bias block, tt).

## 3 Fix

VCLAMP now falls with the supply. The regulator compares a supply-independent reference (CLREF) with the tap of a res_high_po divider from VDD to VCLAMP (RCLA, RCLB), so VCLAMP sits below CLREF by RCLB/RCLA times VDD - VCLAMP. CLREF is a long diode (MN6, W 0.42 um L 12 um) on one beta multiplier unit (MP6), whose fall at ss_cold holds CLREF within 15 mV over the corners. The divider carries about 1.4 uA into VCLAMP, which three added pull-down units (MN44A to MN44C) take away, so the shunt units keep their balance. Without them the shunt was almost off at ff_hot and the slope came out at -0.10 V/V instead of -0.15 V/V (scratch DC sweep).

## 4 Attempts

Each attempt gives the DC slope of VCLAMP from a scratch DC sweep of the bias block at tt, ss_cold and ff_hot, and the shift from `signoff sim signoff/vouscan.toml supply --corner C` (schematic).

| attempt | RCLA / RCLB | VCLAMP slope | shift tt | shift ss_cold | shift ff_hot |
|---|---|---|---|---|---|
| 0 (old reference) | none | +0.30 V/V | 5.91 e-/mV | 4.89 e-/mV | 6.39 e-/mV |
| 1 | 576 um / 114 um | -0.152, -0.148, -0.148 V/V | 0.647 e-/mV | 0.134 e-/mV | 0.597 e-/mV |
| 2 | 563 um / 127 um | -0.178, -0.174, -0.173 V/V | 0.332 e-/mV | 0.435 e-/mV | 0.249 e-/mV |
| 3 | 565 um / 125 um | -0.174, -0.170, -0.169 V/V | 0.381 e-/mV | 0.361 e-/mV | 0.302 e-/mV |
| 4 (kept, with the load-gate feed) | 576 um / 114 um | not swept | 0.266 e-/mV | 0.313 e-/mV | 0.327 e-/mV |

In attempt 1 VCLAMP moved by -6.74 mV at tt and -6.45 mV at ss_cold against -8.67 and -6.06 mV on AMP_OUT, which left tt and ff_hot short. Attempt 2 met the row at every corner, with ss_cold (step up) closest to the limit and tt (step down) next. Attempt 3 sets the divider between the two, where the shift at tt and at ss_cold is the same. The load-gate feed (doc/notes/pixel-load-gate-feed.md) then changed how AMP_OUT follows the supply: in the CI run of commit d00de55 attempt 3 gave 0.208 e-/mV at tt, 0.574 e-/mV at ss_cold and 0.532 e-/mV at ff_hot, and a run of the supply bench on the same design (`signoff sim signoff/vouscan.toml supply --corner C`, schematic pixel and bias) gave the same figures, with AMP_OUT moving by -7.62, -5.50 and -6.76 mV against VCLAMP's -7.92, -7.66 and -7.79 mV. VCLAMP therefore moved too far, most of all at ss_cold, and attempt 4 returns to the divider of attempt 1, whose smaller slope now sits between the corners' AMP_OUT moves. Both steps also move the reading down by 0.35 to 0.37 mV at every corner and in every attempt, a part that does not change sign with the step, so no slope brings both steps to zero.

## 5 Result

The table gives the kept design (attempt 4, with the load-gate feed) under the supply bench (`signoff sim signoff/vouscan.toml supply --corner C`, schematic pixel and bias, before the sign-off run). The headroom figures are on the steady supply: the column line at the latch edge of an empty row, and the follower's V_DS of pixel 1 at the read of its 820 e- hit.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCLAMP | 0.736 V | 0.772 V | 0.725 V |
| VCLAMP move | -6.84 mV | -6.59 mV | -6.72 mV |
| AMP_OUT move | -7.62 mV | -5.56 mV | -6.76 mV |
| reading, step up | +0.21 mV | -0.90 mV | -0.43 mV |
| reading, step down | -0.70 mV | +0.67 mV | -0.72 mV |
| shift (worse step) | 0.266 e-/mV | 0.313 e-/mV | 0.327 e-/mV |
| column line at the latch | 0.509 V | 0.471 V | 0.579 V |
| follower V_DS at the read of 820 e- | 0.431 V | 0.244 V | 0.603 V |

The smaller divider ratio raises VCLAMP by 16 to 24 mV against attempt 3, and the follower's V_DS at ss_cold falls by 12 mV. The gain bench on the kept design (`signoff sim signoff/vouscan.toml gain --corner C`, extracted discriminator) gives 53.19 uV/e- at tt, 57.24 uV/e- at ss_cold and 46.81 uV/e- at ff_hot at the first stage input (53.21, 57.44 and 47.09 uV/e- in the CI run of d00de55), and the typed typical gain is 0.29% from the column line's at tt. The sign-off run of commit 22ea8c1 (.ci/run on a clean clone) gives the same shifts, 0.266, 0.313 and 0.327 e-/mV, and supply_rejection is met at every corner.

### Before the load-gate feed

The table gives attempt 3 under the supply bench, before the feed.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VCLAMP | 0.715 V | 0.756 V | 0.701 V |
| VCLAMP move | -7.82 mV | -7.52 mV | -7.72 mV |
| AMP_OUT move | -8.67 mV | -6.06 mV | -8.21 mV |
| reading, step up | +0.33 mV | -1.06 mV | +0.04 mV |
| reading, step down | -1.05 mV | +0.32 mV | -0.74 mV |
| shift (worse step) | 0.381 e-/mV | 0.361 e-/mV | 0.302 e-/mV |
| column line at the latch | 0.493 V | 0.459 V | 0.559 V |
| follower V_DS at the read of 820 e- | 0.447 V | 0.256 V | 0.624 V |

The rest of the chain was run again on attempt 3 (schematic, `signoff sim signoff/vouscan.toml BENCH --corner C`, noise with `--at temp=70`). The conversion gain at the first stage input is 55.27 uV/e- at tt, 58.96 uV/e- at ss_cold and 49.56 uV/e- at ff_hot (55.02, 58.87 and 49.40 before), so the spread is 0.897 to 1.067 of typical. The gain on the column line at tt is 62.70 uV/e-, 0.34% from the typed 62.48 uV/e-. The column bench at tt gives no wrong decision, 176.9 ns and 202.1 uW (199.9 uW before, the divider and its pull-down units). The noise at tt and 70 C is 12.67 e-, with 1.06 e- from the bias lines (12.68 and 1.1 e- before). VCLAMP's impedance up to 1 MHz rose from 6.4 to 7.9 kOhm at tt (8.3 and 8.9 kOhm at ss_cold and ff_hot), because the divider takes part of the loop gain (scratch deck under `signoff sim`).

Before the feed, in the start-up bench the bias lines were within their bounds 11.5 us (tt) and 14.4 us (ss_cold) after the ramp starts, and the row still missed for the pixel's load gate, with the amplifier current 4.3% and 16.4% from the settled pixel's after 120 us, as before the change (`signoff sim signoff/vouscan.toml startup --corner C`, schematic).
