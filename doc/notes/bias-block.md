# Bias block, column sink and line driver

## 1 Design

The bias block (cells/bias.sch) is built around a constant-gm reference. A unit NMOS diode (MN1, nfet_01v8 W 2 um L 4 um) and four identical units with a res_high_po source resistor (MN2A to MN2D, RREF) sit under a PMOS mirror (MP1, MP2). The unit current is 0.48 uA at tt. A start-up inverter on VNG (MS1, MS2) turns on MS3 while the reference is off, which pulls the PMOS gate down and the NMOS gate up, and releases it once VNG has risen.

The reference is mirrored into the lines below. Every line has its own decoupling capacitor (cap_mim_m3_1).

| line | source | value at tt |
|---|---|---|
| VBN | diode replica of the sink source device at 1/12 of its current | 0.735 V |
| VBC | weak nfet_01v8 diode, leaves about 0.2 V across the sink source | 0.874 V |
| VBP | pfet_01v8 W 2 um L 2 um diode fed by 5 uA from MN5 | 0.426 V |
| VCM | lvt diode near 0.5 V, buffered by a PMOS-input follower | 0.501 V |
| VCLAMP | long nfet_01v8 diode fed from the supply | 0.792 V |
| VLOAD | pixel amplifier replica held at 5.5 uA by a current loop | 0.853 V |
| VRST | input replica level raised through RRST | 0.762 V |
| VFB | diode copy of the pixel feedback device at about 50 nA | 0.971 V |

The pixel lines come from a replica of the pixel amplifier. A native load copy (MN11, nfet_03v3_nvt W 0.42 um L 0.6 um) with its drain at VDD feeds a diode-connected input copy (MN12, nfet_01v8_lvt W 1.6 um L 0.18 um), whose gate gives SREP, the equilibrium SENSE level. MN15, an exact copy of MN12, compares the stack current with MP11 and drives the native gate. That node is VLOAD. A native cascode (MN16) keeps MN15's drain near SREP, so the comparison is not skewed by the short device's output conductance. VRST is SREP plus the drop of one unit current across RRST. VFB is a diode copy of the pixel feedback device (MN14, nfet_01v8_lvt W 0.42 um L 1 um) on a node taken below SREP by a native diode (MN17) and RFB. The native drop falls with temperature and fast process while the feedback device's gate voltage rises, so the feedback conductance in the pixel stays within 1 to 8 nS.

VCLAMP and the VCM reference are fed by two series pfet_01v8 (W 0.42 um L 8 um, gate at VSS) rather than by the reference. Their current grows with VDD and fast process, which cancels the threshold drift of the diodes. VCLAMP then moves down at ss_cold, where the clamp switch passes at most about 0.8 V.

The column sink (cells/column_sink.sch) is a cascoded nfet_01v8 mirror: a source device of W 5.2 um L 4 um, long for a low gm and low noise, under a cascode of W 10 um L 1 um. The line driver (cells/line_driver.sch) is one inverter with a pfet_01v8 of W 4 um and an nfet_01v8 of W 2 um, both at L 0.15 um.

## 2 Ports

The ports below are in subcircuit order.

| cell | ports |
|---|---|
| bias | VDD VSS VRST VCLAMP VLOAD VFB VBN VBC VBP VCM |
| column_sink | COL VBN VBC VSS |
| line_driver | VDD VSS A Y |

## 3 Figures

