# Start-up bench stopped under the bias start-up fault

## Failure

In the CI run of commit 5ca93b8 the planted fault startup_detector_on_wrong_line (the bias block's start-up detector on the wrong gate line, so the reference can stay off) was not counted as caught. Under the fault the startup bench printed 161 us (no start-up within the run) at tt and ff_hot, but at ss_cold the transient stopped at 83.5 us with "timestep too small" on the branch of vtdrain, so the row gave no value there and sign-off saw an error instead of a failure.

## Cause

vtdrain was an ideal voltage source on the drain of the bench's copy of the preamplifier tail, whose gate is VBP. With the reference off, VBP stays at the supply, the tail copy carries no current, and the source's branch current sits at zero against an abstol of 1e-18 A. The bench's row lines had met the same trouble before and are driven by Norton sources for that reason.

## Fix

The tail copies' drains (started and settled chain) are held by Norton sources of 1 kOhm at the same voltage. The tail current is still read by the zero-volt source on the supply side. With the change the fault run at ss_cold finishes and misses the row with 161 us (`signoff sim signoff/vouscan.toml startup --corner ss_cold` on a patched copy, schematic), and the design's start-up times are unchanged: 46.6 us at tt, 62.6 us at ss_cold and 33.0 us at ff_hot (the same command without the patch).
