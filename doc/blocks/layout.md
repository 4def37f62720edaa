# Discriminator layout datasheet

## 1 Design

The latch and the preamplifier are each drawn by one Magic Tcl script, layout/latch.tcl and layout/preamp.tcl, which place the kit's device generators (magic::gencell sky130::...) in two rows and join them with metal2 tracks and metal3 risers. `make layout` runs both in batch and saves build/latch.mag and build/preamp.mag, which sign-off reads through signoff/discriminator.toml.

In both cells the PMOS row sits in one n-well inside an n-tap ring, and the NMOS row inside a p-tap ring below it. Every net leaves a device on a metal1 stub to a metal2 track in one of four channels, listed below from top to bottom.

| channel | place | carries |
|---|---|---|
| A | above the PMOS row | PMOS sources and drains |
| B | below the PMOS row | PMOS gates |
| C | above the NMOS row | NMOS gates |
| D | below the NMOS row | NMOS sources and drains |

PMOS gates face down and NMOS gates face up, so that no stub of a gate crosses a stub of a diffusion. A net that reaches more than one channel, or a capacitor plate, is joined by a metal3 riser. The latch measures 56.8 by 46.0 um (2614 um2), and Magic extracts 273 fF of wiring capacitance in all. The preamplifier measures 79.2 by 82.3 um (6520 um2), and Magic extracts 516 fF of wiring capacitance in all. Its capacitors take the lower half of the cell.

## 2 Latch floorplan and matching

Both rows are symmetric about one vertical axis, which runs through the middle of the input quad, the PMOS regeneration quad and the NMOS regeneration quad. The latch core is listed below from left to right, with D for a dummy.

| row | left of the axis | right of the axis |
|---|---|---|
| PMOS | MTAIL, D, MINP, MINN, D, MRPP, MRPN | MRPN, MRPP, D, MINN, MINP, D, MTAIL |
| NMOS | MRXP, MROP, D, MRNP, MRNN | MRNN, MRNP, D, MRON, MRXN |

Each side of the input pair is two units of four 4 um fingers (ABBA, 32 / 0.5 um a side). The regeneration pairs are two units of two fingers a side (ABBA, 8 / 0.3 um and 4 / 0.3 um). Every quad ends in a dummy of its own length whose terminals all sit on the supply, and LVS drops these shorted dummies. The clock inverter, the output buffers and the NAND SR latch follow the core on the right of both rows, beyond a 3 um zone.

The two nets of each pair (XP and XN, OP and ON, INP and INN) run on neighbouring tracks of equal length, with a supply track beside each pair. The pair tracks exchange depth at the axis, one net jogging on metal3 and its partner on metal1, so each net spends half its length on either track and is crossed by the same stubs. The risers of XP and OP stand in a zone left of the core, and those of XN and ON at the mirrored places right of it, where no other wire ends between the two tracks of a pair. doc/notes/layout-latch-symmetry.md records why each of these rules is there.

The extracted wiring capacitance of the pair nets is listed below (fF).

| XP | XN | OP | ON | INP | INN |
|---|---|---|---|---|---|
| 29.9 | 30.9 | 41.5 | 40.0 | 10.8 | 10.7 |

## 3 Preamplifier floorplan and matching

Both rows of the preamplifier are symmetric about one vertical axis, which runs through the middle of the first stage's input quad and its load quad. The rows are listed below from left to right, with D for a dummy.

| row | left of the axis | right of the axis |
|---|---|---|
| PMOS | MBP, MLP1, MTHP, D, ML2A, ML2B, ML1A, ML1B | ML1B, ML1A, ML2B, ML2A, D, MTLP, MLP2 |
| NMOS | MLN1, MZ1A, MZ2A, MZOB, MTHN, MT1A, MT2A, MT1B, MT2B, D, MN2A, MN2B, MN1A, MN1B | MN1B, MN1A, MN2B, MN2A, D, MT2C, MT1C, MT2D, MBN, MTLN, MZOA, MZ2B, MZ1B, MLN2 |

Each side of each input pair is two units of one finger (MN1A 2 x 4 / 0.5 um, MN2A 2 x 2 / 0.5 um), in ABBA order, with the first stage's quad nested inside the second stage's so that both share the axis. The diode loads are matched the same way. Each 1 / 2 um load of the schematic is drawn as two units of 0.5 / 2 um in parallel, because a common-centroid pair needs two units a side, and LVS merges them back. The split moves the loads into another bin of the kit's model, but the operating point of the extracted preamplifier differs from the schematic's by less than 2 mV (D1A 0.7947 V against 0.7944 V, D2A 0.7211 V against 0.7193 V, autozero bench at tt). The nested quads end on each side in a dummy of 2 / 0.5 um (NMOS) or 0.5 / 2 um (PMOS) with every terminal on its supply, which LVS drops. The tail units of the two stages alternate on either side of the pairs, and the thick-oxide native clamps (MZ1A to MZ2B) stand in pairs near the row ends, with 0.8 um of extra room to the thin-oxide devices.