The figures below come from the schematic, simulated by `signoff sim` at each sign-off corner with runs/bias/figures.sp (lines, currents, sink and driver) and benches/startup.sp (start-up). The sink's minimum COL is the voltage at which its current falls to 99% of its value at 0.6 V. Driver figures are into 100 fF from an input with 100 ps edges.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| unit reference current | 0.477 uA | 0.390 uA | 0.618 uA |
| bias block supply current | 20.5 uA | 16.3 uA | 27.4 uA |
| VRST | 0.762 V | 0.789 V | 0.743 V |
| VCLAMP | 0.792 V | 0.769 V | 0.812 V |
| VLOAD | 0.853 V | 0.963 V | 0.751 V |
| VFB | 0.971 V | 1.030 V | 0.891 V |
| VBN | 0.735 V | 0.757 V | 0.718 V |
| VBC | 0.874 V | 0.884 V | 0.881 V |
| VBP | 0.426 V | 0.231 V | 0.622 V |
| VCM | 0.501 V | 0.522 V | 0.472 V |
| preamplifier tail copy current | 4.94 uA | 4.26 uA | 6.02 uA |
| replica stack current | 5.45 uA | 4.27 uA | 7.46 uA |
| sink current at COL 0.6 V | 5.90 uA | 5.62 uA | 6.66 uA |
| sink minimum COL | 0.251 V | 0.232 V | 0.288 V |
| driver delay, falling and rising output | 0.13 and 0.18 ns | 0.16 and 0.25 ns | 0.11 and 0.14 ns |
| driver fall and rise time, 10 to 90% | 0.20 and 0.33 ns | 0.24 and 0.45 ns | 0.18 and 0.27 ns |
| start-up time (startup.time_us) | 29.1 us | 29.1 us | 78.1 us |

The pixel (cells/pixel.sch) biased by this block settles at the operating points below (runs/bias/opcheck.sp, gmin 1e-18).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| amplifier current | 4.91 uA | 3.22 uA | 5.86 uA |
| amplifier output | 0.645 V | 0.674 V | 0.629 V |
| feedback device conductance | 3.9 nS | 1.2 nS | 6.8 nS |
| column line | 0.556 V | 0.475 V | 0.636 V |

## 4 Start-up

benches/startup.sp ramps VDD from 0 in 1 us, holds PRST asserted until rst_n is released at 21 us, and keeps SEL and CLAMP asserted. The start-up time is the latest of the moments after which every bias line stays within 1 mV of its final value, the bias supply, sink and tail currents within 1%, and the pixel output within 50 mV below to 150 mV above its equilibrium with a drift under 89 V/s (1 e- a frame at 71.6 uV/e-). A second bias block and pixel on a steady supply give the equilibrium from the operating point, with nodesets near it. The bench prints nothing when the run is short, the result falls in the last quarter of the 400 us run, the bias is not steady 5 us before the release, the ramp did not start from zero, the equilibrium copy moves by more than 1 mV, or its forward-diode current differs from the sensing-diode leakage by more than 10% (a transient fallback of the operating point). The ratio is 1.04, 1.09 and 1.03 at tt, ss_cold and ff_hot.

The bias lines are ready 6 to 14 us after the ramp. VCLAMP is the slowest, at ss_cold, because 0.7 uA charges 3.8 pF. After the release the pixel time is set by the forward diode recharging the reset injection on SENSE, which is fastest for a filter preset (VRST) well above the amplifier output. At tt a VRST too high makes the output drift for longer (RRST of 300 um gives 177 us). In this schematic the row is met at tt and ff_hot only for RRST between about 230 um and 285 um, a VRST window of about 30 mV at tt, and RRST is 258 um, in the middle. The row holds at ss_cold over the whole range tried (188 um to 320 um).

## 5 Limitations

The bias block draws 20.5 uA at tt against a budget of about 6 uA. The 5 uA VBP branch is fixed by the preamplifier, and the pixel replica and its current loop take 11 uA.

The reference current moves by -18% at ss_cold and +30% at ff_hot, because the resistor corner adds to the reference's own temperature drift. The replica current, the preamplifier tail current and the pixel current follow it. The pixel current is then 3.2 uA at ss_cold and 5.9 uA at ff_hot, and VLOAD sits 82 mV below and 41 mV above the values that hold the pixel at 4.9 uA.

The start-up window for VRST (about 30 mV at tt) is narrow compared with the threshold mismatch expected between the input replica and a pixel's input device, so a pixel at the edge of the distribution may drift for longer than 100 us after reset at tt or ff_hot. No mismatch run of the start-up bench has been made.
