# Vouscan column read-out channel: datasheet

## 1 Description

Vouscan is one column of a monolithic pixel sensor in SKY130 for a handheld beta-imaging probe. Four NMOS-only pixels share a column line, which ends in a cascoded current sink and an offset-compensated discriminator. A bias block feeds every line, inverting line drivers carry the phases, and a SystemVerilog sequencer reads one row every 200 ns in 16 phases of an 80 MHz clock. The channel detects the 820 e- of half an iron-55 line with an equivalent noise charge below 25 e-, from 1.62 to 1.98 V and 0 to 70 C.

Correlated double sampling is done twice. Each pixel's SENSE node is reset to its own amplifier's output in every row, and the pixel's clamp capacitor then stores the amplifier output, so the next read, one frame later, carries only the charge collected after the clamp was released. The discriminator's input capacitor stores the read level during auto-zero and then sees the clamp level of the same pixel through the same source follower, so the follower's offset drops out. Each of the two preamplifier stages stores its output offset on the coupling capacitor after it.

The block diagram of one column is shown below.

```
 SENSE0..3 (sensing diode, bench model)
   |
 [pixel] x4 --COL--+--[column_sink]
   ^  ^  ^  ^      |
 SEL CLAMP RST PRST +--C_in--[preamp stage 1]--C_c1--[stage 2]--C_c2--[latch]--HIT
   |               THRH/THRL--C_ref--^   (clamps on AZ1, then AZ2)          ^ LATCH
 [line_driver] per line  <-- sequencer (rtl/sequencer.sv) <-- CLK 80 MHz
 [bias]: VRST VCLAMP VLOAD VFB VBN VBC VBP VCM --> pixels, sink, preamp
```

Every figure in this datasheet names its source: the schematic (xschem netlists with junction areas and estimated wire loads), the extracted discriminator (Magic extraction with wiring capacitance) or the model. The preamplifier and the latch are drawn, and every row of the sign-off run simulates them as extracted, with the pixels, the column sink, the bias block and the line drivers on their schematics.

## 2 Ports

The column (spice/column.spice) has the ports below, in subcircuit order.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| SENSE0 to SENSE3 | inout | sensing diodes of the four pixels |
| SEL0 to SEL3 | input | row select, one row at a time |
| CLAMP0 to CLAMP3 | input | clamp of each row |
| RST0 to RST3 | input | reset of SENSE of each row, once in every row |
| PRST | input | start-up preset of the filter node of all four pixels |
| AZ1 | input | auto-zero of the first preamplifier stage |
| AZ2 | input | auto-zero of the second stage and the latch inputs |
| THR | input | threshold phase, THRH while high and THRL while low |
| LATCH | input | latch clock, decision at its rising edge |
| THRH, THRL | input | threshold levels; the threshold is THRH - THRL on the column line |
| HIT | output | decision, held until the next LATCH |

The column makes the complement of each RST line with one more line driver, for the dummy switch that takes back the reset switch's charge. The sequencer (rtl/sequencer.sv) has the inputs clk and rst_n and one output vector, {sel[3:0], clamp[3:0], rst[3:0], prst, az1, az2, thr, latch, valid, row[1:0]}.

## 3 Row timing

One row is 16 phases of 12.5 ns. The table gives the state of each line in the row of pixel r; the decision is complete before the row ends.

| phase | 0 to 2 | 3 | 4 | 5 | 6 to 8 | 9 | 10 | 11 to 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|
| SEL[r] | high | high | high | high | high | high | high | high | high |
| AZ1 | high | low | low | low | low | low | low | low | high |
| AZ2 | high | high | low | low | low | low | low | low | high |
| THR | high | high | high | low | low | low | low | low | low |
| CLAMP[r] | low | low | low | high | high | high | low | low | low |
| RST[r] | low | low | low | high | low | low | low | low | low |
| LATCH | low | low | low | low | low | high | high | high | high |

