# Discriminator, third design round

## 1 Design

The third round rebuilds the preamplifier on the topology that the specification's scope fixes: two stages of diode-loaded differential pairs, capacitively coupled, with output auto-zero. The three resistor-loaded stages of the second round are gone. The first-stage clamps have their own port (AZ1) and open one phase before the inner and latch-input clamps (AZ2), and every clamp level is decoupled. The block datasheet (doc/blocks/discriminator.md) lists every device with its reason, the operating point and the figures.

## 2 Choice of arrangement

Two arrangements fit at 1.62 V (Vouscan column read-out channel: architecture, section 5). One first stage of the PMOS arrangement, a pfet_01v8_lvt pair (W 8 um, L 0.5 um) over nfet_01v8_lvt diodes of W 0.42 um, was simulated in a scratch deck with an ideal 7.5 uA tail and its gates at 0.7 V. The table below gives its differential gain and the voltage left for its tail.

| load L (um) | gain tt | gain ss_cold | gain ff_hot | tail V_SD at ss_cold (V) | pair V_SD at ss_cold (V) |
|---|---|---|---|---|---|
| 2 | 2.53 | 2.70 | 2.35 | 0.27 | 0.43 |
| 4 | 2.97 | 3.37 | 1.95 | 0.26 | 0.27 |
| 8 | 0.43 | 0.85 | 0.15 | 0.22 | 0.07 |

A longer diode raises its V_GS until the pair leaves saturation, so the stage gain stays below 3.4, two stages give at most about 11 before any coupling division, and a tail copied from VBP needs about 0.33 V of V_DSAT at ss_cold against 0.26 V available. The NMOS arrangement, an nfet_01v8_lvt pair over pfet_01v8_lvt diodes, gives a stage gain of 4.9 to 5.3 in the column at every corner with its clamp level at 0.76 to 0.86 V (scratch deck, 1 mV step on the discriminator testbench), and was chosen.

## 3 Attempts

Each attempt below was judged on the rows it targets, with the corner named. The first three failures have their own notes.

| attempt | change | rows and figures |
|---|---|---|
| 1 | CC2 at 14 x 14 um, lvt clamps, tails of W 2 um L 2 um | autozero 0.366 mV at tt; tail margin 0.094 V at ss_cold and 0.062 V at ff_hot (discriminator-stage2-recovery.md, discriminator-tail-headroom.md) |
| 2 | CC2 at 8 x 8 um, tails of W 4 um L 1 um, levels at a quarter of VBP | autozero 0.029 mV at tt, 0.298 mV at ss_cold (discriminator-clamp-weak-inversion.md) |
| 3 | native first- and second-stage clamps, two-finger input pairs | autozero 0.017 / 0 / 0.040 mV, offset sigma 0.46 / 0.41 / 0.68 mV, enc 14.5 / 13.4 / 16.4 e- (tt / ss_cold / ff_hot) |

## 4 Open rows

The offset stretch of 0.5 mV is missed at ff_hot (0.682 mV) with the landed latch, whose input pair is 4 / 1 um. Multiplied by the net gain of about 19, the residual is about 13 mV at the latch inputs, which is the size of the latch's own offset. With only the latch's input pair enlarged to 8 / 2 um in a scratch copy of the latch netlist, the sigma at ff_hot was 0.737 mV over 30 samples (scratch configuration, offset bench), so the input pair is not the main share and the regeneration pairs or the kickback are. A latch of about 7 mV sigma would give about 0.4 mV. The noise stretch of 15 e- is met narrowly at tt (14.5 e-) and missed at ff_hot (16.4 e-). The pixel's own thermal noise (10.9 to 12.8 e-) dominates, and the preamplifier adds 6.7 to 7.6 e-, mostly the thermal noise of the first-stage pair over the 125 ns from the inner clamps' release to the latch.
