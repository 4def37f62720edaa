# Discriminator datasheet

## 1 Design

The discriminator is an auto-zeroed two-stage preamplifier (cell preamp) followed by a StrongARM latch with an SR hold latch (cell latch). Each preamplifier stage is an nfet_01v8_lvt differential pair in weak inversion over two diode-connected pfet_01v8_lvt loads, with an nfet_01v8 tail. The gain of a stage is the ratio of the pair's transconductance to the load's, about 22 /V against 4 /V, so about 5 at every corner. The schematics (cells/preamp.sch, cells/latch.sch) are hand-drawn xschem sources, each device with its size and reason beside it.

The input capacitor CIN couples the column line IN to the gate G1A of the first stage. The reference capacitor CREF couples node REF, which is switched to THRH while THR is high and to THRL while THRB is high, to gate G1B. The first stage drives the second stage's gates G2A and G2B through CC1A and CC1B, and the second stage drives the latch inputs OUTP and OUTN through CC2A and CC2B. Both stages invert, so D2B drives OUTP.

While AZ1 is high, G1A and G1B are clamped to VL1. While AZ2 is high, G2A and G2B are clamped to VL2 and OUTP and OUTN to VCM. Each stage's output offset is then stored on the capacitor after it, and no stage is closed in feedback. AZ1 falls first, at the read (37.5 ns into the row), and AZ2 one phase later (50 ns), so the inner clamps store the first stage's release step. At the latch instant, G1A has moved by the fall of IN and G1B by THRL - THRH, so OUTP rises above OUTN when the fall of IN exceeds THRH - THRL.

VL1 and VL2 are local levels, each a pfet_01v8 copy of VBP at about 1.4 uA into a diode-connected nfet_01v8_lvt at high current density, decoupled by 0.8 pF. The level is one pair V_GS plus the tail's headroom, and it tracks the pair's threshold over the corners (0.86 V at ss_cold, 0.81 V at tt, 0.76 V at ff_hot). The first- and second-stage clamps are native nfet_03v3_nvt devices, because an lvt clamp is in weak inversion at 0.86 V with its gate at 1.62 V (doc/notes/discriminator-clamp-weak-inversion.md). The latch inputs are clamped to VCM (about 0.5 V) from the bias block, which is therefore the latch's input common mode. The tails are units of about 2.75 uA mirrored from a quarter copy of VBP, three in the first stage and four in the second.

The arrangement was chosen between the two that fit at 1.62 V (Vouscan column read-out channel: architecture, section 5). A first stage of the PMOS arrangement, a pfet_01v8_lvt pair over nfet_01v8_lvt diodes with its gates at 0.7 V, reached a gain of at most 3.4 in a scratch deck, because a longer diode pushes the pair out of saturation (doc/notes/discriminator-round3.md). Two such stages give less than 10 after the coupling divisions. The nfet_01v8_lvt pair over PMOS diodes gives 4.9 to 5.3 a stage, and a net gain after both coupling divisions of about 18, which leaves room for a latch input pair of 16 um^2 behind CC2.

The latch has PMOS inputs, because its inputs sit near 0.5 V. It evaluates while CLK is high and resets its internal nodes to VSS while CLK is low. Its two outputs are buffered by inverters before a NAND SR latch, so the state held in Q never loads the regeneration nodes. Q = 1 marks a hit and is held until the next rising edge of CLK.

## 2 Ports

The preamplifier ports are listed below in subcircuit order.

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IN | input | column line, 10 to 20 kOhm source |
| THRH, THRL | input | threshold levels, threshold = THRH - THRL |
| AZ1 | input | first-stage clamps closed while high, falls at the read (37.5 ns), rises at 187.5 ns of the row before |
| AZ2 | input | inner and latch-input clamps closed while high, falls one phase later (50 ns), rises with AZ1 |
| THR, THRB | input | REF follows THRH while THR is high, THRL while THRB is high |
| OUTP, OUTN | output | to latch INP, INN, clamped to VCM during AZ2 |
| VBP | input | gate of the bias block's 5 uA PMOS reference (W 2 um, L 2 um) |
| VCM | input | shunt-regulated level of about 0.5 V, latch input common mode |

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
| CIN, CREF | cap_mim_m3_1 | 11 / 11 (249 fF) | input division near 0.94, 2kT/C of both near 3 e- |
| CC1A, CC1B | cap_mim_m3_1 | 7 / 7 (about 100 fF) | division near 0.86 against the second stage's gate |
| CC2A, CC2B | cap_mim_m3_1 | 8 / 8 (about 130 fF) | division near 0.82 against a latch pair of 16 um^2, recovery within AZ2 |
| CL1, CL2 | cap_mim_m3_1 | 20 / 20 (about 0.8 pF) | hold VL1 and VL2 through a clamp release |
| CBN | cap_mim_m3_1 | 10 / 10 | keeps the tail gate quiet |
| MN1A, MN1B | nfet_01v8_lvt | 8 / 0.5, 2 fingers | weak inversion, small Miller load on CIN |
| MN2A, MN2B | nfet_01v8_lvt | 4 / 0.5, 2 fingers | weak inversion, small gate for the CC1 division |
| ML1A to ML2B | pfet_01v8_lvt | 1 / 2 | diode loads, gm/I near 4 |
| MT1A to MT1C | nfet_01v8 | 4 / 1 | first-stage tail, three units |
| MT2A to MT2D | nfet_01v8 | 4 / 1 | second-stage tail, four units |
| MBP | pfet_01v8 | 1 / 4 | a quarter copy of VBP for the tail diode |
| MBN | nfet_01v8 | 2 / 1 | tail diode, half a unit |
| MLP1, MLP2 | pfet_01v8 | 1 / 4 | a quarter copy of VBP for each level |
| MLN1, MLN2 | nfet_01v8_lvt | 0.42 / 4 | level diodes, one pair V_GS plus the tail headroom |
| MZ1A to MZ2B | nfet_03v3_nvt | 0.42 / 0.5 | first- and second-stage clamps, conduct at 0.86 V and 1.62 V |
| MZOA, MZOB | nfet_01v8_lvt | 0.42 / 0.15 | latch-input clamps to VCM, minimum charge |
| MTHN, MTLN | nfet_01v8_lvt | 1 / 0.15 | threshold switch |
| MTHP, MTLP | pfet_01v8_lvt | 2 / 0.35 | threshold switch, conducts at mid-rail at 1.62 V |

