=====================================
Vouscan design review
=====================================

1. Review of the plan
=====================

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
     - One PRST pulse in frame 0, row 0, phases 0 to 2; frame 1 resets and
       clamps every pixel; decisions are valid from frame 2.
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
     - Four-sample weighting at the row's own instants (now 0, 712.5, 800
       and 850 ns); budget redone with a 200 fF band limit.
     - ``noise`` bench, printing each contribution; weighting unit tests in
       ``tests/test_noise.py``
   * - 5
     - With 200 fF and 4 to 10 uS the pixel output does not settle in a
       37.5 ns clamp window, so the gain reads 6 to 20% low and a frame
       carries memory.
     - medium
     - A clamp window long enough to settle (seven phases at first, five
       since the per-row reset, whose step settles within it to about
       3 e-), about 9 to 11 uA in the pixel; the gain bench measures under
       the row timing.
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
     - ``startup`` bench (row startup, missed at every corner and listed);
       the planted faults ``startup_detector_on_wrong_line`` and
       ``forward_diode_reversed`` are listed misses, because the row fails
       without them; the slow convergence run at 0 C and 70 C is not made
       yet and is listed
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
       whole column at tt to 2 e- or better.
     - ``model`` bench (row model_agreement)
   * - 10
     - An NMOS first stage adds 3 to 4 e- of flicker noise, and a minimum
       StrongARM behind a net gain of 19 gives about 1 mV of offset.
     - medium
     - Both samples counted, a net gain of about 18 after both coupling
       divisions, latch input devices of 16 um^2. The first stage is now
       an nfet_01v8_lvt pair, because a PMOS pair over NMOS diodes reaches
       a stage gain of only 3.4 at 1.62 V; its flicker term is inside the
       preamplifier's counted noise.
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
       change from the end of phase 4 (every clamp off) to the latch edge,
       hit row minus empty row.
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
     - A reset of SENSE in every row (finding R2 below).
     - ``hit_train`` bench (the project's own rows hit_train and
       hit_train_alternate)

2. Review of the landed column
==============================

