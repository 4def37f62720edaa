* ============================================================================
* hit_train.sp   Pixels hit in every frame and every other frame
* ============================================================================

.include $ROOT/benches/sense_diode.inc

* Junction gmin and abstol stay far below the leakage at 0 C.
.option gmin=1e-18 abstol=1e-18 method=gear

* ----------------------------------------------------------------------------
* Supply, bias and row phases
* ----------------------------------------------------------------------------

vdd     vdd 0 {vdd}
xbias   vdd 0 vrst vclamp vload vfb vbn vbc vbp vcm bias

* The pixels sit in row 0: clamp closed in phases 5 to 9, reset in phase 5,
* one row of 16 phases of 12.5 ns in a frame of 800 ns. SEL stays on so that
* the column line holds its working point between rows.
.param frame = 800n
.param phase = 12.5n
vsel    sel_a   0 {vdd}
vclamp  clamp_a 0 pulse(0 {vdd} {5*phase} 200p 200p {5*phase-200p} {frame})
vreset  rst_a   0 pulse(0 {vdd} {5*phase} 200p 200p {phase-200p} {frame})
vpreset prst_a  0 0

* ----------------------------------------------------------------------------
* Hits
* ----------------------------------------------------------------------------

* 820 e- (65.6 nA for 2 ns), 375 ns after the clamp release, from frame 2 on:
* chain a in every frame, chain b in every other frame.
ihita   sense_a 0 pulse(0 65.6n {2*frame + 500n} 1n 1n 1n {frame})
ihitb   sense_b 0 pulse(0 65.6n {2*frame + 500n} 1n 1n 1n {2*frame})

* ----------------------------------------------------------------------------
* Chain a: hit every frame
* ----------------------------------------------------------------------------

xdsela1 vdd 0 sel_a    sel_a_n  line_driver
xdsela2 vdd 0 sel_a_n  sela     line_driver
xdcla1  vdd 0 clamp_a  clampa_n line_driver
xdcla2  vdd 0 clampa_n clampa   line_driver
xdrsa1  vdd 0 rst_a    rsta_n   line_driver
xdrsa2  vdd 0 rsta_n   rsta     line_driver
xdrsa3  vdd 0 rsta     rstba    line_driver
xdpra1  vdd 0 prst_a   prsta_n  line_driver
xdpra2  vdd 0 prsta_n  prsta    line_driver
cwsela  sela   0 6f
cwcla   clampa 0 6f
cwrsa   rsta   0 6f
cwrsba  rstba  0 6f

xpixa   vdd 0 sense_a rsta rstba prsta clampa sela vrst vclamp vload vfb col_a pixel
dsensea 0 sense_a sense_diode
xsinka  col_a vbn vbc 0 column_sink
ccola   col_a 0 300f

* ----------------------------------------------------------------------------
* Chain b: hit every other frame
* ----------------------------------------------------------------------------

xdselb1 vdd 0 sel_a    sel_b_n  line_driver
xdselb2 vdd 0 sel_b_n  selb     line_driver
xdclb1  vdd 0 clamp_a  clampb_n line_driver
xdclb2  vdd 0 clampb_n clampb   line_driver
xdrsb1  vdd 0 rst_a    rstb_n   line_driver
xdrsb2  vdd 0 rstb_n   rstb     line_driver
xdrsb3  vdd 0 rstb     rstbb    line_driver
xdprb1  vdd 0 prst_a   prstb_n  line_driver
xdprb2  vdd 0 prstb_n  prstb    line_driver
cwselb  selb   0 6f
cwclb   clampb 0 6f
cwrsb   rstb   0 6f
cwrsbb  rstbb  0 6f

xpixb   vdd 0 sense_b rstb rstbb prstb clampb selb vrst vclamp vload vfb col_b pixel
dsenseb 0 sense_b sense_diode
xsinkb  col_b vbn vbc 0 column_sink
ccolb   col_b 0 300f

* Newton needs a start near the femtoampere equilibrium.
.nodeset v(sense_a)=0.64 v(xpixa.amp_out)=0.66 v(xpixa.filter)=0.66 v(xpixa.load_gate)=0.85
.nodeset v(sense_b)=0.64 v(xpixb.amp_out)=0.66 v(xpixb.filter)=0.66 v(xpixb.load_gate)=0.85

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------

* Signal of a frame: column line at the read (end of phase 2) minus the clamp
* level at the latch (phase 9). Chain a's first hit is read in frame 3 and
* its hundredth in frame 102; chain b's first in frame 3 and its hundredth in
* frame 201.
.control
set num_threads=1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

