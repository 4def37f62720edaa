# Pixel datasheet

## 1 Design

The pixel (cells/pixel.sch, a hand-drawn xschem source) is the NMOS-only, self-biased feedback pixel of MIMOSA-22. A common-source nfet_01v8_lvt (M1) on SENSE drives AMP_OUT against a load of two native nfet_03v3_nvt in series (M12 over M2). Their common gate, the load gate, is bootstrapped to AMP_OUT by C1 and refreshed from VLOAD by M4 in every row, so the amplifier has a gain of about 8 at tt. C4 (about 200 fF) limits its noise bandwidth. AMP_OUT drives the clamp capacitor C2, whose far side is reset to VCLAMP by the native switch M9 and read by the native follower M10 through the row select M11.

SENSE is reset to AMP_OUT in every row by M7, a thin-oxide nfet_01v8 on RST, with M1 then diode-connected. The reset sets SENSE to the level at which M1 carries the load's current, so every pixel resets to its own operating point and a hit leaves nothing for the next frame. In the same phase M4, a native device on RST, connects the load gate to VLOAD. The pixel then sits exactly at the bias replica's operating point, amplifier diode-connected and load gate at VLOAD, when both switches open. Between refreshes the load gate floats and C1 carries the whole output swing onto it, so the gain does not depend on when a hit arrives in the frame.

Both switches leave charge behind when RST falls. M7's is taken back from SENSE by M13, a dummy of half M7's width, and M4's from the load gate by M14, a native dummy with drain and source on the load gate. Both dummies are driven by RSTB, the complement of RST made by one more line driver, so their channels form one inverter delay after the switches have opened. M4 turns off at 1.04 to 1.46 V of the falling RST, after M7 (1.48 to 1.66 V, the design review of the architecture plan, section 5), so its charge lands while SENSE already floats, and the output follows the load gate almost one to one. M14 (W 0.42 um, L 0.8 um) against M4 (W 1 um, L 0.5 um) leaves the load gate within 7.3 mV of VLOAD after the refresh at every corner, against 21 mV at ss_cold and 53 mV at tt for a narrower M4 without a dummy (the note Load-gate refresh in every row, sections 2 and 3). M14's channel is on between refreshes and loads the load gate with a fixed capacitance, which C1 of 4 x 4 um (about 35 fF) makes up for.

Between resets a low-frequency loop holds SENSE against the sensing-diode leakage. The subthreshold device M5 (gate at VFB, 2.0 to 2.8 nS over the corners) and C3 form a filter node that follows AMP_OUT with a time constant of about 20 us, and a diode-connected thick-oxide device (M6) forwards current from the filter node into SENSE. With the row reset the loop carries femtoamperes to a picoampere and has no part in the signal.

PRST presets the filter node to VRST (M8) once at start-up and never follows RST.

## 2 Ports

The ports below are in subcircuit order.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| SENSE | inout | sensing diode cathode, amplifier input |
| RST | input | reset of SENSE and refresh of the load gate, phase 5 of the pixel's row, and asserted while rst_n is low |
| RSTB | input | complement of RST, one line-driver delay later, drives both dummies |
| PRST | input | start-up preset of the filter node |
| CLAMP | input | clamp switch, phases 5 to 9 of the pixel's row |
| SEL | input | row select of the follower |
| VRST | input | filter node preset level, from the bias block |
| VCLAMP | input | clamp level, from the bias block |
| VLOAD | input | load gate level, from the bias block |
| VFB | input | gate of the feedback device, from the bias block |
| COL | output | column line |

## 3 Devices

Every device is a separate instance with its junction areas. The table lists each device and the reason for its size.