The latch devices are those of cells/latch.sch. The figures of section 6 were taken with the first-cut latch (input pair pfet_01v8_lvt 4 / 1 um); the drawn latch has an input pair of 32 / 0.5 um, regeneration pairs of 8 / 0.3 um (PMOS) and 4 / 0.3 um (NMOS) and a tail of 8 / 0.15 um (doc/blocks/layout.md).

## 4 Operating point

The operating-point bench (benches/preamp_op.sp) prints the preamplifier's operating point with every clamp closed. It reads devices by their schematic names, so it runs on the schematic outside CI, by `make operating-points` (sweeps/operating_point.toml). The table below gives it at ss_cold and ff_hot. The margin is V_DS minus V_DSAT, and the A devices stand for their B halves.

| device | role | ss_cold I_D (uA) | ss_cold V_DS (V) | ss_cold V_DSAT (V) | ss_cold margin (V) | ff_hot I_D (uA) | ff_hot V_DS (V) | ff_hot V_DSAT (V) | ff_hot margin (V) |
|---|---|---|---|---|---|---|---|---|---|
| MT1A | first-stage tail unit | 2.92 | 0.261 | 0.079 | 0.182 | 2.49 | 0.262 | 0.090 | 0.173 |
| MT2A | second-stage tail unit | 2.89 | 0.214 | 0.079 | 0.136 | 2.46 | 0.214 | 0.090 | 0.124 |
| MN1A | first-stage pair | 4.39 | 0.235 | 0.060 | 0.175 | 3.74 | 0.850 | 0.067 | 0.782 |
| MN2A | second-stage pair | 5.78 | 0.206 | 0.082 | 0.124 | 4.92 | 0.821 | 0.088 | 0.732 |
| ML1A | first-stage diode load | 4.39 | 1.120 | 0.448 | 0.671 | 3.74 | 0.863 | 0.513 | 0.350 |
| ML2A | second-stage diode load | 5.78 | 1.193 | 0.505 | 0.688 | 4.92 | 0.940 | 0.573 | 0.367 |

The node voltages of the same runs are listed below.

| node | ss_cold (V) | ff_hot (V) |
|---|---|---|
| VL1, VL2 | 0.864 | 0.756 |
| VCM | 0.519 | 0.466 |
| D1A | 0.496 | 1.113 |
| D2A | 0.421 | 1.035 |
| S1 | 0.261 | 0.263 |
| S2 | 0.215 | 0.214 |

The preamplifier draws 23.3 uA at tt, 24.6 uA at ss_cold and 21.3 uA at ff_hot (op_preamp_ua of the same bench).

## 5 Testbenches

Every testbench drives the discriminator from benches/discriminator_drive.inc on the bias block (cells/bias.sch), which gives VBP and VCM. IN is driven through 15 kOhm with 30 fF of column wire. THRH and THRL each come through 1 kOhm with 1 pF to ground, as in the column bench, and so does the noise bench's threshold level. The phase lines are pulse sources with 200 ps edges through 300 Ohm: AZ1 falls at 37.5 ns, AZ2 at 50 ns, THR falls and THRB rises at 62.5 ns, and CLK is high from 112.5 to 200 ns. The latch drives 5 fF on Q and QB, and OUTP and OUTN carry 5 fF of wire.

benches/offset.sp sets THRH = THRL and bisects the fall of IN at 62.5 ns over +-10 mV in 10 transients of 150 ns (20 uV resolution). A run counts only when Q and QB end within 10% of opposite rails 37 ns after the latch edge, and it prints residual_mv only when both outcomes were seen. benches/autozero.sp repeats the bisection in the second of two rows (14 steps, 1.2 uV), once after an empty first row and once after a 200 mV fall, and prints the difference as memory_mv.

