# Latch layout: systematic offset from unequal wiring

## 1 Failure

The first drawn latch passed DRC and LVS, but its extracted netlist decided a -5 mV input wrongly at every corner with its inputs at 0.5 V. With no mismatch, its switching point sat at -26.5 mV at tt (-23.8 mV at ss_cold, -22.6 mV at ff_hot) against 0 mV for the schematic.

## 2 Cause

The latch is sensitive to the balance of capacitance on its internal nodes. With the input pair in strong inversion, a difference of 0.1 fF between XP and XN moves the switching point by roughly 1 mV. The first layout ran every net on its own metal2 track in four channels, in no particular order, and gave XP 19.8 fF against 18.8 fF on XN and OP 34.7 fF against 30.0 fF on ON, with 4.7 fF from CLKB to OP and 0.8 fF to ON. Scratch copies of the extracted netlist that kept only some capacitors gave, at tt and 0.5 V: none 0.00 mV, only those on XP and XN -7.2 mV, only those on OP and ON +13.3 mV, only those between the two pairs -12.9 mV.

Two features of the drawing break the balance. A track nearer the row is crossed by the stubs of the track beyond it, so the two nets of a pair never share one channel on equal terms. A point feature on one side of the axis, such as a metal3 riser, sits over a device whose mirror image carries the same net in an ABBA row, not its partner.

## 3 Attempts

Every figure below is the switching point of the extracted latch with no mismatch, from the scratch offset testbench described in latch-offset-area.md, run with `signoff sim runs/latch/off_ex.toml lo --corner tt,ss_cold,ff_hot --at vcm=0.5,0.9 -j 1`. That scratch configuration is a copy of signoff/discriminator.toml with the scratch testbench. Each layout was rebuilt with `make layout`, passed DRC and LVS, and was extracted with `signoff extract signoff/discriminator.toml latch`.

The attempts are listed below in order, with the switching point in mV at 0.5 V and 0.9 V inputs.

| attempt | change | tt | ss_cold | ff_hot | kept |
|---|---|---|---|---|---|
| 1 | one track a net, risers beside the rows | -26.5 / -3.2 | -23.8 / -0.9 | -22.6 / -5.3 | no |
| 2 | regeneration quads nested in the input quad on one axis, pair tracks of equal length between supply tracks, mirrored track orders, pair risers over the regeneration quads | +5.0 / +1.7 | +4.6 / +0.6 | +5.0 / +2.4 | no |
| 3 | pair tracks change depth at the axis (twisted), 2 um of room at the axis for the crossings | -2.0 / -1.1 | -1.4 / -0.5 | -2.7 / -2.1 | no |
| 4 | output buffers beside the regeneration quads | -3.6 / -2.4 | -2.8 / -1.1 | -4.3 / -3.6 | no |
| 5 | output buffers after the core, pair risers over the logic | -10.1 / -4.1 | -8.2 / -1.7 | -11.4 / -7.0 | no |
| 6 | pair risers in mirrored zones outside the core, logic moved beyond the right zone | -1.9 / +2.1 | -2.6 / +1.3 | +0.3 / +3.4 | yes |
| 7 | supply tracks beside the pairs replaced by empty slots | -40.4 / -13.7 | -36.8 / -5.1 | -37.2 / -20.0 | no |

In attempt 5, the CLK and ONB tracks of the logic ended between the two pair risers and crossed only one of them. Attempt 7 lowered the pair capacitance by less than 1 fF and left OP with 2.3 fF to CLKB against 1.5 fF on ON.

## 4 Result

Attempt 6 is the drawn latch. Its systematic offset of up to 3.4 mV (ff_hot, 0.9 V) is below the random offset sigma of the same corner, and it is divided by the preamplifier's net gain of at least 10 before it reaches the column input. The remaining imbalance is mostly at OP and ON (41.5 fF against 40.0 fF), from the logic at the right end of the core. The next step is a cross-quad input pair, whose two nets are mirror images of each other, so that the wiring of XP can be drawn as the mirror of XN.
