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
| VCLAMP | long nfet_01v8 diode on a beta multiplier unit, shunt regulator with a divider from VDD in its feedback | 0.757 V |
| VLOAD | pixel amplifier replica held at 11 uA by a current loop | 1.112 V |
| VRST | input replica level raised through RRST | 0.689 V |
| VFB | diode copy of the pixel feedback device at about 50 nA | 0.999 V |

The pixel lines come from a replica of the pixel amplifier. Two native devices in series (MN11A, MN11B, nfet_03v3_nvt W 1 um L 0.6 um), the upper one with its drain at VDD, feed the input copy (MN12A and MN12B, two nfet_01v8_lvt of W 0.8 um and L 0.18 um), whose gate gives SREP, the equilibrium SENSE level. MN15, one half of the input copy, compares half the stack current with MP11 and MP11B and drives the native gates. That node is VLOAD. A half-width native stack (MN16A, MN16B) keeps MN15's drain near SREP, so the comparison is not skewed by the short device's output conductance. MP11 gives 70% of the comparison current from the V_GS over R reference and MP11B 30% from the beta multiplier. The pixel's load gate is refreshed from VLOAD in every row together with the reset of SENSE, so the pixel sits at the replica's own operating point at the end of every reset and carries 11.4 to 11.8 uA over the corners (pixel datasheet, section 4). MP11B's share of the comparison current rises at ff_hot with the beta multiplier's unit current.

VRST is SREP plus the drop of one unit current across RRST. VFB is a diode copy of the pixel feedback device (MN14, nfet_01v8_lvt W 0.42 um L 1 um) on a node taken below SREP by a native diode (MN17, W 0.42 um L 0.5 um) and RFB (W 0.35 um L 430 um) on one unit current. The native drop falls with temperature and fast process, and the resistor drop rises at ff_hot with the beta multiplier's current, so the feedback device in the pixel conducts 2.8, 2.4 and 2.0 nS at tt, ss_cold and ff_hot (scratch operating point of the pixel with RST asserted). With MN17 at L 0.6 um and RFB at 200 um it conducted 6.3, 1.4 and 21 nS, and the filter node followed the reset's release step within a frame at ff_hot (the note Load-gate refresh in every row, section 4).

VCM and VCLAMP each have a shunt regulator. A differential pair compares the line with its reference diode, and its mirror output drives six shunt units, which are copies of the mirror diode, against six pull-up (VCM) or pull-down (VCLAMP) units, which are copies of one half of the pair tail. The shunt gate then sits at the mirror diode's level in balance, and the buffer has no systematic offset at any corner. A res_high_po (RCM, RCL) between the mirror output and the diode sets the loop gain so that the pole at the shunt gates stays above the crossover set by the 7.6 pF on the line. VCM uses a PMOS pair and an NMOS shunt. VCLAMP uses an NMOS pair and a PMOS shunt, because a PMOS pair has no headroom at 0.8 V and 1.62 V. The reference of VCM is fed by two series pfet_01v8 (W 0.42 um L 8 um, gate at VSS), whose current grows with VDD and fast process and cancels the threshold drift of its diode.

VCLAMP must fall with the supply as the pixel output does between a clamp release and the next read, because the reading carries the difference of the two moves (the note Clamp level and pixel output moved apart under a supply step). The pixel output falls by 4.2 mV at ss_cold, 6.3 mV at tt and 5.8 mV at ff_hot for the supply bench's 50 mV step, mostly through the row lines, which are driven from the same supply (supply bench, runs r3_supply_C). The VCLAMP pair therefore compares CLREF with the tap (CLFB) of a res_high_po divider from VDD to VCLAMP, RCLA (W 0.35 um L 588 um) over RCLB (W 0.35 um L 102 um). VCLAMP then settles below CLREF and moves by -5.3 to -5.6 mV in the same step, between the pixel output's moves at the three corners. The refreshed load gate made the output follow the supply less than with the continuous feed, because the load gate's dummy rests with its gate on RSTB at VDD and couples a supply step onto the floating load gate, so the divider's ratio is smaller than before (RCLA 576 um, RCLB 114 um). CLREF is a long nfet_01v8 diode (MN6, W 0.42 um L 12 um) on one beta multiplier unit (MP6), whose fall at ss_cold holds CLREF within 15 mV over the corners, so VCLAMP stays below 0.8 V at ss_cold (0.789 V in the supply bench), where the clamp switch must still pass it. The divider carries about 1.4 uA into the line, and three more pull-down units (MN44A to MN44C) take it away, so the shunt units keep their balance.

The column sink (cells/column_sink.sch) is a cascoded nfet_01v8 mirror. Its source is ten separate devices of W 0.52 um and L 6 um, each the size of the VBN diode, so that the ratio does not move with the corner through the narrow-width threshold shift. The long channel keeps its gm and noise low. The cascode is W 10 um L 1 um. The line driver (cells/line_driver.sch) is one inverter with a pfet_01v8 of W 4 um and an nfet_01v8 of W 2 um, both at L 0.15 um.