benches/noise.py runs .noise at 70 C on the column line with one pixel read and on the discriminator alone in each sampling state. The preamplifier's own devices are weighted by the interval from the inner clamps' release to the latch (62.5 ns). Each clamp release adds the kT/C that its switches freeze: the first-stage clamps and the threshold switch, read across CIN and CREF, the inner clamps, read at the second stage's gates, and everything at the latch inputs while their clamps conduct. The column line's source resistance stands in for the follower, whose sample at the read the pixel terms count, so it is left out of the discriminator terms. The shot noise counted as such is that of the sensing diode's junction (dsense0). The pixel's forward diode is a MOS device and is counted with the pixel's own devices through its channel noise.

## 6 Results

Every figure below is from the schematic with the bias block, each from the command named with `--corner` set to the column's corner. The offset rows are the sigma of 30 fixed-seed mismatch samples.

The table below gives each figure at the three corners. The gains come from the noise bench's AC run at 70 C in the amplifying state: the preamplifier gain is from the column line to OUTP - OUTN, and the net gain after both coupling divisions is that gain over the input division.

| figure | command | tt | ss_cold | ff_hot | limit |
|---|---|---|---|---|---|
| offset sigma, 30 samples (mV) | `signoff sim signoff/vouscan.toml offset --samples 30` | 0.463 | 0.413 | 0.682 | 1.5 (stretch 0.5) |
| auto-zero memory (mV) | `signoff sim signoff/vouscan.toml autozero` | 0.017 | 0 (below 1.2 uV) | 0.040 | 0.15 |
| enc_e, whole column at 70 C (e-) | `signoff sim signoff/vouscan.toml noise` | 14.49 | 13.37 | 16.40 | 25 (stretch 15) |
| enc_preamplifier_e (e-) | same | 6.72 | 6.75 | 7.62 | |
| enc_input_ktc_e, first-stage clamps and threshold switch (e-) | same | 1.73 | 1.87 | 1.69 | |
| enc_inner_ktc_e, second-stage clamps (e-) | same | 1.80 | 1.96 | 1.72 | |
| enc_latch_input_ktc_e (e-) | same | 0.72 | 0.86 | 0.73 | |
| enc_shot_e, sensing diode junction (e-) | same | 1.78 | 1.67 | 1.17 | |
| preamplifier gain, column line to latch inputs, 70 C | same | 17.69 | 17.88 | 16.87 | |
| input division, 70 C | same | 0.943 | 0.949 | 0.935 | |
| net gain after both coupling divisions, 70 C | same | 18.8 | 18.8 | 18.0 | 10 (design target) |
| tail margin, second stage (V) | `make operating-points` | 0.130 | 0.136 | 0.124 | 0.1 (design target) |
| preamplifier current (uA) | same | 23.3 | 24.6 | 21.3 | about 25 |

The column bench, which gives the decision time and the column's power, and the gain bench have not been run on this preamplifier, because the column netlist still has the former preamplifier's ports. In a scratch deck on the discriminator testbench, the difference at the latch inputs reaches 99% of its final value 11 to 12 ns after a 1 mV step at 62.5 ns at every corner, so the preamplifier has settled more than 35 ns before CLK rises at 112.5 ns.

The latch redesigned with an input pair of 8 / 2 um will load OUTP and OUTN more. With that pair in a scratch copy of the latch netlist, the division behind CC2 falls from 0.91 to 0.81 to 0.83, the net gain from the first-stage gates to the latch inputs is 18.7 at tt, 18.7 at ss_cold and 17.0 at ff_hot (scratch deck), and the autozero bench gives 0.029, 0.004 and 0.052 mV at tt, ss_cold and ff_hot (scratch configuration).

## 7 Limitations

The offset stretch of 0.5 mV is missed at ff_hot (0.682 mV). Multiplied by the net gain, the residual is about 13 mV at the latch inputs, the size of the landed latch's own offset. An 8 / 2 um input pair alone did not reduce it (0.737 mV at ff_hot, scratch configuration with that pair in a copy of the latch netlist), so the latch's regeneration pairs or its kickback set it, and a latch of about 7 mV sigma would bring the residual near 0.4 mV. The noise estimate of the datasheet (section 6) leaves out the noise of the clamp level, which the pixel clamp samples at the previous release and again at the latch, a frame apart, and takes the pixel clamp's kT/C at one release, so it is low, and the stretch goal of 15 e- is not shown to be met. The preamplifier term is the first-stage pair's thermal noise over the 62.5 ns from the inner clamps' release to the latch, and it falls only with more first-stage current or a narrower bandwidth, which the recovery after a full-scale row limits.

The autozero bench's resolution is 1.2 uV, so at ss_cold both bisections can end on the same point and print 0 mV. A memory that small but not zero is printed in mV and may be refused by the sign-off command as if in another unit (it printed 0.0037 mV at ss_cold with the larger latch), so the bench needs `as_printed = ["memory_mv"]` in its configuration.

The figures are from the schematic. The preamplifier is not drawn yet. Its sizes were chosen to draw well: the input pairs have two fingers of at most 4 um, and every capacitor is a square of cap_mim_m3_1.
