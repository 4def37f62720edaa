# Pixel datasheet

## 1 Design

The pixel (cells/pixel.sch, a hand-drawn xschem source) is the NMOS-only, self-biased feedback pixel of MIMOSA-22. A common-source nfet_01v8_lvt (M1) on SENSE drives AMP_OUT against a load of two native nfet_03v3_nvt in series (M12 over M2). Their common gate, the load gate, is bootstrapped to AMP_OUT by C1 and fed from VLOAD by M3, so the amplifier has a gain of about 8 at tt. M3 is a native device in weak inversion whose gate is on VFEED, a line that the bias block sets from 24 copies of M3 so that M3 conducts 1.3 to 2.1 nS at every corner (doc/notes/bias-feed-replica.md). The feed brings the load gate to its operating point within about 30 us of the start-up preset's release, and it lets the bootstrap droop during a frame, which costs gain for a hit early in the frame (section 5). C4 (about 200 fF) limits its noise bandwidth. AMP_OUT drives the clamp capacitor C2, whose far side is reset to VCLAMP by the native switch M9 and read by the native follower M10 through the row select M11.

SENSE is reset to AMP_OUT in every row by M7, a thin-oxide nfet_01v8 on RST, with M1 then diode-connected. The reset sets SENSE to the level at which M1 carries the load's current, so every pixel resets to its own operating point and a hit leaves nothing for the next frame. M7 conducts fully at 1.62 V and 0 C. At ss_cold, where AMP_OUT sits 89 mV above SENSE after a hit, the two meet within 0.02 mV by the end of the 12.5 ns reset phase. Its release charge is taken back by M13, a dummy of half M7's width with drain and source on SENSE, driven by RSTB. RSTB is the complement of RST, made by one more line driver, so M13's channel forms one inverter delay after M7's has gone. The step that the release leaves at AMP_OUT is 9 to 20 mV, against 120 to 300 mV without the dummy (doc/notes/pixel-row-reset-injection.md). The clamp stores that step with the reset level.

Between resets a low-frequency loop holds SENSE against the sensing-diode leakage. The subthreshold device M5 (gate at VFB) and C3 form a filter node that follows AMP_OUT with a time constant of about 10 us, and a diode-connected thick-oxide device (M6) forwards current from the filter node into SENSE. With the row reset the loop carries femtoamperes to a picoampere and has no part in the signal.

PRST presets the filter node to VRST (M8) and the load gate to VLOAD (M4) once at start-up, and never follows RST.

## 2 Ports

The ports below are in subcircuit order.

| port | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground and substrate |
| SENSE | inout | sensing diode cathode, amplifier input |
| RST | input | row reset of SENSE, phase 5 of the pixel's row, and asserted while rst_n is low |
| RSTB | input | complement of RST, one line-driver delay later, drives the dummy |
| PRST | input | start-up preset of the filter node and the load gate |
| CLAMP | input | clamp switch, phases 5 to 9 of the pixel's row |
| SEL | input | row select of the follower |
| VRST | input | filter node preset level, from the bias block |
| VCLAMP | input | clamp level, from the bias block |
| VLOAD | input | load gate level, from the bias block |
| VFB | input | gate of the feedback device, from the bias block |
| VFEED | input | gate of the load-gate feed, from the bias block |
| COL | output | column line |

## 3 Devices

Every device is a separate instance with its junction areas. The table lists each device and the reason for its size.