The schematics are hand-drawn xschem sources, each device with its size and reason beside it.

## 2 Ports

The ports below are in subcircuit order.

| cell | ports |
|---|---|
| bias | VDD VSS VRST VCLAMP VLOAD VFB VBN VBC VBP VCM |
| column_sink | COL VBN VBC VSS |
| line_driver | VDD VSS A Y |

## 3 Figures

The figures below come from the schematic, simulated by `signoff sim` at each sign-off corner with a scratch deck (lines, currents, impedances and sink) and benches/startup.sp (start-up). The sink's minimum COL is the voltage at which its current falls to 99% of its value at 0.6 V. The line impedance is the magnitude seen into the line with its decoupling, flat from 1 kHz to 1 MHz.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| beta multiplier unit current | 0.477 uA | 0.390 uA | 0.618 uA |
| V_GS over R reference current | 0.868 uA | 0.874 uA | 0.843 uA |
| bias block supply current | 37.1 uA | 34.0 uA | 41.6 uA |
| VRST | 0.689 V | 0.745 V | 0.632 V |
| VCLAMP | 0.757 V | 0.789 V | 0.749 V |
| VCLAMP slope against VDD | -0.129 V/V | -0.126 V/V | -0.125 V/V |
| VLOAD | 1.112 V | 1.233 V | 0.987 V |
| VFB | 0.999 V | 1.113 V | 0.843 V |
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
| start-up time (startup.time_us) | 14.8 us | 29.8 us | 10.0 us |

VRST was taken again from the settled chain's operating point in benches/startup.sp after RRST was shortened from 255 um to 10 um (the note on VRST under the row reset). The supply current, VCLAMP, its slope, VFB and VLOAD were taken again on the present block from a DC sweep of the bias block alone (scratch deck, start-up file of `signoff sim` at each corner), and the start-up time from `signoff sim signoff/vouscan.toml startup --corner C --out runs/r3_startup_C -j 1`. Removing the VFEED replica lowered the supply current by 0.3 uA, and VLOAD and VRST moved by less than 0.2 mV.

The line driver is unchanged from the first round. Into 100 fF from an input with 100 ps edges it has a delay of 0.13 and 0.18 ns (falling and rising output) at tt, 0.16 and 0.25 ns at ss_cold and 0.11 and 0.14 ns at ff_hot, with 10 to 90% edges of 0.18 to 0.45 ns.

A clamp charge of 5.4 fC drawn in 20 ns from VCM moves the line by 0.66, 0.60 and 0.73 mV at tt, ss_cold and ff_hot, and 200 ns later less than 10 uV remains (scratch deck, plain ngspice with the sign-off corner settings). The same charge moves VCLAMP by 0.71, 0.65 and 0.79 mV, and 200 ns later less than 6 uV remains (scratch deck under `signoff sim`).

A supply step of 50 mV between a pixel's clamp release and its next read shifts the reading by 0.341, 0.311 and 0.196 e-/mV at tt, ss_cold and ff_hot, the worse of a step up and a step down (row supply_rejection, benches/supply.sp, `signoff sim signoff/vouscan.toml supply --corner C --out runs/r3_supply_C -j 1`, extracted discriminator). With the divider of the continuous feed (RCLA 576 um, RCLB 114 um) the refreshed pixel gave 0.206, 0.587 and 0.368 e-/mV (runs r2_supply_C).

The operating points of the pixel on this block, at its loop equilibrium and under the row timing, are in the pixel datasheet, section 4.

## 4 Start-up

benches/startup.sp ramps VDD from 0 in 1 us and releases rst_n at 21 us. A second bias block and pixel on a steady supply start at their operating point and run the same rows, and every bias line of the started block must stay within 1 mV of the second block's (supply, sink and tail currents within 1%) from 5 us before the release to the end of the run. The bench and its judgement of the pixel are described in the pixel datasheet, section 6.

The bias lines are within those bounds 9.5 us (ff_hot) to 14.4 us (ss_cold) after the ramp starts, and 15.7 us at the slow and hot crossing (ss, 1.62 V, 70 C), so 5.3 us before the release at worst. At ss_cold and at the crossing one of them leaves its bound again for about 0.1 us after the release, while the presets open and the column line comes up. The start-up row is met at every corner (pixel datasheet, section 6).

## 5 Limitations

The bias block draws 37.1 uA at tt against a budget of about 6 uA. The pixel replica takes 16.6 uA of it, because it runs the pixel's own devices at the pixel's current, the 5 uA VBP branch is fixed by the preamplifier, and the two line buffers take 3.9 uA each.

The pixels' refresh takes the charge of their load-gate switch and its dummy from VLOAD in every row. Under the gain bench VLOAD sits 0.46 mV (tt) to 0.75 mV (ff_hot) above its operating point. A VLOAD shared by many columns carries the sum of their rows and needs a lower impedance than the present replica loop gives. No mismatch run of the start-up bench has been made.
