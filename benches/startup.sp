* ============================================================================
* startup.sp   Bias block and one pixel from a supply ramp
* ============================================================================

.include $ROOT/benches/sense_diode.inc

* Junction gmin must stay far below the femtoampere leakage at 0 C.
.option gmin=1e-18 abstol=1e-18 reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and sequencer outputs
* ----------------------------------------------------------------------------

* rst_n is released 20 us after the ramp ends and PRST falls at the end of
* phase 3 of the first row, 50 ns later. SEL and CLAMP stay asserted so that
* the follower, the column line and the sink sit at their working points.
.param release = 21u
vsup    vdd      0   pwl(0 0 1u {vdd})
vprst   prst_a   0   pwl(0 0 1u {vdd} {release+50n} {vdd} {release+50.2n} 0)
vsel    sel_a    0   pwl(0 0 1u {vdd})
vclamp  clamp_a  0   pwl(0 0 1u {vdd})

* ----------------------------------------------------------------------------
* Line drivers, two in a chain for each true line
* ----------------------------------------------------------------------------

xdrst1  vdd 0  prst_a   prst_b   line_driver
xdrst2  vdd 0  prst_b   rst      line_driver
xdsel1  vdd 0  sel_a    sel_b    line_driver
xdsel2  vdd 0  sel_b    sel      line_driver
xdcl1   vdd 0  clamp_a  clamp_b  line_driver
xdcl2   vdd 0  clamp_b  clamp    line_driver
cwrst   rst    0  60f
cwsel   sel    0  60f
cwcl    clamp  0  60f

* ----------------------------------------------------------------------------
* Bias block, column sink and one preamplifier tail
* ----------------------------------------------------------------------------

vbias   vdd   vdd_bias  0
xbias   vdd_bias 0  vrst vclamp vload vfb vbn vbc vbp vcm  bias

vsink   col   col_sink  0
xsink   col_sink  vbn vbc 0  column_sink
ccol    col   0  150f

vtail   vdd   tail_source  0
xtail   tail_drain vbp tail_source vdd sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
vtdrain tail_drain  0  pwl(0 0 1u {vdd-0.6})
ccm     vcm   0  100f

* ----------------------------------------------------------------------------
* Pixel
* ----------------------------------------------------------------------------

xpix    vdd 0 sense rst clamp sel vrst vclamp vload vfb col  pixel
dsense  0  sense  sense_diode

* ----------------------------------------------------------------------------
* Equilibrium copy
* ----------------------------------------------------------------------------

* A second bias block and pixel on a steady supply, reset released, hold the
* operating point from .op. Its output is the centre of the working window.
vsteady  steady  0  {vdd}
vsellev  sel_eq  0  {vdd}
xbias_eq steady 0  vrst_eq vclamp_eq vload_eq vfb_eq vbn_eq vbc_eq vbp_eq vcm_eq  bias
xsink_eq col_eq vbn_eq vbc_eq 0  column_sink
xpix_eq  steady 0 sense_eq 0 sel_eq sel_eq vrst_eq vclamp_eq vload_eq vfb_eq col_eq  pixel
vleak_eq  sense_eq  sense_eq_diode  0
dsense_eq 0  sense_eq_diode  sense_diode
.nodeset v(sense_eq)=0.64 v(xpix_eq.amp_out)=0.66 v(xpix_eq.filter)=0.66 v(xpix_eq.load_gate)=0.85

* ----------------------------------------------------------------------------
* Start-up time
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(vrst) v(vclamp) v(vload) v(vfb) v(vbn) v(vbc) v(vbp) v(vcm)
+ i(vbias) i(vsink) i(vtail) v(xpix.amp_out) v(xpix_eq.amp_out)
+ i(vleak_eq) @m.xpix_eq.xm6.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 20n 400u 0 50n
linearize

* Sample 1050 of the 20 ns grid is the release at 21 us.

let n       = length(time)
let index   = vector(n)
let last    = n - 1
let tend    = time[last]
let release = 1050
let tbias   = 0
let tready  = 0
let initial = 0

* Bias lines: within 1 mV (voltages) or 1% (currents) of the final value
* from then on. They must also hold their release value over the last 5 us
* before rst_n goes high, since the release itself kicks VRST and VLOAD.
foreach line vrst vclamp vload vfb vbn vbc vbp vcm
  let wave    = v($line)
  let bad     = abs(wave - wave[last]) gt 1m
  let tbias   = max(tbias, time[min(vecmax(bad * index) + 1, last)])
  let early   = wave[0, release]
  let bad     = abs(early - early[release]) gt 1m
  let tready  = max(tready, time[min(vecmax(bad * index[0, release]) + 1, last)])
  let initial = max(initial, abs(wave[0]))
end
foreach source vbias vsink vtail
  let wave    = i($source)
  let bad     = abs(wave - wave[last]) gt 0.01 * abs(wave[last])
  let tbias   = max(tbias, time[min(vecmax(bad * index) + 1, last)])
  let early   = wave[0, release]
  let bad     = abs(early - early[release]) gt 0.01 * abs(early[release])
  let tready  = max(tready, time[min(vecmax(bad * index[0, release]) + 1, last)])
end

* Pixel output: between 50 mV below and 150 mV above the equilibrium, and
* drifting by less than 89 V/s, which is 1 e- a frame at the first design
* round's 71.6 uV/e- at the amplifier output and less at the second round's
* gain, so the bound is kept. The drift is
* taken over 10 frames (8 us, 400 samples) to stay above the solver's
* resolution.
let out       = v(xpix.amp_out)
let balance   = v(xpix_eq.amp_out)
let centre    = balance[last]
let wander    = vecmax(abs(balance - centre))
let initial   = max(initial, abs(out[0]))
let span      = 400
let level     = out[span, last] - centre
let drift     = abs(out[span, last] - out[0, last - span]) / (span * 20n)
let bad       = (drift gt 89) or (level lt -0.05) or (level gt 0.15)
let tpixel    = time[min(vecmax(bad * index[0, last - span]) + span + 1, last)]
let tall      = max(tbias, tpixel)

echo "bias ready at $&tready s, bias settled at $&tbias s, pixel at $&tpixel s"
echo "equilibrium output $&centre V, moved by $&wander V"

* At a true operating point the forward diode carries exactly the sensing
* diode leakage; a transient fallback leaves them far apart.
let forward   = @m.xpix_eq.xm6.msky130_fd_pr__nfet_g5v0d10v5[id]
let leakage   = i(vleak_eq)
let ratio     = forward[0] / leakage[0]
echo "forward diode to leakage at the operating point $&ratio"

* A run counts only if it ended, started from zero and kept its equilibrium
* copy at a true operating point; otherwise nothing is printed. A start-up
* that is not reached in the first three quarters of the run, or whose bias
* was not ready 5 us before the release, prints the run's length, a lower
* bound that fails the row.
if (tend lt 399.9u) or (initial gt 1m) or (wander gt 1m) or (ratio lt 0.9) or (ratio gt 1.1)
  echo "start-up run not valid"
else
  if (tall gt 300u) or (tready gt 16u)
    echo "start-up not reached within the run"
    let time_us = tend * 1e6
  else
    let time_us = tall * 1e6
  end
  echo "time_us = $&time_us"
end
.endc
.end
