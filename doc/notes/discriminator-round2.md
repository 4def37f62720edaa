# Discriminator, second design round

## 1 Design

The second round replaces the cross-coupled loads of the two-stage preamplifier, whose gain fell to 4 to 6 in the noise bench's operating point at 70 C. The preamplifier now has three pfet_01v8_lvt stages in weak inversion with res_high_po loads, each stage output stored on a coupling capacitor. The inner clamps return to a local level VCL instead of VCM. The latch input pair grows from 1.5 / 1 um to 4 / 1 um and the regeneration devices double in area. The block datasheet (doc/blocks/discriminator.md) lists every device and its reason. The schematics were written by the discriminator generator of that round, and a scratch deck wrote the variants tried below from it.

The preamplifier draws about 23 uA with the ideal 5 uA VBP of the testbench: 10 uA in stage 1, 5 uA in each of stages 2 and 3 and 2.5 uA for VCL.

## 2 Attempts

Each attempt below was judged on the rows it targets, with the corner named. The variants are in a scratch folder (v_NAME), and their logs are in a scratch folder*.

The table below lists the attempts in order.

| attempt | change | rows and figures |
|---|---|---|
| 1 (a, c, d) | three stages, diode loads at a quarter of the branch current plus sinks, pfet pairs 20 / 1 to 40 / 0.5 | gain at 70 C 2.5 to 10, the lvt pair had 0.14 V across it and the diode gm per current matched the pair's |
| 2 (f, g, i) | sinks take seven eighths, pair bulk at VDD, sinks as unit devices | gain at 70 C 40 to 44 at every corner, autozero 0.96 mV at tt (starved outputs slew back at 0.3 uA) |
| 3 (k, l, n) | smaller inner stages, catch devices, inner clamps to VCL | autozero 0.05 / 0.27 / 0.01 mV (tt / ss_cold / ff_hot) |
| 4 (o, q) | larger diode share in stages 2 and 3 | autozero 0.057 / 0.056 / 0.018 mV, gain 34 to 38, offset sigma at ff_hot 1.4 mV over 8 samples (gain 15 to 100 across samples) |
| 5 (u, w) | res_high_po loads, two and then three stages | two stages gain 12 to 17 at 70 C, three stages 53 to 89, autozero 0.037 / 0.013 / 0.013 mV, offset sigma at ff_hot 0.87 mV over 10 samples |
| 6 (x, final) | latch input pair 4 / 1 um, regeneration devices doubled | offset sigma at ff_hot 0.59 mV over 10 samples |

## 3 Figures

The figures of the final design are in section 5 of the datasheet. The figures of the first round are listed below for comparison.

| figure | first round (tt / ss_cold / ff_hot) | second round (tt / ss_cold / ff_hot) |
|---|---|---|
| offset sigma, 30 samples (mV) | 1.02 / 0.56 / 2.91 | 0.267 / 0.104 / 0.546 |
| auto-zero memory (mV) | 0.090 / 0.033 / 0.365 | 0.038 / 0.012 / 0.021 |
| preamplifier gain at 70 C, noise bench | 5.7 / 4.3 / 4.3 | 51.4 / 64.1 / 38.1 |
| enc_preamplifier_e | 19.9 / 23.8 / 24.0 | 4.03 / 3.74 / 4.82 |
| enc_e, whole column at 70 C | 29.0 / 31.7 / 32.9 | 11.0 / 9.9 / 13.0 |

The enc_e of the second round also contains the pixel's own second-round changes, which were in the working tree when the noise bench ran.

## 4 Open rows

The offset stretch of 0.5 mV is met at tt and ss_cold and missed at ff_hot by 0.046 mV, after three attempts aimed at that corner (4, 5 and 6 above). The gain there is the lowest of the three corners (34 in the transient at 70 C), and the remaining spread comes mostly from the latch and the clamp release. The preamplifier noise of about 4 to 5 e- is above the 2 e- design budget, although the column's enc_e is 10 to 13 e-.
