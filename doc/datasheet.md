# Vouscan column read-out channel: datasheet

## 1 Description

Vouscan is one column of a monolithic pixel sensor in SKY130 for a handheld beta-imaging probe. Four NMOS-only pixels share a column line, which ends in a cascoded current sink and an offset-compensated discriminator. A bias block feeds every line, inverting line drivers carry the phases, and a SystemVerilog sequencer reads one row every 200 ns in 16 phases of an 80 MHz clock. The channel detects the 820 e- of half an iron-55 line with an equivalent noise charge below 25 e-, from 1.62 to 1.98 V and 0 to 70 C.

Correlated double sampling is done twice. Each pixel's SENSE node is reset to its own amplifier's output in every row, and the pixel's clamp capacitor then stores the amplifier output, so the next read, one frame later, carries only the charge collected after the clamp was released. The discriminator's input capacitor stores the read level during auto-zero and then sees the clamp level of the same pixel through the same source follower, so the follower's offset drops out. Each of the two preamplifier stages stores its output offset on the coupling capacitor after it.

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
| PRST | input | start-up presets of all four pixels (filter node and load gate) |
| AZ1 | input | auto-zero of the first preamplifier stage |
| AZ2 | input | auto-zero of the second stage and the latch inputs |
| THR | input | threshold phase, THRH while high and THRL while low |
| LATCH | input | latch clock, decision at its rising edge |
| THRH, THRL | input | threshold levels; the threshold is THRH - THRL on the column line |
| HIT | output | decision, held until the next LATCH |

The column makes the complement of each RST line with one more line driver, for the dummy switch that takes back the reset switch's charge. The sequencer (rtl/sequencer.sv) has the inputs clk and rst_n and one output vector, {sel[3:0], clamp[3:0], rst[3:0], prst, az1, az2, thr, latch, valid, row[1:0]}.

## 3 Row timing

One row is 16 phases of 12.5 ns. The table gives the state of each line in the row of pixel r; the decision is complete before the row ends.

| phase | 0 to 2 | 3 | 4 | 5 | 6 to 9 | 10 to 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|
| SEL[r] | high | high | high | high | high | high | high | high |
| AZ1 | high | low | low | low | low | low | low | high |
| AZ2 | high | high | low | low | low | low | low | high |
| THR | high | high | high | low | low | low | low | low |
| CLAMP[r] | low | low | low | high | high | low | low | low |
| RST[r] | low | low | low | high | low | low | low | low |
| LATCH | low | low | low | low | low | low | high | high |

The read is taken when AZ1 falls at the end of phase 2. The inner clamps open one phase later, and phase 4 carries no edge, so they store the first stage's release step and nothing of the threshold step. Both auto-zero lines rise again in phase 15, once the latch has decided, so that the extracted stages recover from a full-scale row before the next read (doc/notes/layout-preamp-output-load.md). RST[r] resets SENSE at the start of the clamp window and is released after one phase; the clamp is released at the end of phase 9, 50 ns later, when the reset's step at the amplifier output has settled to about 3 e- (doc/blocks/pixel.md). The clamp window was shortened from seven phases to five for this reason.