| device | type | W / L (um) | connection | reason |
|---|---|---|---|---|
| M1 | nfet_01v8_lvt | 1.6 / 0.18 | input | lvt for low flicker noise, 0.29 um2 of gate, gm about 160 uS |
| M2, M12 | nfet_03v3_nvt | 1 / 0.6 each | load, in series | native bins stop at L 0.8 um, two in series lower the flicker noise and the output conductance |
| M3 | nfet_03v3_nvt | 0.42 / 0.8 | load gate feed from VLOAD, gate at VFEED | subthreshold, 1.3 to 2.1 nS set by its copies in the bias block, native because an lvt gate would need more than 1.62 V at ss_cold |
| M4 | nfet_03v3_nvt | 0.42 / 0.6 | load gate preset on PRST | native to pass VLOAD, narrow for a small release charge |
| M5 | nfet_01v8_lvt | 0.42 / 1 | feedback, gate at VFB | subthreshold, about 5 nS |
| M6 | nfet_g5v0d10v5 | 0.42 / 0.5 | forward diode, filter node to SENSE | thick oxide for low junction leakage on SENSE |
| M7 | nfet_01v8 | 0.84 / 0.15 | row reset, AMP_OUT to SENSE | thin oxide conducts at 1.62 V and 0 C, twice the dummy |
| M13 | nfet_01v8 | 0.42 / 0.15 | dummy on SENSE, gate on RSTB | half of M7, same L, so its two overlaps match M7's on SENSE |
| M8 | nfet_01v8 | 0.42 / 0.15 | filter preset on PRST | passes VRST at start-up |
| M9 | nfet_03v3_nvt | 0.42 / 0.6 | clamp switch | native to pass VCLAMP at ss_cold |
| M10 | nfet_03v3_nvt | 1 / 0.6 | follower | native, L 0.6 um keeps its threshold above 0 |
| M11 | nfet_01v8 | 2 / 0.15 | row select | wide, so the follower keeps 0.1 V of V_DS at ss_cold |
| C1 | cap_mim_m3_1 | 3 x 3 | bootstrap | about 20 fF |
| C2 | cap_mim_m3_1 | 7 x 7 | clamp | about 100 fF |
| C3 | cap_mim_m3_1 | 5 x 5 | filter | about 50 fF |
| C4 | cap_mim_m3_1 | 9.8 x 9.8 | band limit | about 200 fF, sets the thermal noise bandwidth |

## 4 Operating points

The table below gives the pixel at its loop equilibrium (RST low, clamp closed, column line on an ideal 6 uA sink), as printed by benches/pixel_loop.sp (`signoff sim signoff/vouscan.toml pixel_loop --corner C`). It was taken before the load-gate feed. With the feed, the loop equilibrium at tt has 10.31 uA in M1, SENSE at 0.672 V, AMP_OUT at 0.696 V and the load gate at 1.1124 V, 0.1 mV below VLOAD.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| amplifier current (M1) | 9.89 uA | 8.17 uA | 8.96 uA |
| SENSE | 0.670 V | 0.710 V | 0.607 V |
| AMP_OUT | 0.693 V | 0.733 V | 0.666 V |
| M1 V_DSAT (V_DS is AMP_OUT) | 0.100 V | 0.084 V | 0.114 V |
| load gate (VLOAD) | 1.102 V (1.112 V) | 1.180 V (1.233 V) | 0.984 V (0.987 V) |
| filter node | 0.693 V | 0.733 V | 0.666 V |
| column line, clamp closed | 0.559 V | 0.471 V | 0.655 V |
| follower V_DS, clamp closed | 0.431 V | 0.297 V | 0.572 V |
| forward diode current | 5.50 fA | 0.097 fA | 1.27 pA |
| sensing diode leakage | 3.09 fA | 0.034 fA | 1.00 pA |
| junction leakage on SENSE | 2.41 fA | 0.063 fA | 0.27 pA |
| current balance at SENSE (forward over drawn) | 1.0000 | 0.9978 | 1.0000 |

Under the row timing the row reset holds SENSE and AMP_OUT at M1's diode-connected level instead, which is the bias block replica's own condition. The figures below come from benches/hit_train.sp (`signoff sim signoff/vouscan.toml hit_train --corner C`, column line on the column sink with 300 fF) and from the settled chain of benches/startup.sp (amplifier current at the latch, same command with startup).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| amplifier current at the latch (startup, settled chain) | 10.94 uA | 8.98 uA | 11.97 uA |
| column line at the latch (clamp level) | 0.557 V | 0.470 V | 0.656 V |
| column line at the read of an 820 e- hit | 0.609 V | 0.522 V | 0.703 V |
| follower V_DS at that read | 0.383 V | 0.247 V | 0.528 V |
| column-line signal for 820 e- | 51.4 mV | 52.7 mV | 46.9 mV |
| AMP_OUT minus SENSE before the reset that follows a hit | 75.2 mV | 89.2 mV | 45.2 mV |
| AMP_OUT minus SENSE at the end of that reset phase | -0.0003 mV | -0.016 mV | 0.0000 mV |
| AMP_OUT step left by the reset release (scratch deck) | +8.7 mV | +11.0 mV | -20.0 mV |