The first landed column was read as a netlist and its benches were rerun
where a number needed checking. The table gives each finding with its
failing case, the fix made in the current design, and the bench and row or
run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The preamplifier had three resistor-loaded stages, where the
       specification's scope names two stages of diode-loaded differential
       pairs.
     - high
     - Two stages, each an nfet_01v8_lvt pair over plain diode-connected
       pfet_01v8_lvt loads, capacitively coupled with output offset storage,
       ending in the StrongARM latch; the PMOS arrangement reached a stage
       gain of at most 3.4 at 1.62 V and was not taken.
     - the preamplifier schematic itself (cells/preamp.sch, checked by LVS
       against its drawn layout in ``signoff/discriminator.toml``); rows
       offset, autozero, enc and decision_time at every corner
   * - R2
     - A pixel hit every other frame loses its signal: each hit lowers SENSE
       by about 8 mV and nothing restores it, so every hit from about the
       eighteenth on is missed at tt.
     - high
     - A reset of SENSE to the amplifier's own output in every row, on its
       own port RST, asserted in phase 5 of the pixel's row; the start-up
       presets stay on PRST.
     - ``hit_train`` bench, rows hit_train (hit every frame) and
       hit_train_alternate (hit every other frame), 100 frames at every
       corner
   * - R3
     - The start-up row passed on the reset level: the started pixel was
       never judged, only a copy held at equilibrium.
     - high
     - The startup bench judges the started pixel against an identical pixel
       that starts at its operating point and runs the same rows: amplifier
       current within 1%, load gate within 2 mV, filter node within 10 mV
       and output step for a test charge within 1%, timed from the supply
       ramp. That bench showed the load gate keeping its preset level for
       want of a DC path. The load gate is now fed from VLOAD by a native
       subthreshold device whose gate VFEED comes from a servoed replica in
       the bias block (1.3 to 2.1 nS over the corners), and the row is met
       at every corner and at the slow and hot crossing. The feed costs
       gain for a hit early in the frame, which the model takes into
       account and ``signoff/pending`` lists.
     - ``startup`` bench (row startup) at every corner, and the slow and
       hot crossing run of ``make crossings``
   * - R4
     - The thick-oxide reset switch stays in weak inversion (5.7 MOhm) at
       ss_cold, a 100 ns time constant on SENSE.
     - medium
     - The row reset is a thin-oxide nfet_01v8 (W 0.84 um, L 0.15 um), which
       brings SENSE within 0.02 mV of the amplifier output in the 12.5 ns
       reset phase at ss_cold.
     - ``hit_train`` and ``gain`` benches at ss_cold; the hit-train bench's
       reset-settling figure (reset_after_mv)
   * - R5
     - The gain bench took its open samples while the first-stage clamps
       still conducted, which misplaced the model's pedestal by about 1 mV.
     - high
     - The open samples are taken at the end of phase 4, 1 ns before the
       threshold edge, when both auto-zero lines have been low for at least
       11 ns. With the load-gate feed the model takes its pedestal from the
       column line's step over the same interval in an empty row, which
       put it 1.11 e- from the transistors in the sign-off run of commit
       22ea8c1 (doc/notes/model-agreement.md).
     - ``gain`` bench; ``model`` bench (row model_agreement)
   * - R6
     - A hit arriving between the read and the clamp release is lost, about
       100 ns of every 800 ns frame, and no bench tried other arrival times.
     - high
     - The ``arrival`` bench searches both edges of the dead window on one
       pixel of the whole column and prints the live fraction (0.895 to 0.901
       over the corners, 79 to 84 ns dead), which the datasheet states with its run. The clamp window is shortened from seven phases to five, the
       shortest that the reset's settling allows (about 3 e- left at the
       clamp release).
     - ``arrival`` bench (``make arrival``, outside CI); datasheet
   * - R7
     - The fake-hit figure is a floating-point underflow, and the model
       draws one offset a column and nothing per pixel.
     - medium
     - The model draws 1024 columns of four pixels, each pixel with its own
       gain and pedestal (spreads from a mismatch run of twelve pixel
       chains) and each column with its own offset (eight mismatch runs of
       the offset bench). The highest threshold at which every pixel detects
       820 e- with 99.5% efficiency sets the array's threshold, and the
       worst pixel's fake-hit probability is taken from the logarithm of
       the Gaussian tail and printed with its base-10 logarithm.
       ``make model-array`` sets one threshold from the worst corner's runs
       and gives every corner's figures there. The planted fault
       band_limit_on_sense moves the model's figures.
     - ``model`` bench (row model_fake_hit, fault band_limit_on_sense);
       model tests; ``make model-array``
   * - R8
     - Every auto-zero clamp opened on one edge; the first stage's release
       step froze on the inner stage (0.61 mV referred to the input at
       ff_hot), and the clamp level was not decoupled.
     - low
     - Two auto-zero lines: AZ1 (first-stage clamps) falls at the end of
       phase 2 and AZ2 (inner and latch-input clamps) at the end of phase
       3, with no edge in phase 4; each clamp level (VL1, VL2) is a local diode level decoupled by
       0.8 pF, and the latch inputs return to VCM.
     - ``logic`` bench (row logic_bench, phase table with AZ1 and AZ2);
       ``offset`` and ``offset_stretch`` rows
   * - R9
     - The inner stages' tails had 25 mV of V_DS margin at ss_cold.
     - medium
     - Tails of W 4 um L 1 um at about 2.75 uA a unit; the second stage's
       tail keeps 0.124 to 0.136 V of V_DS above V_DSAT.
     - operating-point table of the discriminator datasheet at ss_cold,
       from the ``preamp_op`` bench (``make
       operating-points``, schematic)
   * - R10
     - The loop bench's validity check compared the forward diode with the
       sensing diode alone, and read 1.0929 against a 1.1 bound at ss_cold.
     - medium
     - The bench checks the full current balance at SENSE: the forward
       diode against the sensing diode, every junction on SENSE and the
       reset switch's channel, within 3%, and fails otherwise.
     - ``pixel_loop`` bench (row pixel_loop)
   * - R11
     - The discriminator datasheet quoted a scratch deck with ideal bias,
       and its benches drove the threshold from ideal sources.
     - low
     - The discriminator benches take the bias block and drive THRH and
       THRL through 1 kOhm and 1 pF, as the column bench does; the block
       datasheet quotes only committed benches, each with its command.
     - ``offset``, ``autozero`` and ``noise`` benches; block datasheet
   * - R12
     - The typical gain was typed into two decks with nothing to compare it
       with the gain run; the shot-noise junctions and the inner clamps'
       kT/C were not stated.
     - low
     - The typed gain lives in one include (benches/column_settings.inc),
       names its run, and the gain bench prints its distance from its own
       figure. The noise bench counts the sensing diode's junction as shot
       noise and the forward diode through its channel noise, and prints
       the inner clamps' kT/C as a contribution of its own.
     - ``gain`` bench (the project's own row gain_constant, within 1% at
       tt); ``noise`` bench