* At a true operating point the forward diode carries exactly what leaves
* SENSE: the sensing diode, every junction on SENSE and the reset switch's
* channel. A fallen-back operating point leaves them apart.
op
let valid = 1
let forward_a = @m.xpixa.xm6.msky130_fd_pr__nfet_g5v0d10v5[id]
let drawn_a   = -(@dsensea[id] + @m.xpixa.xm6.msky130_fd_pr__nfet_g5v0d10v5[ibs] + @m.xpixa.xm7.msky130_fd_pr__nfet_01v8[id] + @m.xpixa.xm7.msky130_fd_pr__nfet_01v8[ibs] + @m.xpixa.xm13.msky130_fd_pr__nfet_01v8[ibd] + @m.xpixa.xm13.msky130_fd_pr__nfet_01v8[ibs])
let balance_a = forward_a / drawn_a
echo "chain a: forward diode $&forward_a A, drawn from SENSE $&drawn_a A, ratio $&balance_a"
if (balance_a lt 0.97) or (balance_a gt 1.03)
  let valid = 0
end
let forward_b = @m.xpixb.xm6.msky130_fd_pr__nfet_g5v0d10v5[id]
let drawn_b   = -(@dsenseb[id] + @m.xpixb.xm6.msky130_fd_pr__nfet_g5v0d10v5[ibs] + @m.xpixb.xm7.msky130_fd_pr__nfet_01v8[id] + @m.xpixb.xm7.msky130_fd_pr__nfet_01v8[ibs] + @m.xpixb.xm13.msky130_fd_pr__nfet_01v8[ibd] + @m.xpixb.xm13.msky130_fd_pr__nfet_01v8[ibs])
let balance_b = forward_b / drawn_b
echo "chain b: forward diode $&forward_b A, drawn from SENSE $&drawn_b A, ratio $&balance_b"
if (balance_b lt 0.97) or (balance_b gt 1.03)
  let valid = 0
end
if valid eq 0
  echo "operating point rejected: current balance at SENSE not closed"
  quit 1
end

* ----------------------------------------------------------------------------
* Hit train
* ----------------------------------------------------------------------------

save v(col_a) v(col_b) v(xpixa.follower_drain) v(sense_a) v(xpixa.amp_out)
tran 1n 161u

let read    = 37.5n
let latch   = 112.5n
let unknown = -1e3
let a_first_read  = unknown
let a_first_latch = unknown
let a_last_read   = unknown
let a_last_latch  = unknown
let b_first_read  = unknown
let b_first_latch = unknown
let b_last_read   = unknown
let b_last_latch  = unknown
let a_first_drain = unknown
let gap_before    = unknown
let gap_after     = unknown
let at_first_read  = 3 * 800n + read
let at_first_latch = 3 * 800n + latch
let at_a_read      = 102 * 800n + read
let at_a_latch     = 102 * 800n + latch
let at_b_read      = 201 * 800n + read
let at_b_latch     = 201 * 800n + latch
meas tran a_first_read  find v(col_a) at=$&at_first_read
meas tran a_first_latch find v(col_a) at=$&at_first_latch
meas tran a_first_drain find v(xpixa.follower_drain) at=$&at_first_read

* Reset settling: AMP_OUT minus SENSE just before the row reset that follows
* the first hit and at the end of its phase, before RST starts to fall
let at_reset_on  = 3 * 800n + 62n
let at_reset_end = 3 * 800n + 74.8n
let reset_gap = v(xpixa.amp_out) - v(sense_a) + 1
meas tran gap_before find reset_gap at=$&at_reset_on
meas tran gap_after  find reset_gap at=$&at_reset_end
meas tran a_last_read   find v(col_a) at=$&at_a_read
meas tran a_last_latch  find v(col_a) at=$&at_a_latch
meas tran b_first_read  find v(col_b) at=$&at_first_read
meas tran b_first_latch find v(col_b) at=$&at_first_latch
meas tran b_last_read   find v(col_b) at=$&at_b_read
meas tran b_last_latch  find v(col_b) at=$&at_b_latch

* A failed measure keeps the value it had before.
let failed = 0
foreach name gap_before gap_after a_first_read a_first_latch a_first_drain a_last_read a_last_latch b_first_read b_first_latch b_last_read b_last_latch
  if $name lt -1
    echo "measure $name failed"
    let failed = 1
  end
end

if failed
  echo "hit train not measured"
else
  let a_first = a_first_read - a_first_latch
  let a_last  = a_last_read - a_last_latch
  let b_first = b_first_read - b_first_latch
  let b_last  = b_last_read - b_last_latch
  let first_signal_mv = a_first * 1e3
  let signal_ratio    = a_last / a_first
  let alternate_ratio = b_last / b_first
  let follower_vds_v = a_first_drain - a_first_read
  echo "first_signal_mv = $&first_signal_mv"
  echo "column_clamp_level_v = $&a_first_latch"
  echo "column_read_v = $&a_first_read"
  let reset_before_mv = (gap_before - 1) * 1e3
  let reset_after_mv  = (gap_after - 1) * 1e3
  echo "follower_vds_v = $&follower_vds_v"
  echo "reset_before_mv = $&reset_before_mv"
  echo "reset_after_mv = $&reset_after_mv"
  echo "signal_ratio = $&signal_ratio"
  echo "alternate_ratio = $&alternate_ratio"
end
.endc
.end