| device | type | W / L (um) | connection | reason |
|---|---|---|---|---|
| M1 | nfet_01v8_lvt | 1.6 / 0.18 | input | lvt for low flicker noise, 0.29 um2 of gate, gm about 160 uS |
| M2, M12 | nfet_03v3_nvt | 1 / 0.6 each | load, in series | native bins stop at L 0.8 um, two in series lower the flicker noise and the output conductance |
| M4 | nfet_03v3_nvt | 1 / 0.5 | load gate refresh from VLOAD, gate on RST | native to pass VLOAD at ss_cold, wide so that its overlap on the load gate balances M14's two |
| M14 | nfet_03v3_nvt | 0.42 / 0.8 | dummy on the load gate, gate on RSTB | native so that its channel follows M4's threshold over the corners, the longest native bin at W 0.42 um for the most channel charge per overlap |
| M5 | nfet_01v8_lvt | 0.42 / 1 | feedback, gate at VFB | subthreshold, 2.0 to 2.8 nS |
| M6 | nfet_g5v0d10v5 | 0.42 / 0.5 | forward diode, filter node to SENSE | thick oxide for low junction leakage on SENSE |
| M7 | nfet_01v8 | 0.84 / 0.15 | row reset, AMP_OUT to SENSE | thin oxide conducts at 1.62 V and 0 C, twice the dummy |
| M13 | nfet_01v8 | 0.42 / 0.15 | dummy on SENSE, gate on RSTB | half of M7, same L, so its two overlaps match M7's on SENSE |
| M8 | nfet_01v8 | 0.42 / 0.15 | filter preset on PRST | passes VRST at start-up |
| M9 | nfet_03v3_nvt | 0.42 / 0.6 | clamp switch | native to pass VCLAMP at ss_cold |
| M10 | nfet_03v3_nvt | 1 / 0.6 | follower | native, L 0.6 um keeps its threshold above 0 |
| M11 | nfet_01v8 | 2 / 0.15 | row select | wide, so the follower keeps 0.1 V of V_DS at ss_cold |
| C1 | cap_mim_m3_1 | 4 x 4 | bootstrap | about 35 fF, makes up for M14's channel, a larger one slows the output for a late hit |
| C2 | cap_mim_m3_1 | 7 x 7 | clamp | about 100 fF |
| C3 | cap_mim_m3_1 | 5 x 5 | filter | about 50 fF |
| C4 | cap_mim_m3_1 | 9.8 x 9.8 | band limit | about 200 fF, sets the thermal noise bandwidth |

## 4 Operating points

Under the row timing the row reset and the refresh hold the pixel at M1's diode-connected level with the load gate at VLOAD, which is the bias block replica's own condition. The figures below come from benches/hit_train.sp (`signoff sim signoff/vouscan.toml hit_train --corner C --out runs/r3_hit_train_C -j 1`, schematic, column line on the column sink with 300 fF), from the settled chain of benches/startup.sp (the same command with startup, runs r3_startup_C) and from a scratch pixel chain under the row timing (schematic pixel and bias block, `signoff sim` start-up file at each corner).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| amplifier current at the latch (startup, settled chain) | 11.41 uA | 11.08 uA | 12.07 uA |
| amplifier current at the end of the reset (scratch chain) | 11.47 uA | 11.36 uA | 11.75 uA |
| load gate after the refresh, minus VLOAD (scratch chain) | -4.1 mV | -1.9 mV | -7.3 mV |
| column line at the latch (clamp level) | 0.526 V | 0.484 V | 0.598 V |
| column line at the read of an 820 e- hit | 0.576 V | 0.537 V | 0.645 V |
| follower V_DS at that read | 0.416 V | 0.232 V | 0.586 V |
| column-line signal for 820 e- | 49.7 mV | 52.5 mV | 46.3 mV |
| AMP_OUT minus SENSE before the reset that follows a hit | 68.4 mV | 80.2 mV | 54.0 mV |
| AMP_OUT minus SENSE at the end of that reset phase | 0.0000 mV | -0.0006 mV | 0.0000 mV |

The pixel now carries the replica's current at every corner, within 3% of 11.4 uA at the end of the reset. With the continuous feed the settled chain carried 11.21, 10.57 and 12.56 uA at the latch (runs before_startup_C of the same command on the earlier design), so VLOAD still sets the intended current and the spread over the corners has narrowed from 18% to 9%. The column line at ss_cold stays 0.13 V above the 0.35 V floor, and the follower keeps 0.13 V more V_DS than the 0.1 V it needs.

