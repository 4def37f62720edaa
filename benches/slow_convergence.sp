* ============================================================================
* slow_convergence.sp   Started pixel's slow nodes against a settled copy
* ============================================================================

.include $ROOT/benches/sense_diode.inc

* Junction gmin must stay far below the femtoampere leakage at 0 C.
.option gmin=1e-18 abstol=1e-18 method=gear

* ----------------------------------------------------------------------------
* Sequencer outputs
* ----------------------------------------------------------------------------

* rst_n rises 20 us after the ramp. Until then PRST and the row resets are
* asserted and every other line is idle. RST falls at the release and pulses
* in phase 5 of the pixel's row (row 0) from frame 0 on. PRST falls at the end
* of phase 2 of row 0 of frame 0. SEL stays on after the release so that the
* column line holds its working point between rows.
.param ramp    = 1u
.param release = 21u
.param frame   = 800n
.param phase   = 12.5n
* Each output is a Norton source of 1 kOhm: an ideal voltage source whose
* branch carries no current stops the transient at this abstol.
iprst   0 prst_a  pwl(0 0 {ramp} {vdd/1k} {release+3*phase} {vdd/1k} {release+3*phase+200p} 0)
isel    0 sel_a   pwl(0 0 {release} 0 {release+200p} {vdd/1k})
iclamp  0 clamp_a pulse(0 {vdd/1k} {release+5*phase} 200p 200p {5*phase-200p} {frame})
ihold   0 rst_a   pwl(0 0 {ramp} {vdd/1k} {release} {vdd/1k} {release+200p} 0)
ireset  0 rst_a   pulse(0 {vdd/1k} {release+5*phase} 200p 200p {phase-200p} {frame})
rprst   prst_a  0 1k
rsel    sel_a   0 1k
rclamp  clamp_a 0 1k
rreset  rst_a   0 1k

* ----------------------------------------------------------------------------
* Started chain: supply ramp
* ----------------------------------------------------------------------------

vsup    vdd      0 pwl(0 0 {ramp} {vdd})

xdpr1   vdd 0  prst_a   prst_n   line_driver
xdpr2   vdd 0  prst_n   prst     line_driver
xdsel1  vdd 0  sel_a    sel_n    line_driver
xdsel2  vdd 0  sel_n    sel      line_driver
xdcl1   vdd 0  clamp_a  clamp_n  line_driver
xdcl2   vdd 0  clamp_n  clamp    line_driver
xdrs1   vdd 0  rst_a    rst_n    line_driver
xdrs2   vdd 0  rst_n    rst      line_driver
xdrs3   vdd 0  rst      rstb     line_driver
cwpr    prst   0  26f
cwsel   sel    0  6f
cwcl    clamp  0  6f
cwrs    rst    0  6f
cwrsb   rstb   0  6f

vbias   vdd      vdd_bias  0
xbias   vdd_bias 0  vrst vclamp vload vfb vbn vbc vbp vcm  bias
vsink   col      col_sink  0
xsink   col_sink vbn vbc 0  column_sink
ccol    col      0  300f
vtail   vdd      tail_source  0
xtail   tail_drain vbp tail_source vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vtdrain tail_drain 0  pwl(0 0 {ramp} {vdd-0.6})
ccm     vcm      0  100f

xpix    vdd 0 sense rst rstb prst clamp sel vrst vclamp vload vfb col  pixel
dsense  0  sense  sense_diode

* ----------------------------------------------------------------------------
* Settled chain: steady supply, same row sequence
* ----------------------------------------------------------------------------

* An identical bias block and pixel on a steady supply start at their
* operating point and run the same rows, without the
* start-up preset. Their operating point is taken with the row reset
* asserted, as in the started chain before the release.
vsteady steady   0  {vdd}
ihldeq  0 rst_eq_a  pwl(0 {vdd/1k} {release} {vdd/1k} {release+200p} 0)
irsteq  0 rst_eq_a  pulse(0 {vdd/1k} {release+5*phase} 200p 200p {phase-200p} {frame})
rrsteq  rst_eq_a 0 1k
xeqrs1  steady 0  rst_eq_a rst_eq_n line_driver
xeqrs2  steady 0  rst_eq_n rst_eq   line_driver
xeqrs3  steady 0  rst_eq   rstb_eq  line_driver
xeqsel1 steady 0  sel_a    sel_eq_n   line_driver
xeqsel2 steady 0  sel_eq_n sel_eq     line_driver
xeqcl1  steady 0  clamp_a  clamp_eq_n line_driver
xeqcl2  steady 0  clamp_eq_n clamp_eq line_driver
cweqsel sel_eq   0  6f
cweqcl  clamp_eq 0  6f
cweqrs  rst_eq   0  6f
cweqrsb rstb_eq  0  6f

