# Vouscan column read-out channel: datasheet

## 1 Description

Vouscan is one column of a monolithic pixel sensor in SKY130 for a handheld beta-imaging probe. Four NMOS-only pixels share a column line, which ends in a cascoded current sink and an offset-compensated discriminator. A bias block feeds every line, inverting line drivers carry the phases, and a SystemVerilog sequencer reads one row every 200 ns in 16 phases of an 80 MHz clock. The channel detects the 820 e- of half an iron-55 line with an equivalent noise charge below 25 e-, from 1.62 to 1.98 V and 0 to 70 C.

Correlated double sampling is done twice. The pixel's clamp capacitor stores the amplifier output when the clamp opens, so the next read, one frame later, carries only the charge collected in between. The discriminator's input capacitor stores the read level during auto-zero and then sees the clamp level of the same pixel through the same source follower, so the follower's offset drops out. Each preamplifier stage stores its output offset on the coupling capacitor after it.

Every figure in this datasheet comes from the schematic (xschem netlists with junction areas and estimated wire loads), not from an extracted layout, unless it says otherwise. The discriminator is not drawn yet.

## 2 Ports

The column (spice/column.spice) has the ports below, in subcircuit order.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| SENSE0 to SENSE3 | inout | sensing diodes of the four pixels |
| SEL0 to SEL3 | input | row select, one row at a time |
| CLAMP0 to CLAMP3 | input | clamp of each row |
| PRST | input | start-up reset of all four pixels |
| AZ | input | auto-zero of the discriminator |
| THR | input | threshold phase, THRH while high and THRL while low |
| LATCH | input | latch clock, decision at its rising edge |
| THRH, THRL | input | threshold levels; the threshold is THRH - THRL on the column line |
| HIT | output | decision, held until the next LATCH |

The sequencer (rtl/sequencer.sv) has the inputs clk and rst_n and one output vector, {sel[3:0], clamp[3:0], prst, az, thr, latch, valid, row[1:0]}.

## 3 Row timing

One row is 16 phases of 12.5 ns. The table gives the state of each line in the row of pixel r; the decision is complete before the row ends.

| phase | 0 to 3 | 4 | 5 to 11 | 12 to 13 | 14 to 15 |
|---|---|---|---|---|---|
| SEL[r] | high | high | high | high | high |
| AZ | high | low | low | low | low |
| CLAMP[r] | low | low | high | low | low |
| THR | high | high | low | low | low |
| LATCH | low | low | low | low | high |

PRST is asserted while rst_n is low and in phases 0 to 3 of row 0 of the first frame after its release, and never again. The first frame's clamps and the whole second frame prepare every pixel, and decisions are valid (valid high) from the third frame on. rst_n must stay low until the bias block has settled, at least 20 us after the supply is up.

## 4 Blocks

| block | file | design |
|---|---|---|
| pixel | cells/pixel.sch | nfet_01v8_lvt common-source input, two native loads in series with a bootstrapped gate fed from VLOAD, 200 fF band limit, subthreshold feedback device and filter capacitor feeding SENSE through a thick-oxide forward diode, reset of SENSE to the amplifier output, 100 fF cap_mim_m3_1 clamp with a native clamp switch, native source follower with the row select in its drain; about 9.3 uA |
| column sink | cells/column_sink.sch | ten nfet_01v8 units of 0.52 / 6 um under a 10 / 1 um cascode, about 5.8 uA |
| preamplifier | cells/preamp.sch | 249 fF input and reference capacitors, three pfet_01v8_lvt pairs in weak inversion with res_high_po loads, coupling capacitors clamped during auto-zero, about 20 uA |
| latch | cells/latch.sch | PMOS-input StrongARM with buffered outputs into a NAND SR latch |
| bias | cells/bias.sch | constant-gm reference with start-up and a V_GS over R reference on res_high_po, pixel replica for VLOAD, VRST and VFB, shunt-regulated VCM and VCLAMP |
| line driver | cells/line_driver.sch | inverter, pfet 4 / 0.15 um and nfet 2 / 0.15 um |
| sequencer | rtl/sequencer.sv | phase, row and frame counters with registered outputs |

The schematics are written by the generators in cells/generators/, which hold each size with its reason. The block datasheets are doc/blocks/bias.md and doc/blocks/discriminator.md, and the pixel's design rounds are in doc/notes/pixel-round2.md.

## 5 Performance

The results below are from `signoff run signoff/vouscan.toml` on the schematic, as CI ran it on a clean clone of the second design round. The corners are tt (1.80 V, 27 C), ss_cold (ss, 1.62 V, 0 C, high R and C) and ff_hot (ff, 1.98 V, 70 C, low R and C); the noise is taken at 70 C at every corner.

| figure | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| wrong decisions of 12, column under the sequencer | 0 | 0 | 0 | 0 | column |
| decision complete after row start (ns) | 200 | 175.9 | 176.35 | 175.8 | column |
| power per column (uW) | 220 at tt | 171.0 | | | column |
| conversion gain at the first stage input (uV/e-) | 40, within 15% of tt | 55.63 | 59.42 | 48.96 | gain |
| equivalent noise charge at 70 C (e- rms), estimate from .noise | 25 (stretch 15) | 13.6 | 12.9 | 15.3 | noise |
| residual offset sigma, 30 samples (mV) | 1.5 (stretch 0.5) | 0.257 | 0.119 | 0.577 | offset |
| auto-zero memory (mV) | 0.15 | 0.015 | 0.033 | 0.011 | autozero |
| pixel loop phase margin (deg) | 45 | 107.4 | 106.8 | 112.4 | pixel_loop |
| start-up from the supply ramp (us) | 100 | 29.1 | 29.1 | 65.4 | startup |
| fake-hit probability per pixel and frame, model | 1e-4 | below 1e-300 | below 1e-300 | below 1e-300 | model |
| hundredth hit against the first, one pixel hit every frame | 0.85 | 0.011 | 0.013 | 0.107 | hit_train |

