# Noise bench's discriminator deck without an operating point

## Failure

In the CI run of commit d00de55 the model bench stopped at ss_cold, mismatch sample 1: its noise bench's discriminator deck (amplifying state, both auto-zero lines at VCM) failed dynamic gmin stepping, true gmin stepping and source stepping, and fell back to a transient operating point, which the bench rejects. The same deck was run again by hand from that sample's header (seed 1, ss_cold, 1.62 V, 0 C) and failed the same way.

## Cause

In the amplifying state the coupling capacitors' inner plates (G1A, G1B, G2A, G2B) float, held at their clamp levels only by the subthreshold current of the native clamp switches, whose gates sit at VCM. The deck ran at an abstol of 1e-18 A, set for the pixel's femtoampere nodes. At that abstol the Newton iteration did not settle those gates for this mismatch draw, and the transient operating point that ngspice fell back to left G1A at 0.696 V against its clamp level of 0.856 V, so the noise would have been taken about a wrong bias point. Scratch operating points of the same deck put G1A within 0.01 mV of the clamp level (0.8555 V) at an abstol of 1e-16 A, and at a gmin and abstol of 1e-15, without any stepping.

## Fix

The discriminator decks of benches/noise.py run at an abstol of 1e-16 A; the pixel decks keep 1e-18 A. With the change the noise bench finishes at ss_cold sample 1 (10.23 e- at 0 C, the model bench's setting), and at tt and 70 C it gives 14.786 e- (`signoff sim signoff/vouscan.toml noise --corner tt --at temp=70`, extracted discriminator), against 14.78 e- in the CI run of d00de55.
