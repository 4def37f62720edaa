Vouscan discriminator auto-zero memory
* ============================================================================
* autozero.sp   Switching-point shift after a full-scale row
* ============================================================================

.param threshold = 0
.param previous = 0
.param fall = 0

.include $ROOT/benches/discriminator_drive.inc

* First row falls by the previous signal, the second by the bisected step.
vin IN_SRC 0 pwl(0 {vin_read} 62.5n {vin_read} 63.5n {vin_read - previous}
+                200n {vin_read - previous} 201n {vin_read}
+                262.5n {vin_read} 263.5n {vin_read - fall} 400n {vin_read - fall})

.ic v(Q)=0 v(QB)={vdd}
.option reltol=1e-4

.control
set num_threads=1
set broken = 0
* preamplifier operating point with every clamp closed
op
let mt1a_id = 1e6 * abs(@m.xpreamp.xmt1a.msky130_fd_pr__nfet_01v8[id])
let mt1a_vds = abs(@m.xpreamp.xmt1a.msky130_fd_pr__nfet_01v8[vds])
let mt1a_vdsat = abs(@m.xpreamp.xmt1a.msky130_fd_pr__nfet_01v8[vdsat])
let mt1a_margin = mt1a_vds - mt1a_vdsat
echo "op_mt1a_id_ua = $&mt1a_id"
echo "op_mt1a_vds_v = $&mt1a_vds"
echo "op_mt1a_vdsat_v = $&mt1a_vdsat"
echo "op_mt1a_margin_v = $&mt1a_margin"
let mt2a_id = 1e6 * abs(@m.xpreamp.xmt2a.msky130_fd_pr__nfet_01v8[id])
let mt2a_vds = abs(@m.xpreamp.xmt2a.msky130_fd_pr__nfet_01v8[vds])
let mt2a_vdsat = abs(@m.xpreamp.xmt2a.msky130_fd_pr__nfet_01v8[vdsat])
let mt2a_margin = mt2a_vds - mt2a_vdsat
echo "op_mt2a_id_ua = $&mt2a_id"
echo "op_mt2a_vds_v = $&mt2a_vds"
echo "op_mt2a_vdsat_v = $&mt2a_vdsat"
echo "op_mt2a_margin_v = $&mt2a_margin"
let mn1a_id = 1e6 * abs(@m.xpreamp.xmn1a.msky130_fd_pr__nfet_01v8_lvt[id])
let mn1a_vds = abs(@m.xpreamp.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vds])
let mn1a_vdsat = abs(@m.xpreamp.xmn1a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mn1a_margin = mn1a_vds - mn1a_vdsat
echo "op_mn1a_id_ua = $&mn1a_id"
echo "op_mn1a_vds_v = $&mn1a_vds"
echo "op_mn1a_vdsat_v = $&mn1a_vdsat"
echo "op_mn1a_margin_v = $&mn1a_margin"
let mn2a_id = 1e6 * abs(@m.xpreamp.xmn2a.msky130_fd_pr__nfet_01v8_lvt[id])
let mn2a_vds = abs(@m.xpreamp.xmn2a.msky130_fd_pr__nfet_01v8_lvt[vds])
let mn2a_vdsat = abs(@m.xpreamp.xmn2a.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mn2a_margin = mn2a_vds - mn2a_vdsat
echo "op_mn2a_id_ua = $&mn2a_id"
echo "op_mn2a_vds_v = $&mn2a_vds"
echo "op_mn2a_vdsat_v = $&mn2a_vdsat"
echo "op_mn2a_margin_v = $&mn2a_margin"
let ml1a_id = 1e6 * abs(@m.xpreamp.xml1a.msky130_fd_pr__pfet_01v8_lvt[id])
let ml1a_vds = abs(@m.xpreamp.xml1a.msky130_fd_pr__pfet_01v8_lvt[vds])
let ml1a_vdsat = abs(@m.xpreamp.xml1a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ml1a_margin = ml1a_vds - ml1a_vdsat
echo "op_ml1a_id_ua = $&ml1a_id"
echo "op_ml1a_vds_v = $&ml1a_vds"
echo "op_ml1a_vdsat_v = $&ml1a_vdsat"
echo "op_ml1a_margin_v = $&ml1a_margin"
let ml2a_id = 1e6 * abs(@m.xpreamp.xml2a.msky130_fd_pr__pfet_01v8_lvt[id])
let ml2a_vds = abs(@m.xpreamp.xml2a.msky130_fd_pr__pfet_01v8_lvt[vds])
let ml2a_vdsat = abs(@m.xpreamp.xml2a.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let ml2a_margin = ml2a_vds - ml2a_vdsat
echo "op_ml2a_id_ua = $&ml2a_id"
echo "op_ml2a_vds_v = $&ml2a_vds"
echo "op_ml2a_vdsat_v = $&ml2a_vdsat"
echo "op_ml2a_margin_v = $&ml2a_margin"
let vl1 = v(xpreamp.vl1)
let vl2 = v(xpreamp.vl2)
let vcm_level = v(VCM)
let d1a = v(xpreamp.d1a)
let d2a = v(xpreamp.d2a)
let s1 = v(xpreamp.s1)
let s2 = v(xpreamp.s2)
let levels_ua = 1e6 * abs(@m.xpreamp.xmlp1.msky130_fd_pr__pfet_01v8[id]) + 1e6 * abs(@m.xpreamp.xmlp2.msky130_fd_pr__pfet_01v8[id])
let preamp_ua = 3 * mt1a_id + 4 * mt2a_id + 1e6 * abs(@m.xpreamp.xmbp.msky130_fd_pr__pfet_01v8[id]) + levels_ua
echo "op_vl1_v = $&vl1"
echo "op_vl2_v = $&vl2"
echo "op_vcm_v = $&vcm_level"
echo "op_d1a_v = $&d1a"
echo "op_d2a_v = $&d2a"
echo "op_s1_v = $&s1"
echo "op_s2_v = $&s2"
echo "op_preamp_ua = $&preamp_ua"
destroy all


* switching point after an empty row, then after a full-scale row
foreach signal 0 200m
  alterparam previous = $signal
  set low = -10m
  set high = 10m
  set seen_low = 0
  set seen_high = 0

  repeat 14
    let middle = ($low + $high) / 2
    alterparam fall = $&middle
    reset
    tran 100p 399n
    let q_end = -1
    let qb_end = -1
    meas tran q_end find v(Q) at=398.5n
    meas tran qb_end find v(QB) at=398.5n
    let rail = 0.9 * v(VDD)[0]
    let ground = 0.1 * v(VDD)[0]
    if (q_end > rail) & (qb_end > -0.1) & (qb_end < ground)
      set high = "$&middle"
      set seen_high = 1
    else
      if (qb_end > rail) & (q_end > -0.1) & (q_end < ground)
        set low = "$&middle"
        set seen_low = 1
      else
        set broken = 1
      end
    end
    destroy all
  end

  if ($seen_low = 0) | ($seen_high = 0)
    set broken = 1
  end
  let point = ($low + $high) / 2
  if $signal = 0
    set point_empty = "$&point"
  else
    set point_full = "$&point"
  end
end

if $broken = 0
  let memory = 1000 * abs($point_full - $point_empty)
  echo "memory_mv = $&memory"
end
.endc
.end
