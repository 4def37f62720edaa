# Discriminator datasheet

## 1 Design

The discriminator is an auto-zeroed three-stage preamplifier (cell preamp) followed by a StrongARM latch with an SR hold latch (cell latch). The input capacitor CIN couples the column line IN to the gate G1A of the first stage. The reference capacitor CREF couples node REF, which is switched to THRH while THR is high and to THRL while THRB is high, to gate G1B. Every stage is a pfet_01v8_lvt differential pair in weak inversion, with its bulk at VDD, a tail of 5 uA copies of VBP and res_high_po loads to VSS. Coupling capacitors link each stage to the next and the last stage to the latch inputs. The schematics are written by cells/generators/preamp.py and cells/generators/latch.py, which share the writer in cells/generators/schematic.py.

The load resistors drop about 0.5 V at the branch current, so the gain of a stage is close to that drop divided by n Ut, about 8 for the first stage. The drop is a ratio of resistances times a voltage, because VBP comes from a constant-gm reference with a res_high_po resistor, so the gain holds over corners. A resistive load cannot starve, so a stored output offset of tens of millivolts leaves the gain unchanged.

While AZ is high, G1A and G1B are clamped to VCM, and the inner gates G2A to G3B and the latch inputs (OUTP, OUTN) are clamped to VCL. Each stage output offset is then stored on the capacitor that follows it, and no stage is closed in feedback. When AZ falls, all eight clamps open together. At the latch instant, G1A has moved by the fall of IN and G1B by THRL - THRH, so OUTP rises above OUTN exactly when the fall of IN exceeds THRH - THRL.

VCL is a local level near VCM, made by a 2.5 uA copy of VBP into a diode-connected nfet_01v8_lvt. The inner clamps return to it so that the recovery current of the stages after a full-scale row never flows into VCM. Through CIN, any motion of VCM at the end of auto-zero appears at IN behind the column line's source resistance and is stored as a false input (see discriminator-vcm-recovery.md).

The latch has PMOS inputs, because its inputs sit near 0.55 V. It evaluates while CLK is high and resets its internal nodes to VSS while CLK is low. Its two outputs are buffered by inverters before a NAND SR latch, so the state held in Q never loads the regeneration nodes. Q = 1 marks a hit and is held until the next rising edge of CLK.

## 2 Ports

The preamplifier ports are listed below in subcircuit order.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | column line, 10 to 20 kOhm source |
| THRH, THRL | input | threshold levels, threshold = THRH - THRL |
| AZ, AZB | input | auto-zero, clamps closed while AZ is high (AZB is not used) |
| THR, THRB | input | REF follows THRH while THR is high, THRL while THRB is high |
| OUTP, OUTN | output | to latch INP, INN |
| VBP | input | gate of the bias block's 5 uA PMOS reference (W = 2 um, L = 2 um) |
| VCM | input | 0.5 V clamp level of the first stage |

The latch ports are listed below in subcircuit order.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | input | from OUTP, OUTN |
| CLK | input | evaluate while high |
| Q, QB | output | Q = 1 when INP > INN at the rising edge of CLK |

Internal nodes G1A and G1B keep their names, because the gain bench reads the conversion gain at xcol.xpre.g1a.

## 3 Devices

The preamplifier devices are listed below. Every matched device is its own instance.

| device | type | W / L (um) | reason |
|---|---|---|---|
| CIN, CREF | cap_mim_m3_1 | 11 / 11 (249 fF) | 2kT/C of both is about 3.5 e- rms at 70 C and 55 uV/e- |
| CC1A to CC2B | cap_mim_m3_1 | 4.5 / 4.5 (40 fF) | division about 0.8 against the next gate, short recovery |
| CC3A, CC3B | cap_mim_m3_1 | 3 / 3 (18 fF) | division about 0.9 against the latch input |
| MT1A, MT1B | pfet_01v8 | 2 / 2 | stage 1 tail, 10 uA, sets its input noise |
| MT2A, MT3A | pfet_01v8 | 2 / 2 | stage 2 and 3 tails, 5 uA each |
| MP1A, MP1B | pfet_01v8_lvt | 40 / 0.5 | weak inversion for gm/I, gate loads CIN by about 15% |
| MP2A to MP3B | pfet_01v8_lvt | 8 / 0.5 | small gate for the coupling division |
| RL1A, RL1B | res_high_po | 0.35 / 100 | about 100 kOhm, 0.5 V at 5 uA |
| RL2A to RL3B | res_high_po | 0.35 / 200 | about 200 kOhm, 0.5 V at 2.5 uA |
| MLP | pfet_01v8 | 1 / 2 | VCL current, about 2.5 uA |
| MLN | nfet_01v8_lvt | 2 / 1 | VCL diode, 0.53 to 0.61 V |
| MZ1A to MZOB | nfet_01v8 | 0.42 / 0.15 | auto-zero clamps, minimum charge |
| MTHN, MTLN | nfet_01v8_lvt | 1 / 0.15 | threshold switch |
| MTHP, MTLP | pfet_01v8_lvt | 2 / 0.35 | threshold switch, conducts at mid-rail at 1.62 V |