3. Review of the revised plan
=============================

The revised plan (a reset in every row and the two-stage diode-loaded
preamplifier) was read by hand by a reviewer who had no part in it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - P1
     - A model that folds the dead window into the efficiency can never
       reach 99.5% (at most about 88%), so model_fake_hit would fail on
       every run.
     - high
     - The S-curve, its 99.5% efficiency and the transistor switching point
       are for charge collected in the live window (the gain and model
       benches inject 350 ns after the clamp release); the live fraction is
       stated apart.
     - ``model`` bench (row model_fake_hit); ``arrival`` bench
   * - P2
     - With one auto-zero line, inner clamps released one phase late would
       open on the edge where CLAMP, RST and THR switch and store part of
       the threshold step (about 70 e-).
     - medium
     - Two outputs AZ1 and AZ2; AZ2 falls at the end of phase 3 and phase 4
       carries no edge.
     - ``logic`` bench (row logic_bench); ``offset``, ``autozero`` and
       ``model_agreement`` rows
   * - P3
     - A bleed beside a diode load cannot recover within the auto-zero
       after a full-scale row (about 47 ns of slewing at a 25% bleed).
     - medium
     - Plain diode loads, no bleed; the last coupling capacitors were cut
       from 14 x 14 um to 8 x 8 um so that the second stage recovers within
       the auto-zero.
     - ``autozero`` bench (row autozero)
   * - P4
     - At ss_cold and 1.62 V an NMOS pair's clamp level must sit in a
       window of about 0.55 to 0.82 V, or the pair leaves saturation.
     - medium
     - The first and second stages' gates are clamped to local levels of
       one pair V_GS plus the tail's headroom (0.86 V at ss_cold, 0.81 V at
       tt, 0.76 V at ff_hot), which track the pair's threshold, with native
       clamps that conduct fully at that level with 1.62 V on their gate.
     - ``offset``, ``autozero`` and ``column`` (decision_time) at ss_cold;
       crossing runs
   * - P5
     - A minimum thin-oxide reset switch injects 1200 to 2700 e- on SENSE,
       a 100 to 220 mV output step that is still 2.5 to 4.4% away at the
       clamp release.
     - low
     - Reset for one phase; a half-size dummy (nfet_01v8, W 0.42 um) on SENSE
       driven by the complement RSTB, which rises one driver delay after
       RST falls, cuts the release step at the amplifier output from 120 to
       300 mV to 9 to 20 mV; what is left at the clamp release (about 3 e-)
       is a pedestal that the gain bench's empty row hands to the model.
     - ``gain`` and ``hit_train`` benches; model_agreement

4. Review of the drawn column
=============================

The drawn column was read again with its benches rerun where a figure needed
checking. Each row below gives a finding that the project has acted on.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - #
     - failing case
     - severity
     - fix
     - covered by
   * - S6
     - VCLAMP, frozen at two clamp releases a frame apart, adds about 11 e-
       at 70 C that the noise estimate leaves out, so the stretch goal is
       not shown to be met.
     - high
     - The documents state the omission beside every noise figure.
     - datasheet sections 5, 6 and 8
   * - S15
     - A pixel's next hit between its own clamp release and the latch edge
       cancelled the reading in progress: 6 of 6 hit readings wrong at tt.
     - high
     - The latch decides in phase 9, before the clamp release.
     - ``column_rehit`` bench (row column_rehit); ``arrival`` bench
   * - S1
     - With the continuous load-gate feed a hit 5 ns after the clamp release
       read 0.833 of the typical gain at ff_hot, in settled frames.
     - high
     - The load gate is refreshed from VLOAD with the row reset and floats
       between refreshes.
     - ``gain`` bench (rows gain, gain_settled, goal gain_spread_low)