The read is taken when AZ1 falls at the end of phase 2. The inner clamps open one phase later, and phase 4 carries no edge, so they store the first stage's release step and nothing of the threshold step. RST[r] resets SENSE at the start of the clamp window and is released after one phase; the clamp is released at the end of phase 9, 50 ns later, when the reset's step at the amplifier output has settled to about 3 e- (doc/blocks/pixel.md).

The latch decides at the start of phase 9, the last phase of the clamp window, while the clamp switch still holds the clamp node at VCLAMP. Its second sample is therefore the clamp level itself, and charge that the pixel collects after the release cannot reach the reading in progress. After the release the column line follows the pixel output again, so a latch placed after the release would subtract a hit arriving in between from the reading being decided. Both auto-zero lines rise again in phase 15, so that the extracted stages recover from a full-scale row before the next read (doc/notes/layout-preamp-output-load.md). Closing them earlier, in phase 11, raised the auto-zero memory at tt from 0.100 to 0.172 mV (doc/notes/row-timing-latch-in-clamp-window.md).

Charge that arrives between the read and the clamp release is lost: before the reset it is reset away, after it the clamp stores it. A hit that arrives shortly before the release is still settling at the amplifier output when the clamp opens, so the part that comes after the release is read in the next frame. The arrival bench (`make arrival`, sweeps/arrival.toml, extracted discriminator) puts the 820 e- hit on one pixel of the whole column at arrival times across its frame, and the same hit on a second pixel whose reading in progress carries an earlier hit, and searches both edges of the window in which either reading goes wrong, each edge to 3.1 ns. The table gives the window, from the start of the pixel's row, and the live fraction of the frame at each corner (`make arrival` on the design of commit ee6089c).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dead window starts (ns) | 30.3 | 30.2 | 28.9 |
| dead window ends (ns) | 115.7 | 112.5 | 118.8 |
| dead window (ns) | 85.4 | 82.3 | 89.9 |
| live fraction | 0.893 | 0.897 | 0.888 |

