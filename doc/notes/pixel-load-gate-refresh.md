# Load-gate refresh in every row

## 1 Design

The load gate is refreshed from VLOAD in every row and floats between refreshes. M4 (nfet_03v3_nvt, W 1 um, L 0.5 um) connects VLOAD to the load gate while RST is asserted, which is phase 5 of the pixel's row and the whole time rst_n is low. SENSE is reset in the same phase, so the pixel sits at the bias replica's operating point (amplifier diode-connected, load gate at VLOAD) when both switches open. Between refreshes C1 carries the whole output swing onto the load gate, and nothing discharges it, so the gain no longer depends on when a hit arrives in the frame. The continuous feed (M3 on VFEED) and the VFEED replica of the bias block are removed, and PRST presets only the filter node (M8).

M4 is a native device because no other NMOS passes VLOAD (1.23 V at ss_cold) with its gate at 1.62 V. It turns off at 1.04 to 1.46 V of the falling RST, after the reset switch M7 (1.48 to 1.66 V, the design review of the architecture plan, section 5). Its charge therefore lands on the load gate while SENSE already floats, and the output follows the load gate almost one to one. The charge is taken back by M14, a native dummy (W 0.42 um, L 0.8 um) with drain and source on the load gate and its gate on RSTB, which rises one line-driver delay after RST has fallen. A dummy was chosen over a VLOAD replica that includes the switch for three reasons. The bias block has no row timing, so a replica could only model the charge by a fixed offset. The charge moves by a factor of almost five over the corners with the native threshold (section 2). A dummy of the same device type follows it by construction.

The dummy's channel is on between refreshes with its gate at a fixed line, so it adds about 1.5 fF of gate capacitance (estimate) from the load gate to a fixed node and lowers the bootstrap. C1 is raised from 3 x 3 um to 4 x 4 um (about 35 fF) to make up for it. The typical gain is then 52.9 uV/e- for the worse arrival, 0.3% from the typed column constant, and the early and the late hit lie within 2.3% of each other at every corner (section 6).

## 2 Refresh charge without compensation

The first refresh, M4 (W 0.42 um, L 0.6 um) on RST with no dummy, left the load gate 21, 53 and 98 mV below VLOAD after each refresh at ss_cold, tt and ff_hot, and the output 11, 38 and 75 mV below its reset level (scratch pixel chain under the row timing on the schematic bias block, start-up file of `signoff sim` at each corner). M4 at W 0.7 um gave 85 mV at tt. The output then rests far from the level at which the filter node was set, and the filter follows it within the frame at ff_hot.

## 3 Half-width dummy over-compensates and costs gain