The two nets of each pair (D1A and D1B, D2A and D2B, G1A and G1B, G2A and G2B) run on tracks of equal length that change depth at the axis, as in the latch, so each net spends half its length on either track. The two outputs of a stage are separated by a supply track in channels A and D, and the stages by a further one. Each diode load joins its gate to its drain in place, so channel B carries only VBP, THR and THRB. Nets that never cross the axis share one track cut at the axis: G1A and G1B, G2A and G2B, OUTN and OUTP in channel D, THRH and THRL in channels A and D, and VL1 and VL2 in channels A and C.

## 4 Preamplifier capacitors

Every capacitor is a cap_mim_m3_1 from the kit's generator and stands below channel D. The coupling, input and reference capacitors form a stack of three pairs about the axis, listed below from the NMOS row outwards. The two capacitors of a pair stand side by side, A on the left, and the B capacitor is mirrored, so that the via3 strips of both bottom plates face the axis.

| pair | size (um) | top plate | bottom plate | gap at the axis (um) |
|---|---|---|---|---|
| CC1A, CC1B | 7 x 7 | G2A, G2B | D1A, D1B | 1.4 |
| CC2A, CC2B | 8 x 8 | OUTN, OUTP | D2A, D2B | 5.6 |
| CIN, CREF | 11 x 11 | G1A, G1B | IN, REF | 5.8 |

CBN and CL1 stand left of the stack and CL2 right of it. Each plate is reached by a metal3 riser from the channels, a bottom plate directly and a top plate through via3 and a metal4 stub. The risers of a pair pass outside the pair before it, because metal3 of another net must keep 1.2 um from a bottom plate (KLayout capm.2b) and 1.34 um from the MIM layer (Magic capm.11). Beyond the first pair, each bottom-plate riser stands between the pair before and its own top-plate riser. No gate riser then runs beside the riser of a later stage's output, which in the first cut coupled 2.8 fF from D2A to G1A (doc/notes/layout-preamp-output-load.md). IN has a track in channel A with no device on it, so that its riser starts where that of REF does and CIN and CREF see the same risers. The extracted coupling beyond the MIM model is then 14.9 fF from IN to G1A and 15.0 fF from REF to G1B.

The extracted wiring capacitance of the pair nets and capacitor nodes is listed below (fF).

| G1A | G1B | G2A | G2B | D1A | D1B | D2A | D2B | OUTN | OUTP |
|---|---|---|---|---|---|---|---|---|---|
| 32.3 | 31.8 | 19.9 | 19.9 | 23.9 | 22.7 | 34.7 | 34.7 | 14.4 | 14.4 |

## 5 Guard rings and substrate

The n-tap ring around each PMOS row and the p-tap ring around each NMOS row are drawn on li1 with contacts along every side, stopping 0.48 um short of the corners as in the kit's own rings. Each ring carries mcon and metal1 on its two vertical sides and reaches VDD or VSS by a stub (at its left side in the latch, at both sides in the preamplifier). No n-diffusion lies more than 15 um from a p-tap (Magic rule LU.2). The substrate is tied only to VSS, and the bottom plates of CL1, CL2 and CBN are VSS as well.

## 6 Ports and labels

Every port is labelled on a metal2 track in the top cell, in the order of the schematic's subcircuit. The latch ports are listed below.

| order | port | channel | use |
|---|---|---|---|
| 1 | VDD | A | power |
| 2 | VSS | D | ground |
| 3 | INP | B | signal |
| 4 | INN | B | signal |
| 5 | CLK | B | signal |
| 6 | Q | A | signal |
| 7 | QB | A | signal |

The preamplifier ports are listed below. IN has short tracks of its own at its riser in channels D and A.

| order | port | channel | use |
|---|---|---|---|
| 1 | VDD | A | power |
| 2 | VSS | D | ground |
| 3 | IN | D | signal |
| 4 | THRH | A | signal |
| 5 | THRL | A | signal |
| 6 | AZ1 | C | signal |
| 7 | AZ2 | C | signal |
| 8 | THR | B | signal |
| 9 | THRB | B | signal |
| 10 | OUTP | D | signal |
| 11 | OUTN | D | signal |
| 12 | VBP | B | signal |
| 13 | VCM | D | signal |

Magic names a net after its label, so the internal nets that testbenches probe are labelled on their own tracks in the top cell as well, and keep their names in build/extracted/preamp.spice (in lower case). They are G1A, G1B, G2A, G2B (channel C), D1A, D1B, D2A, D2B, VL1, VL2, S1, S2 (channel D), REF (channel A) and VBN (channel C). Devices are not named after the schematic's instances in the extracted netlist, and each split device appears as two.

