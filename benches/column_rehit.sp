* column_rehit.sp   Whole column, pixels hit again just after their clamp release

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

* 820 e- each on pixels 0 and 2 in every frame, pixels 1 and 3 empty. Each
* hit arrives 5, 25 or 30 ns after its pixel's own clamp release, at the end
* of phase 9 of its row (t_first + 800n*f + 200n*r + 125n), so that every
* counted hit reading has the next hit on the same pixel in that window.
.param t_clamp = {t_first + 125n}
ihit_f1_r0 sense0 0 pulse(0 65.6n {t_clamp +  800n +   0n + 30n} 1n 1n 1n 1)
ihit_f2_r0 sense0 0 pulse(0 65.6n {t_clamp + 1600n +   0n +  5n} 1n 1n 1n 1)
ihit_f3_r0 sense0 0 pulse(0 65.6n {t_clamp + 2400n +   0n + 25n} 1n 1n 1n 1)
ihit_f4_r0 sense0 0 pulse(0 65.6n {t_clamp + 3200n +   0n + 30n} 1n 1n 1n 1)
ihit_f1_r2 sense2 0 pulse(0 65.6n {t_clamp +  800n + 400n + 25n} 1n 1n 1n 1)
ihit_f2_r2 sense2 0 pulse(0 65.6n {t_clamp + 1600n + 400n + 30n} 1n 1n 1n 1)
ihit_f3_r2 sense2 0 pulse(0 65.6n {t_clamp + 2400n + 400n +  5n} 1n 1n 1n 1)
ihit_f4_r2 sense2 0 pulse(0 65.6n {t_clamp + 3200n + 400n + 25n} 1n 1n 1n 1)

.include $ROOT/benches/column_run.inc
