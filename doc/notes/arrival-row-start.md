# Arrival bench: row start behind the clock

The first run of the arrival bench at tt (`signoff sim sweeps/arrival.toml arrival --corner tt`, extracted discriminator) stopped with "pixel 0's row of frame 1 starts at 838.94 ns, not 837.5 ns". The bench checked the row start, taken where the threshold line crosses VDD/2, against the clock edge within 1 ns, but that line follows the edge through the sequencer's bridge and two line drivers.

The check now allows 5 ns, requires every run to see the same row start within 0.1 ns, and the edges of the dead window are printed from the row start that the line shows (a delay of 1.47 ns at tt, 1.54 ns at ss_cold and 1.43 ns at ff_hot). The live fraction does not depend on that delay.
