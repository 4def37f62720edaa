Vouscan discriminator residual input offset
* ============================================================================
* offset.sp   Discriminator switching point after auto-zero
* ============================================================================

.param threshold = 0
.param fall = 0

.include $ROOT/benches/discriminator_drive.inc

* Column line falls by the bisected step at the threshold switch-over.
vin IN_SRC 0 pwl(0 {vin_read} 62.5n {vin_read} 63.5n {vin_read - fall} 200n {vin_read - fall})

.ic v(Q)=0 v(QB)={vdd}
.option reltol=1e-4

.control
set num_threads=1
set low = -10m
set high = 10m
set seen_low = 0
set seen_high = 0
set broken = 0

* bisection on the fall of IN, to 20 uV in 10 steps, far below the
* offset's spread; the latch edge is at 112.5 ns, and 37 ns is ample to
* regenerate from a 20 uV input
repeat 10
  let middle = ($low + $high) / 2
  alterparam fall = $&middle
  reset
  tran 100p 150n
  let q_end = -1
  let qb_end = -1
  meas tran q_end find v(Q) at=149.5n
  meas tran qb_end find v(QB) at=149.5n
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

if ($seen_low = 1) & ($seen_high = 1) & ($broken = 0)
  let residual = 500 * ($low + $high)
  echo "residual_mv = $&residual"
end
.endc
.end