vbias_eq steady  vdd_bias_eq  0
xbias_eq vdd_bias_eq 0  vrst_eq vclamp_eq vload_eq vfb_eq vbn_eq vbc_eq vbp_eq vcm_eq  bias
vsink_eq col_eq  col_sink_eq  0
xsink_eq col_sink_eq vbn_eq vbc_eq 0  column_sink
ccol_eq  col_eq  0  300f
vtail_eq steady  tail_source_eq  0
xtail_eq tail_drain_eq vbp_eq tail_source_eq steady sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vtdr_eq  tail_drain_eq 0  {vdd-0.6}
ccm_eq   vcm_eq  0  100f

xpix_eq  steady 0 sense_eq rst_eq rstb_eq 0 clamp_eq sel_eq vrst_eq vclamp_eq vload_eq vfb_eq col_eq  pixel
dsense_eq 0  sense_eq  sense_diode

.nodeset v(sense_eq)=0.67 v(xpix_eq.amp_out)=0.67 v(xpix_eq.filter)=0.67 v(xpix_eq.load_gate)=1.1

* ----------------------------------------------------------------------------
* Convergence
* ----------------------------------------------------------------------------

.control
set num_threads=1

* The settled chain must start at a true operating point: every current
* into SENSE (forward diode, reset switch, sensing diode, junctions) must
* add up to nothing against the largest of them.
op
let parts = vector(7)
let parts[0] = @m.xpix_eq.xm6.msky130_fd_pr__nfet_g5v0d10v5[id]
let parts[1] = @m.xpix_eq.xm6.msky130_fd_pr__nfet_g5v0d10v5[ibs]
let parts[2] = @m.xpix_eq.xm7.msky130_fd_pr__nfet_01v8[id]
let parts[3] = @m.xpix_eq.xm7.msky130_fd_pr__nfet_01v8[ibs]
let parts[4] = @m.xpix_eq.xm13.msky130_fd_pr__nfet_01v8[ibd]
let parts[5] = @m.xpix_eq.xm13.msky130_fd_pr__nfet_01v8[ibs]
let parts[6] = @dsense_eq[id]
let residual = abs(mean(parts)) * length(parts) / vecmax(abs(parts))
echo "current balance at SENSE of the settled chain: residual $&residual of the largest term"
if residual gt 0.03
  echo "operating point rejected: current balance at SENSE not closed"
  quit 1
end

save v(xpix.load_gate) v(xpix_eq.load_gate) v(xpix.filter) v(xpix_eq.filter)
tran 12.5n 200u 0 2.5n
linearize

* Grid of 12.5 ns: sample 1680 is the release and a frame is 64 samples.
* Each node is judged at every frame's latch (sample 9 of the frame) with
* the start-up bench's tolerances: load gate 2 mV, filter node 10 mV.
let n       = length(time)
let last    = n - 1
let start   = 1680
let frames  = floor((n - start - 64) / 64)
let judged  = vector(frames)
let latch   = start + 9 + 64 * judged
let gate    = v(xpix.load_gate) - v(xpix_eq.load_gate)
let filter  = v(xpix.filter) - v(xpix_eq.filter)
let tgate   = 0
let tfilter = 0
let k = 0
while k lt frames
  let at = latch[k]
  if abs(gate[at]) gt 2m
    let tgate = time[at] + 800n
  end
  if abs(filter[at]) gt 10m
    let tfilter = time[at] + 800n
  end
  let k = k + 1
end

* A node still outside its tolerance in the last 50 us of the run has not
* been shown to converge, and prints the run's length.
let tend = time[last]
if tgate gt tend - 50u
  let tgate = tend
end
if tfilter gt tend - 50u
  let tfilter = tend
end
let final       = latch[frames - 1]
let end_gate    = gate[final] * 1e3
let end_filter  = filter[final] * 1e3
let load_gate_us = tgate * 1e6
let filter_us    = tfilter * 1e6
echo "last latch: load gate $&end_gate mV, filter node $&end_filter mV from the settled copy"
echo "load_gate_us = $&load_gate_us"
echo "filter_us = $&filter_us"
.endc
.end