## 5 Results

The rows are listed below with the command that gave each figure (schematic, `signoff sim signoff/vouscan.toml BENCH --corner C`, and `signoff sim sweeps/crossings.toml startup --corner ss_hot` for the crossing). The figures with the load-gate feed are from runs/lgfeed; a corner marked "before" still shows the pixel without the feed, not rerun with it.

| row | figure | limit | tt | ss_cold | ff_hot | ss_hot | bench |
|---|---|---|---|---|---|---|---|
| hit_train | hit_train.signal_ratio | at least 0.85 | 1.0001 | 0.99964 (before) | 0.9303 | | hit_train |
| hit_train_alternate | hit_train.alternate_ratio | at least 0.85 | 0.99309 | 0.99984 (before) | 0.9120 | | hit_train |
| pixel_loop | pixel_loop.phase_margin_deg | at least 45 deg | 118.8 | 117.8 | 125.0 | | pixel_loop |
| gain | gain.cg_uv_per_e | at least 40 uV/e-, within 15% of typical | 53.05 | 57.35 | 46.74 | | gain |
| startup | startup.time_us | at most 100 us | 46.6 | 61.8 | 33.8 | 54.6 | startup |

The typical gain is 53.05 uV/e- at the first preamplifier input and 60.19 uV/e- on the column line (`signoff sim signoff/vouscan.toml gain --corner tt`), 3.6% below the 55.02 uV/e- of the pixel without the feed, because the bootstrap droops between the hit and the read. ss_cold gives 57.35 uV/e- (58.87 before) and ff_hot 46.74 uV/e- (49.40 before), 11.9% below typical against the 15% allowed. A hit 25 ns after the clamp release reads 7.7% low at tt and about 15% low at ff_hot (scratch copy of the gain bench, doc/notes/pixel-load-gate-feed.md).

benches/hit_train.sp runs two pixel chains on one bias block for 201 frames (161 us): chain a is hit with 820 e- in every frame from frame 2, chain b in every other frame. Each signal is the column line at the read (end of phase 2) minus its level at the latch (phase 9) of the same row, as the discriminator takes them. A chain's ratio is its hundredth hit over its first. Both chains start from a true operating point, which the bench checks by the current balance at SENSE (forward diode against the sensing diode, every junction on SENSE and the reset switch's channel, within 3%).

benches/pixel_loop.sp breaks the loop at the filter node and gives the phase margin. It stops before the AC analysis unless the forward diode carries, within 3%, what leaves SENSE through the sensing diode, every junction on SENSE and the reset switch's channel. The junctions on SENSE leak 78% as much as the sensing diode at tt and 185% at ss_cold, so the forward-diode current alone would not match the sensing diode at any corner.

With the feed the column-line signal for 820 e- in the hit-train bench is 51.2 mV at tt. Before the feed it was 51.4 mV (tt), 52.7 mV (ss_cold) and 46.9 mV (ff_hot), and the estimates that follow are from those runs. The earlier pixel gave 53.4 mV at tt in the same measurement (65.2 uV/e- at the column line) and 55.6 uV/e- at the first stage input. Scaling by the same 0.854 gives an estimate of 53.5, 54.9 and 48.8 uV/e-. The lowest corner is then 9% below typical. A hit lowers SENSE by 7.55 mV at tt (scratch deck), so SENSE carries about 17.4 fF against about 15.8 fF in the earlier pixel. The difference is M7's thin-oxide diffusion and the dummy, whose channel is on between resets.

