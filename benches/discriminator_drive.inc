* ============================================================================
* discriminator_drive.inc   Discriminator, its bias and row phases
* ============================================================================

.param vin_read = 0.6
.param thr_level = 0.9
.param edge = 200p
.param lag = 50p

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

vsupply VDD 0 {vdd}

xbias   VDD 0 vrst vclamp vload vfb vbn vbc VBP VCM bias

* Threshold levels through the column bench's source impedance
vthrh   THRH_SRC 0 {thr_level + threshold}
vthrl   THRL_SRC 0 {thr_level}
rthrh   THRH_SRC THRH 1k
rthrl   THRL_SRC THRL 1k
cthrh   THRH 0 1p
cthrl   THRL 0 1p

* ----------------------------------------------------------------------------
* Row phases, 200 ns period
* ----------------------------------------------------------------------------

* First-stage clamps open at the read, the inner and latch-input clamps
* one phase later, and both close again in the last phase of the row. The
* latch is clocked from phase 9 to the end of the row. THRB lags THR by one
* inverter delay.
vaz1    AZ1_SRC  0 pulse({vdd} 0 37.5n {edge} {edge} {150n - edge} 200n)
vaz2    AZ2_SRC  0 pulse({vdd} 0 50n {edge} {edge} {137.5n - edge} 200n)
vthr    THR_SRC  0 pulse({vdd} 0 62.5n {edge} {edge} {137.5n - edge} 200n)
vthrb   THRB_SRC 0 pulse(0 {vdd} {62.5n + lag} {edge} {edge} {137.5n - edge} 200n)
vclk    CLK_SRC  0 pulse(0 {vdd} 112.5n {edge} {edge} {87.5n - edge} 200n)

raz1    AZ1_SRC  AZ1  300
raz2    AZ2_SRC  AZ2  300
rthr    THR_SRC  THR  300
rthrb   THRB_SRC THRB 300
rclk    CLK_SRC  CLK  300

* ----------------------------------------------------------------------------
* Column line
* ----------------------------------------------------------------------------

rcolumn IN_SRC IN 15k
ccolumn IN 0 30f

* ----------------------------------------------------------------------------
* Discriminator
* ----------------------------------------------------------------------------

xpreamp VDD 0 IN THRH THRL AZ1 AZ2 THR THRB OUTP OUTN VBP VCM preamp
xlatch  VDD 0 OUTP OUTN CLK Q QB latch

cwirep  OUTP 0 5f
cwiren  OUTN 0 5f
cloadq  Q    0 5f
cloadqb QB   0 5f
