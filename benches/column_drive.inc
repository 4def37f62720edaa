* ============================================================================
* column_drive.inc   Column under the sequencer: supply, clock, lines
* ============================================================================

* Needs the parameters threshold, thr_low and t_release, and the includes of
* sense_diode.inc and column.spice. Each bench connects the start-up preset
* itself, from prst_a to the column's prst.

* ============================================================================
* Supply, clock and reset
* ============================================================================

vdd     vdd_src 0 {vdd}
vmeter  vdd_src vdd 0
vclk    clk_src 0 pulse(0 {vdd} 0 200p 200p 6.05n 12.5n)
rclk    clk_src clk 100
cclk    clk 0 20f
vrstn   rstn_src 0 pwl(0 0 {t_release} 0 {t_release + 200p} {vdd})
rrstn   rstn_src rstn 100
crstn   rstn 0 20f
vhalf   half 0 {vdd/2}

* ============================================================================
* Sequencer (Icarus through d_cosim)
* ============================================================================

* Both bridge levels sit at VDD/2: a bridge with an unknown band hands Icarus
* an x, which counts as a second rising clock edge.
aclock  [clk rstn] [clk_d rstn_d] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p)

aseq    [clk_d rstn_d] [sel3_d sel2_d sel1_d sel0_d clamp3_d clamp2_d clamp1_d clamp0_d
+        rst3_d rst2_d rst1_d rst0_d prst_d az1_d az2_d thr_d latch_d valid_d row1_d row0_d]
+        sequencer
.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]

alines  [sel0_d sel1_d sel2_d sel3_d clamp0_d clamp1_d clamp2_d clamp3_d
+        rst0_d rst1_d rst2_d rst3_d prst_d az1_d az2_d thr_d latch_d]
+       [sel0_a sel1_a sel2_a sel3_a clamp0_a clamp1_a clamp2_a clamp3_a
+        rst0_a rst1_a rst2_a rst3_a prst_a az1_a az2_a thr_a latch_a]
+       line_bridge
.model line_bridge dac_bridge(out_low=0 out_high={vdd} out_undef=0 input_load=1f t_rise=200p t_fall=200p)

* Bridge outputs reach the column through a digital output's impedance. The
* latch line is named strobe here: signoff takes an instance line that names
* a drawn cell's name as a net for an instance of that cell.
rsel0   sel0_a   sel0   200
rsel1   sel1_a   sel1   200
rsel2   sel2_a   sel2   200
rsel3   sel3_a   sel3   200
rclamp0 clamp0_a clamp0 200
rclamp1 clamp1_a clamp1 200
rclamp2 clamp2_a clamp2 200
rclamp3 clamp3_a clamp3 200
rrst0   rst0_a   rst0   200
rrst1   rst1_a   rst1   200
rrst2   rst2_a   rst2   200
rrst3   rst3_a   rst3   200
raz1    az1_a    az1    200
raz2    az2_a    az2    200
rthr    thr_a    thr    200
rlatch  latch_a  strobe 200

* ============================================================================
* Threshold levels
* ============================================================================

vthrh   thrh_src 0 {thr_low + threshold}
rthrh   thrh_src thrh 1k
cthrh   thrh 0 1p
vthrl   thrl_src 0 {thr_low}
rthrl   thrl_src thrl 1k
cthrl   thrl 0 1p

* ============================================================================
* Sensing diodes
* ============================================================================

dsense0 0 sense0 sense_diode
dsense1 0 sense1 sense_diode
dsense2 0 sense2 sense_diode
dsense3 0 sense3 sense_diode

* ============================================================================
* Column
* ============================================================================

xcol vdd 0 sense0 sense1 sense2 sense3 sel0 sel1 sel2 sel3
+    clamp0 clamp1 clamp2 clamp3 rst0 rst1 rst2 rst3 prst az1 az2 thr strobe
+    thrh thrl hit column
chit hit 0 5f

.option gmin=1e-15 abstol=1e-15 method=gear