Charge that arrives between the read and the clamp release is lost: before the reset it is reset away, after it the clamp stores it. The arrival bench (`make arrival`, sweeps/arrival.toml, extracted discriminator) puts the 820 e- hit on one pixel of the whole column at arrival times across its frame and searches both edges of the window in which it is lost. The results are listed below (each edge to 3.1 ns, counted from the start of the pixel's row).

| corner | window lost | dead time | live fraction |
|---|---|---|---|
| tt | 31.7 to 112.6 ns | 80.9 ns | 0.899 |
| ss_cold | 30.3 to 109.4 ns | 79.1 ns | 0.901 |
| ff_hot | 31.8 to 115.8 ns | 84.0 ns | 0.895 |

About 10% of hits arriving at random times are therefore not counted. A hit must arrive about 6 ns before the read to be counted in its frame, and one arriving in the last 10 to 15 ns before the clamp release is counted in the next. The S-curve, its 99.5% efficiency and the transistor switching point are for charge collected in the live window, as the gain and model benches inject it.

PRST is asserted while rst_n is low and in phases 0 to 2 of row 0 of the first frame after its release, and never again. While rst_n is low every RST line is asserted as well, so that each amplifier rests at its reset level when the presets are released. The first frame resets and clamps every pixel, and decisions are valid (valid high) from the third frame on. rst_n must stay low until the bias block has settled, at least 20 us after the supply is up.

## 4 Blocks

The table below lists the blocks of the column and their design.

| block | file | design |
|---|---|---|
| pixel | cells/pixel.sch | nfet_01v8_lvt common-source input, two native loads in series with a bootstrapped gate fed from VLOAD, 200 fF band limit, thin-oxide reset of SENSE to the amplifier output with a half-size dummy on the complement, subthreshold feedback device and filter capacitor feeding SENSE through a thick-oxide forward diode, 100 fF cap_mim_m3_1 clamp with a native clamp switch, native source follower with the row select in its drain |
| column sink | cells/column_sink.sch | ten nfet_01v8 units of 0.52 / 6 um under a 10 / 1 um cascode, about 5.8 uA |
| preamplifier | cells/preamp.sch | 249 fF input and reference capacitors, two nfet_01v8_lvt pairs over plain diode-connected pfet_01v8_lvt loads, coupling capacitors clamped to decoupled local levels, about 23 uA |
| latch | cells/latch.sch, layout/latch.tcl | PMOS-input StrongARM (input pair 32 / 0.5 um) with buffered outputs into a NAND SR latch, drawn with common-centroid pairs |
| bias | cells/bias.sch | constant-gm reference with start-up and a V_GS over R reference on res_high_po, pixel replica for VLOAD, VRST and VFB, shunt-regulated VCM and VCLAMP |
| line driver | cells/line_driver.sch | inverter, pfet 4 / 0.15 um and nfet 2 / 0.15 um |
| sequencer | rtl/sequencer.sv | phase, row and frame counters with registered outputs |

The schematics are written by the generators in cells/generators/, which hold each size with its reason. The block datasheets are doc/blocks/pixel.md, doc/blocks/bias.md, doc/blocks/discriminator.md and doc/blocks/layout.md.

## 5 Performance

The results below are from the sign-off run of the third design round, made by .ci/run on a clean clone (`signoff run signoff/vouscan.toml`), with the preamplifier and the latch extracted and the rest of the column on its schematic. The model's figures come from the model, on simulations of the same run. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C); the noise is taken at 70 C at every corner.

The table gives each row at the three corners, with its bench.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| wrong decisions of 12, column under the sequencer | 0 | 0 | 0 | 0 | column |
| decision complete after row start (ns) | 200 | 176.82 | 178.07 | 176.35 | column |
| power per column (uW) | 220 at tt | 199.87 | 174.91 | 234.17 (not a row) | column |
| conversion gain at the first stage input (uV/e-) | 40, within 15% of tt | 55.02 | 58.87 | 49.40 | gain |
| equivalent noise charge at 70 C (e- rms), estimate from .noise | 25 (stretch 15) | 12.68 | 12.61 | 13.90 | noise |
| residual offset sigma, 30 samples (mV) | 1.5 (stretch 0.5) | 0.765 | 0.626 | 0.891 | offset |
| auto-zero memory (mV) | 0.15 | 0.109 | 0.135 | 0.062 | autozero |
| pixel loop phase margin (deg) | 45 | 106.8 | 104.9 | 111.2 | pixel_loop |
| start-up from the supply ramp (us) | 100 | not reached in 161 | not reached in 161 | not reached in 161 | startup |
| hundredth hit against the first, hit every frame | 0.85 (own row) | 0.9997 | 0.9991 | 1.0070 | hit_train |
| hundredth hit against the first, hit every other frame | 0.85 (own row) | 0.9993 | 0.9998 | 1.0096 | hit_train |
| typed typical gain against the gain bench (%) | 1 at tt (own row) | 0.11 | | | gain |
| fake-hit probability per pixel and frame, model | 1e-4 | 0 as printed | 0 as printed | 0 as printed | model |
| model's 50% point against the transistors (e-), model | 20 at tt | 19.63 | | | model |

The column's decisions at tt are shown below (column bench, extracted discriminator, sign-off run of the third design round; the first 1.64 us are the two start-up frames).

![Column decisions at tt](plots/column_rows.png)

The conversion gain spread is 0.898 to 1.070 of its typical value. The offset stretch of 0.5 mV is missed at every corner with the drawn discriminator (0.63 to 0.89 mV), and the noise stretch of 15 e- is met. The sequencer passes its self-checking bench and its reset test with no failure and no unknown output, and the stock sky130hd flow routes it with no violation and with 8.06 ns (setup) and 0.83 ns (hold) at the slow corner and 9.52 ns and 0.10 ns at the fast corner of slack, with a 5% derate.

## 6 Noise

The noise bench weights the column line's .noise spectrum, through the preamplifier's normalised response, by the four samples of each decision (the previous clamp release, the read, the new release and the latch, at 0, 712.5, 800 and 850 ns), and the follower and sink by the read-to-latch interval. The preamplifier's own noise is weighted over the interval from the inner clamps' release to the latch, and each clamp release adds the kT/C that its switches freeze. The shot noise counted as such is the sensing diode's junction; the forward diode is a MOS device and is counted through its channel noise with the pixel. ngspice has no periodic noise analysis, so every figure is an estimate. The contributions at 70 C are listed below in e- rms (noise bench, extracted discriminator, sign-off run of the third design round).

| contribution | tt | ss_cold | ff_hot |
|---|---|---|---|
| pixel amplifier, thermal | 10.4 | 10.1 | 11.5 |
| pixel amplifier, flicker | 2.7 | 2.5 | 2.7 |
| sensing-diode shot noise | 1.8 | 1.7 | 1.4 |
| bias lines | 1.1 | 1.0 | 0.9 |
| follower and sink | 3.4 | 3.6 | 3.5 |
| clamp kT/C, two releases | 1.9 | 2.1 | 1.8 |
| first-stage clamps and threshold switch, kT/C across CIN and CREF | 1.8 | 2.0 | 1.7 |
| inner clamps' kT/C | 1.5 | 1.7 | 1.5 |
| latch-input clamps' kT/C | 0.5 | 0.6 | 0.6 |
| preamplifier, inner clamps' release to latch | 4.5 | 4.6 | 5.4 |
| total | 12.7 | 12.6 | 13.9 |

Leakage shot noise grows with the square root of the frame time. With 1 pA at 70 C, a frame of 50 us (250 rows) alone would give 25 e-, so the readout rate sets the noise of a wider array. The plot below gives the model's noise against frame length, from the totals above.

![Noise against frame length](plots/noise_frame.png)

## 7 Model

The model (vouscan/model.py) predicts each pixel's S-curve from the gain, the pedestal of an empty row, the noise and the discriminator offset that the same corner's simulations give. Each sample draws a population of 1024 columns of four pixels, one discriminator offset a column, with the sigma of eight mismatch runs of the offset bench. It sets the highest common threshold at which every pixel detects 820 e- with 99.5% efficiency and reports the worst pixel's fake-hit probability. At tt it also bisects the injected charge on one pixel of the whole column, to better than 1 e-, starting within 80 e- of the model's own point, and compares the transistor switching point with the model's 50% point.

At tt the model gives a 50% point of 389.98 e- and the transistors switch at 409.61 e- (searched to 0.74 e-), 19.63 e- apart against the 20 e- of the specification (model bench, sign-off run of the third design round, on simulations of the extracted discriminator). The margin is small: most of the gap is the empty row's pedestal at the first stage's inputs (-1.23 mV on the column line), which the second stage and the latch do not see one for one. The earlier gap of 24.8 e- came from the gain bench's open samples, taken while the first-stage clamps still conducted (doc/notes/model-agreement.md). The fake-hit probability at the threshold that detects 820 e- with 99.5% efficiency prints as zero at every corner, because that threshold lies more than 50 sigma of noise above zero; a threshold set for an array from the worst corner, with per-pixel spreads, is not built yet and is listed in signoff/pending.

The S-curves at a 410 e- threshold with each corner's noise are shown below (model).

![S-curves](plots/s_curve.png)

The plots are written by doc/plots/make_plots.py.

## 8 Layout

The latch is drawn by layout/latch.tcl with the kit's device generators: the input pair common-centroid (ABBA) with dummies, both regeneration pairs matched on the same axis, symmetric and equal-length pair tracks, guard rings, and every port labelled on metal in the top cell. signoff/discriminator.toml (kind analog) holds its DRC, LVS and a decision row at the three corners, and a planted layout slip (a regeneration gate crossed) fails its LVS. doc/blocks/layout.md gives the floorplan, the rules and the figures. The preamplifier is drawn by layout/preamp.tcl in the same way: both input pairs and both diode-load pairs common-centroid on one axis with dummies, the coupling, input and level capacitors as mirrored pairs below the devices, and the internal nets that benches probe labelled. Both cells pass DRC and LVS under `signoff run signoff/discriminator.toml` (SIGNOFF PASS in the same CI run). The latch is 2614 um2 with 273 fF of wiring and the preamplifier 6520 um2 with 516 fF. The wiring on the preamplifier's stage outputs slows their recovery after a full-scale row, so both auto-zero lines close one phase earlier than planned (section 3).

![Latch layout](plots/latch_layout.png)

![Preamplifier layout](plots/preamp_layout.png)

The layout plots are written by doc/plots/layout_plot.py from the GDS that sign-off extracts.

## 9 Start-up

The bias block is ready 10 to 16 us after the supply ramp at every corner and at the slow and hot crossing, and it has settled before the 20 us reset ends. The pixel does not meet the start-up row. The startup bench judges the started pixel against an identical pixel that starts at its operating point, on its amplifier current (1%), load gate (2 mV), filter node (10 mV) and output step for a test charge (1%). From 120 us to the end of the 161 us run the started pixel's amplifier current is 4.4% off at tt, 16% at ss_cold and 4.8% at ff_hot (schematic, doc/blocks/pixel.md section 6). The load gate keeps whatever the start-up preset leaves on it, because its only DC path carries femtoamperes of leakage, and it would take milliseconds at 70 C and hours at 0 C to reach its equilibrium. The output step for a test charge is within 2.5% of the settled pixel's at every corner, so the pixel detects hits from the first valid frame, but it has not reached its operating point by the specification's 100 us. A refresh of the load gate to VLOAD in every row met the row in a scratch run (36 us at tt, 34 us at ss_cold); it puts the load-gate preset on the row reset, which the architecture keeps on PRST (doc/notes/pixel-startup-load-gate.md).

## 10 Crossings

The shortest bench of each block ran once outside CI at five crossings of the ranges, slow and hot at 1.62 V, fast and cold at 1.98 V, fast and hot at 1.62 V, and typical process with high and with low R and C (`make crossings`, extracted discriminator, doc/crossings.md). The pixel loop keeps at least 72.6 deg of phase margin. The auto-zero memory of the drawn discriminator misses its 0.15 mV at the slow and hot crossing (0.436 mV) and at typical process with high R and C (0.177 mV), because the wiring on the stage outputs slows their recovery; the case is listed in signoff/pending. The start-up misses at every crossing, as at every corner.

## 11 Changes from the 0.35 um design

The table below lists what changed from the MIMOSA-22 column (Development of radiation hardened pixel sensors for charged particle detection, section 5.3; A Fast Architecture Providing Zero Suppressed Digital Output Integrated in a High Resolution CMOS Pixel Sensor for the STAR Vertex Detector and the EUDET Beam Telescope, the slides on in-pixel amplification and column-level discriminators) and why.

| item | MIMOSA-22 | Vouscan | reason |
|---|---|---|---|
| supply and devices | 3.3 V, 0.35 um | 1.8 V SKY130 devices | the customer's process |
| pixel input device | standard NMOS | nfet_01v8_lvt | the kit's standard NMOS flicker noise gives about 21 e- through the double sampling |
| pixel load | one NMOS with a decoupled gate | two native devices in series, gate bootstrapped | headroom at 1.62 V, and lower flicker noise and output conductance |
| source follower | standard NMOS | native nfet_03v3_nvt, L 0.6 um | an lvt follower leaves the column line below the sink's headroom at ss_cold |
| reset of SENSE | none, the feedback alone holds SENSE | a thin-oxide reset to the amplifier's own output in every row, with a half-size dummy on its complement | without it each hit lowers SENSE until the pixel loses its signal after about twenty hits; a thick-oxide switch stays in weak inversion at 1.62 V and 0 C |
| conversion gain | 55.8 uV/e- at 20 C | 55.02 uV/e- at the first stage input, tt (extracted discriminator) | kept near the original |
| discriminator | offset-compensated amplifier and latch, about 230 uW | two auto-zeroed stages of nfet_01v8_lvt pairs over plain PMOS diode loads, clamped on two lines one phase apart, and a StrongARM latch | a PMOS pair over NMOS diodes reaches a stage gain of only 3.4 at 1.62 V; the second auto-zero line keeps the first stage's release out of the stored offsets |
| bias | external | on-chip, with a V_GS over R reference for the pixel current | the pixel current holds within about 10% over the corners |

## 12 Open items

The open items are those of signoff/pending. The start-up row is missed (section 9). The preamplifier is drawn and extracted, but its auto-zero memory keeps only 10% of margin at ss_cold (0.135 mV against 0.15 mV), and the model's agreement only 2% (19.63 e- against 20 e-). The model's per-pixel population, the planted circuit fault that moves a model figure, the supply-rejection bench and the slow-convergence run are not built yet.
