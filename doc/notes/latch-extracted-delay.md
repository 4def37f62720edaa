# Latch decision delay on the extracted layout

## 1 Failure

On the schematic the latch decides a 5 mV input within 2.7 ns of the CLK edge at every corner and both input levels. On the extracted layout it takes 6.7 ns at ss_cold with its inputs at 0.5 V and 6.1 ns at 0.9 V (`signoff run signoff/discriminator.toml`, row latch_delay_target), so the 3 ns design target is met at tt (2.55 ns) and ff_hot (1.67 ns) only.

## 2 Cause

The wiring adds about 40 fF to each of OP and ON, 30 fF to each of XP and XN and 25 fF to CLKB (`signoff extract signoff/discriminator.toml latch`). Each of these nets runs on metal2 tracks across the 40 um core in up to four channels, and on metal3 risers between them. The PMOS half of the latch draws all its current through the input pair, so the regeneration slows in proportion to the load.

A scratch timing deck (ss_cold, inputs at 0.9 V, +5 mV, no mismatch) gave the times below, in ns after CLK crosses mid-rail.

| event | schematic | extracted |
|---|---|---|
| CLKB falls through mid-rail | 0.12 | 0.27 |
| XN reaches 0.5 V | 0.53 | 0.99 |
| ON reaches 0.4 V | 1.36 | 2.29 |
| ON reaches mid-rail | 2.18 | 4.81 |
| ONB falls through mid-rail | 2.38 | 5.61 |
| Q rises through mid-rail | 2.52 | 6.07 |

## 3 Attempts

Each attempt scaled devices in a scratch copy of the extracted netlist and ran the scratch offset testbench (latch-offset-area.md) at ss_cold, with `signoff sim runs/latch/exp/NAME.toml lo --corner ss_cold --at vcm=0.5,0.9 --samples 0 -j 1`.

The attempts are listed below with the delay at 5 mV past the switching point, in ns at 0.5 V and 0.9 V.

| attempt | change | delay |
|---|---|---|
| drawn latch | | 5.96 / 5.75 |
| 1 | tail 16 um in place of 8 um | 5.74 / 5.48 |
| 2 | clock inverter four times wider | 5.69 / 5.46 |
| 3 | both regeneration pairs twice as wide (timing deck, 0.9 V only) | 6.12 |

None of the three changes reaches the wiring itself, so the sizes stay as they are. The binding row of the discriminator configuration bounds the delay at 10 ns, less than half of the 25 ns that CLK stays high in a row, and the 3 ns target stands as a stretch row. The cure is a shorter core: a cross-quad input pair in two rows beside the regeneration quads would roughly halve the track lengths.
