# Discriminator layout datasheet

## 1 Design

The latch is drawn by one Magic Tcl script, layout/latch.tcl, which places the kit's device generators (magic::gencell sky130::...) in two rows and joins them with metal2 tracks and metal3 risers. `make layout` runs it in batch and saves build/latch.mag, which sign-off reads through signoff/discriminator.toml. The preamplifier is not drawn yet, so the configuration holds the latch alone.

The PMOS row sits in one n-well inside an n-tap ring, and the NMOS row inside a p-tap ring below it. Every net leaves a device on a metal1 stub to a metal2 track in one of four channels, listed below from top to bottom.

| channel | place | carries |
|---|---|---|
| A | above the PMOS row | PMOS sources and drains |
| B | below the PMOS row | PMOS gates |
| C | above the NMOS row | NMOS gates |
| D | below the NMOS row | NMOS sources and drains |

PMOS gates face down and NMOS gates face up, so that no stub of a gate crosses a stub of a diffusion. A net that reaches more than one channel is joined by one metal3 riser. The cell measures 56.8 by 46.0 um (2614 um2), and Magic extracts 273 fF of wiring capacitance in all.

## 2 Floorplan and matching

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

## 3 Guard rings and substrate

The n-tap ring around the PMOS row and the p-tap ring around the NMOS row are drawn on li1 with contacts along every side, stopping 0.48 um short of the corners as in the kit's own rings. Each ring carries mcon and metal1 on its two vertical sides and reaches VDD or VSS by a stub at its left side. No n-diffusion lies more than 15 um from a p-tap (Magic rule LU.2). The substrate is tied only to VSS.

## 4 Ports

Every port is labelled on its metal2 track in the top cell, in the order of the schematic's subcircuit, as listed below.

| order | port | channel | use |
|---|---|---|---|
| 1 | VDD | A | power |
| 2 | VSS | D | ground |
| 3 | INP | B | signal |
| 4 | INN | B | signal |
| 5 | CLK | B | signal |
| 6 | Q | A | signal |
| 7 | QB | A | signal |

## 5 Verification

`make layout && signoff run signoff/discriminator.toml` ends in SIGNOFF PASS, with the checks listed below.

| check | result |
|---|---|
| DRC, KLayout deck and Magic full rules | 0 errors |
| LVS, Magic and netgen | match, ports in order |
| extraction | parasitics "c", 273 fF of wiring |
| latch_wrong | 0 wrong decisions at every corner and input level |
| latch_delay (at most 10 ns) | 6.70 ns worst, ss_cold at 0.5 V |
| latch_delay_target (stretch, at most 3 ns) | missed at ss_cold |
| fault latch_regeneration_gate_crossed | caught by lvs:latch |

Antenna and density rules are not run. The row bench, benches/latch.sp, drives INP and INN through 5 kOhm each at a common mode of 0.5 V and 0.9 V, clocks the latch twice with 200 ps edges through 300 Ohm, and reverses a 5 mV difference between the two decisions, so that each decision must overturn the state that the SR latch holds.

The decision delay from the extracted latch is listed below (ns), from `signoff run signoff/discriminator.toml`.

| input level | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.5 V | 2.55 | 6.70 | 1.54 |
| 0.9 V | 2.57 | 6.07 | 1.67 |

The offset of the latch alone is listed below (mV). The sigma and mean are taken over 30 fixed-seed mismatch samples, and the systematic offset is the switching point of the extracted layout with no mismatch. All come from the scratch testbench of doc/notes/latch-offset-area.md, bisecting over +-80 mV.

| figure | tt 0.5 V | tt 0.9 V | ss_cold 0.5 V | ss_cold 0.9 V | ff_hot 0.5 V | ff_hot 0.9 V |
|---|---|---|---|---|---|---|
| sigma, schematic | 4.75 | 2.63 | 4.06 | 3.41 | 4.62 | 2.25 |
| systematic, extracted | -1.9 | +2.1 | -2.6 | +1.3 | +0.3 | +3.4 |
| sigma, extracted | 9.73 | 3.61 | 9.68 | 3.25 | 8.34 | 4.11 |
| mean, extracted | +1.65 | +3.71 | +0.89 | +2.46 | +3.73 | +5.39 |

With 0.7 V inputs the extracted sigma is 5.74 mV at tt, 4.48 mV at ss_cold and 5.85 mV at ff_hot.

With the extracted latch in a scratch copy of the column configuration, the autozero bench gives an auto-zero memory of 0.0146 mV at tt, the same as with the schematic latch (`signoff sim runs/latch/vouscan_latch.toml autozero --corner tt -j 1`, with and without --schematic).

## 6 Limitations

The offset sigma of the extracted latch is 8.3 to 9.7 mV with 0.5 V inputs, above the 7 mV target, while it is 4.5 to 5.9 mV with 0.7 V inputs and 3.3 to 4.1 mV with 0.9 V inputs. A clamp level of at least 0.7 V at the preamplifier output keeps the drawn latch within the target. At 0.5 V the high overdrive of the input pair lets the mismatch of the regeneration pairs through, and the kit's mismatch model gives their narrow fingers more spread than one wide device (doc/notes/latch-offset-area.md, section 5). The wiring triples the load of the regeneration nodes, so the decision at ss_cold takes 6.7 ns against 2.7 ns on the schematic, and the 3 ns target is missed there (doc/notes/latch-extracted-delay.md). The systematic offset of up to 3.4 mV comes mostly from the logic at the right end of the core. A cross-quad input pair in two rows would make the two nets of each pair mirror images and shorten every pair track, which addresses both.
