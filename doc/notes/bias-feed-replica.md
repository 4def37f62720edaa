# Load-gate feed line (VFEED): replica loop

## 1 Design

VFEED sets the gate of the pixel's load-gate feed M3, a native nfet_03v3_nvt (W 0.42 um, L 0.8 um) between VLOAD and the load gate. The line comes from 24 copies of M3 in the bias block (MN23_1 to MN23_24), each with its source on VLOAD and its drain on FSENSE. MP15 feeds FSENSE with 1.2 to 1.7 nA, divided from a 54 nA sink on VNG (MN22) by the PMOS pair MP14 and MP15. An NMOS pair (MN24 on FSENSE, MN25 on VLOAD, tail MN26) with an lvt PMOS mirror (MP16, MP17) drives VFEED until the copies carry exactly the feed current. MN24 is a regular nfet_01v8 and MN25 an lvt device, so the pair balances with FSENSE 90 to 130 mV above VLOAD, and the copies stay saturated. Each pixel's M3 then carries one 24th of the feed current as its forward current, and its conductance at zero V_DS is that current over U_T.

A diode-connected copy cannot be used. The native device's threshold at 1 V of source-to-bulk voltage is below zero at ff_hot, so a copy with its gate on its drain sits in triode at a few tenths of a millivolt and each pixel device conducts about 100 nS there (scratch deck, 1 nA into eight copies). M3 needs a gate 187 mV below VLOAD at ff_hot and 100 mV above it at ss_cold. An lvt device would need its gate about 0.44 V above VLOAD, which is 1.67 V at ss_cold, above the 1.62 V supply.

The loop is compensated by RFZ (about 1 MOhm) and CFZ (0.5 pF) in series on VFEED, a zero at about 2e6 rad/s against a crossover of about 5e6 rad/s. The node FSENSE carries only the drain capacitance of the copies and MN24's gate, so that it moves by 0.12 V in about 1 us on the feed current. CFZ returns to VDD, so VFEED follows the supply ramp up, the copies conduct hard, and the loop settles VFEED from above.

The table below gives the operating point (scratch deck of the bias block with one M3 probe between VLOAD and VLOAD + 1 mV, `signoff sim` at each corner, schematic).

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VLOAD | 1.1125 V | 1.2333 V | 0.9874 V |
| VFEED minus VLOAD | -37.1 mV | +99.8 mV | -187.1 mV |
| FSENSE minus VLOAD | 108.9 mV | 125.5 mV | 92.4 mV |
| feed current into the copies | 1.19 nA | 1.70 nA | 1.20 nA |
| conductance of one pixel M3 at zero V_DS | 1.36 nS | 1.94 nS | 1.37 nS |

VLOAD moves by at most 0.16 mV when the section is added, because the copies return 1.2 to 1.7 nA into a line that carries several microamperes.

## 2 First loop stuck at ss_cold

The first loop had a regular pfet_01v8 mirror of W 1 um, L 1 um and a full-unit tail. At ss_cold its operating point held VFEED at 0.61 V with FSENSE on VDD and no current in the copies. The mirror's diode needed 1.04 V of V_SG, which left MN24 in triode with 3 mV of V_DS, so the pair could not steer. The mirror is now an lvt device of W 4 um, L 1 um (scratch deck, schematic, `signoff sim` at ss_cold).

## 3 Slow start of the line

With a 50 fF capacitor on FSENSE to ground and CFZ (2.6 pF) to ground, VFEED stayed at 0 V for about 20 us after the ramp and reached its level only at about 60 us at tt and ss_cold. The startup bench read bias lines ready at 21.0 us against 16 us and settled at 60.8 us (tt) and 63.8 us (ss_cold) (`signoff sim signoff/vouscan.toml startup --corner C`, schematic). The copies hold FSENSE at VLOAD while both rise from 0 V, so FSENSE had to climb above VLOAD on the 1 nA feed current alone. The capacitor on FSENSE is removed, the tail is a quarter unit so that the crossover stays below the pole of RFZ and the gates on VFEED, and CFZ (now 0.5 pF) returns to VDD. VFEED is then within 1 mV of a steady copy by 12 us at tt, 12 us at ss_cold and 8 us at ff_hot (scratch deck of two bias blocks, one on the ramp, schematic).