About 10 to 11% of hits arriving at random times are therefore not counted. The S-curve, its 99.5% efficiency and the transistor switching point are for charge collected in the live window. The dead window ends 6 to 13 ns before the clamp release (125 ns into the row): a hit that arrives in those last nanoseconds is decided right at the 410 e- threshold, but the clamp stores the part of its step that the amplifier output makes before the release, so it is read with part of its charge. The gain bench takes an early arrival, 5 ns after the clamp release, and the latest (the start of the pixel's own row, 37.5 ns before the read); no bench gives the gain of a hit between the end of the dead window and the release, which is listed in signoff/pending.

PRST is asserted while rst_n is low and in phases 0 to 2 of row 0 of the first frame after its release, and never again. While rst_n is low every RST line is asserted as well, so that each amplifier rests at its reset level when the presets are released. The first frame resets and clamps every pixel, and decisions are valid (valid high) from the third frame on. rst_n must stay low until the bias block has settled, at least 20 us after the supply is up.

## 4 Blocks

The table below lists the blocks of the column and their design.

| block | file | design |
|---|---|---|
| pixel | cells/pixel.sch | nfet_01v8_lvt common-source input, two native loads in series with a bootstrapped gate refreshed from VLOAD in every row by a native switch on RST with a native dummy on the complement, 200 fF band limit, thin-oxide reset of SENSE to the amplifier output with a half-size dummy on the complement, subthreshold feedback device and filter capacitor feeding SENSE through a thick-oxide forward diode, 100 fF cap_mim_m3_1 clamp with a native clamp switch, native source follower with the row select in its drain |
| column sink | cells/column_sink.sch | ten nfet_01v8 units of 0.52 / 6 um under a 10 / 1 um cascode, about 5.8 uA |
| preamplifier | cells/preamp.sch, layout/preamp.tcl | 249 fF input and reference capacitors, two nfet_01v8_lvt pairs over plain diode-connected pfet_01v8_lvt loads, coupling capacitors clamped to decoupled local levels, about 23 uA |
| latch | cells/latch.sch, layout/latch.tcl | PMOS-input StrongARM (input pair 32 / 0.5 um) with buffered outputs into a NAND SR latch, drawn with common-centroid pairs |
| bias | cells/bias.sch | constant-gm reference with start-up and a V_GS over R reference on res_high_po, pixel replica for VLOAD, VRST and VFB, shunt-regulated VCM and VCLAMP, VCLAMP falling with the supply |
| line driver | cells/line_driver.sch | inverter, pfet 4 / 0.15 um and nfet 2 / 0.15 um |

The currents in the table are at tt on the schematic, from the block datasheets' runs: the sink's from doc/blocks/bias.md (5.83 uA at a column line of 0.6 V) and the preamplifier's from doc/blocks/discriminator.md (23.3 uA).
| sequencer | rtl/sequencer.sv | phase, row and frame counters with registered outputs |

The schematics are hand-drawn xschem sources, each device with its size and its reason beside it. When the script-written schematics were retired, the new netlists were compared with the signed-off ones by netgen and matched uniquely, cell for cell. The block datasheets are doc/blocks/pixel.md, doc/blocks/bias.md, doc/blocks/discriminator.md and doc/blocks/layout.md.

## 5 Performance

The results below are from the sign-off run that .ci/run made on a clean clone of commit 8331c90. That run ended SIGNOFF PASS for the discriminator and SIGNOFF OPEN for the column, whose only open item is a planted fault that is a listed miss (section 14). The preamplifier and the latch are extracted and the rest of the column is on its schematic. The model's figures come from the model, on simulations of the same run. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C); the noise is taken at 70 C at every corner.

The table gives each row at the three corners, with its bench.

| row | limit | tt | ss_cold | ff_hot | bench, source |
|---|---|---|---|---|---|
| column: wrong or missing decisions of 12 | 0 | 0 | 0 | 0 | column, extracted discriminator |
| column, pixels 0 and 2 hit in every frame, next hit 5 to 30 ns after their clamp release (own row) | 0 | 0 | 0 | 0 | column_rehit, extracted discriminator |
| decision complete after the row start | at most 200 ns | 114.33 ns | 115.55 ns | 113.87 ns | column, extracted discriminator |
| power per column | at most 220 uW | 209.32 uW | | | column, extracted discriminator |
| conversion gain at the first stage input, worse of the earliest and the latest arrival | at least 40 uV/e- | 53.05 uV/e- | 55.92 uV/e- | 48.45 uV/e- | gain, extracted discriminator |
| the same, better arrival | | 53.53 uV/e- | 57.21 uV/e- | 48.58 uV/e- | gain, extracted discriminator |
| slow nodes of the hit pixels from settled at the hit (own row) | at most 1 mV | 0.48 mV | 0.29 mV | 0.75 mV | gain, extracted discriminator |
| typed typical gain against the gain bench | at most 1% | 0.24% | | | gain, extracted discriminator |
| equivalent noise charge at 70 C | at most 25 e- (stretch 15 e-) | 12.08 e- (clamp level left out) | 13.38 e- (clamp level left out) | 11.50 e- (clamp level left out) | noise, extracted discriminator |
| residual offset sigma, 30 mismatch samples | at most 1.5 mV (stretch 0.5 mV) | 0.877 mV | 0.745 mV | 0.976 mV | offset, extracted discriminator |
| auto-zero memory | at most 0.15 mV | 0.112 mV | 0.138 mV | 0.068 mV | autozero, extracted discriminator |
| pixel loop phase margin | at least 45 deg | 118.7 deg | 117.9 deg | 117.2 deg | pixel_loop, schematic |
| start-up from the supply ramp | at most 100 us | 14.8 us | 29.8 us | 10.0 us | startup, schematic |
| hundredth hit against the first, every frame (own row) | at least 0.85 | 1.006 | 1.009 | 1.005 | hit_train, schematic |
| the same, every other frame (own row) | at least 0.85 | 1.006 | 1.009 | 1.001 | hit_train, schematic |
| supply step between clamp release and read (own row) | at most 0.5 e-/mV | 0.343 e-/mV | 0.256 e-/mV | 0.207 e-/mV | supply, extracted discriminator |
| fake-hit probability per pixel and frame, two samples | at most 1e-4 | 1.91e-1209, 3.35e-987 | 6.64e-1479, 2.48e-1336 | 5.15e-841, 2.19e-685 | model, from extracted-discriminator runs |
| model's 50% point against the transistors | at most 20 e- | 2.50 e- | | | model, from extracted-discriminator runs |

The sequencer's own rows (its self-checking bench and reset test, and the flow's routing and its setup and hold slacks, 8.07 ns and 0.81 ns slow, 9.53 ns and 0.10 ns fast) are met in the same run.

