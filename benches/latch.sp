Vouscan latch decision on a small input difference
* ============================================================================
* latch.sp   Latch decision delay and wrong decisions at +-5 mV
* ============================================================================

.param vcm = 0.7
.param diff = 5m

vsupply VDD 0 {vdd}

* ----------------------------------------------------------------------------
* Inputs and clock
* ----------------------------------------------------------------------------

* The difference reverses while CLK is low, so that each decision must
* overturn the state that the SR latch holds.
vinp    INP_SRC 0 pwl(0 {vcm + diff / 2} 15n {vcm + diff / 2} 15.5n {vcm - diff / 2})
vinn    INN_SRC 0 pwl(0 {vcm - diff / 2} 15n {vcm - diff / 2} 15.5n {vcm + diff / 2})
rinp    INP_SRC INP 5k
rinn    INN_SRC INN 5k
vclk    CLK_SRC 0 pulse(0 {vdd} 2n 200p 200p 10n 20n)
rclk    CLK_SRC CLK 300

* ----------------------------------------------------------------------------
* Latch and its load
* ----------------------------------------------------------------------------

xlatch  VDD 0 INP INN CLK Q QB latch
cloadq  Q  0 5f
cloadqb QB 0 5f

.ic v(Q)=0 v(QB)={vdd}
.option reltol=1e-4

.control
set num_threads=1
tran 10p 32n

let half = v(VDD)[0] / 2
meas tran q_first  find v(Q) at=11.5n
meas tran q_second find v(Q) at=31.5n
meas tran rising  trig v(CLK) val=$&half rise=1 targ v(Q)  val=$&half rise=1
meas tran falling trig v(CLK) val=$&half rise=2 targ v(QB) val=$&half rise=1

let wrong = (q_first lt half) + (q_second gt half)
let delay_ns = 1e9 * rising
if falling gt rising
  let delay_ns = 1e9 * falling
end
echo "delay_ns = $&delay_ns"
echo "wrong = $&wrong"
.endc
.end
