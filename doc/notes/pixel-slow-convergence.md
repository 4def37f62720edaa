# Started pixel: convergence of the load gate and the filter node

benches/slow_convergence.sp runs the start-up sequence of benches/startup.sp (supply ramp, rst_n low for 20 us with PRST and RST asserted, then the row timing of row 0) for 300 us, without test charges, beside a bias block and pixel that start at their operating point on a steady supply. At the latch of every frame it compares the started pixel's load gate and filter node with the settled pixel's and prints the time after which each stays within the start-up tolerance (load gate 2 mV, filter node 10 mV) to the end of the run. A node still outside its tolerance in the last 50 us prints the run's length.

The bench runs outside CI at ss, 1.62 V, 0 C and at ss, 1.62 V, 70 C, the slowest process and supply at each end of the temperature range (sweeps/slow_convergence.toml):

    make slow-convergence

RESULTS
