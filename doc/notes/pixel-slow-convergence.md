# Started pixel: convergence of the load gate and the filter node

benches/slow_convergence.sp runs the start-up sequence of benches/startup.sp (supply ramp, rst_n low for 20 us with PRST and RST asserted, then the row timing of row 0) for 200 us, without test charges, beside a bias block and pixel that start at their operating point on a steady supply. At the latch of every frame it compares the started pixel's load gate and filter node with the settled pixel's and prints the time after which each stays within the start-up tolerance (load gate 2 mV, filter node 10 mV) to the end of the run. A node still outside its tolerance in the last 50 us prints the run's length.

The bench runs outside CI at ss, 1.62 V, 0 C and at ss, 1.62 V, 70 C, the slowest process and supply at each end of the temperature range (sweeps/slow_convergence.toml):

    make slow-convergence

The figures below are from `make slow-convergence`, which runs `signoff sim sweeps/slow_convergence.toml slow_convergence --corner C` for C in slow_cold and slow_hot (schematic), on the pixel whose load gate is refreshed from VLOAD with every row reset (design of commit ee6089c). Times are from the start of the supply ramp; the release of rst_n is at 21 us.

| figure | ss, 1.62 V, 0 C | ss, 1.62 V, 70 C |
|---|---|---|
| load gate within 2 mV from | 21.9 us | 0 us (at every latch) |
| filter node within 10 mV from | 29.9 us | 39.5 us |
| load gate at the last latch, started minus settled | 0.00001 mV | 0.00008 mV |
| filter node at the last latch, started minus settled | 0.62 mV | 1.15 mV |

Both nodes converge well inside the start-up row's 100 us at both temperatures. The refresh sets the load gate in the first frame after the release, so the filter node is now the slower node. It is still 0.6 to 1.2 mV from the settled pixel's after 200 us: between row resets its only paths are the subthreshold feedback device and the forward diode, which carry femtoamperes, but the offset is well inside its tolerance and does not reach the amplifier, whose input the row reset sets in every frame.

## Earlier pixel, with the load gate fed continuously

With the load gate fed from VLOAD by a native device in weak inversion (the pixel before the refresh), the same runs gave the load gate within 2 mV from 62.0 us at 0 C and 53.2 us at 70 C, and the filter node within 10 mV from 34.8 us and 25.2 us; at the last latch the load gate was -0.002 and -0.43 mV and the filter node +1.20 and -0.09 mV from the settled pixel's. The load gate was the slower node, because the feed was weakest at ss and 0 C (1.29 nS).
