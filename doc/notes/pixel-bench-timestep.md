# Pixel benches stopped on an idle voltage source

With abstol at 1e-18, the start-up bench stopped at 105.9 us with "Timestep too small" on the branch of the SEL source (tt, schematic, `signoff sim signoff/vouscan.toml startup --corner tt`), and a scratch deck with a 0.1 ns print step stopped the same way at 1 ps on the RST source. Such a source only drives a line-driver gate, so its branch current sits at numerical noise, and Newton cannot bring it within 1e-18 A at a breakpoint.

The sequencer outputs of the start-up bench are now Norton sources, a PWL or pulse current into 1 kOhm, which have no branch current of their own, and the settled chain's sensing-diode current is read from the diode instead of a zero-volt source. The hit-train bench keeps its voltage sources with a 1 ns print step, which ran at all three corners.
