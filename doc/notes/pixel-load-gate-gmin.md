# Load gate pulled down by gmin at ss_cold

The first hit-train runs of the row-reset pixel used gmin 1e-15 and abstol 1e-16, as the earlier hit-train deck did. At ss_cold the operating point put the load gate at 1.074 V against 1.233 V on VLOAD, the amplifier current at 1.96 uA instead of about 8 uA, and the column line at 0.283 V, and the signal at the column line was 17% below its tt value (scratch deck, schematic, `signoff sim` at ss_cold).

The load gate has no DC path but the diode-connected feed M3 and the junctions of M3 and M4. At 0 C and with its source at 1.07 V, M3's threshold is 0.83 V, so it carries about 2 fA only with 160 mV across it. gmin adds 1e-15 S across each junction, about 1.1 fA each at 1.07 V, which is far more than the junctions themselves leak at 0 C, and M3 then has to carry 2.2 fA.

With gmin 1e-18 and abstol 1e-18 the load gate rests 13.5 mV (tt) and 4.7 mV (ff_hot) below VLOAD, the amplifier carries 9.79 uA (tt), 7.83 uA (ss_cold) and 8.93 uA (ff_hot), and the signal at ss_cold is within 2% of tt. Every pixel bench now runs at gmin 1e-18 and abstol 1e-18. Decks that hold the pixel at gmin 1e-15 see a starved pixel at ss_cold.