The column's decisions at tt are shown below (column bench, schematic; the first 1.64 us are the two start-up frames).

![Column decisions at tt](plots/column_rows.png)

The conversion gain spread is 0.880 to 1.068 of its typical value. The model's agreement with the transistor switching point is in section 7. The sequencer passes its self-checking bench and its reset test with no failure and no unknown output, and the stock sky130hd flow routes it with no violation and with 8.11 ns (setup) and 0.83 ns (hold) of slack at the slow corner and 9.54 ns and 0.11 ns at the fast corner, with a 5% derate.

## 6 Noise

The noise bench weights the column line's .noise spectrum, through the preamplifier's normalised response, by the four samples of each decision (the previous clamp release, the read, the new release and the latch, at 0, 700, 800 and 825 ns), and the follower and sink by the read-to-latch interval. ngspice has no periodic noise analysis, so every figure is an estimate. The contributions at 70 C are listed below in e- rms.

| contribution | tt | ss_cold | ff_hot |
|---|---|---|---|
| pixel amplifier, thermal | 9.5 | 8.5 | 11.2 |
| pixel amplifier, flicker | 2.3 | 2.1 | 2.6 |
| leakage shot noise | 1.9 | 1.7 | 2.1 |
| bias lines | 1.0 | 1.0 | 1.1 |
| follower and sink | 3.8 | 3.8 | 4.1 |
| clamp kT/C, two releases | 1.9 | 2.1 | 1.8 |
| input capacitors' kT/C, no credit for output offset storage | 6.7 | 7.0 | 7.1 |
| last clamps' kT/C | 0.2 | 0.2 | 0.3 |
| preamplifier, read to latch | 4.5 | 4.3 | 5.3 |
| total | 13.6 | 12.9 | 15.3 |

Leakage shot noise grows with the square root of the frame time. With 1 pA at 70 C, a frame of 50 us (250 rows) alone would give 25 e-, so the readout rate sets the noise of a wider array. The plot below gives the model's noise against frame length, from the totals above.

![Noise against frame length](plots/noise_frame.png)

## 7 Model

The model (vouscan/model.py) predicts each pixel's S-curve from the gain, the pedestal of an empty row, the noise and the discriminator offset that the same corner's simulations give. Each sample draws a population of 1024 columns of four pixels, one discriminator offset a column, with the sigma of eight mismatch runs of the offset bench. It sets the highest common threshold at which every pixel detects 820 e- with 99.5% efficiency and reports the worst pixel's fake-hit probability. At tt it also bisects the injected charge on one pixel of the whole column to 0.8 e-, and compares the transistor switching point with the model's 50% point.

At tt the model (schematic runs) gives a 50% point of 378.4 e- and the transistors switch at 403.2 e-, so the two are 24.8 e- apart against the 20 e- of the specification. The model's pedestal is taken from the first stage's inputs in an empty row, which the three amplifier stages do not pass one for one; the row is open (doc/notes/model-agreement.md). The fake-hit probability at the threshold that detects 820 e- with 99.5% efficiency is below 1e-300 at every corner, because that threshold lies more than 50 sigma of noise above zero.

The S-curves at a 410 e- threshold with each corner's noise are shown below (model).

![S-curves](plots/s_curve.png)

The plots are written by doc/plots/make_plots.py.

## 8 Changes from the 0.35 um design

The table below lists what changed from the MIMOSA-22 column (Development of radiation hardened pixel sensors for charged particle detection, section 5.3; A Fast Architecture Providing Zero Suppressed Digital Output Integrated in a High Resolution CMOS Pixel Sensor for the STAR Vertex Detector and the EUDET Beam Telescope, the slides on in-pixel amplification and column-level discriminators) and why.

| item | MIMOSA-22 | Vouscan | reason |
|---|---|---|---|
| supply and devices | 3.3 V, 0.35 um | 1.8 V SKY130 devices | the customer's process |
| pixel input device | standard NMOS | nfet_01v8_lvt | the kit's standard NMOS flicker noise gives about 21 e- through the double sampling |
| pixel load | one NMOS with a decoupled gate | two native devices in series, gate bootstrapped | headroom at 1.62 V, and lower flicker noise and output conductance |
| source follower | standard NMOS | native nfet_03v3_nvt, L 0.6 um | an lvt follower leaves the column line below the sink's headroom at ss_cold |
| pixel start-up | self-biased by the feedback alone | a start-up reset of SENSE to the amplifier's own output, with the filter node preset above equilibrium | the feedback alone would take milliseconds at 70 C and seconds at 0 C to reach its operating point |
| conversion gain | 55.8 uV/e- at 20 C | 55.63 uV/e- at the first stage input, tt | kept near the original |
| discriminator | offset-compensated amplifier and latch, about 230 uW | three resistor-loaded PMOS stages with output offset storage and a StrongARM latch, about 20 uA of preamplifier current | a diode-loaded pair clamped at 0.5 V cannot reach the needed gain at 1.62 V |
| bias | external | on-chip, with a V_GS over R reference for the pixel current | the pixel current holds within about 10% over the corners |

## 9 Open items

The open items are those of signoff/pending. The pixel loses its signal when it is hit in every frame (section 5, hit_train), because the forward diode cannot return the charge of a hit each frame; a reset of SENSE in every row is the planned cure. The discriminator is not laid out, so no figure is from an extracted layout yet.