The column's decisions at tt are shown below (column bench, extracted discriminator; the first 1.64 us are the two start-up frames). The plot comes from the sign-off run of commit 8331c90 (`make plots` with `--column`).

![Column decisions at tt](plots/column_rows.png)

The conversion gain spreads from 0.913 to 1.054 of its typical value over the corners for the worse arrival, and up to 1.078 for the better (the goals of the same run). The power is that of the whole column at tt: four pixels, the sink, the bias block, the discriminator and the line drivers. The decision is complete 84 ns before the next row starts at the slowest corner.

## 6 Noise

The noise bench weights the column line's .noise spectrum, through the preamplifier's normalised response, by the samples of each decision that carry the pixel output (the previous clamp release and the read, 712.5 ns apart; the latch takes the clamp level while the clamp is still closed, 787.5 ns after the previous release), and the follower and sink by the read-to-latch interval. The preamplifier's own noise is weighted over the interval from the inner clamps' release to the latch, and each clamp release adds the kT/C that its switches freeze. The shot noise counted as such is the sensing diode's junction; the forward diode is a MOS device and is counted through its channel noise with the pixel. ngspice has no periodic noise analysis, so every figure is an estimate. The contributions at 70 C are listed below in e- rms (noise bench, extracted discriminator, the sign-off run of commit 8331c90).

| contribution | tt | ss_cold | ff_hot |
|---|---|---|---|
| pixel, thermal | 8.80 | 9.66 | 8.31 |
| pixel, flicker | 2.53 | 2.66 | 2.10 |
| sensing diode, shot | 1.97 | 2.04 | 1.21 |
| bias lines | 1.17 | 1.23 | 0.86 |
| follower and sink | 3.94 | 4.51 | 3.80 |
| pixel clamp, kT/C | 2.17 | 2.76 | 1.75 |
| latch input, kT/C | 0.63 | 0.75 | 0.63 |
| inner clamps, kT/C | 1.79 | 2.09 | 1.59 |
| first-stage clamps, kT/C | 2.08 | 2.45 | 1.87 |
| preamplifier | 5.35 | 5.84 | 5.72 |
| total | 12.08 | 13.38 | 11.50 |

The estimate leaves out the noise of the clamp level, which the clamp samples at the previous release and again at the latch, a frame apart, and takes the pixel clamp's kT/C at one release, so it is low. The stretch goal of 15 e- is not shown to be met.

The pixel's thermal noise is the largest part at every corner, and the discriminator's own parts (its three kT/C terms and the preamplifier) add 6.0 to 6.7 e- in quadrature. In the same runs the preamplifier's gain from the column line to its output is 11.3, 11.9 and 10.4 at tt, ss_cold and ff_hot, and the input division 0.891, 0.902 and 0.878.

Leakage shot noise grows with the square root of the frame time. With 1 pA at 70 C, a frame of 50 us (250 rows) alone would give 25 e-, so the readout rate sets the noise of a wider array. The plot below gives the model's noise against frame length at each corner, from the total and the shot-noise part of each corner's model run (`make plots` after the sign-off run).

![Noise against frame length](plots/noise_frame.png)

## 7 Offset

The discriminator's residual input offset after auto-zero is found by bisection on the input step, on the discriminator alone with the bias block and the column bench's threshold source impedance (offset bench, extracted discriminator). The specification asks for 30 mismatch samples at every corner. The sigma is 0.877 mV at tt, 0.745 mV at ss_cold and 0.976 mV at ff_hot (the sign-off run of commit 8331c90); each sample bisects to 20 uV. The stretch goal of 0.5 mV is missed at every corner. The latch's own offset, cut by area to an input pair of 32 / 0.5 um, is divided by the preamplifier's gain of about 12 and is no longer the largest part; the first stage's pair and its diode loads set most of the rest (doc/blocks/discriminator.md).