A classic half-size pair, M4 of W 0.7 um and L 0.6 um with a dummy of W 0.42 um and L 0.5 um (half M4's channel area), over-compensated at every corner. The load gate sat 28, 24 and 18 mV above VLOAD after the refresh (ss_cold, tt, ff_hot, scratch chain as in section 2). More than half of M4's channel charge goes to VLOAD, which is decoupled, and the dummy's two overlaps swing the full supply while M4's overlap on the load gate swings only from its turn-off voltage. The gain bench on this pixel gave 51.92 and 51.52 uV/e- at tt and 46.72 and 46.93 uV/e- at ff_hot (early and late arrival), with 2.30 and 2.52 mV on gain.unsettled_mv and 3.07% on gain.typed_gain_error_pct (`signoff sim signoff/vouscan.toml gain --corner C`, extracted discriminator, runs r1_gain_tt and r1_gain_ff_hot). The gain was 3.5% low because the dummy's channel lowered the bootstrap ratio from 0.966 to 0.917 (scratch chain, tt, ratio of the load gate's to the output's step for a hit).

The native bins allow W 0.42, 0.7 and 1 um at L 0.5 and 0.6 um, and W 0.42 um at L 0.8 um, so the ratio of the two devices is set in steps. The table gives the load gate after the refresh for the pairs tried (scratch chain as in section 2, C1 of 3 x 3 um unless marked).

| M4 W / L (um) | M14 W / L (um) | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| 0.42 / 0.6 | none | -20.5 mV | -53.3 mV | -97.8 mV |
| 0.7 / 0.6 | 0.42 / 0.5 | +28.2 mV | +24.3 mV | +17.7 mV |
| 1 / 0.5 | 0.42 / 0.5 | -0.4 mV | -9.4 mV | -19.3 mV |
| 1 / 0.5 | 0.42 / 0.8, C1 4 x 4 (kept) | -1.9 mV | -4.1 mV | -7.3 mV |

The kept pair leaves the load gate within 7.3 mV of VLOAD at every corner. A longer dummy carries more channel charge for the same overlap, which the native of W 0.42 um only allows up to L 0.8 um.

## 4 Reset release step followed by the filter node at ff_hot

With the kept pair and the earlier VFB the gain bench still failed gain.unsettled_mv at ff_hot. A copy of the gain bench stopped at 1.4 us and printing pixel 0's and pixel 2's nodes against their operating point (extracted discriminator, `signoff sim` start-up file) gave an output 10.6 mV below its reset level after the release at ff_hot, and the filter node 5.6 mV below its operating point at the last reset before the hit. A charge-free switch in place of M4 (no dummy) gave +8.9 mV at tt and -17.2 mV at ff_hot in the same copy, so this step comes from the reset switch and its dummy (M7, M13) and not from the refresh. M13 takes back slightly more than M7 leaves at ff_hot, as the note Row reset release step with and without the dummy records (-20.0 mV there).

No pair of M4 and M14 cancels that step at both corners. In the same copy the pairs gave the output steps below (C1 3.5 x 3.5 um). The pairs that null the step at ff_hot leave 13 to 19 mV at tt, where the filter node then drifts by 1.6 to 2.0 mV by the last reset before the hit.

| M4 W / L (um) | M14 W / L (um) | output step, tt | output step, ff_hot |
|---|---|---|---|
| charge-free switch | none | +8.9 mV | -17.2 mV |
| 1 / 0.5 | 0.42 / 0.8 | +2.2 mV | -8.3 mV |
| 0.7 / 0.5 | 0.42 / 0.5 | +18.1 mV | +1.6 mV |
| 0.7 / 0.5 | 0.42 / 0.6 | +13.4 mV | +1.5 mV |
| 0.7 / 0.5 | 0.42 / 0.8 | +19.1 mV | +13.7 mV |

The filter node follows the step quickly at ff_hot because the feedback device M5 conducts 21 nS there, against 6.3 nS at tt and 1.4 nS at ss_cold (scratch operating point, pixel with RST asserted). The drop of the VFB string fell too far with temperature and fast process. MN17 is now W 0.42 um and L 0.5 um, whose drop falls less, and RFB is 430 um long. M5 then conducts 2.8, 2.4 and 2.0 nS at tt, ss_cold and ff_hot, and the filter node moves by 0.73 mV at ff_hot in the same copy. A weaker feedback device also keeps the filter node out of the signal at ff_hot, where it followed a hit's output within the frame.

## 5 Supply rejection at ss_cold

With the VCLAMP divider unchanged (RCLA 576 um, RCLB 114 um) the supply bench gave 0.587 e-/mV at ss_cold against 0.5 (`signoff sim signoff/vouscan.toml supply --corner ss_cold`, extracted discriminator, run r2_supply_ss_cold). The pixel output fell by 4.15 mV for the 50 mV step at ss_cold, 6.27 mV at tt and 5.78 mV at ff_hot, against 6.45 to 6.74 mV of VCLAMP. With the continuous feed it fell by 5.56, 7.62 and 6.76 mV (runs before_supply_C). The load gate now floats with M14's gate capacitance to RSTB, which sits at VDD between refreshes, so a supply step reaches it and raises the output against the fall that M13 causes on SENSE. The runs do not separate this path from the others. VCLAMP must fall less with the supply. The attempts are listed below (copies of the supply bench with the divider changed, extracted discriminator, `signoff sim` start-up file, and the kept divider under `signoff sim signoff/vouscan.toml supply --corner C`).

| RCLA / RCLB (um) | VCLAMP move, tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 576 / 114 | -6.74 mV | 0.206 e-/mV | 0.587 e-/mV | 0.368 e-/mV |
| 599 / 91 | -4.61 mV | 0.595 e-/mV | 0.172 e-/mV | 0.471 e-/mV |
| 590 / 100 | -5.43 mV | 0.385 e-/mV | 0.260 e-/mV | 0.247 e-/mV |
| 588 / 102 (kept) | -5.61 mV | 0.341 e-/mV | 0.311 e-/mV | 0.196 e-/mV |

The smaller divider ratio raises VCLAMP by about 20 mV, to 0.789 V at ss_cold, which the native clamp switch still passes.

## 6 Gain against the late hit

The load gate now holds its charge, so an early hit reads the full gain, and what is left between the two arrivals is the settling of the output for the late hit, whose read comes 41 ns after it. The output's time constant grows with the gain, and ss_cold has both the highest gain and the slowest output. In the scratch chain the early and the late hit lay 2.9% apart at ss_cold with C1 of 3.5 x 3.5 um and 3.2% with 4 x 4 um (read 41 ns after the late hit, as in the gain bench). The gain bench gives 2.33% at ss_cold with the kept 4 x 4 um, 0.99% at tt and 0.24% at ff_hot (section 7). A larger C1 would bring the typical gain nearer 55 uV/e- but would take ss_cold past the 3% design target.

## 7 Result

The table below gives each row for the design with the continuous feed and then for the refreshed design. The figures come from `signoff sim signoff/vouscan.toml BENCH --corner C --out runs/NAME -j 1`, with NAME before_BENCH_C on the parent commit and r3_BENCH_C on the kept design. The gain, supply and column benches simulate the extracted discriminator, and the pixel and bias block are schematics throughout. The phase margins of the refreshed design come from the copy of benches/pixel_loop.sp described in section 8. The gain rows are taken at the first preamplifier input.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| gain.cg_uv_per_e, worse arrival | at least 40 uV/e- | 53.39 / 52.92 | 57.71 / 55.91 | 44.47 / 48.33 |
| gain.cg_highest_uv_per_e, better arrival | | 55.00 / 53.44 | 57.91 / 57.21 | 49.96 / 48.45 |
| worse arrival over typical | at least 0.85 | 1.000 / 1.000 | 1.081 / 1.057 | 0.833 / 0.913 |
| better arrival over typical | at most 1.15 | 1.030 / 1.010 | 1.085 / 1.081 | 0.936 / 0.916 |
| early against late arrival | design target 3% | 2.93% / 0.99% | 0.36% / 2.33% | 10.99% / 0.24% |
| gain.unsettled_mv | at most 1 mV | 0.867 / 0.478 | 0.675 / 0.289 | 8.00 / 0.748 |
| gain.memory_e | | 2.41 / 0.11 | -0.53 / -0.81 | 20.57 / -0.27 |
| gain.typed_gain_error_pct | at most 1% at tt | 0.56 / 0.32 | | |
| hit_train.signal_ratio | at least 0.85 | 1.0001 / 1.0055 | 1.0019 / 1.0081 | 0.9392 / 1.0044 |
| hit_train.alternate_ratio | at least 0.85 | 0.9931 / 1.0053 | 0.9993 / 1.0081 | 0.9225 / 1.0013 |
| pixel_loop phase margin | at least 45 deg | 118.8 / 118.7 | 117.8 / 117.8 | 125.0 / 117.2 |
| startup.time_us | at most 100 us | 46.6 / 14.8 | 62.6 / 29.8 | 33.0 / 10.0 |
| supply.shift_e_per_mv | at most 0.5 e-/mV | 0.266 / 0.341 | 0.313 / 0.311 | 0.327 / 0.196 |
| column.wrong | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| column.decision_ns | at most 200 ns | 176.86 / 176.83 | 178.04 / 178.03 | 176.36 / 176.34 |
| column.power_uw | at most 220 uW at tt | 204.6 / 209.2 | | |

## 8 Benches without the row timing

benches/pixel_loop.sp holds RST low, so with the refresh the load gate had no DC path and its operating point was set by junction leakage. It gave 106.8, 109.6 and 92.8 deg of phase margin on a load gate of 0.80, 0.76 and 0.84 V and an amplifier current of 1.85, 0.36 and 4.79 uA (tt, ss_cold, ff_hot), which is not the pixel's operating point. The bench now ties each load gate to VLOAD through 20 MOhm, the switched-capacitor equivalent of a refresh of about 40 fF every 800 ns, which is what the refresh is far below its rate, and gives 118.7, 117.9 and 117.2 deg at a load gate on VLOAD (`signoff sim signoff/vouscan.toml pixel_loop --corner C`, schematic). The noise bench's pixel deck has RST off as well; its load gates are tied to VLOAD through 1 GOhm, whose corner near 4 kHz lies far below the band that the sampling weights pass, so that the operating point is right and the load gate floats in the band, as it does between refreshes.

The settled chain of benches/startup.sp was rejected once at tt by the current balance at SENSE (residual 0.039 against 0.03) on an intermediate design, while the same deck with the operating point taken at vntol 1e-12 closed the balance at 0.00015. The balance is closed only to the solver's voltage tolerance, because M7 is on with RST asserted (about 3 kOhm at ss_cold), so a microvolt at SENSE carries a fraction of a nanoampere. The kept design passes the check at every corner.
