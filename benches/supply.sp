* supply.sp   Supply steps between a clamp release and the next read

* ============================================================================
* Design constants
* ============================================================================

.include $ROOT/benches/column_settings.inc
.param threshold = {410 * cg_typical}

* Pixel 0 releases its clamp at t_first + 925 ns (row 4) and t_first + 1725 ns
* (row 8), and reads at t_first + 1637.5 ns (row 8) and t_first + 2437.5 ns
* (row 12). Each step falls midway between a release and the next read.
.param supply_step = 50m
.param edge_time   = 10n
.param t_up        = {t_first + 1300n}
.param t_down      = {t_first + 2100n}

.include $ROOT/benches/sense_diode.inc
.include $ROOT/spice/column.spice
.include $ROOT/benches/column_drive.inc
rprst   prst_a prst 200

* ============================================================================
* Second column on a stepped supply
* ============================================================================

* The same lines from the sequencer drive both columns, so the column on the
* steady supply gives each reading without the step in the same frame.
vstepped vdd_step 0 pwl(0 {vdd} {t_up} {vdd} {t_up + edge_time} {vdd + supply_step}
+                      {t_down} {vdd + supply_step} {t_down + edge_time} {vdd})

vthrh_s sthrh_src 0 {thr_low + threshold}
rthrh_s sthrh_src sthrh 1k
cthrh_s sthrh 0 1p
vthrl_s sthrl_src 0 {thr_low}
rthrl_s sthrl_src sthrl 1k
cthrl_s sthrl 0 1p

dsense0_s 0 ssense0 sense_diode
dsense1_s 0 ssense1 sense_diode
dsense2_s 0 ssense2 sense_diode
dsense3_s 0 ssense3 sense_diode

xstep vdd_step 0 ssense0 ssense1 ssense2 ssense3 sel0 sel1 sel2 sel3
+     clamp0 clamp1 clamp2 clamp3 rst0 rst1 rst2 rst3 prst az1 az2 thr strobe
+     sthrh sthrl shit column
chit_s shit 0 5f

* ============================================================================
* Hits
* ============================================================================

* 820 e- on pixel 1 of both columns, 375 ns after its clamp release in frame
* 1, so that row 9 carries it. Row 8 (pixel 0, empty) against row 9 gives the
* conversion gain on the steady supply.
ihit   sense1  0 pulse(0 65.6n {t_first + 1500n} 1n 1n 1n 1)
ihit_s ssense1 0 pulse(0 65.6n {t_first + 1500n} 1n 1n 1n 1)

.option gmin=1e-15 abstol=1e-15 method=gear

* ============================================================================
* Measurement
* ============================================================================

* Each reading is the gain bench's: the change at the first stage's input from
* 1 ns before the threshold edge to the latch edge. Row 8 of the stepped
* column carries the step up and row 12 the step down, each against the same
* row of the steady column. A failed measure keeps its previous value, so
* every measure starts from an impossible value and is checked.
.control
set num_threads=1
save v(xcol.thr_l) v(xcol.latch_l) v(xstep.thr_l) v(xstep.latch_l) v(half)
+    v(xcol.xpre.g1a) v(xstep.xpre.g1a) v(xcol.col) v(xstep.col)
+    v(xcol.vclamp) v(xstep.vclamp) v(xcol.xpix0.amp_out) v(xstep.xpix0.amp_out)
+    v(vdd) v(vdd_step) v(xcol.xpix1.follower_drain)
tran 50p 2850n 0 250p

let unknown = -1e3
let failed = 0

foreach column xcol xstep
  foreach row 8 9 12
    let edge = $row + 1
    let t_edge = unknown
    let t_latch = unknown
    meas tran t_edge when v({$column}.thr_l)=v(half) fall=$&edge
    meas tran t_latch when v({$column}.latch_l)=v(half) rise=$&edge
    if (t_edge lt 0) or (t_latch lt 0)
      echo "$column row $row: edge not found"
      let failed = 1
    else
      let t_open = t_edge - 1n
      let open = unknown
      let latch = unknown
      let col_latch = unknown
      let vclamp_latch = unknown
      let amp_open = unknown
      let supply_open = unknown
      meas tran open find v({$column}.xpre.g1a) at=t_open
      meas tran latch find v({$column}.xpre.g1a) at=t_latch
      meas tran col_latch find v({$column}.col) at=t_latch
      meas tran vclamp_latch find v({$column}.vclamp) at=t_latch
      meas tran amp_open find v({$column}.xpix0.amp_out) at=t_open
      meas tran supply_open find v(vdd_step) at=t_open
      if (open lt -1) or (latch lt -1) or (col_latch lt -1) or (vclamp_latch lt -1) or (amp_open lt -1) or (supply_open lt -1)
        echo "$column row $row: measure failed"
        let failed = 1
      end
      let reading_{$column}_{$row} = latch - open
      let col_{$column}_{$row} = col_latch
      let vclamp_{$column}_{$row} = vclamp_latch
      let amp_{$column}_{$row} = amp_open
      let supply_{$row} = supply_open
      let t_open_{$column}_{$row} = t_open
    end
  end
end

* Headroom at the read of the hit, on the steady supply
if failed eq 0
  let drain_read = unknown
  let col_read = unknown
  meas tran drain_read find v(xcol.xpix1.follower_drain) at=t_open_xcol_9
  meas tran col_read find v(xcol.col) at=t_open_xcol_9
  if (drain_read lt -1) or (col_read lt -1)
    echo "headroom measure failed"
    let failed = 1
  end
end

if failed
  echo "supply rejection not measured"
else
  let cg = (reading_xcol_8 - reading_xcol_9) / 820
  let up_mv = (supply_8 - v(vdd)[0]) * 1e3
  let down_mv = (supply_8 - supply_12) * 1e3
  let shift_up = abs(reading_xstep_8 - reading_xcol_8) / cg / up_mv
  let shift_down = abs(reading_xstep_12 - reading_xcol_12) / cg / down_mv
  let shift = shift_up
  if shift_down gt shift_up
    let shift = shift_down
  end
  let cg_uv = cg * 1e6
  let reading_up_mv = (reading_xstep_8 - reading_xcol_8) * 1e3
  let reading_down_mv = (reading_xstep_12 - reading_xcol_12) * 1e3
  let vclamp_up_mv = (vclamp_xstep_8 - vclamp_xcol_8) * 1e3
  let amp_up_mv = (amp_xstep_8 - amp_xcol_8) * 1e3
  echo "gain_uv_per_e = $&cg_uv"
  echo "step_up_mv = $&up_mv"
  echo "step_down_mv = $&down_mv"
  echo "reading_up_mv = $&reading_up_mv"
  echo "reading_down_mv = $&reading_down_mv"
  echo "vclamp_up_mv = $&vclamp_up_mv"
  echo "amp_out_up_mv = $&amp_up_mv"
  echo "vclamp_v = $&vclamp_xcol_8"
  echo "column_clamp_level_v = $&col_xcol_8"
  let follower_vds = drain_read - col_read
  echo "column_read_v = $&col_read"
  echo "follower_vds_v = $&follower_vds"
  echo "shift_up_e_per_mv = $&shift_up"
  echo "shift_down_e_per_mv = $&shift_down"
  echo "shift_e_per_mv = $&shift"
end
.endc
.end
