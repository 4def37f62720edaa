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

* The typed typical gain and the first row's start, carried to the control
* block as node voltages
vtyped typed 0 {cg_typical}
vstart row_zero 0 {t_first}

.include $ROOT/benches/settled_start.inc

* ============================================================================
* Hits
* ============================================================================

* 820 e- each, read in frame 2 against the empty pixel of the next row:
* pixel 0 (row 8) takes the earliest arrival of the live window, 5 ns after
* its clamp release in frame 1; pixel 2 (row 10) the latest, at the start of
* its own row, 37.5 ns before its read. Frame 3 reads every pixel empty.
ihitearly sense0 0 pulse(0 65.6n {t_first + 930n} 1n 1n 1n 1)
ihitlate  sense2 0 pulse(0 65.6n {t_first + 2000n} 1n 1n 1n 1)

.option gmin=1e-15 abstol=1e-15 method=gear

* ============================================================================
* Measurement
* ============================================================================

* Each reading is taken at the first stage's input, behind the input
* capacitor, and on the column line for the threshold setting: from the end
* of the quiet phase after the inner clamps open (1 ns before the threshold
* edge, when every clamp has stopped conducting) to the latch edge. A hit
* row minus the empty row after it takes away the pedestal and any drift
* common to the frame. Frame 3 compares each hit pixel's empty reading after
* its hit with its neighbour's, which gives the memory of the previous frame.
* One run serves all, because a reset of the run would restart the
* co-simulated sequencer without its ports. The column line's step in pixel
* 1's empty row is the pedestal that the model takes.
*
* A late hit may still be settling at the read, and what reaches the line
* after the AZ1 edge is not in the decision. Each gain is therefore the
* column line's step from 2 ns after the AZ1 edge to the latch edge, hit
* minus empty, times the division to the first stage's input that the open
* samples give for the same rows.
*
* Slow nodes: the load gate and the filter node of each hit pixel, at the
* end of the pixel's last row reset before its hit, against their
* operating-point values. The reset is asserted at the operating point as
* well, and benches/gain.py holds every filter node there at its settled
* level, found from short runs of this deck. The filter node relaxes by only
* a few percent of its distance in a frame, so gain.py turns its drift
* into a distance from settled with the slope that those runs found.
.control
set num_threads=1
save v(xcol.thr_l) v(xcol.latch_l) v(xcol.az1_l) v(xcol.rst0_l) v(xcol.rst2_l) v(half)
+    v(xcol.xpre.g1a) v(xcol.col) v(thrh) v(thrl) v(typed) v(row_zero)
+    v(xcol.xpix0.load_gate) v(xcol.xpix0.filter) v(xcol.xpix2.load_gate) v(xcol.xpix2.filter)
tran 50p 3250n 0 250p

let unknown = -1e3
foreach row 8 9 10 11 12 13 14 15
  let edge = $row + 1
  let t_edge = unknown
  let t_latch = unknown
  let t_az1 = unknown
  meas tran t_edge when v(xcol.thr_l)=v(half) fall=$&edge
  meas tran t_latch when v(xcol.latch_l)=v(half) rise=$&edge
  meas tran t_az1 when v(xcol.az1_l)=v(half) fall=$&edge
  if t_edge < 0 or t_latch < 0 or t_az1 < 0
    echo "gain: row $row has no threshold, latch or AZ1 edge"
    quit 1
  end
  let t_open = t_edge - 1n
  let t_read = t_az1 + 2n
  meas tran open find v(xcol.xpre.g1a) at=t_open
  meas tran latch find v(xcol.xpre.g1a) at=t_latch
  meas tran col_read find v(xcol.col) at=t_read
  meas tran col_open find v(xcol.col) at=t_open
  meas tran col_latch find v(xcol.col) at=t_latch
  let step_$row = latch - open
  let col_step_$row = col_latch - col_open
  let col_late_$row = col_open - col_read
  unlet t_edge t_latch t_az1 t_open t_read open latch col_read col_open col_latch
end

* Slow nodes at the last row reset before each hit: pixel 0 in row 4 and
* pixel 2 in row 6, 11 ns into the reset phase
let t_reset0 = v(row_zero)[0] + 873e-9
let t_reset2 = v(row_zero)[0] + 1273e-9
meas tran lg0 find v(xcol.xpix0.load_gate) at=t_reset0
meas tran fn0 find v(xcol.xpix0.filter) at=t_reset0
meas tran lg2 find v(xcol.xpix2.load_gate) at=t_reset2
meas tran fn2 find v(xcol.xpix2.filter) at=t_reset2
let drift = vector(2)
let drift[0] = abs(lg0 - v(xcol.xpix0.load_gate)[0])
let drift[1] = abs(lg2 - v(xcol.xpix2.load_gate)[0])
let load_gate_drift = vecmax(drift) * 1e3
let filter_drift_0 = (fn0 - v(xcol.xpix0.filter)[0]) * 1e3
let filter_drift_2 = (fn2 - v(xcol.xpix2.filter)[0]) * 1e3
let filter_frames_0 = t_reset0 / 800e-9
let filter_frames_2 = t_reset2 / 800e-9

let column_early = (col_step_9 + col_late_9 - col_step_8 - col_late_8) / 820 * 1e6
let column_late = (col_step_11 + col_late_11 - col_step_10 - col_late_10) / 820 * 1e6
let cg_early = column_early * (step_9 - step_8) / (col_step_9 - col_step_8)
let cg_late = column_late * (step_11 - step_10) / (col_step_11 - col_step_10)
let cg = cg_early
let cg_highest = cg_late
let cg_column = column_early
if cg_late < cg_early
  let cg = cg_late
  let cg_highest = cg_early
  let cg_column = column_late
end
let memory_early = (step_13 - step_12) / (step_9 - step_8) * 820
let memory_late = (step_15 - step_14) / (step_11 - step_10) * 820
let memory = memory_early
if abs(memory_late) > abs(memory_early)
  let memory = memory_late
end
let late_share = (col_late_10 - col_late_11) / (col_step_11 + col_late_11 - col_step_10 - col_late_10) * 100
let pedestal = col_step_9 * 1e3
let threshold_mv = (v(thrh)[0] - v(thrl)[0]) * 1e3
let typed_error = abs(v(typed)[0] * 1e6 - cg_column) / cg_column * 100
echo "cg_early_uv_per_e = $&cg_early"
echo "cg_late_uv_per_e = $&cg_late"
echo "cg_uv_per_e = $&cg"
echo "cg_highest_uv_per_e = $&cg_highest"
echo "cg_column_uv_per_e = $&cg_column"
echo "memory_e = $&memory"
echo "late_after_read_pct = $&late_share"
echo "load_gate_drift_mv = $&load_gate_drift"
echo "filter_drift_0_mv = $&filter_drift_0"
echo "filter_drift_2_mv = $&filter_drift_2"
echo "filter_frames_0 = $&filter_frames_0"
echo "filter_frames_2 = $&filter_frames_2"
echo "column_pedestal_mv = $&pedestal"
echo "threshold_mv = $&threshold_mv"
echo "typed_gain_error_pct = $&typed_error"
.endc
.end
