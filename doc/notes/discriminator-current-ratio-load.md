# Discriminator: current-ratio loads starved by mismatch

Diode loads carrying one eighth to one sixth of the branch current, with the rest taken by an NMOS sink mirrored from VBP, gave a stage gain of about 4 and 34 to 38 from IN to the latch at 70 C, with auto-zero memory below 0.06 mV. Over 8 mismatch samples at ff_hot the offset sigma was 1.4 mV and the gain ranged from 15 to 100. The diode current is a small difference of two large currents, so the pair and sink mismatch (about 0.5 uA rms in the 2.5 uA stages against 0.4 uA of diode current) starved one side of some stages and pushed the stored output off the linear range. Sink areas large enough to fix this would have loaded the stage outputs and slowed auto-zero.

The loads are now res_high_po resistors that drop about 0.5 V. Their gain does not depend on a current difference, and the offset sigma at ff_hot fell to 0.6 mV over 10 samples.
