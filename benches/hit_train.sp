* hit_train.sp   One pixel hit in 100 consecutive frames

* ============================================================================
* Circuit
* ============================================================================

.include $ROOT/benches/sense_diode.inc

* As in the column bench, which shares this operating point.
.option gmin=1e-15 abstol=1e-15 method=gear

vdd     vdd 0 {vdd}
xbias   vdd 0 vrst vclamp vload vfb vbn vbc vbp vcm bias
xsink   col vbn vbc 0 column_sink
ccol    col 0 300f

* The pixel's own row phases only: selected throughout, clamp closed in
* phases 5 to 11 of its row, one row in a frame of 800 ns.
vsel    sel_a   0 {vdd}
vclamp  clamp_a 0 pulse(0 {vdd} 62.5n 200p 200p 87.3n 800n)
vreset  rst_a   0 0
xdsel1  vdd 0 sel_a   sel_b   line_driver
xdsel2  vdd 0 sel_b   sel     line_driver
xdcl1   vdd 0 clamp_a clamp_b line_driver
xdcl2   vdd 0 clamp_b clamp   line_driver
xdrst1  vdd 0 rst_a   rst_b   line_driver
xdrst2  vdd 0 rst_b   rst     line_driver

xpix    vdd 0 sense rst clamp sel vrst vclamp vload vfb col pixel
dsense  0 sense sense_diode

* 820 e- every frame from the third on, 350 ns after the clamp release
ihit    sense 0 pulse(0 65.6n {1600n + 500n} 1n 1n 1n 800n)

* ============================================================================
* Measurement
* ============================================================================

* Signal of frame n: column line at the read (50 ns into the frame) minus
* the clamp level (175 ns). The first hit is read in frame 3, the hundredth
* in frame 102.
.control
set num_threads=1
save v(col) v(xpix.amp_out) v(sense)
tran 100p 82us
let first_read  = 3 * 800n + 50n
let first_clamp = 3 * 800n + 175n
let last_read   = 102 * 800n + 50n
let last_clamp  = 102 * 800n + 175n
meas tran col_first_read  find v(col) at=$&first_read
meas tran col_first_clamp find v(col) at=$&first_clamp
meas tran col_last_read   find v(col) at=$&last_read
meas tran col_last_clamp  find v(col) at=$&last_clamp
meas tran sense_first     find v(sense) at=$&first_read
meas tran sense_last      find v(sense) at=$&last_read
let first = col_first_read - col_first_clamp
let last  = col_last_read - col_last_clamp
let ratio = last / first
let sag   = (sense_first - sense_last) * 1e3
echo "first_signal_mv = $&first"
echo "sense_sag_mv = $&sag"
echo "signal_ratio = $&ratio"
.endc
.end