The auto-zero memory, the shift of the switching point after a full-scale row against after an empty row, is 0.112 mV at tt, 0.138 mV at ss_cold and 0.068 mV at ff_hot against 0.15 mV (autozero bench, extracted discriminator, the sign-off run of commit 8331c90).

## 8 Model

The model (vouscan/model.py, run by benches/model.py) predicts each pixel's S-curve from simulations that the same bench makes at the same corner: the conversion gain on the column line of the worse of the gain bench's two arrivals and the pedestal of an empty row from the gain bench, the noise from the noise bench, the discriminator offset of the run and its sigma over eight fixed-seed mismatch runs of the offset bench, and, from one mismatch run of twelve pixel chains (the spread deck), the pixels' gain and pedestal spreads, the mean gain of the harder arrival against that of the gain bench's worse one (chains hit 5 ns after a clamp release and at the start of their own row), and the shift of the frame after a hit. The gain and spread decks start every filter node at its settled level, found by short drift runs of the same deck (vouscan/settle.py), and fail where a node stays more than 1 mV away. Each sample draws an array of 1024 columns of four pixels, with a gain and a pedestal for each pixel and an offset for each column.

The threshold is the highest common threshold at which every pixel of the array detects 820 e-, collected at either arrival time, with at least 99.5% efficiency, also in a frame that follows a hit. The fake-hit probability is that of the worst pixel per frame, in an empty frame that follows a hit where that makes a hit decision easier. It is taken from the logarithm of the Gaussian tail, so that it never underflows, and is printed with its base-10 logarithm. The table below gives the figures of the model at each corner (model bench, on extracted-discriminator runs, the sign-off run of commit 8331c90; both mismatch samples at each corner, and at tt the run without mismatch as well). Each corner's threshold is its own, the highest that meets the efficiency there.

