# Discriminator datasheet

## 1 Design

The discriminator is an auto-zeroed two-stage preamplifier (cell preamp) followed by a StrongARM latch with an SR hold latch (cell latch). The input capacitor C_in couples the column line IN to the gate G1A of the first stage. The reference capacitor C_ref couples node REF, which is switched to THRH while THR is high and to THRL while THRB is high, to gate G1B. Both stages are pfet_01v8_lvt differential pairs fed from VBP. Their loads are diode-connected NMOS devices in parallel with a cross-coupled NMOS pair that cancels about 80% of the diode transconductance (see discriminator-headroom.md). Coupling capacitors link stage 1 to stage 2 and stage 2 to the latch.

While AZ is high, the two first-stage gates, the two second-stage gates and the latch inputs (OUTP, OUTN) are clamped to VCM. Each stage output offset is then stored on the capacitor that follows it, and no stage is closed in feedback. When AZ falls, all six clamps open together. At the latch instant, G1A has moved by the fall of IN and G1B by THRL - THRH, so OUTP rises above OUTN exactly when the fall of IN exceeds THRH - THRL.

The latch has PMOS inputs, because its inputs sit at VCM (0.5 V). It evaluates while CLK is high and resets its internal nodes to VSS while CLK is low. Its two outputs are buffered by inverters before a NAND SR latch, so the state held in Q never loads the regeneration nodes. Q = 1 marks a hit and is held until the next rising edge of CLK.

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
| VCM | input | 0.5 V clamp level |

The latch ports are listed below in subcircuit order.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | |
| INP, INN | input | from OUTP, OUTN |
| CLK | input | evaluate while high |
| Q, QB | output | Q = 1 when INP > INN at the rising edge of CLK |

## 3 Devices

The preamplifier devices are listed below. Every matched device is its own instance.

| device | type | W / L (um) | reason |
|---|---|---|---|
| CIN, CREF | cap_mim_m3_1 | 11 / 11 (249 fF) | 2kT/C of both is 3.8 e- rms at 70 C and 55 uV/e- |
| CC1A, CC1B | cap_mim_m3_1 | 5.77 / 5.77 (70 fF) | division 0.79 against the stage 2 gate, settles within auto-zero |
| CC2A, CC2B | cap_mim_m3_1 | 4.85 / 4.85 (50 fF) | division 0.87 against the latch input |
| MT1A to MT1C | pfet_01v8 | 2 / 2 | stage 1 tail, 15 uA |
| MT2A, MT2B | pfet_01v8 | 2 / 2 | stage 2 tail, 10 uA |
| MP1A, MP1B | pfet_01v8_lvt | 10 / 1 | stage 1 pair, lvt for tail headroom at VCM |
| MD1A, MD1B | nfet_01v8 | 1.5 / 0.5 | stage 1 diode loads |
| MX1A, MX1B | nfet_01v8 | 1.2 / 0.5 | stage 1 cross-coupled loads |
| MP2A, MP2B | pfet_01v8_lvt | 6 / 0.75 | stage 2 pair, small gate for coupling division |
| MD2A, MD2B | nfet_01v8 | 1 / 0.5 | stage 2 diode loads |
| MX2A, MX2B | nfet_01v8 | 0.8 / 0.5 | stage 2 cross-coupled loads |
| MZ1A to MZ3B | nfet_01v8 | 0.42 / 0.15 | auto-zero clamps, minimum charge |
| MTHN, MTLN | nfet_01v8_lvt | 1 / 0.15 | threshold switch |
| MTHP, MTLP | pfet_01v8_lvt | 2 / 0.35 | threshold switch, conducts at mid-rail at 1.62 V |

The latch devices are listed below.

| device | type | W / L (um) | reason |
|---|---|---|---|
| MINP, MINN | pfet_01v8_lvt | 1.5 / 1 | input pair, 1.5 um^2 each for offset |
| MTAIL | pfet_01v8 | 2 / 0.15 | evaluation switch |
| MRPP, MRPN | pfet_01v8 | 1 / 0.15 | regeneration |
| MRNP, MRNN | nfet_01v8 | 0.5 / 0.15 | regeneration |
| MRXP to MRON | nfet_01v8 | 0.42 / 0.15 | reset to VSS |
| MCP, MCN | pfet / nfet_01v8 | 1 / 0.15, 0.5 / 0.15 | CLK inverter |
| MBOPP to MBONN | pfet / nfet_01v8 | 0.84 / 0.15, 0.42 / 0.15 | output buffers |
| MSQ1 to MSQB4 | pfet / nfet_01v8 | 0.84 / 0.15 | NAND SR latch |

## 4 Testbenches

Both testbenches use benches/discriminator_drive.inc. IN is driven through 15 kOhm with 30 fF of column wire, and the phase lines are pulse sources with 200 ps edges through 300 Ohm. A 5 uA diode-connected pfet_01v8 (W = 2 um, L = 2 um) makes VBP, and VCM is 0.5 V through 5 kOhm with 2 pF of decoupling. The latch drives 5 fF on Q and QB, and OUTP, OUTN carry 5 fF of wire.

benches/offset.sp sets THRH = THRL and bisects the fall of IN at 62.5 ns over +-10 mV in 13 one-row transients (2.4 uV resolution). A run counts only when Q and QB end within 10% of opposite rails, and it prints residual_mv only when both outcomes were seen. benches/autozero.sp repeats the bisection in the second of two rows (14 steps), once after an empty first row and once after a 200 mV fall, and prints the difference as memory_mv.

## 5 Results

The results below come from the schematic netlists, with `signoff sim runs/discriminator/discriminator.toml BENCH --corner CORNER` (offset with `--samples 30`, autozero without mismatch). Gain, current and delay come from transients of the same testbench in runs/discriminator/explore.

| figure | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|
| offset sigma, 30 samples (mV) | 1.02 | 0.56 | 2.91 | 1.5 (stretch 0.5) |
| auto-zero memory (mV) | 0.090 | 0.033 | 0.365 | 0.15 |
| preamplifier gain, IN to latch input | 14.8 | 15.6 | 9.5 | |
| gain after coupling division, G1 to latch input | 16.6 | 17.9 | 10.8 | 25 (design target) |
| decision delay after CLK, 1 mV overdrive (ns) | 0.9 | 1.6 | 0.65 | 25 (CLK at 175 ns) |
| preamplifier current (uA) | 24.8 | 24.3 | 25.0 | about 20 |

## 6 Limitations

The ff_hot offset and memory rows are missed. At ff_hot the lvt pairs sit only 0.25 V above their drains, so the stage gains fall to about 4. The load devices are small and carry about twice the transconductance of the pair, so their mismatch gives stage 1 an input offset of several millivolts. The stored output offset (48 mV at stage 1 in one sample) then compresses the gain of the cross-coupled load further, and the latch offset is divided by a gain well below 10.

The cross-coupled loads also raise the preamplifier noise. A hand estimate of stage 1 thermal noise, sampled at the release of auto-zero on 90 fF and again at the latch on about 40 fF, gives about 0.45 mV rms at IN (8 e- at 55 uV/e-), against a budget of 2 e-. This estimate has not been checked with a .noise run.

The input capacitor recharges through VCM when IN returns to its read level at the start of a row. With the 5 kOhm, 2 pF VCM source of the testbench this leaves 40 to 65 uV of the previous row at G1A, about half of the tt memory.
