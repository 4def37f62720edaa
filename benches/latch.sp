Vouscan latch decision on a small input difference
* ============================================================================
* latch.sp   Latch decision delay and wrong decisions at +-5 mV
* ============================================================================

.param vcm = 0.7
.param diff = 5m
.param held = 0

vsupply VDD 0 {vdd}

* ----------------------------------------------------------------------------
* Inputs and clock
* ----------------------------------------------------------------------------

vinp    INP_SRC 0 {vcm + diff / 2}
vinn    INN_SRC 0 {vcm - diff / 2}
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

* The SR latch starts holding the opposite of the expected decision.
.ic v(Q)={held * vdd} v(QB)={(1 - held) * vdd}
.option reltol=1e-4

.control
set num_threads=1
set wrong = 0
set worst = 0
set failed = 0

* positive, then negative input difference
foreach sign 1 -1
  let difference = $sign * 5m
  let start = ($sign < 0)
  alterparam diff = $&difference
  alterparam held = $&start
  reset
  tran 10p 8n
  let half = v(VDD)[0] / 2
  let q_end = v(Q)[length(v(Q)) - 1]
  let delay = -1
  if $sign > 0
    let right = q_end > half
    meas tran delay trig v(CLK) val=$&half rise=1 targ v(Q) val=$&half rise=1
  else
    let right = q_end < half
    meas tran delay trig v(CLK) val=$&half rise=1 targ v(QB) val=$&half rise=1
  end
  if right = 0
    let count = $wrong + 1
    set wrong = "$&count"
  end
  if delay > 0
    let longest = $worst
    if delay > longest
      let longest = delay
    end
    set worst = "$&longest"
  else
    set failed = 1
  end
  destroy all
end

if $failed = 0
  let delay_ns = $worst * 1e9
  echo "delay_ns = $&delay_ns"
end
echo "wrong = $wrong"
.endc
.end
