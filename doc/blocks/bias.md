# Bias block, column sink and line driver

## 1 Design

The bias block (cells/bias.sch) holds two references. A constant-gm reference sets a unit current of 0.48 uA at tt: a unit NMOS diode (MN1, nfet_01v8 W 2 um L 4 um) and four identical units over a res_high_po source resistor (MN2A to MN2D, RREF) under a PMOS mirror (MP1, MP2). A start-up inverter on VNG (MS1, MS2) turns on MS3 while the reference is off and releases it once VNG has risen.

The unit current of the beta multiplier moves by -18% at ss_cold and +30% at ff_hot, because the resistor corner adds to its own temperature drift. The lines that set the pixel current, the preamplifier tails and the sink therefore come from a second reference, in which a follower (MR2) holds the V_GS of a wide lvt device (MR1, W 16 um L 1 um) across RVR. That V_GS falls at ff_hot about as fast as the low resistor corner and the temperature lower the resistor, so the current of 0.87 uA moves by less than 4% over the corners. Its loop has a zero-current state, and a 12 nA bleed from the beta multiplier (MP23) into the high-impedance node GR starts it. Its PMOS mirrors are pfet_01v8_lvt of W 4 um and L 4 um, which leave room for the 0.45 V across RVR at 1.62 V.

The lines are listed below with their sources. Every line has its own decoupling capacitor (cap_mim_m3_1).

| line | source | value at tt |
|---|---|---|
| VBN | sink unit diode (W 0.52 um L 6 um) fed from the V_GS over R reference | 0.813 V |
| VBC | weak nfet_01v8 diode, leaves about 0.2 V across the sink source | 0.871 V |
| VBP | pfet_01v8 W 2 um L 2 um diode, 5 uA from MN5 on the V_GS over R reference | 0.426 V |
| VCM | lvt diode near 0.5 V, buffered by a shunt regulator | 0.498 V |
| VCLAMP | long nfet_01v8 diode on a beta multiplier unit, shunt regulator with a divider from VDD in its feedback | 0.716 V |
| VLOAD | pixel amplifier replica held at 11 uA by a current loop | 1.112 V |
| VRST | input replica level raised through RRST | 0.689 V |
| VFB | diode copy of the pixel feedback device at about 50 nA | 1.025 V |
| VFEED | gate of 24 copies of the pixel's load-gate feed, servoed to carry about 1.4 nA | 32.6 mV below VLOAD |

The pixel lines come from a replica of the pixel amplifier. Two native devices in series (MN11A, MN11B, nfet_03v3_nvt W 1 um L 0.6 um), the upper one with its drain at VDD, feed the input copy (MN12A and MN12B, two nfet_01v8_lvt of W 0.8 um and L 0.18 um), whose gate gives SREP, the equilibrium SENSE level. MN15, one half of the input copy, compares half the stack current with MP11 and MP11B and drives the native gates. That node is VLOAD. A half-width native stack (MN16A, MN16B) keeps MN15's drain near SREP, so the comparison is not skewed by the short device's output conductance. MP11 gives 70% of the comparison current from the V_GS over R reference and MP11B 30% from the beta multiplier. The pixel runs below the replica at ss_cold, where its load gate sits up to 60 mV below VLOAD, and at ff_hot, where its output sits 50 mV above SENSE, and the beta multiplier share rises at ff_hot to make up for the second.

VRST is SREP plus the drop of one unit current across RRST. VFB is a diode copy of the pixel feedback device (MN14, nfet_01v8_lvt W 0.42 um L 1 um) on a node taken below SREP by a native diode (MN17) and RFB. The native drop falls with temperature and fast process while the feedback device's gate voltage rises, so the feedback conductance in the pixel stays within 1 to 8 nS.

VCM and VCLAMP each have a shunt regulator. A differential pair compares the line with its reference diode, and its mirror output drives six shunt units, which are copies of the mirror diode, against six pull-up (VCM) or pull-down (VCLAMP) units, which are copies of one half of the pair tail. The shunt gate then sits at the mirror diode's level in balance, and the buffer has no systematic offset at any corner. A res_high_po (RCM, RCL) between the mirror output and the diode sets the loop gain so that the pole at the shunt gates stays above the crossover set by the 7.6 pF on the line. VCM uses a PMOS pair and an NMOS shunt. VCLAMP uses an NMOS pair and a PMOS shunt, because a PMOS pair has no headroom at 0.8 V and 1.62 V. The reference of VCM is fed by two series pfet_01v8 (W 0.42 um L 8 um, gate at VSS), whose current grows with VDD and fast process and cancels the threshold drift of its diode.

