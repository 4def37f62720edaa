# Column benches: time step

The whole-column benches (column, gain, the model's switching search and the arrival search) took about 100 s of CPU time per microsecond of simulated time, because ngspice caps the time step at the print step of 50 ps when no maximum is given. A column run of 4050 ns took 6 min 39 s at tt, and the model's charge search alone ran for about 20 minutes of wall time in CI.

The cause was the cap, not the circuit: the phases are 12.5 ns long with 200 ps edges, and ngspice's truncation-error control already shortens the step at every edge. Every column deck now gives a maximum step of 250 ps (`tran 50p TSTOP 0 250p`). The figures did not move beyond the last digits (schematic, tt, with the sequencer outputs of the two auto-zero lines and the per-row reset):

| figure | step capped at 50 ps | step capped at 250 ps |
|---|---|---|
| column run time (4050 ns) | 6 min 39 s | 2 min 48 s |
| column decision time | 175.92 ns | 175.95 ns |
| column power | 155.45 uW | 155.43 uW |
| gain at the first stage input | 51.143 uV/e- | 51.133 uV/e- |
| empty row's margin | 21.745 mV | 21.749 mV |
| memory of the previous frame | -0.10 e- | -0.55 e- |

These runs were made with `signoff sim signoff/vouscan.toml column --corner tt` and the gain bench likewise, on stand-in netlists of the pixel and preamplifier that carried the new ports but not yet the new circuits, so they compare the step settings only.
