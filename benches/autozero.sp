Vouscan discriminator auto-zero memory
* ============================================================================
* autozero.sp   Switching-point shift after a full-scale row
* ============================================================================

.param threshold = 0
.param previous = 0
.param fall = 0

.include $ROOT/benches/discriminator_drive.inc

* First row falls by the previous signal, the second by the bisected step.
vin IN_SRC 0 pwl(0 {vin_read} 62.5n {vin_read} 63.5n {vin_read - previous}
+                200n {vin_read - previous} 201n {vin_read}
+                262.5n {vin_read} 263.5n {vin_read - fall} 400n {vin_read - fall})

.ic v(Q)=0 v(QB)={vdd}
.option reltol=1e-4

.control
set num_threads=1
set broken = 0
* switching point after an empty row, then after a full-scale row
foreach signal 0 200m
  alterparam previous = $signal
  set low = -10m
  set high = 10m
  set seen_low = 0
  set seen_high = 0

  repeat 14
    let middle = ($low + $high) / 2
    alterparam fall = $&middle
    reset
    tran 100p 399n
    let q_end = -1
    let qb_end = -1
    meas tran q_end find v(Q) at=398.5n
    meas tran qb_end find v(QB) at=398.5n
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

  if ($seen_low = 0) | ($seen_high = 0)
    set broken = 1
  end
  let point = ($low + $high) / 2
  if $signal = 0
    set point_empty = "$&point"
  else
    set point_full = "$&point"
  end
end

if $broken = 0
  let memory = 1000 * abs($point_full - $point_empty)
  echo "memory_mv = $&memory"
end
.endc
.end