The next table gives the pixel at its loop equilibrium (RST low, clamp closed, column line on an ideal 6 uA sink). benches/pixel_loop.sp holds RST low, so the load gate has no DC path there and rests where junction leakage puts it (section 7). These figures come from a copy of that bench with the load gate tied to VLOAD through 32 MOhm, the switched-capacitor equivalent of the refresh (schematic, `signoff sim` start-up file of runs r3_pixel_loop_C).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| amplifier current (M1) | 10.32 uA | 10.20 uA | 8.99 uA |
| SENSE | 0.672 V | 0.722 V | 0.607 V |
| AMP_OUT | 0.696 V | 0.746 V | 0.669 V |
| M1 V_DSAT (V_DS is AMP_OUT) | 0.101 V | 0.090 V | 0.114 V |
| load gate (VLOAD) | 1.112 V | 1.233 V | 0.987 V |
| filter node | 0.696 V | 0.746 V | 0.666 V |
| column line, clamp closed | 0.527 V | 0.485 V | 0.597 V |
| follower V_DS, clamp closed | 0.463 V | 0.283 V | 0.630 V |
| forward diode current | 5.51 fA | 0.096 fA | 1.28 pA |
| sensing diode leakage | 3.09 fA | 0.034 fA | 1.00 pA |
| junction leakage on SENSE | 2.41 fA | 0.063 fA | 0.27 pA |
| current balance at SENSE (forward over drawn) | 1.0000 | 0.9861 | 1.0017 |

## 5 Results

The rows are listed below, each from `signoff sim signoff/vouscan.toml BENCH --corner C --out runs/r3_BENCH_C -j 1`. The gain and supply benches simulate the extracted discriminator and every other bench the schematic only. The phase margin comes from the copy of benches/pixel_loop.sp described in section 4. The gain is taken at the first preamplifier input.

| row | figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|---|
| gain | gain.cg_uv_per_e (worse arrival) | at least 40 uV/e-, within 15% of typical | 52.92 | 55.91 | 48.33 | gain |
| gain_highest_arrival | gain.cg_highest_uv_per_e (better arrival) | at most 1.15 of typical | 53.44 | 57.21 | 48.45 | gain |
| gain_settled | gain.unsettled_mv | at most 1 mV | 0.478 | 0.289 | 0.748 | gain |
| | gain.memory_e | | 0.11 | -0.81 | -0.27 | gain |
| gain_constant | gain.typed_gain_error_pct | at most 1% at tt | 0.32 | | | gain |
| hit_train | hit_train.signal_ratio | at least 0.85 | 1.0055 | 1.0081 | 1.0044 | hit_train |
| hit_train_alternate | hit_train.alternate_ratio | at least 0.85 | 1.0053 | 1.0081 | 1.0013 | hit_train |
| pixel_loop | phase margin, refreshed load gate | at least 45 deg | 118.7 | 117.8 | 117.2 | pixel_loop copy |
| startup | startup.time_us | at most 100 us | 14.8 | 29.8 | 10.0 | startup |
| supply_rejection | supply.shift_e_per_mv | at most 0.5 e-/mV | 0.341 | 0.311 | 0.196 | supply |

The worse arrival lies at 1.057 (ss_cold) and 0.913 (ff_hot) of the typical 52.92 uV/e-, and the better at most at 1.081. The early hit (5 ns after the clamp release) and the late hit (at the start of the pixel's own row, 41 ns before the read) lie 0.99% apart at tt, 2.33% at ss_cold and 0.24% at ff_hot. The late hit is the lower one at tt and ss_cold, because the output is still settling at the read (gain.late_after_read_pct 1.1% at tt and 2.3% at ss_cold). The column line carries 60.02 uV/e- at tt for the worse arrival. The frame after a hit reads within 1 e- of an empty one at every corner, against 20.6 e- at ff_hot with the continuous feed (run before_gain_ff_hot of the same command on the earlier design).

benches/hit_train.sp runs two pixel chains on one bias block for 201 frames (161 us): chain a is hit with 820 e- in every frame from frame 2, chain b in every other frame. Each signal is the column line at the read (end of phase 2) minus its level at the latch (phase 9) of the same row, as the discriminator takes them. A chain's ratio is its hundredth hit over its first. Both chains start from a true operating point, which the bench checks by the current balance at SENSE (forward diode against the sensing diode, every junction on SENSE and the reset switch's channel, within 3%).

