* gain.sp   Conversion gain at the discriminator input, 820 e-

* ============================================================================
* Design constants
* ============================================================================

* The threshold does not enter the gain. It is the column bench's, so that
* the empty row's pedestal below serves the model at the same setting.
.include $ROOT/benches/column_settings.inc
.param threshold = {410 * cg_typical}

.include $ROOT/benches/sense_diode.inc
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc

* The typed typical gain, carried to the control block as a node voltage
vtyped typed 0 {cg_typical}

* ============================================================================
* Hit
* ============================================================================

* 820 e- on pixel 0, 375 ns after its clamp release in frame 1, so that its
* read in frame 2 (row 8 of the run) carries the hit and its read in frame 3
* (row 12) is empty. Pixel 1 stays empty (rows 9 and 13).
ihit sense0 0 pulse(0 65.6n {t_first + 1300n} 1n 1n 1n 1)

.option gmin=1e-15 abstol=1e-15 method=gear

* ============================================================================
* Measurement
* ============================================================================

* The difference is taken at the first stage's input, behind the input
* capacitor, and on the column line for the threshold setting: from the end
* of the quiet phase after the inner clamps open (1 ns before the threshold
* edge, when every clamp has stopped conducting) to the latch edge, pixel
* 0's hit row minus pixel 1's empty row of the same frame, both read after
* an empty frame. The pixels
* are alike, so this takes away the pedestal of an empty row and any drift
* that is common to the frame. Frame 3 compares pixel 0's empty row after
* its hit with pixel 1's, which gives the memory of the previous frame. One
* run serves all, because a reset of the run would restart the co-simulated
* sequencer without its ports. The column line's step in pixel 1's empty
* row over the same interval is the pedestal that the model takes.
.control
set num_threads=1
save v(xcol.thr_l) v(xcol.latch_l) v(half) v(xcol.xpre.g1a) v(xcol.col) v(thrh) v(thrl) v(typed)
tran 50p 2850n 0 250p

foreach row 8 9 12 13
  let edge = $row + 1
  meas tran t_edge when v(xcol.thr_l)=v(half) fall=$&edge
  let t_open = t_edge - 1n
  meas tran t_latch when v(xcol.latch_l)=v(half) rise=$&edge
  meas tran open find v(xcol.xpre.g1a) at=t_open
  meas tran latch find v(xcol.xpre.g1a) at=t_latch
  meas tran col_open find v(xcol.col) at=t_open
  meas tran col_latch find v(xcol.col) at=t_latch
  let step_$row = latch - open
  let col_step_$row = col_latch - col_open
  unlet t_edge t_open t_latch open latch col_open col_latch
end

let cg = (step_9 - step_8) / 820 * 1e6
let cg_column = (col_step_9 - col_step_8) / 820 * 1e6
let memory = (step_13 - step_12) / (step_9 - step_8) * 820
let pedestal = col_step_9 * 1e3
let threshold_mv = (v(thrh)[0] - v(thrl)[0]) * 1e3
let typed_error = abs(v(typed)[0] * 1e6 - cg_column) / cg_column * 100
echo "cg_uv_per_e = $&cg"
echo "cg_column_uv_per_e = $&cg_column"
echo "memory_e = $&memory"
echo "column_pedestal_mv = $&pedestal"
echo "threshold_mv = $&threshold_mv"
echo "typed_gain_error_pct = $&typed_error"
.endc
.end
