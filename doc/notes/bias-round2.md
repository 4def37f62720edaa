# Bias block, second round

## 1 Changes

The second round moves the currents that the pixel and the preamplifier depend on off the beta multiplier, follows the pixel's new two-device load at 9.4 uA, lowers the sink's noise and gives VCM and VCLAMP low-impedance drivers.

A V_GS over R reference (MR1, MR2, RVR) now feeds the pixel replica, the preamplifier tail bias and the sink bias. The V_GS of a wide lvt device falls at ff_hot about as fast as the low resistor corner and the temperature lower RVR, so its current moves by less than 4% over the corners, against -18% and +30% for the beta multiplier. The loop is started by a 12 nA bleed from the beta multiplier into its high-impedance node.

The pixel's amplifier runs lower than the replica at ss_cold (its load gate sits up to 60 mV below VLOAD) and at ff_hot (its output sits 50 mV above SENSE), so 30% of the replica's comparison current still comes from the beta multiplier, which rises at ff_hot. The pixel current then holds within 10% of 9.3 uA.

## 2 Attempts

Each attempt is listed with the figure before and after. The figures come from the schematic under `signoff sim` (scratch deck, benches/startup.sp, benches/noise.py) unless a plain ngspice deck with the sign-off corner headers is named.

| row | attempt | before | after |
|---|---|---|---|
| pixel current (4.9 uA pixel) | replica and tail from the V_GS over R reference | 4.91, 3.22, 5.86 uA | 5.16, 4.19, 4.51 uA (scratch deck) |
| pixel current (9.4 uA pixel) | replica for the two-device load, all from the V_GS over R reference | | 8.63, 7.68, 6.99 uA (scratch deck) |
| pixel current (9.4 uA pixel) | 30% of the comparison current from the beta multiplier | 8.63, 7.68, 6.99 uA | 10.19, 8.38, 9.29 uA |
| preamplifier tail copy | MN5 on the V_GS over R reference | 4.94, 4.26, 6.02 uA | 4.93, 5.12, 4.55 uA |
| sink current | sink bias on the V_GS over R reference, one-piece source | 5.90, 5.62, 6.66 uA | 5.46, 8.92, 6.01 uA (narrow replica) |
| sink current | source in ten replica-sized units | 5.46, 8.92, 6.01 uA | 5.83, 5.91, 5.55 uA |
| follower and sink noise at tt | sink L from 4 um to 6 um | 3.65 e- | 3.41 e- (same netlists of the other blocks) |
| follower and sink noise | sink L 8 um | | rejected, minimum COL 0.305 V at ff_hot |
| VCM impedance at 1 kHz, tt | shunt regulator, RCM 160 um, 3.8 pF | 135 kOhm | 36 kOhm (scratch deck) |
| VCM impedance at 1 kHz, tt | RCM 1500 um | 36 kOhm | 4.6 kOhm, peaking to 10 kOhm near 3 MHz |
| VCM impedance at 1 kHz, tt | six units, RCM 1000 um, 7.6 pF | 36 kOhm | 5.4 kOhm, flat, 2.7 kOhm at 10 MHz |
| start-up at ff_hot | RRST 165 um (VRST 58 mV above the output) | | 128.1 us |
| start-up at ff_hot | RRST 230, 280, 255 um | 128.1 us | 86.0, 55.5, 65.4 us |

## 3 Integration

The benches of the whole channel were run on this bias block with the other blocks as they stood in the working tree. Their figures are listed below.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| follower and sink noise (noise bench, 70 C) | 3.80 e- | 3.83 e- | 4.11 e- |
| bias noise (noise bench, 70 C) | 1.00 e- | 0.95 e- | 1.15 e- |
| pixel loop phase margin | 107.4 deg | 106.8 deg | 112.4 deg |
| conversion gain at g1a | 55.6 uV/e- | | |
| column decisions wrong, decision time, power | 0, 175.9 ns, 171.0 uW | | |

## 4 Open points

The bias block draws 35.8 uA at tt against the 6 uA plan and the 20.5 uA of the first round. The pixel replica carries 16.6 uA of it, because the pixel's own current doubled and the replica must run the pixel's own devices at the pixel's current density. The two line buffers take 3.9 uA each.

VCM's low-frequency impedance of 5 to 7 kOhm is set by the buffer's loop gain, which is limited by the pole at the shunt gate. A lower value needs more shunt current or a larger decoupling capacitor.
