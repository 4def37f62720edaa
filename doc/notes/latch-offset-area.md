# Latch offset cut by area

## 1 Failure

The StrongARM latch of the second design round (input pair 4 / 1 um, regeneration pairs 2 / 0.3 um and 1 / 0.3 um, tail 2 / 0.15 um) had an input offset sigma of 10.5 mV at ff_hot with its inputs at 0.5 V. Behind the preamplifier's net gain of at least 10, this leaves about 1 mV of residual offset, against a target of about 0.7 mV (Vouscan column read-out channel: architecture, section 5).

## 2 Cause

At a 0.5 V input common mode and 1.98 V the input pair runs with about 1 V of overdrive, so its gm/I is low and it integrates only a small differential charge before the NMOS regeneration pair turns on. The threshold mismatch of the regeneration pairs then enters almost undivided. Scaling the gate areas of all three pairs by 4 at the old W/L (attempt a) cut the offset at ss_cold but left 9.6 mV at ff_hot and 0.5 V. Widening the input pair at a shorter length (attempt f) raises its W/L from 4 to 64, which is what cut the offset at the high-overdrive corner.

## 3 Attempts

Every figure below comes from a scratch testbench and scratch configuration on the schematic. The latch is driven through 5 kOhm per input, CLK rises at 2 ns with 200 ps edges through 300 Ohm, Q and QB carry 5 fF, and 15 bisection steps over +-80 mV find the switching point from Q read at 29.5 ns. The delay is from CLK to Q at 5 mV beyond the switching point. Each row holds 30 fixed-seed mismatch samples unless a count is given. The command was `signoff sim runs/latch/scratch_NAME.toml lo --corner CORNER --at vcm=0.5,0.9 --samples 30 -j 1` (`scratch.toml` for the first cut). The chosen sizes were run at every corner and both levels in one command, `signoff sim runs/latch/scratch_f.toml lo --corner tt,ss_cold,ff_hot --at vcm=0.5,0.9 --samples 30 -j 1`.

The attempts are listed below in order, with the offset sigma in mV.

| attempt | input pair | regeneration P / N | tail | tt | ss_cold 0.5 V | ss_cold 0.9 V | ff_hot 0.5 V | ff_hot 0.9 V | slowest delay at ss_cold |
|---|---|---|---|---|---|---|---|---|---|
| first cut | 4 / 1 | 2 / 0.3, 1 / 0.3 | 2 / 0.15 | 4.78 at 0.7 V | 5.1 (6 samples) | | 10.52 | 6.43 | 5.7 ns at 0.9 V |
| a | 16 / 1 | 8 / 0.3, 4 / 0.3 | 8 / 0.15 | | 3.20 | 3.02 (18 samples) | 9.55 (18 samples) | | 6.0 ns at 0.9 V |
| b | 16 / 1 | 4 / 0.6, 2 / 0.6 | 8 / 0.15 | | 8.14 (9 samples) | | | | 7.7 ns at 0.5 V |
| e | 16 / 1 | 4 / 0.3, 2 / 0.3 | 8 / 0.15 | | | | 10.1 (6 samples) | | 4.1 ns at 0.9 V (no mismatch) |
| f, chosen | 32 / 0.5 | 8 / 0.3, 4 / 0.3 | 8 / 0.15 | 4.75 at 0.5 V, 2.63 at 0.9 V | 4.06 | 3.41 | 4.62 | 2.25 | 2.66 ns at 0.9 V |

The first-cut runs at ss_cold read Q at 11.5 ns, which was too early for inputs within a few microvolts of the switching point, so most of them ended without a decision. Attempt b shows that a longer regeneration pair of the same area is worse, because its lower W/L gives it more overdrive. Attempt e shows that the regeneration pairs cannot shrink back while the input pair stays at W/L 16.

## 4 Fix

The input pair is 32 / 0.5 um (16 um2 a side, four times the first cut's gate area, as the preamplifier budget allows), the regeneration pairs are 8 / 0.3 um and 4 / 0.3 um, and the tail is 8 / 0.15 um. The figures of the chosen sizes at every corner are in the layout datasheet (doc/blocks/layout.md), with the same testbench on the extracted layout.

## 5 Offset of the drawn latch

The extracted latch draws every finger as its own device, and the kit's mismatch model gives a 4 um or 2 um finger more spread than its share of one wide device. The offset sigma of the extracted latch over 30 samples is listed below in mV, from `signoff sim runs/latch/off_ex.toml lo --corner CORNER --at vcm=LEVEL --samples 30 -j 2` (a scratch copy of signoff/discriminator.toml with the scratch testbench).

| input level | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 V | 9.73 | 9.68 | 8.34 |
| 0.7 V | 5.74 | 4.48 | 5.85 |
| 0.9 V | 3.61 | 3.25 | 4.11 |

The schematic with one device a side gave 4.06 to 4.75 mV at 0.5 V. The 7 mV target is therefore missed on the layout with 0.5 V inputs and met from 0.7 V up, where the input pair's lower overdrive divides the mismatch of the regeneration pairs. A clamp level of at least 0.7 V at the preamplifier output keeps the drawn latch within the target at every corner.

Scratch copies of the schematic netlist with the NMOS regeneration pair at 8 / 0.3 um and the devices split into separate fingers, at ff_hot and 0.5 V with 30 samples unless a count is given, locate the cause.

| netlist | offset sigma (mV) |
|---|---|
| one device a side, NMOS regeneration pair at 4 / 0.3 um (schematic) | 4.62 |
| input pair as eight 4 um fingers a side | 5.27 |
| regeneration pairs as four 2 um fingers a side | 8.19 (17 samples) |
| every pair as four or eight fingers (2 um regeneration, 4 um input) | 7.14 |
| as above, regeneration pairs as two 4 um fingers a side | 6.75 (26 samples) |

The spread therefore comes from the narrow fingers of the regeneration pairs. Two more attempts were drawn and extracted. Doubling the NMOS regeneration pair to 8 / 0.3 um gave 8.77 mV over 30 samples on the extracted latch, and was taken back. Redrawing both regeneration pairs as two 4 um fingers a side left XP and XN 1.6 fF apart and OP and ON 2.5 fF apart, because a single-finger unit has no middle drain, so it was not kept either. The remaining step within the preamplifier's input budget is a longer regeneration pair at 4 um fingers, which attempt b shows costs offset at the schematic level, or a cross-quad layout that keeps 4 um fingers balanced.