VCLAMP must fall with the supply as the pixel output does between a clamp release and the next read, because the reading carries the difference of the two moves (doc/notes/bias-supply-rejection.md). The pixel output falls by 0.11 to 0.15 V/V over the corners (supply bench, schematic pixel and bias, sign-off run of commit 22ea8c1), mostly through the row lines, which are driven from the same supply. The VCLAMP pair therefore compares CLREF with the tap (CLFB) of a res_high_po divider from VDD to VCLAMP, RCLA (W 0.35 um L 576 um) over RCLB (W 0.35 um L 114 um). VCLAMP then settles below CLREF and moves by about -0.135 V/V in the supply bench's 50 mV step (-6.6 to -6.8 mV at the three corners), which lies between the pixel output's moves of -5.6 mV at ss_cold and -7.6 mV at tt with the load-gate feed. CLREF is a long nfet_01v8 diode (MN6, W 0.42 um L 12 um) on one beta multiplier unit (MP6), whose fall at ss_cold holds CLREF within 15 mV over the corners (scratch DC sweep of the bias block, doc/notes/bias-supply-rejection.md), so VCLAMP stays below 0.8 V at ss_cold (0.772 V in the supply bench of the same run; 0.813 V at the slow and hot crossing, doc/crossings.md), where the clamp switch must still pass it. The divider carries about 1.4 uA into the line, and three more pull-down units (MN44A to MN44C) take it away, so the shunt units keep their balance.

The column sink (cells/column_sink.sch) is a cascoded nfet_01v8 mirror. Its source is ten separate devices of W 0.52 um and L 6 um, each the size of the VBN diode, so that the ratio does not move with the corner through the narrow-width threshold shift. The long channel keeps its gm and noise low. The cascode is W 10 um L 1 um. The line driver (cells/line_driver.sch) is one inverter with a pfet_01v8 of W 4 um and an nfet_01v8 of W 2 um, both at L 0.15 um.

VFEED sets the gate of the pixel's load-gate feed M3, a native nfet_03v3_nvt in weak inversion. Twenty-four copies of M3 (MN23_1 to MN23_24) with their sources on VLOAD take about 1.4 nA, divided from a quarter-unit sink (MN22) by a wide PMOS diode (MP14) into two series PMOS (MP15A, MP15B). A pair (MN24 on the copies' drains, MN25 on VLOAD) with an lvt mirror (MP16, MP17) drives VFEED until the copies carry that current, so each pixel's M3 conducts 1.3 to 2.1 nS at zero V_DS over the corners. RFZ and CFZ place the loop's zero, and a clamp (MN27, MP18, MP19) lifts the copies' drains while VFEED is far below VLOAD at start-up (doc/notes/bias-feed-replica.md).

The schematics are hand-drawn xschem sources, each device with its size and reason beside it.

## 2 Ports

The ports below are in subcircuit order.

| cell | ports |
|---|---|
| bias | VDD VSS VRST VCLAMP VLOAD VFB VFEED VBN VBC VBP VCM |
| column_sink | COL VBN VBC VSS |
| line_driver | VDD VSS A Y |

## 3 Figures