The row reset leaves a step at AMP_OUT that settles with the clamp closed. The clamp is released at the end of phase 9, 50 ns after the reset release, when at most 3 e- of it is left (the note Row reset release step with and without the dummy). What M7 and M13 leave at AMP_OUT is +8.9 mV at tt and -17.2 mV at ff_hot (copy of the gain bench with a charge-free refresh switch), and the filter node would follow a step of that size within a frame at ff_hot if M5 conducted as much there as at tt. The VFB string of the bias block therefore holds M5 at 2.0 to 2.8 nS over the corners.

## 6 Start-up

benches/startup.sp ramps VDD in 1 us and holds rst_n low for 20 us, with PRST and RST asserted. RST falls at the release and pulses in phase 5 of the pixel's row, PRST falls at the end of phase 2 of row 0 of frame 0, CLAMP follows its phases and SEL is on from the release. A test charge of 820 e- arrives every tenth frame. A second bias block and pixel, on a steady supply and without PRST, start at their operating point (taken with RST asserted and checked by the current balance at SENSE) and run the same rows and charges; they give the settled values. The started pixel counts as settled from the first frame after which, until the end of the 161 us run, its amplifier current stays within 1%, its load gate within 2 mV, its filter node within 10 mV and its output step for the test charge within 1% of the settled pixel's, sampled at the latch of every frame. The bias lines must match within 1 mV (currents 1%) from 5 us before the release on.

The load gate is refreshed in the first row reset after the release, so it meets its tolerance from the first frame at every corner. The figures below come from `signoff sim signoff/vouscan.toml startup --corner C --out runs/r3_startup_C -j 1` (schematic). Times are from the start of the supply ramp. The deviations are the largest over the frames from 120 us to the end of the run.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| bias lines ready | 11.5 us | 14.4 us | 9.5 us |
| bias lines settled | 14.8 us | 21.1 us | 10.0 us |
| pixel settled | from the first frame | 29.8 us | from the first frame |
| amplifier current, started against settled | 0.00004% | 0.00002% | 0.00008% |
| load gate, started against settled | 0.0003 mV | 0.0002 mV | 0.0006 mV |
| filter node, started against settled | 0.02 mV | 0.64 mV | 0.02 mV |
| output step for 820 e-, started against settled | 0.00005% | 0.0006% | 0.00004% |
| startup.time_us | 14.8 | 29.8 | 10.0 |

The row is met at every corner. At tt and ff_hot the start-up time is that of the bias lines. At ss_cold the filter node, preset to VRST, is the last to come within its tolerance, 8.8 us after the release.

## 7 Limitations

benches/pixel_loop.sp holds RST low and so leaves the load gate without a DC path. Its own operating point puts the load gate at 0.76 to 0.84 V and the amplifier at 0.36 to 4.8 uA, and its printed margins (106.8, 109.6 and 92.8 deg at tt, ss_cold and ff_hot, runs r3_pixel_loop_C) are not those of the pixel. The bench needs the refresh modelled, for example by the 32 MOhm tie of section 4. The noise bench holds RST low as well and has the same fault.

The refresh draws the charge of M4 and M14 from VLOAD in every row. Under the gain bench VLOAD sits 0.46 mV (tt) to 0.75 mV (ff_hot) above its operating point, which is the largest part of gain.unsettled_mv at those corners. A VLOAD shared by many columns must keep its impedance low enough for the sum of their rows.

The pixel has not been run with mismatch. The load gate's release error varies with the threshold mismatch between M4 and M14 as the reset step does with that of M7 and M13, and both are per-pixel pedestals that the model must draw.
