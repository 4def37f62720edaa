Vouscan pixel feedback loop gain
* ============================================================================
* pixel_loop.sp   Pixel feedback loop gain and phase margin
* ============================================================================

.include $ROOT/benches/sense_diode.inc

* Junction gmin must stay far below the 0.03 fA leakage at 0 C.
.option gmin=1e-18 abstol=1e-19

vdd    vdd    0 {vdd}
xbias  vdd 0 vrst vclamp vload vfb vbn vbc vbp vcm bias
vreset reset  0 0
vdummy rstb   0 {vdd}
vclose close  0 {vdd}
vsel   sel    0 {vdd}

* The loop is broken at the filter node, reached by its flattened name. One
* copy forces the filter node and the other the amplifier output, each through
* 1 F so the DC point is kept. The filter node is driven through M5 and C3 at an
* impedance far below the forward diode's, so the product of the two halves is
* the loop gain within about 1%.

* ----------------------------------------------------------------------------
* Forward path: filter node forced, amplifier output observed
* ----------------------------------------------------------------------------

x1       vdd 0 sense1 reset rstb reset close sel vrst vclamp vload vfb col1 pixel
vleak1   sense1 diode1 0
dsense1  0 diode1 sense_diode
isink1   col1 0 6u
ccol1    col1 0 100f
vinject1 inject1 0 dc 0 ac 1
cbreak1  inject1 x1.filter 1

* ----------------------------------------------------------------------------
* Return path: amplifier output forced, filter node observed
* ----------------------------------------------------------------------------

x2       vdd 0 sense2 reset rstb reset close sel vrst vclamp vload vfb col2 pixel
vleak2   sense2 diode2 0
dsense2  0 diode2 sense_diode
isink2   col2 0 6u
ccol2    col2 0 100f
vinject2 inject2 0 dc 0 ac 1
cbreak2  inject2 x2.amp_out 1

* The load gate is refreshed from VLOAD in every row and floats in between.
* Far below the refresh rate of one per frame that sampled refresh acts as
* the switched-capacitor conductance C/T of the load gate's capacitance (about
* 40 fF) over the frame (800 ns), which these resistors stand for, because RST
* is held low here and ngspice has no periodic analysis.
rrefresh1 x1.load_gate vload 20meg
rrefresh2 x2.load_gate vload 20meg

* Newton needs a start near the femtoampere equilibrium.
.nodeset v(sense1)=0.66 v(x1.amp_out)=0.68 v(x1.filter)=0.68 v(x1.load_mid)=0.8 v(x1.load_gate)=1.07
.nodeset v(sense2)=0.66 v(x2.amp_out)=0.68 v(x2.filter)=0.68 v(x2.load_mid)=0.8 v(x2.load_gate)=1.07

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

op
let diode   = @m.x1.xm6.msky130_fd_pr__nfet_g5v0d10v5[id]
let leakage = i(vleak1)
let junction = -(@m.x1.xm6.msky130_fd_pr__nfet_g5v0d10v5[ibs] + @m.x1.xm7.msky130_fd_pr__nfet_01v8[ibs] + @m.x1.xm13.msky130_fd_pr__nfet_01v8[ibd] + @m.x1.xm13.msky130_fd_pr__nfet_01v8[ibs])
let channel = -@m.x1.xm7.msky130_fd_pr__nfet_01v8[id]
let drawn   = leakage + junction + channel
let ratio   = diode / drawn
echo "forward_diode_a = $&diode"
echo "sense_leakage_a = $&leakage"
echo "junction_leakage_a = $&junction"
echo "reset_channel_a = $&channel"
echo "sense_v = $&v(sense1)"
echo "amplifier_out_v = $&v(x1.amp_out)"
echo "amplifier_current_a = $&@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id]"
echo "input_vdsat_v = $&@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
echo "load_gate_v = $&v(x1.load_gate)"
echo "load_v = $&v(vload)"
echo "filter_v = $&v(x1.filter)"
echo "column_v = $&v(col1)"
let follower_vds = v(x1.follower_drain) - v(col1)
echo "follower_vds_v = $&follower_vds"

* The forward diode must carry exactly what leaves SENSE: the sensing diode,
* every junction on SENSE and the reset switch's channel. A transient
* fallback leaves them apart.
if ratio > 0.97 and ratio < 1.03
  echo "sense_balance = $&ratio"
else
  echo "operating point rejected: current balance at SENSE not closed ($&ratio)"
  quit 1
end

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------

ac dec 20 1e-4 1e9
let forward = v(x1.amp_out) / v(x1.filter)
let return = v(x2.filter) / v(x2.amp_out)
let loop = -forward * return
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_low = loop_mag[0]
echo "loop_gain_low = $&loop_low"
let crossing = -1
let phase_at_crossing = 1e9
meas ac crossing when loop_mag=1 fall=1
meas ac phase_at_crossing find loop_phase when loop_mag=1 fall=1
if phase_at_crossing < 1e8
  let margin = 180 + phase_at_crossing
  echo "crossing_hz = $&crossing"
  echo "phase_margin_deg = $&margin"
else
  echo "loop gain never crosses unity"
end
.endc
.end