## 7 Verification

`make netlists layout && signoff run signoff/discriminator.toml` ends in SIGNOFF PASS, with the checks listed below.

| check | latch | preamplifier |
|---|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors | 0 errors |
| LVS, Magic and netgen | 25 devices and 7 ports match, in order | 40 devices and 13 ports match, in order |
| extraction, parasitics "c" | 273 fF of wiring | 516 fF of wiring |
| latch_wrong | 0 wrong decisions at every corner and input level | no row yet |
| latch_delay (at most 10 ns) | 6.70 ns worst, ss_cold at 0.5 V | |
| latch_delay_target (stretch, at most 3 ns) | missed at ss_cold | |
| fault latch_regeneration_gate_crossed | caught by lvs:latch | |

Antenna and density rules are not run. The configuration holds no row on the preamplifier, because every discriminator bench needs the bias block, which is not drawn; the offset, autozero, noise, gain and column rows run on both extracted cells in signoff/vouscan.toml. `signoff extract signoff/discriminator.toml preamp` writes build/extracted/preamp.spice with the labelled nets of section 6.

The row bench, benches/latch.sp, drives INP and INN through 5 kOhm each at a common mode of 0.5 V and 0.9 V, clocks the latch twice with 200 ps edges through 300 Ohm, and reverses a 5 mV difference between the two decisions, so that each decision must overturn the state that the SR latch holds.

The decision delay from the extracted latch is listed below (ns), from `signoff run signoff/discriminator.toml`.

| input level | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 V | 2.55 | 6.70 | 1.54 |
| 0.9 V | 2.57 | 6.07 | 1.67 |

The offset of the latch alone, with its 30 fixed-seed mismatch samples on the schematic and its systematic part on the extracted layout, is listed below (mV). All come from the scratch testbench of doc/notes/latch-offset-area.md, bisecting over +-80 mV. 

| figure | tt 0.5 V | tt 0.9 V | ss_cold 0.5 V | ss_cold 0.9 V | ff_hot 0.5 V | ff_hot 0.9 V |
|---|---|---|---|---|---|---|
| sigma, schematic | 4.75 | 2.63 | 4.06 | 3.41 | 4.62 | 2.25 |
| systematic, extracted | -1.9 | +2.1 | -2.6 | +1.3 | +0.3 | +3.4 |
| sigma, extracted | | | | | 8.34 | |

With the extracted latch in a scratch copy of the column configuration, the autozero bench gives an auto-zero memory of 0.0146 mV at tt, the same as with the schematic latch (`signoff sim runs/latch/vouscan_latch.toml autozero --corner tt -j 1`, with and without --schematic).

The auto-zero memory of the extracted preamplifier was first measured in a scratch copy of the column configuration that gives the preamplifier its layout key, with the auto-zero lines rising at the start of the row. It missed the 0.15 mV limit (mV, the ss_cold figure from attempt 3 of doc/notes/layout-preamp-output-load.md).

| preamplifier | tt | ss_cold | ff_hot |
|---|---|---|---|
| schematic | 0.031 | 0.001 | 0.057 |
| extracted | 0.187 | 0.071 (attempt 3) | 0.353 |

Both auto-zero lines now rise in the last phase of the row before, which gives the stages 12.5 ns more to recover. With that timing the extracted preamplifier and latch give 0.109 mV at tt and 0.062 mV at ff_hot (`signoff sim signoff/vouscan.toml autozero --corner C`, both cells extracted). The operating point moved out of the autozero bench into benches/preamp_op.sp, which runs on the schematic, and the noise bench finds the preamplifier's switches by their connections, so both rows run on the extracted cells.

## 8 Limitations

The offset sigma of the extracted latch is 8.34 mV at ff_hot with 0.5 V inputs, above the 7 mV target, because the kit's mismatch model gives the narrow fingers of the regeneration pairs more spread than one wide device (doc/notes/latch-offset-area.md, section 5). The wiring triples the load of the regeneration nodes, so the decision at ss_cold takes 6.7 ns against 2.7 ns on the schematic, and the 3 ns target is missed there (doc/notes/latch-extracted-delay.md). The systematic offset of up to 3.4 mV comes mostly from the logic at the right end of the core. A cross-quad input pair in two rows would make the two nets of each pair mirror images and shorten every pair track, which addresses both.

Wiring on the preamplifier's stage outputs D1A to D2B slows their recovery within the auto-zero window, and the memory grows exponentially with that load. Part of the load comes from the capacitors themselves (6 to 7.5 fF of coupling between the plates beyond the MIM model on each output, and the bottom plate's capacitance to the substrate), which the schematic does not carry. The longer auto-zero of section 7 meets the limit with this layout; a layout with less load on the outputs would restore the margin (doc/notes/layout-preamp-output-load.md).
