# Load-gate feed line (VFEED): replica loop

## 1 Design

VFEED sets the gate of the pixel's load-gate feed M3, a native nfet_03v3_nvt (W 0.42 um, L 0.8 um) between VLOAD and the load gate. The line comes from 24 copies of M3 in the bias block (MN23_1 to MN23_24), each with its source on VLOAD and its drain on FSENSE. Two PMOS in series (MP15A, MP15B) feed FSENSE with 1.1 to 1.9 nA, divided from a quarter-unit sink on VNG (MN22, about 150 nA) by the wide diode MP14. An NMOS pair (MN24 on FSENSE, MN25 on VLOAD, tail MN26) with an lvt PMOS mirror (MP16, MP17) drives VFEED until the copies carry exactly the feed current. MN24 is a regular nfet_01v8 and MN25 an lvt device, so the pair balances with FSENSE 90 to 130 mV above VLOAD, and the copies stay saturated. Each pixel's M3 then carries one 24th of the feed current as its forward current, and its conductance at zero V_DS is that current over U_T.

A diode-connected copy cannot be used. The native device's threshold at 1 V of source-to-bulk voltage is below zero at ff_hot, so a copy with its gate on its drain sits in triode at a few tenths of a millivolt and each pixel device conducts about 100 nS there (scratch deck, 1 nA into eight copies). M3 needs a gate 173 mV below VLOAD at ff_hot and 90 mV above it at ss_cold. An lvt device would need its gate about 0.44 V above VLOAD, which is 1.67 V at ss_cold, above the 1.62 V supply.

The loop is compensated by RFZ (about 1 MOhm) and CFZ (0.5 pF) in series on VFEED. CFZ returns to VDD, so VFEED follows the supply ramp up, the copies conduct hard, and the loop settles VFEED from above. While VLOAD still rises, the pair pulls VFEED far below VLOAD. MN27, an lvt device with its gate on VLOAD and its source on VFEED, then conducts, and its current, mirrored at 1/8 by MP18 and MP19, lifts FSENSE, which the 1 nA feed current alone would take several microseconds to raise. In operation MN27's V_GS is at most 173 mV and it carries sub-nanoampere leakage.

The table below gives the operating point (scratch deck of the bias block with one M3 probe between VLOAD and VLOAD + 1 mV, `signoff sim` at each corner and at the slow and hot crossing, schematic).

| figure | tt | ss_cold | ff_hot | ss_hot |
|---|---|---|---|---|
| VLOAD | 1.1125 V | 1.2332 V | 0.9875 V | 1.1670 V |
| VFEED minus VLOAD | -32.6 mV | +89.7 mV | -173.3 mV | -23.6 mV |
| FSENSE minus VLOAD | 109.0 mV | 125.1 mV | 92.8 mV | 111.4 mV |
| feed current into the copies | 1.40 nA | 1.13 nA | 1.85 nA | 1.46 nA |
| conductance of one pixel M3 at zero V_DS | 1.60 nS | 1.29 nS | 2.08 nS | 1.57 nS |

The table was taken before the last changes to the loop (section 5), which left the divider and the copies as they are. The steady bias block of the ramp deck gives VFEED within 0.02 mV of the table's at ss_cold and ff_hot with the final loop.

