* column.sp   Whole column under the sequencer, hits and empty rows

* ============================================================================
* Design constants
* ============================================================================

.include $ROOT/benches/column_settings.inc
.param threshold = {410 * cg_typical}

.include $ROOT/benches/sense_diode.inc
.include $ROOT/spice/column.spice

.include $ROOT/benches/column_drive.inc
rprst   prst_a prst 200

* ============================================================================
* Hits
* ============================================================================

* 820 e- (131 aC) each. The hit read in frame f by pixel r arrives 375 ns
* after that pixel's clamp release in frame f-1, at t_hit + 800n*(f-1) + 200n*r.
* Pixel r is hit for frame f when f + r is even.
.param t_hit = {t_first + 500n}
ihit_f2_r0 sense0 0 pulse(0 65.6n {t_hit +  800n +   0n} 1n 1n 1n 1)
ihit_f2_r2 sense2 0 pulse(0 65.6n {t_hit +  800n + 400n} 1n 1n 1n 1)
ihit_f3_r1 sense1 0 pulse(0 65.6n {t_hit + 1600n + 200n} 1n 1n 1n 1)
ihit_f3_r3 sense3 0 pulse(0 65.6n {t_hit + 1600n + 600n} 1n 1n 1n 1)
ihit_f4_r0 sense0 0 pulse(0 65.6n {t_hit + 2400n +   0n} 1n 1n 1n 1)
ihit_f4_r2 sense2 0 pulse(0 65.6n {t_hit + 2400n + 400n} 1n 1n 1n 1)

.include $ROOT/benches/column_run.inc
