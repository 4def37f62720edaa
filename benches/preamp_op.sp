Vouscan preamplifier operating point
* ============================================================================
* preamp_op.sp   Preamplifier operating point, every clamp closed
* ============================================================================

* Device operating points need the schematic's device names, so this deck
* runs outside CI on the schematic (make operating-points).
.param threshold = 0
.include $ROOT/benches/discriminator_drive.inc

vin IN_SRC 0 {vin_read}

.control
set num_threads=1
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
.endc
.end
