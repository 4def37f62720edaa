* ============================================================================
* startup.sp   Bias block and one pixel from a supply ramp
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

* Test charge of 820 e- every tenth frame, 375 ns after the clamp release,
* read in the next frame
.param first_test = {release + 9*frame + 500n}
ihit    sense    0 pulse(0 65.6n {first_test} 1n 1n 1n {10*frame})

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
* The tail copy's drain is held by a Norton source of 1 kOhm as well: with
* the bias block off, an ideal source's branch carries no current and the
* transient stopped on it (ss_cold, bias start-up fault).
itdrain 0 tail_drain pwl(0 0 {ramp} {(vdd-0.6)/1k})
rtdrain tail_drain 0 1k
ccm     vcm      0  100f

xpix    vdd 0 sense rst rstb prst clamp sel vrst vclamp vload vfb col  pixel
dsense  0  sense  sense_diode

* ----------------------------------------------------------------------------
* Settled chain: steady supply, same row sequence
* ----------------------------------------------------------------------------

* An identical bias block and pixel on a steady supply start at their
* operating point and run the same rows and test charges, without the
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
itdr_eq  0 tail_drain_eq {(vdd-0.6)/1k}
rtdr_eq  tail_drain_eq 0 1k
ccm_eq   vcm_eq  0  100f

xpix_eq  steady 0 sense_eq rst_eq rstb_eq 0 clamp_eq sel_eq vrst_eq vclamp_eq vload_eq vfb_eq col_eq  pixel
dsense_eq 0  sense_eq  sense_diode
ihit_eq  sense_eq 0 pulse(0 65.6n {first_test} 1n 1n 1n {10*frame})

.nodeset v(sense_eq)=0.67 v(xpix_eq.amp_out)=0.67 v(xpix_eq.filter)=0.67 v(xpix_eq.load_gate)=1.1

* ----------------------------------------------------------------------------
* Start-up time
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

save v(vrst) v(vclamp) v(vload) v(vfb) v(vbn) v(vbc) v(vbp) v(vcm)
+ v(vrst_eq) v(vclamp_eq) v(vload_eq) v(vfb_eq) v(vbn_eq) v(vbc_eq) v(vbp_eq) v(vcm_eq)
+ i(vbias) i(vsink) i(vtail) i(vbias_eq) i(vsink_eq) i(vtail_eq)
+ v(col) v(col_eq) v(xpix.load_gate) v(xpix_eq.load_gate) v(xpix.filter) v(xpix_eq.filter)
+ @m.xpix.xm1.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpix_eq.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
tran 12.5n 161u 0 2.5n
linearize

* Grid of 12.5 ns: sample 1680 is the release, a frame is 64 samples, the
* read is 3 samples into it and the latch 9.
let n       = length(time)
let last    = n - 1
let tend    = time[last]
let index   = vector(n)
let start   = 1680
let frames  = floor((n - start - 64) / 64)
let judged  = vector(frames)
let latch   = start + 9 + 64 * judged
let read    = start + 3 + 64 * (judged + 1)
let initial = 0

* Bias lines: within 1 mV (voltages) or 1% (currents) of the settled chain
* from then on, and already 5 us before rst_n rises.
let tbias  = 0
let tready = 0
foreach line vrst vclamp vload vfb vbn vbc vbp vcm
  let wave    = v($line)
  let steady  = v({$line}_eq)
  let bad     = abs(wave - steady) gt 1m
  let tbias   = max(tbias, time[min(vecmax(bad * index) + 1, last)])
  let early   = bad[0, start]
  let tready  = max(tready, time[min(vecmax(early * index[0, start]) + 1, last)])
  let initial = max(initial, abs(wave[0]))
end
foreach source vbias vsink vtail
  let wave    = i($source)
  let steady  = i({$source}_eq)
  let bad     = abs(wave - steady) gt 0.01 * abs(steady)
  let tbias   = max(tbias, time[min(vecmax(bad * index) + 1, last)])
end

* The sink current is left out before the release: with SEL off nothing
* drives the column line, and the sink's current follows its discharge.
foreach source vbias vtail
  let wave    = i($source)
  let steady  = i({$source}_eq)
  let bad     = abs(wave - steady) gt 0.01 * abs(steady)
  let early   = bad[0, start]
  let tready  = max(tready, time[min(vecmax(early * index[0, start]) + 1, last)])
end

* Pixel, sampled at each frame's latch: amplifier current within 1%, load
* gate within 2 mV, filter node within 10 mV of the settled chain. The output
* step for the test charge (column line at the read minus the clamp level at
* the previous latch) within 1%, in each frame that reads a test charge.
let current   = @m.xpix.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let current_eq = @m.xpix_eq.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let gate      = v(xpix.load_gate)
let gate_eq   = v(xpix_eq.load_gate)
let filter    = v(xpix.filter)
let filter_eq = v(xpix_eq.filter)
let column    = v(col)
let column_eq = v(col_eq)
let tpixel    = 0
let worst_current = 0
let worst_gate    = 0
let worst_filter  = 0
let worst_step    = 0
let k = 0
while k lt frames
  let at      = latch[k]
  let off_current = abs(current[at] / current_eq[at] - 1)
  let off_gate    = abs(gate[at] - gate_eq[at])
  let off_filter  = abs(filter[at] - filter_eq[at])
  let off_step    = 0
  if (k % 10) eq 9
    let step      = column[read[k]] - column[at]
    let step_eq   = column_eq[read[k]] - column_eq[at]
    let off_step  = abs(step / step_eq - 1)
  end
  if (off_current gt 0.01) or (off_gate gt 2m) or (off_filter gt 10m) or (off_step gt 0.01)
    let tpixel = time[read[k]]
  end
  if time[at] gt 120u
    let worst_current = max(worst_current, off_current)
    let worst_gate    = max(worst_gate, off_gate)
    let worst_filter  = max(worst_filter, off_filter)
    let worst_step    = max(worst_step, off_step)
  end
  let k = k + 1
end
let tall = max(tbias, tpixel)
let final       = latch[frames - 1]
let end_current = current[final]
let end_eq_current = current_eq[final]
let end_gate    = gate[final]
let end_eq_gate = gate_eq[final]
let end_filter  = filter[final]
let end_eq_filter = filter_eq[final]
echo "last latch, started: amplifier $&end_current A, load gate $&end_gate V, filter $&end_filter V"
echo "last latch, settled: amplifier $&end_eq_current A, load gate $&end_eq_gate V, filter $&end_eq_filter V"
echo "bias ready at $&tready s, settled at $&tbias s, pixel at $&tpixel s"
echo "after 120 us: current $&worst_current, load gate $&worst_gate V, filter $&worst_filter V, step $&worst_step"

* A start-up that is not reached by 120 us, so that the last 40 us of the run
* cannot show it kept, or whose bias was not ready 5 us before the release,
* prints the run's length, a lower bound that fails the row.
if (tend lt 160.9u) or (initial gt 1m)
  echo "start-up run not valid"
else
  if (tall gt 120u) or (tready gt 16u)
    echo "start-up not reached within the run"
    let time_us = tend * 1e6
  else
    let time_us = tall * 1e6
  end
  echo "time_us = $&time_us"
end
.endc
.end
