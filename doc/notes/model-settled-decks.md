# Model runs with settled decks: no operating point, no convergence, no time

Once the gain and spread decks started their filter nodes at the settled level (vouscan/settle.py), the model bench failed in the CI run of commit 8db4666, and that run took 5415 s. Run at ss_cold and ff_hot with two samples each (`signoff sim signoff/vouscan.toml model --corner ss_cold,ff_hot --samples 2`, extracted discriminator), it failed in three ways.

- At ss_cold, samples 1 and 2: the spread deck's first drift run found no operating point. Its gmin of 1e-18 S converged at the default reltol, but not at the drift runs' reltol of 1e-4, and the transient operating point that ngspice then fell back to put the filter nodes 40 mV from the true one (scratch copies of the drift deck: 0.696 V against 0.736 V). With gmin 1e-16 S, the deck's own abstol, it converged, and the change over a frame moved by 7 uV against gmin 1e-15 S. The spread deck now runs at gmin 1e-16 S in every run.
- At ff_hot, sample 1: after five drift runs the spread deck's filter nodes were still 2.77 mV from settled, above the bench's 1 mV. The mismatched chains start up to 40 mV from settled, where the change's slope is about half of that near settled, so the first secant step overshoots by 20 mV and the secant then closes in over three more runs. Up to five refinements are now allowed.
- The sample runs took 16 to 28 minutes each, and in CI each model run shared the machine with up to seven others, each with five simulations at once, past the bench's limit of 30 minutes.

The model also takes the gain deck's figures only where its slow nodes are within 1 mV of settled, as the gain row does.

The cost came down in three places. The offset deck bisects in 10 steps of 150 ns (20 uV) in place of 13 steps of 199 ns (2.4 uV); the tt nominal offset moved from -0.0574 to -0.0488 mV and the sigma over eight seeds from 0.5659 to 0.5694 mV. The gain deck's drift runs leave out the discriminator, which loads only the column line and the phase lines: in a scratch pair of drift runs at tt the filter nodes' change over the frame differed by at most 1.5 uV with and without it, and the run took 94 s in place of 155 s. The switching search starts within 30 e- of the model's point and stops at 2 e- (12 runs in place of 17).

With these changes, six sample runs and the tt run (`signoff sim signoff/vouscan.toml model --corner tt,ss_cold,ff_hot --samples 2`, the working tree after commit 8db4666) all met model_fake_hit, with a largest fake-hit log10 of -684.7 (ff_hot sample 2), and the tt run's agreement was 2.50 e- (474.12 e- on the transistors, searched to 1.67 e-, against 476.62 e-). The planted fault band_limit_on_sense on a patched copy gave fake-hit probabilities of 0.99949 and 0.99993 at the two ff_hot samples. Each run took 21 to 29 minutes with eight other model runs and two long transients on the machine; the bench's limit is now 45 minutes.