The row reset leaves a step at AMP_OUT that settles with the clamp closed. With the clamp released 75 ns after the reset release, at most 0.04 mV of it was left, about 0.5 e-. It is 0.22 mV (3 e-) 50 ns after the release and 0.76 mV (11 e-) after 37.5 ns (doc/notes/pixel-row-reset-injection.md). Every residual is the same in every frame, so the clamp is now released at the end of phase 9, 50 ns after the reset release, which shortens the dead window by 25 ns. The figures of this datasheet were taken with the release at the end of phase 11; the column's datasheet (doc/datasheet.md) gives those of the present timing.

## 6 Start-up

benches/startup.sp ramps VDD in 1 us and holds rst_n low for 20 us, with PRST and RST asserted. RST falls at the release and pulses in phase 5 of the pixel's row, PRST falls at the end of phase 2 of row 0 of frame 0, CLAMP follows its phases and SEL is on from the release. A test charge of 820 e- arrives every tenth frame. A second bias block and pixel, on a steady supply and without PRST, start at their operating point (taken with RST asserted and checked by the current balance at SENSE) and run the same rows and charges; they give the settled values. The started pixel counts as settled from the first frame after which, until the end of the 161 us run, its amplifier current stays within 1%, its load gate within 2 mV, its filter node within 10 mV and its output step for the test charge within 1% of the settled pixel's, sampled at the latch of every frame. The bias lines, VFEED among them, must match within 1 mV (currents 1%) from 5 us before the release on. The preset's release leaves the load gate 12 to 33 mV below VLOAD (doc/notes/pixel-startup-load-gate.md, section 2), while the settled load gate lies 0.6 to 2.5 mV below VLOAD, so a pixel whose load gate kept its preset level would fail.

The figures below come from `signoff sim signoff/vouscan.toml startup --corner C` and, for the slow and hot crossing (ss, 1.62 V, 70 C), from `signoff sim sweeps/crossings.toml startup --corner ss_hot`. Times are from the start of the supply ramp. The deviations are the largest over the frames from 120 us to the end of the run.

| figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| bias lines ready | 11.4 us | 13.7 us | 9.4 us | 15.4 us |
| bias lines settled | 14.6 us | 21.1 us | 21.1 us | 18.4 us |
| amplifier current, started against settled | 0.027% | 0.23% | 0.0001% | 0.003% |
| load gate, started against settled | 0.07 mV | 0.57 mV | 0.0004 mV | 0.009 mV |
| filter node, started against settled | 0.05 mV | 2.3 mV | 0.0001 mV | 0.02 mV |
| output step for 820 e-, started against settled | 0.004% | 0.005% | 0.002% | 0.004% |
| amplifier current at the end, started / settled | 11.214 / 11.215 uA | 10.567 / 10.569 uA | 12.561 / 12.561 uA | 9.768 / 9.768 uA |
| startup.time_us | 46.6 | 61.8 | 33.8 | 54.6 |

The row is met at every corner and at the crossing. The started pixel meets every tolerance 13 to 41 us after the release. The slowest corner is ss_cold, where the feed is weakest (1.29 nS). doc/notes/pixel-slow-convergence.md follows both nodes to the end of a longer run at 0 C and 70 C.

## 7 Limitations

The load-gate feed lets the bootstrap droop during a frame, so a hit early in the frame reads lower than a late one (section 5 and doc/notes/pixel-load-gate-feed.md). A weaker feed would lose less gain but would take longer to bring the load gate to its operating point after start-up.

The amplifier carries 10.9 uA in row operation at tt (9.0 uA at ss_cold, 12.0 uA at ff_hot), close to the replica's current, against 9.3 uA in the earlier pixel at its loop equilibrium, because the row reset holds the amplifier at the replica's own condition. The column's power grows by about 12 uW at tt from the four pixels, to about 183 uW (estimate from the currents, not simulated with the column).

The conversion gain figures are estimates from the pixel chain. The gain row is taken by the gain bench through the whole column.

The pixel has not been run with mismatch. The release step varies with the mismatch between M7 and M13, and its pixel-to-pixel spread is a pedestal spread that the model must draw.