The latch devices are listed below.

| device | type | W / L (um) | reason |
|---|---|---|---|
| MINP, MINN | pfet_01v8_lvt | 4 / 1 | input pair, 4 um^2 each for offset |
| MTAIL | pfet_01v8 | 2 / 0.15 | evaluation switch |
| MRPP, MRPN | pfet_01v8 | 2 / 0.3 | regeneration, doubled area for offset |
| MRNP, MRNN | nfet_01v8 | 1 / 0.3 | regeneration, doubled area for offset |
| MRXP to MRON | nfet_01v8 | 0.42 / 0.15 | reset to VSS |
| MCP, MCN | pfet / nfet_01v8 | 1 / 0.15, 0.5 / 0.15 | CLK inverter |
| MBOPP to MBONN | pfet / nfet_01v8 | 0.84 / 0.15, 0.42 / 0.15 | output buffers |
| MSQ1 to MSQB4 | pfet / nfet_01v8 | 0.84 / 0.15 | NAND SR latch |

## 4 Testbenches

Both testbenches use benches/discriminator_drive.inc. IN is driven through 15 kOhm with 30 fF of column wire, and the phase lines are pulse sources with 200 ps edges through 300 Ohm. A 5 uA diode-connected pfet_01v8 (W = 2 um, L = 2 um) makes VBP, and VCM is 0.5 V through 5 kOhm with 2 pF of decoupling. The latch drives 5 fF on Q and QB, and OUTP, OUTN carry 5 fF of wire.

benches/offset.sp sets THRH = THRL and bisects the fall of IN at 62.5 ns over +-10 mV in 13 one-row transients (2.4 uV resolution). A run counts only when Q and QB end within 10% of opposite rails, and it prints residual_mv only when both outcomes were seen. benches/autozero.sp repeats the bisection in the second of two rows (14 steps), once after an empty first row and once after a 200 mV fall, and prints the difference as memory_mv.

## 5 Results

The results below come from the schematic netlists in a scratch folder, with `signoff sim` on a scratch configuration BENCH --corner CORNER` for offset (30 samples) and autozero, and `signoff sim signoff/vouscan.toml noise|column` for the noise and column figures. Gain, current and delay come from a scratch deck and probe_ac.sp on the same testbench, with the ideal 5 uA VBP source. The bias block's VBP gives 4.3 to 6.0 uA a copy over the corners, so the preamplifier draws about 19 to 27 uA in the column.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| offset sigma, 30 samples (mV) | 0.267 | 0.104 | 0.546 | 1.5 (stretch 0.5) |
| auto-zero memory (mV) | 0.038 | 0.012 | 0.021 | 0.15 |
| preamplifier gain at 70 C, noise bench | 51.4 | 64.1 | 38.1 | 25 (design target) |
| preamplifier gain at the corner's temperature, transient | 59.5 | 93.2 | 34.0 | |
| enc_preamplifier_e (noise bench) | 4.03 | 3.74 | 4.82 | |
| enc_discriminator_ktc_e (noise bench) | 0.22 | 0.19 | 0.31 | |
| decision delay after CLK, 2 mV step (ns) | 1.12 | 1.78 | 0.86 | 25 (CLK at 175 ns) |
| preamplifier current (uA) | 22.8 | 22.4 | 23.0 | about 20 |
| column decisions wrong, column bench | 0 | | 0 | 0 |
| column decision time (ns) | 175.9 | | 175.8 | 200 |

## 6 Limitations

The preamplifier noise is about 4 to 5 e- against a design budget of 2 e- for the preamplifier and latch. The noise bandwidth (about 45 MHz at the latch input) is set by the recovery that auto-zero needs after a full-scale row, and lowering it would cost auto-zero memory. More stage 1 current would lower it further.

The noise bench's enc_discriminator_ktc_e is read at OUTP and OUTN while their clamps are closed. It therefore holds the latch-side clamp noise divided by the gain, and not the kT/C that the first-stage clamps freeze on CIN and CREF, which is about 3 e- rms at 71 uV/e- by hand (2kT over 293 fF, divided by the input division of 0.85).