| figure | tt | tt s1 | tt s2 | ss_cold s1 | ss_cold s2 | ff_hot s1 | ff_hot s2 |
|---|---|---|---|---|---|---|---|
| gain on the column line, worse arrival (uV/e-) | 60.07 | 60.74 | 60.46 | 62.92 | 62.92 | 56.00 | 55.73 |
| noise (e-) | 9.62 | 9.34 | 9.75 | 8.27 | 8.73 | 11.08 | 11.77 |
| discriminator offset (mV) | -0.05 | 0.36 | -0.15 | 0.32 | -0.17 | 0.54 | -0.19 |
| offset sigma over 8 seeds (mV) | 0.569 | 0.766 | 0.648 | 0.728 | 0.569 | 0.787 | 0.707 |
| pedestal (mV) | 3.992 | 3.840 | 3.882 | 2.504 | 2.549 | 5.141 | 5.222 |
| pixel gain sigma | 0.63% | 0.93% | 1.07% | 1.41% | 1.13% | 0.81% | 0.90% |
| pixel pedestal sigma (mV) | 0.084 | 0.053 | 0.113 | 0.107 | 0.156 | 0.080 | 0.089 |
| harder arrival against the worse arrival of the gain bench | 1.000 | 1.000 | 0.969 | 1.000 | 1.000 | 1.000 | 0.984 |
| memory of the frame after a hit (e-) | -9.2 | -5.9 | -6.3 | -13.1 | -12.9 | -4.0 | -4.1 |
| threshold (mV) | 41.82 | 41.07 | 39.11 | 43.81 | 44.28 | 35.73 | 34.51 |
| threshold (e-, at the run's gain) | 696.3 | 676.1 | 646.9 | 696.4 | 703.8 | 638.1 | 619.2 |
| fake-hit probability | 1.1030e-1210 | 1.9068e-1209 | 3.3509e-987 | 6.6369e-1479 | 2.4824e-1336 | 5.1482e-841 | 2.1938e-685 |
| its log10 | -1210.0 | -1208.7 | -986.5 | -1478.2 | -1335.6 | -840.3 | -684.7 |

The noise is taken at each corner's own temperature here (0 C at ss_cold), so it differs from the noise row of section 6, which is at 70 C. With the load gate refreshed in every row, the pixels' gain sigma is 0.6 to 1.4% and the harder arrival reads at least 0.969 of the gain bench's worse one; where the ratio is 1.000 the gain bench's worse arrival is also the harder one in the spread deck's mean. The lowest threshold of all runs is ff_hot sample 2's, where the gain is lowest and the noise highest.

The threshold lies far above the noise, so the Gaussian fake-hit probability is far below the 1e-4 of the specification at every corner. `make model-array` sets one threshold for the array from the worst corner's run and gives each corner's efficiency and fake-hit probability at that threshold. On the runs above, the common threshold is 34.51 mV on the column line, set by ff_hot sample 2, where every pixel detects 820 e- with 99.5% efficiency, with the noise of section 6, which leaves out the clamp level. At that threshold every other run detects 820 e- with an efficiency of 0.999998 (ff_hot sample 1) or 1.000000 as printed, and the fake-hit probability is at most 3.25e-780 per pixel and frame in the other runs (tt sample 2), 2.19e-685 at ff_hot sample 2 (`make model-array` on the sign-off run of commit 8331c90).

The model leaves out what is not Gaussian. The largest such part is random telegraph noise of the pixel's 0.29 um2 input device. One trapped electron shifts its threshold by about q over its gate capacitance, 67 uV for 2.4 fF, or a few times that where the channel current crowds, which is 7 to 22 e- at SENSE (about 17 fF). A threshold several hundred electrons above the pedestal leaves such steps no way to make a fake hit on their own. The dead window is left out as well: a hit that arrives in it is lost, not counted falsely, and costs the live fraction of section 3 (10 to 11% of hits at random times). So is a hit that arrives between the end of the dead window and the clamp release, which is read with part of its charge (section 3).

At tt the model bench also bisects the injected charge on one pixel of the whole column, to 2 e- or better, at the column bench's 410 e- threshold and the gain bench's worse arrival (at the start of the pixel's own row at tt), and compares the transistor switching point with the model's 50% point for the nominal pixel. In the sign-off run of commit 8331c90 the transistors switch at 474.12 e- (searched to 1.67 e-) and the model's point is 476.62 e-, 2.50 e- apart, against 20 e-. The model's pedestal is the column line's step from the open sample to the latch edge in an empty row of the gain run (3.99 mV at tt, doc/notes/model-agreement.md).

The S-curves are shown below (model, `make plots` on the sign-off run of commit 8331c90) at the common threshold of each corner's first run (tt without mismatch, the other corners' sample 1), 35.73 mV: the line is the median pixel of each corner and the band spans the array's pixels from the hardest case (harder arrival after a hit) to the easiest.

![S-curves](plots/s_curve.png)

The planted circuit fault band_limit_on_sense ties the band-limiting capacitor to SENSE instead of the amplifier output. In the sign-off run of commit 8331c90 the model bench on the patched copy gives a gain on the column line of 4.59 to 5.06 uV/e- and a noise of 157 to 183 e- over the six sampled runs, so that no threshold detects 820 e- with 99.5% efficiency without a fake-hit probability near one (0.99949 to 0.99999 in all six runs). The row model_fake_hit fails with the fault at every corner where it runs, and the fault is caught.

## 9 Supply rejection

A step of the supply between a pixel's clamp release and its next read moves its reading by the difference between the moves of VCLAMP and of the pixel output. The pixel output falls with the supply as well, mostly through the row lines, which are driven from the same supply, so VCLAMP is made to fall with it. Its regulator compares a fixed reference with the tap of a res_high_po divider from VDD, RCLA 588 um over RCLB 102 um (doc/blocks/bias.md). The supply bench (benches/supply.sp) runs two columns on one sequencer, one on a supply stepped by 50 mV with 10 ns edges midway between pixel 0's clamp release and its next read, and gives the shift of the reading per millivolt, the worse of a step up and a step down. The row supply_rejection (the project's own, at most 0.5 e-/mV) gives 0.343 e-/mV at tt, 0.256 e-/mV at ss_cold and 0.207 e-/mV at ff_hot (supply bench, extracted discriminator, the sign-off run of commit 8331c90). For the 50 mV step up, VCLAMP moves by -5.4, -5.1 and -5.4 mV and the pixel output by -6.3, -4.2 and -5.8 mV at tt, ss_cold and ff_hot, and VCLAMP sits at 0.757, 0.789 and 0.749 V. With the earlier clamp-level reference, which rose with the supply, the shift was 4.9 to 6.4 e-/mV (doc/notes/bias-supply-rejection.md).

## 10 Layout

The latch is drawn by layout/latch.tcl with the kit's device generators: the input pair common-centroid (ABBA) with dummies, both regeneration pairs matched on the same axis, symmetric and equal-length pair tracks, guard rings, and every port labelled on metal in the top cell. The preamplifier is drawn by layout/preamp.tcl in the same way: both input pairs and both diode-load pairs common-centroid on one axis with dummies, the coupling, input and level capacitors as mirrored pairs below the devices, and the internal nets that benches probe labelled. signoff/discriminator.toml (kind analog) holds their DRC, LVS and a decision row at the three corners, and a planted layout slip (a regeneration gate crossed) fails its LVS. Both cells pass DRC and LVS (the sign-off run of commit 8331c90, signoff/discriminator.toml: SIGNOFF PASS). The latch is 2614 um2 with 273 fF of wiring and the preamplifier 6520 um2 with 516 fF. The wiring on the preamplifier's stage outputs slows their recovery after a full-scale row, so both auto-zero lines close one phase earlier than planned (section 3). doc/blocks/layout.md gives the floorplan, the rules and the figures.

![Latch layout](plots/latch_layout.png)

![Preamplifier layout](plots/preamp_layout.png)

The layout plots are written by doc/plots/layout_plot.py from the GDS that sign-off extracts.

## 11 Start-up

The startup bench ramps the supply in 1 us, holds rst_n low for 20 us with PRST and RST asserted, and then runs the row timing. It judges the started pixel against an identical pixel that starts at its operating point, on its amplifier current (1%), load gate (2 mV), filter node (10 mV) and output step for a test charge (1%), and the bias lines within 1 mV from 5 us before the release. The load gate is refreshed from VLOAD with every row reset, so it is at its level from the first frame, and the filter node, which only the feedback device's subthreshold current moves between resets, sets the time. The started pixel meets every tolerance at 14.8 us at tt, 29.8 us at ss_cold and 10.0 us at ff_hot (startup bench, schematic, the sign-off run of commit 8331c90).

The slow convergence of the load gate and the filter node was followed outside CI for 200 us at ss and 1.62 V (`make slow-convergence`, schematic, design of commit ee6089c). The load gate is within 2 mV of the settled pixel's from the first frame after the release at 0 C (21.9 us) and at every latch at 70 C, and the filter node within 10 mV from 29.9 us at 0 C and 39.5 us at 70 C. At the end of the run the filter node is still 0.6 mV (0 C) and 1.2 mV (70 C) from the settled pixel's, because between resets it is fed only by femtoamperes (doc/notes/pixel-slow-convergence.md).

## 12 Crossings

The shortest bench of each block ran once outside CI at five crossings of the ranges: slow and hot at 1.62 V, fast and cold at 1.98 V, fast and hot at 1.62 V, and typical process with high and with low R and C (`make crossings`, extracted discriminator, doc/crossings.md). The table below gives their figures. Every run is of the design of commit ee6089c, and the supply bench, a row of the project's own, was run there as well.

| bench | limit | ss_hot | ff_cold | ff_hot_low | tt_high_rc | tt_low_rc |
|---|---|---|---|---|---|---|
| pixel_loop, phase margin | at least 45 deg | no unity crossing, loop gain 0.088 | 115.9 deg | 116.7 deg | 120.2 deg | 117.0 deg |
| autozero, memory | at most 0.15 mV | 0.459 mV, missed | 0.016 mV | 0.107 mV | 0.186 mV, missed | 0.034 mV |
| startup, time | at most 100 us | 39.4 us | 11.3 us | 10.7 us | 17.3 us | 21.1 us |
| supply, shift | at most 0.5 e-/mV | 0.278 e-/mV | 0.321 e-/mV | 0.438 e-/mV | 0.422 e-/mV | 0.220 e-/mV |

The auto-zero memory misses at the slow and hot crossing and at typical process with high R and C: after a full-scale row the input capacitor has not finished discharging through the first-stage input clamp when AZ1 opens (design review of the drawn column, section 4). Three layout attempts on the stage outputs did not reach it, and the case is on the pending list (doc/notes/layout-preamp-output-load.md). At the slow and hot crossing the pixel's loop gain stays below one at every frequency, so the loop cannot oscillate there and the bench finds no phase margin to print. The column, gain, noise and offset benches have not been run at the crossings.

## 13 Changes from the 0.35 um design

The table below lists what changed from the MIMOSA-22 column (Development of radiation hardened pixel sensors for charged particle detection, section 5.3; A Fast Architecture Providing Zero Suppressed Digital Output Integrated in a High Resolution CMOS Pixel Sensor for the STAR Vertex Detector and the EUDET Beam Telescope, the slides on in-pixel amplification and column-level discriminators) and why.

| item | MIMOSA-22 | Vouscan | reason |
|---|---|---|---|
| supply and devices | 3.3 V, 0.35 um | 1.8 V SKY130 devices | the customer's process |
| pixel input device | standard NMOS | nfet_01v8_lvt | lower flicker noise than the kit's standard NMOS of the same gate area (doc/blocks/pixel.md) |
| pixel load | one NMOS with a decoupled gate | two native devices in series, gate bootstrapped and refreshed from VLOAD with the reset of SENSE in every row | headroom at 1.62 V, lower flicker noise and output conductance; the refreshed gate holds the bootstrap through the frame, so a hit reads the same gain at any time of the live window |
| source follower | standard NMOS | native nfet_03v3_nvt, L 0.6 um | an lvt follower leaves the column line below the sink's headroom at ss_cold |
| reset of SENSE | none, the feedback alone holds SENSE | a thin-oxide reset to the amplifier's own output in every row, with a half-size dummy on its complement | without it each hit lowers SENSE until the pixel loses its signal after about twenty hits; a thick-oxide switch stays in weak inversion at 1.62 V and 0 C |
| conversion gain | 55.8 uV/e- at 20 C | 53.05 uV/e- at the first stage input, tt, worse arrival (gain bench, extracted discriminator, the sign-off run of commit 8331c90) | kept near the original |
| discriminator | offset-compensated amplifier and latch, about 230 uW | two auto-zeroed stages of nfet_01v8_lvt pairs over plain PMOS diode loads, clamped on two lines one phase apart, each clamp level a decoupled local diode level, and a StrongARM latch | a PMOS pair over NMOS diodes reaches a stage gain of only 3.4 at 1.62 V (scratch deck, schematic, doc/notes/discriminator-round3.md); the second auto-zero line keeps the first stage's release out of the stored offsets |
| clamp level | external | on-chip, falling with the supply as the pixel output does | a supply step between the clamp release and the read would move the reading by 4.9 to 6.4 e-/mV with the earlier clamp-level reference, which rose with the supply (supply bench, schematic, doc/notes/bias-supply-rejection.md, attempt 0) |
| bias | external | on-chip, with a V_GS over R reference for the pixel current | the pixel current holds within about 10% over the corners (doc/blocks/bias.md, schematic) |

## 14 Open items

The open items are those of signoff/pending, which CI prints. Three remain, each with its reason there. The planted fault forward_diode_reversed is a listed miss: the row reset sets SENSE in every frame, so the forward diode plays no part in start-up, and on a patched copy the startup bench gives no figure at tt, which is no catch. The auto-zero memory misses at two crossings (section 12). No bench gives the gain of a hit that arrives between the end of the dead window and the clamp release, which is read with part of its charge (section 3).
