# Pixel-spread deck stopped at its first time point

The model's pixel-spread deck (twelve pixel chains under one mismatch draw, in benches/model.py) first ran with the hit-train bench's options, gmin and abstol both 1e-18. At tt it ran for seed 301 and stopped for seed 1301 at the first time point of the transient, with "Timestep too small; initial timepoint: trouble with node vpreset#branch" (model bench, schematic pixel and extracted discriminator, `signoff sim signoff/vouscan.toml model --corner tt`). The preset line is held at 0 V and drives only the gates of twelve line drivers, so its branch current is itself of the order of 1e-18 A, and whether Newton converges on it at that tolerance depends on the mismatch draw. A time step of 250 ps instead of 1 ns, itl4 = 200 and chgtol = 1e-18 each left the run stopped at the same point (scratch copies of the deck at tt, seed 1301).

The deck now runs with abstol 1e-16, which is still well below the sensing diode's leakage at 0 C, and gmin stays at 1e-18. Seeds 301, 1301 and 2301 then ran at tt, ss_cold and ff_hot (scratch configuration with the same bench function, schematic). The gain sigma over the chains was 1.0 to 1.2% at tt, 1.5 to 1.9% at ss_cold and 1.3 to 1.5% at ff_hot, and the pedestal sigma 0.03 to 0.09 mV, 0.02 to 0.04 mV and 0.18 to 0.25 mV on the column line.

## Early hit in the latch sample, and the start of the chains

With the load-gate feed, the deck first gave a pedestal sigma of about 23 mV and an early-hit gain ratio of about 1.9 at every corner (scratch configuration, generator netlists equal to the present ones, `signoff sim` at tt, ss_cold and ff_hot). The early hit, 25 ns after frame 3's clamp release, reached frame 3's own latch sample, which the deck used as the empty reading. The empty reading is now taken in frame 2. The chains also started at an operating point with RST low, and the first row reset then moved the fed load gate by tens of millivolts. RST is now held for the first 20 ns, so that the operating point is that of a reset pixel. The same runs then gave a gain sigma of 1.5 to 5%, a pedestal sigma of 0.3 to 1.1 mV and an early-hit ratio of 0.95 to 0.98.
