* gain.sp   Conversion gain at the discriminator input, 820 e-

* ============================================================================
* Design constants
* ============================================================================

* The threshold does not enter the gain; it only keeps the latch deciding.
.param cg_typical = 55u
.param threshold  = {410 * cg_typical}
.param thr_low    = 0.6
.param t_release  = 30n
.param t_first    = 37.5n

.include $ROOT/benches/sense_diode.inc
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc

* ============================================================================
* Hit
* ============================================================================

* 820 e- on pixel 0, 350 ns after its clamp release in frame 1, so that its
* read in frame 2 (row 8 of the run) carries the hit and its read in frame 3
* (row 12) is empty.
ihit sense0 0 pulse(0 65.6n {t_first + 1300n} 1n 1n 1n 1)

.option gmin=1e-15 abstol=1e-15 method=gear

* ============================================================================
* Measurement
* ============================================================================

* The difference is taken at the first stage's input, behind the input
* capacitor, and on the column line for the threshold setting: from auto-zero opening to the latch edge, hit row minus empty
* row of the same pixel. One run serves both, because a reset of the run
* would restart the co-simulated sequencer without its ports.
.control
set num_threads=1
save v(xcol.az_l) v(xcol.latch_l) v(half) v(xcol.xpre.g1a) v(xcol.col)
tran 50p 2650n
meas tran t_open_hit    when v(xcol.az_l)=v(half) fall=9
meas tran t_latch_hit   when v(xcol.latch_l)=v(half) rise=9
meas tran t_open_empty  when v(xcol.az_l)=v(half) fall=13
meas tran t_latch_empty when v(xcol.latch_l)=v(half) rise=13
meas tran open_hit      find v(xcol.xpre.g1a) at=t_open_hit
meas tran latch_hit     find v(xcol.xpre.g1a) at=t_latch_hit
meas tran open_empty    find v(xcol.xpre.g1a) at=t_open_empty
meas tran latch_empty   find v(xcol.xpre.g1a) at=t_latch_empty

meas tran col_open_hit    find v(xcol.col) at=t_open_hit
meas tran col_latch_hit   find v(xcol.col) at=t_latch_hit
meas tran col_open_empty  find v(xcol.col) at=t_open_empty
meas tran col_latch_empty find v(xcol.col) at=t_latch_empty

let cg = ((latch_empty - open_empty) - (latch_hit - open_hit)) / 820 * 1e6
let cg_column = ((col_latch_empty - col_open_empty) - (col_latch_hit - col_open_hit)) / 820 * 1e6
let pedestal = (latch_empty - open_empty) * 1e3
echo "cg_uv_per_e = $&cg"
echo "cg_column_uv_per_e = $&cg_column"
echo "empty_row_step_mv = $&pedestal"
.endc
.end
