# Load gate sag against junction leakage

The load gate's high-resistance feed (M3, nfet_01v8_lvt at V_GS = 0) was first 1 um long. Its channel conducts about 1e-17 A at 27 C, less than the junction leakage of the two diffusions on the load gate, so at gmin 1e-12 the gate settled 230 mV below VLOAD and the amplifier current fell to 1.1 uA. With L = 0.15 um the channel conducts 200 to 1000 times more and the gate sits 8 mV (tt) to 45 mV (ss_cold) below VLOAD in steady state (scratch deck, schematic). The time constant with the 20 fF bootstrap capacitor stays above 0.5 ms at ff_hot, so the bootstrap holds over a frame. The RST preset (M4, native) sets the gate at start-up, because the feed alone would take seconds at 0 C.
