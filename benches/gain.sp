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
.param hit_scale  = 1

.include $ROOT/benches/sense_diode.inc
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc

* ============================================================================
* Hit
* ============================================================================

* 820 e- on pixel 0, 350 ns after its clamp release in frame 1, so that its
* read in frame 2 (row 8 of the run) carries the hit.
ihit sense0 0 pulse(0 {65.6n * hit_scale} {t_first + 1300n} 1n 1n 1n 1)

.option gmin=1e-15 abstol=1e-15 method=gear

* ============================================================================
* Measurement
* ============================================================================

* The difference is taken at the first stage's input, behind the input
* capacitor: from auto-zero opening to the latch edge of row 8, hit run
* minus empty run.
.control
set num_threads=1
save v(xcol.az_l) v(xcol.latch_l) v(half) v(xcol.xpre.STAGE1_IN)
tran 50p 1850n
meas tran t_open_hit when v(xcol.az_l)=v(half) fall=9
meas tran t_latch_hit when v(xcol.latch_l)=v(half) rise=9
meas tran open_hit find v(xcol.xpre.STAGE1_IN) at=t_open_hit
meas tran latch_hit find v(xcol.xpre.STAGE1_IN) at=t_latch_hit

alterparam hit_scale=0
reset
tran 50p 1850n
meas tran t_open_empty when v(xcol.az_l)=v(half) fall=9
meas tran t_latch_empty when v(xcol.latch_l)=v(half) rise=9
meas tran open_empty find v(xcol.xpre.STAGE1_IN) at=t_open_empty
meas tran latch_empty find v(xcol.xpre.STAGE1_IN) at=t_latch_empty

let cg = ((latch_empty - open_empty) - (latch_hit - open_hit)) / 820 * 1e6
echo "cg_uv_per_e = $&cg"
.endc
.end
