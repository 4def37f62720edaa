# Discriminator: tail headroom of the second stage

With tail units of nfet_01v8 W 2 um L 2 um, each carrying about 2.9 uA, the second stage's tail had 94 mV of margin (V_DS minus V_DSAT) at ss_cold and 62 mV at ff_hot, below the 100 mV required (operating point from a scratch deck on the discriminator testbench). The unit's V_DSAT was 0.135 to 0.155 V, because a 2 / 2 device at that current is in moderate inversion.

The tail units are now W 4 um L 1 um, fed from a half-size diode, and V_DSAT fell to 0.079 to 0.090 V. The margin is now at least 0.14 V at ss_cold and 0.13 V at ff_hot (section 4 of the block datasheet).
