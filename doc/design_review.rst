=====================================
Vouscan design review of the plan
=====================================

1. Result
=========

The plan was reviewed before design work by reviewers who had no part in it
and who had only the requirements and the plan. They worked concrete cases by
hand, and every finding below was fixed in the plan. A second reading of the
plan and the specification added cases 12 to 14. The table gives, for each
finding, its failing case, its severity, the fix or the reason for none, and
the bench and row (or the run) that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - 1
     - The start-up reset released on the same edge as a clamp leaves 800 to
       1700 e- of switch injection on SENSE after the clamp has stored its
       level, so empty rows of the first valid frame read as hits.
     - high
     - One PRST pulse in frame 0, row 0, phases 0 to 3; frame 1 only clamps;
       decisions are valid from frame 2.
     - ``column`` bench (rows column_typical, column); ``logic`` bench (row
       logic_bench) with the planted fault ``prst_on_clamp_edge``
   * - 2
     - A clock bridge with a band between in_low and in_high hands Icarus an
       x, which counts as a second rising edge, so rows last 8 clocks.
     - high
     - Clock bridge with in_low = in_high = VDD/2; every dac_bridge swings to
       the corner's VDD with out_undef 0.
     - ``column`` bench, which fails unless every row lasts 16 clocks;
       ``logic`` bench (row logic_reset, no unknown output)
   * - 3
     - The plain nfet_01v8 input device adds about 21 e- of flicker noise
       through the double sampling, for 24 to 31 e- in all.
     - high
     - nfet_01v8_lvt input device, PMOS first preamplifier stage.
     - ``noise`` bench (rows enc, enc_stretch), printing the flicker term
       apart
   * - 4
     - Two-sample weighting of the pixel noise reads about 20% low, because a
       decision takes four samples of the pixel output.
     - medium
     - Four-sample weighting at the row's own instants (0, 700, 800 and
       825 ns); budget redone with a 200 fF band limit.
     - ``noise`` bench, printing each contribution; weighting unit tests in
       ``tests/test_noise.py``
   * - 5
     - With 200 fF and 4 to 10 uS the pixel output does not settle in a
       37.5 ns clamp window, so the gain reads 6 to 20% low and a frame
       carries memory.
     - medium
     - Seven-phase clamp window (87.5 ns), about 5 uA in the pixel; the gain
       bench measures under the row timing.
     - ``gain`` bench (gain rows and spread goals); ``column`` bench
   * - 6
     - An lvt follower leaves the column line at 0.1 to 0.3 V at ss_cold,
       below the cascoded sink's 0.3 V.
     - high
     - Native nfet_03v3_nvt follower with L of at least 0.6 um, VCLAMP about
       0.8 V.
     - ``gain`` and ``column`` benches at ss_cold; their slow-hot crossing
       run is not made yet and is listed in ``signoff/pending``
   * - 7
     - A preset alone cannot meet the start-up row: after release the forward
       diode restores SENSE with a time constant of 0.46 ms at 70 C and
       seconds at 0 C.
     - high
     - "Reached" defined in the bench; VRST below equilibrium by three sigma
       plus injection; slow convergence shown once outside CI.
     - ``startup`` bench (row startup) with the planted fault
       ``startup_detector_on_wrong_line``; the planted fault
       ``forward_diode_reversed`` is no longer caught and is listed; the
       slow convergence run at 0 C and 70 C is not made yet and is listed
   * - 8
     - ngspice's default gmin of 1e-12 S adds more current at SENSE than the
       real leakage, and a failed operating point silently becomes a
       transient one.
     - medium
     - Pixel benches set gmin at 1e-15 or less, fail on a fallen-back
       operating point and print the forward-diode current against the
       modelled leakage.
     - ``pixel_loop`` and ``startup`` benches
   * - 9
     - No bench gives the transistor switching point that the model is
       compared with.
     - medium
     - The model bench searches the injected charge on one pixel of the
       whole column at tt to 0.8 e-.
     - ``model`` bench (row model_agreement)
   * - 10
     - An NMOS first stage adds 3 to 4 e- of flicker noise, and a minimum
       StrongARM behind a net gain of 19 gives about 1 mV of offset.
     - medium
     - PMOS first stage, both samples counted, gain of 25 after coupling
       division, latch input devices of at least 0.3 um^2.
     - ``offset`` bench (rows offset, offset_stretch); ``noise`` bench
   * - 11
     - The leakage shot noise reaches 25 e- at a 50 us frame, not 30 us.
     - low
     - Corrected to 50 us (250 rows).
     - ``noise_for_frame`` and ``shot_noise_e`` of the model, with unit
       tests in ``tests/test_model.py``
   * - 12
     - The gain bench took the difference after the preamplifier, so the
       40 uV/e- row would pass whatever the pixel gain, and the spread goals
       would include the preamplifier's spread and compression.
     - high
     - The gain bench measures at the first preamplifier stage's input,
       behind the input capacitor with the preamplifier connected: the
       change from auto-zero opening to the latch edge, hit run minus empty
       run.
     - ``gain`` bench (rows gain, gain_typical, gain_highest and the spread
       goals)
   * - 13
     - The only pixel reset could fire before the bias has settled and is
       never repeated, while valid still rises two frames later.
     - high
     - PRST is asserted whenever rst_n is low; rst_n must stay low until the
       bias has settled (20 us after the supply ramp), and the start-up bench
       drives the pixel with that sequence and checks that the bias lines
       were steady 5 us before the release.
     - ``logic`` bench (power-up and mid-row reset cases); ``startup`` bench
       (row startup)
   * - 14
     - Hits on the same pixel every other frame draw about 80 pA from SENSE
       against about 1 pA from the forward diode, so SENSE falls over tens of
       frames and hits are missed after the three counted frames.
     - high
     - Not fixed in this version: a reset of SENSE in every row changes the
       pixel's reset ports and the sequencer. The case is confirmed: the
       hundredth hit reads at 1 to 11% of the first.
     - ``hit_train`` bench (the project's own row hit_train), open and
       listed in ``signoff/pending``
