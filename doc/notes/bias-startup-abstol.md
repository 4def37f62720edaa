# Start-up bench aborted at ff_hot on the reset edge

With abstol at 1e-19 A the start-up transient stopped at ff_hot on the PRST falling edge (timestep too small on a supply branch), so the bench printed nothing. The bench now uses abstol 1e-18 A, still 30 times below the sensing-diode leakage at 0 C, with gmin kept at 1e-18 S.
