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

AMP_OUT falls when the supply rises. The row lines are driven from the column's own supply, and the complement of the row reset holds the gate of the dummy switch M13 on SENSE at VDD between resets. A supply step reaches the floating SENSE through that gate, and the amplifier's gain of about 8 turns it into a larger step of the opposite sign. In a scratch copy of the bench whose line drivers stay on the steady supply (schematic, tt), AMP_OUT rises by 6.72 mV for the same step, SENSE moves by 0.19 mV, and the shift is 2.10 e-/mV. The coupling through the lines therefore moves AMP_OUT by about -15.4 mV for a 50 mV step. That slope also depends on the corner (-0.17 V/V at tt, -0.12 V/V at ss_cold and -0.16 V/V at ff_hot), so a clamp level with a fixed slope can match it only within a window.

A reference taken from the bias block's pixel replica cannot follow this, because the replica has no dummy switch and no floating SENSE, and its loop holds SREP within 5 mV/V of the supply (scratch DC sweep of the bias block, tt).

## 3 Fix

VCLAMP now falls with the supply. The regulator compares a supply-independent reference (CLREF) with the tap of a res_high_po divider from VDD to VCLAMP (RCLA, RCLB), so VCLAMP sits below CLREF by RCLB/RCLA times VDD - VCLAMP. CLREF is a long diode (MN6, W 0.42 um L 12 um) on one beta multiplier unit (MP6), whose fall at ss_cold holds CLREF within 15 mV over the corners. The divider carries about 1.4 uA into VCLAMP, which three added pull-down units (MN44A to MN44C) take away, so the shunt units keep their balance. Without them the shunt was almost off at ff_hot and the slope came out at -0.10 V/V instead of -0.15 V/V (scratch DC sweep).

## 4 Attempts

Each attempt gives the DC slope of VCLAMP from a scratch DC sweep of the bias block and the shift from `signoff sim signoff/vouscan.toml supply --corner C` (schematic).

| attempt | divider RCLA / RCLB | VCLAMP slope tt, ss_cold, ff_hot | shift tt | shift ss_cold | shift ff_hot |
|---|---|---|---|---|---|
| 0 (old reference) | none | +0.30 V/V | 5.91 e-/mV | 4.89 e-/mV | 6.39 e-/mV |
| 1 | 576 um / 114 um | -0.152, -0.148, -0.148 V/V | 0.647 e-/mV | 0.134 e-/mV | 0.597 e-/mV |
| 2 | 563 um / 127 um | -0.178, -0.174, -0.173 V/V | 0.332 e-/mV | SS2 | FF2 |

In attempt 1 VCLAMP moved by -6.74 mV at tt and -6.45 mV at ss_cold against -8.67 and -6.06 mV on AMP_OUT. The step down read 0.7 mV further out than the step up at tt and ff_hot, and the two agreed within 0.07 mV at ss_cold. The divider of attempt 2 centres the window between tt and ss_cold.
