# Pixel operating point fell back to a transient

With gmin at 1e-18 and abstol at 1e-19, the first operating point of the pixel failed gmin and source stepping and ngspice silently used a transient operating point. The sensing-diode current came out as 105 pA against 3.1 fA of modelled leakage at 27 C, with the amplifier at 1.7 uA, so the state was meaningless. The cause is the femtoampere balance at SENSE and the filter and load-gate nodes, whose only DC paths are subthreshold channels and junctions: Newton does not reach them from a zero start. Nodesets near the equilibrium (SENSE and the amplifier output about 0.64 V, load gate about 0.85 V) make the operating point converge directly at every corner. The loop testbench checks the forward-diode current against the sensing-diode current and stops before the AC analysis when the two differ by more than 10%, which a transient fallback cannot pass.

Transients from that operating point stopped with "Timestep too small" on the sensing-diode branch at ss_cold when abstol was 1e-19. The scratch transients use abstol 1e-18 and Gear integration, which is still 30 times below the 0 C leakage.