The start-up figures of the line in the startup bench (bias lines within 1 mV of the settled chain's, `signoff sim signoff/vouscan.toml startup --corner C` and `signoff sim sweeps/crossings.toml startup --corner ss_hot`, schematic) are 11.4 us at tt, 13.7 us at ss_cold, 9.4 us at ff_hot and 15.4 us at ss_hot, against 16 us.

VLOAD moves by at most 0.2 mV when the section is added, because the copies return 1.1 to 1.9 nA into a line that carries several microamperes.

## 2 First loop stuck at ss_cold

The first loop had a regular pfet_01v8 mirror of W 1 um, L 1 um and a full-unit tail. At ss_cold its operating point held VFEED at 0.61 V with FSENSE on VDD and no current in the copies. The mirror's diode needed 1.04 V of V_SG, which left MN24 in triode with 3 mV of V_DS, so the pair could not steer. The mirror is now an lvt device of W 4 um, L 1 um (scratch deck, schematic, `signoff sim` at ss_cold).

## 3 Slow start of the line

With a 50 fF capacitor on FSENSE to ground and a 2.6 pF CFZ to ground, VFEED stayed at 0 V for about 20 us after the ramp and reached its level only at about 60 us at tt and ss_cold. The startup bench read bias lines ready at 21.0 us against 16 us and settled at 60.8 us (tt) and 63.8 us (ss_cold) (`signoff sim signoff/vouscan.toml startup --corner C`, schematic). The copies hold FSENSE at VLOAD while both rise from 0 V, so FSENSE had to climb above VLOAD on the 1 nA feed current alone. The capacitor on FSENSE was removed, CFZ became 0.5 pF to VDD, and the tail a quarter unit so that the crossover stays below the pole of RFZ and the gates on VFEED. The bias lines were then ready at 11.4 us (tt) and 16.4 us (ss_cold), so ss_cold still missed by 0.4 us: VFEED dives while VLOAD rises, drags FSENSE below VLOAD through the copies' gate-drain capacitance, and must slew back.

## 4 Feed current falls at 70 C

The first divider mirrored a 54 nA sink (MN22, W 0.42 um, L 8 um) from a diode of W 8 um, L 1 um into a single PMOS of W 0.42 um, L 20 um. Its ratio was 1/46 at tt, 1/22 at ss_cold, 1/67 at ff_hot and 1/70 at the slow and hot crossing, so the feed current was 1.19, 1.70, 1.20 and 0.62 nA and the pixel's feed 1.36, 1.94, 1.37 and 0.69 nS (tt, ss_cold, ff_hot, ss_hot; scratch deck as above). The start-up row then gave 51.4 us (tt), 46.6 us (ss_cold) and 38.6 us (ff_hot), but 116.2 us at the crossing, where the load gate was still 1.8 mV and the amplifier current 0.6% from the settled pixel's after 120 us (`signoff sim signoff/vouscan.toml startup --corner C` and `signoff sim sweeps/crossings.toml startup --corner ss_hot`, schematic). The narrow output device's threshold moves with temperature apart from the wide diode's. Every device of the divider is now at least 1 um wide: MN22 is a quarter unit (W 2 um, L 16 um), MP14 is W 60 um, L 2 um, and the output is two PMOS of W 1 um, L 8 um in series. The ratio is then 1/96 to 1/110 at all four points, the spread of the feed falls from 2.8 to 1.6, and the crossing gives 54.6 us.

## 5 Faster loop oscillated at ff_hot

To recover the 0.4 us at ss_cold, the tail was raised to one unit, RFZ lowered to about 500 kOhm and CFZ raised to 1 pF, so that VFEED slews at about 0.5 V/us, and MN24 was shrunk to W 0.5 um, L 0.5 um. A bias block alone then settled VFEED within 1 mV by 15.4 us at ss_cold (scratch deck), and the startup bench gave 65.0 us at ss_cold, but at ff_hot VFEED oscillated between 0.49 and 0.84 V and the row was not reached in the 161 us run (`signoff sim signoff/vouscan.toml startup --corner ff_hot`, schematic). MN24 back at W 1 um, L 1 um with a clamp of VFEED from VDD gave 62.6 us at ss_cold, but VFEED still oscillated at ff_hot in the startup bench, between 0.65 and 0.88 V, although a bias block alone settled there (scratch copy of the bench that prints each line). The loop is back at the damped values of section 3 (quarter-unit tail, about 1 MOhm, 0.5 pF), and the 0.4 us at ss_cold is recovered by the lift of FSENSE through MN27, MP18 and MP19 (section 1): a bias block alone then holds VFEED within 1 mV of a steady copy from 14 us at ss_cold (scratch deck).