The figures below come from the schematic, simulated by `signoff sim` at each sign-off corner with a scratch deck (lines, currents, impedances and sink) and benches/startup.sp (start-up). The sink's minimum COL is the voltage at which its current falls to 99% of its value at 0.6 V. The line impedance is the magnitude seen into the line with its decoupling, flat from 1 kHz to 1 MHz.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| beta multiplier unit current | 0.477 uA | 0.390 uA | 0.618 uA |
| V_GS over R reference current | 0.868 uA | 0.874 uA | 0.843 uA |
| bias block supply current | 35.8 uA | 32.8 uA | 40.2 uA |
| VRST | 0.689 V | 0.745 V | 0.632 V |
| VCLAMP | 0.716 V | 0.756 V | 0.701 V |
| VCLAMP slope against VDD | -0.174 V/V | -0.170 V/V | -0.169 V/V |
| VLOAD | 1.112 V | 1.233 V | 0.987 V |
| VFB | 1.025 V | 1.098 V | 0.929 V |
| VBN | 0.813 V | 0.853 V | 0.766 V |
| VBC | 0.871 V | 0.913 V | 0.823 V |
| VBP | 0.426 V | 0.197 V | 0.683 V |
| VCM | 0.498 V | 0.519 V | 0.466 V |
| preamplifier tail copy current | 4.93 uA | 5.12 uA | 4.55 uA |
| replica stack current | 11.1 uA | 10.6 uA | 11.8 uA |
| sink current at COL 0.6 V | 5.83 uA | 5.91 uA | 5.55 uA |
| sink minimum COL | 0.282 V | 0.276 V | 0.295 V |
| VCM impedance, up to 1 MHz | 5.4 kOhm | 6.2 kOhm | 5.5 kOhm |
| VCM impedance at 10 MHz | 2.7 kOhm | 2.3 kOhm | 3.0 kOhm |
| VCLAMP impedance, up to 1 MHz | 7.9 kOhm | 8.3 kOhm | 8.9 kOhm |
| VCLAMP impedance at 10 MHz | 2.6 kOhm | 2.2 kOhm | 2.8 kOhm |
| start-up time (startup.time_us), not reached | 161 us | 161 us | 161 us |

VRST was taken again from the settled chain's operating point in benches/startup.sp after RRST was shortened from 255 um to 10 um (doc/notes/bias-vrst-row-reset.md).

The line driver is unchanged from the first round. Into 100 fF from an input with 100 ps edges it has a delay of 0.13 and 0.18 ns (falling and rising output) at tt, 0.16 and 0.25 ns at ss_cold and 0.11 and 0.14 ns at ff_hot, with 10 to 90% edges of 0.18 to 0.45 ns.

A clamp charge of 5.4 fC drawn in 20 ns from VCM moves the line by 0.66, 0.60 and 0.73 mV at tt, ss_cold and ff_hot, and 200 ns later less than 10 uV remains (scratch deck, plain ngspice with the sign-off corner settings). The same charge moves VCLAMP by 0.71, 0.65 and 0.79 mV, and 200 ns later less than 6 uV remains (scratch deck under `signoff sim`).

A supply step of 50 mV between a pixel's clamp release and its next read shifts the reading by 0.381, 0.361 and 0.302 e-/mV at tt, ss_cold and ff_hot, the worse of a step up and a step down (row supply_rejection, benches/supply.sp, `signoff sim signoff/vouscan.toml supply --corner C`).

The operating points of the pixel on this block, at its loop equilibrium and under the row timing, are in the pixel datasheet (doc/blocks/pixel.md, section 4).

## 4 Start-up

benches/startup.sp ramps VDD from 0 in 1 us and releases rst_n at 21 us. A second bias block and pixel on a steady supply start at their operating point and run the same rows, and every bias line of the started block must stay within 1 mV of the second block's (supply, sink and tail currents within 1%) from 5 us before the release to the end of the run. The bench and its judgement of the pixel are described in the pixel datasheet (doc/blocks/pixel.md, section 6).

The bias lines are within those bounds 9.5 us (ff_hot) to 14.4 us (ss_cold) after the ramp starts, and 15.7 us at the slow and hot crossing (ss, 1.62 V, 70 C), so 5.3 us before the release at worst. At ss_cold and at the crossing one of them leaves its bound again for about 0.1 us after the release, while the presets open and the column line comes up. The start-up row is missed by the pixel at every corner (pixel datasheet, section 6).

## 5 Limitations

The bias block draws 35.8 uA at tt against a budget of about 6 uA. The pixel replica takes 16.6 uA of it, because it runs the pixel's own devices at the pixel's current, the 5 uA VBP branch is fixed by the preamplifier, and the two line buffers take 3.9 uA each.

The pixel current still moves by about 10% around 9.3 uA, because the pixel's load gate leakage at ss_cold and the forward-diode offset at ff_hot are not in the replica.

The pixel's load gate rests 3.7 mV (ff_hot) to 54 mV (ss_cold) below VLOAD at its equilibrium, because its feed carries only the junction leakage, and the replica does not include that offset. No mismatch run of the start-up bench has been made.
