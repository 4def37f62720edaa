* ============================================================================
* column.spice   Vouscan column: pixels, sink, discriminator, bias
* ============================================================================

.subckt column VDD VSS SENSE0 SENSE1 SENSE2 SENSE3 SEL0 SEL1 SEL2 SEL3
+ CLAMP0 CLAMP1 CLAMP2 CLAMP3 RST0 RST1 RST2 RST3 PRST AZ1 AZ2 THR LATCH
+ THRH THRL HIT

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

xbias VDD VSS vrst vclamp vload vfb vbn vbc vbp vcm bias

* ----------------------------------------------------------------------------
* Line drivers
* ----------------------------------------------------------------------------

* The drivers invert, so a true line takes two and a complement one.
xdsel0a   VDD VSS SEL0   sel0_n   line_driver
xdsel0b   VDD VSS sel0_n sel0_l   line_driver
xdsel1a   VDD VSS SEL1   sel1_n   line_driver
xdsel1b   VDD VSS sel1_n sel1_l   line_driver
xdsel2a   VDD VSS SEL2   sel2_n   line_driver
xdsel2b   VDD VSS sel2_n sel2_l   line_driver
xdsel3a   VDD VSS SEL3   sel3_n   line_driver
xdsel3b   VDD VSS sel3_n sel3_l   line_driver

xdclamp0a VDD VSS CLAMP0   clamp0_n line_driver
xdclamp0b VDD VSS clamp0_n clamp0_l line_driver
xdclamp1a VDD VSS CLAMP1   clamp1_n line_driver
xdclamp1b VDD VSS clamp1_n clamp1_l line_driver
xdclamp2a VDD VSS CLAMP2   clamp2_n line_driver
xdclamp2b VDD VSS clamp2_n clamp2_l line_driver
xdclamp3a VDD VSS CLAMP3   clamp3_n line_driver
xdclamp3b VDD VSS clamp3_n clamp3_l line_driver

* A third inverter makes each pixel reset's complement, which rises one
* driver delay after the reset falls, so the dummy switch takes up the
* channel charge only once the reset switch is off.
xdrst0a   VDD VSS RST0   rst0_n   line_driver
xdrst0b   VDD VSS rst0_n rst0_l   line_driver
xdrst0c   VDD VSS rst0_l rstb0_l  line_driver
xdrst1a   VDD VSS RST1   rst1_n   line_driver
xdrst1b   VDD VSS rst1_n rst1_l   line_driver
xdrst1c   VDD VSS rst1_l rstb1_l  line_driver
xdrst2a   VDD VSS RST2   rst2_n   line_driver
xdrst2b   VDD VSS rst2_n rst2_l   line_driver
xdrst2c   VDD VSS rst2_l rstb2_l  line_driver
xdrst3a   VDD VSS RST3   rst3_n   line_driver
xdrst3b   VDD VSS rst3_n rst3_l   line_driver
xdrst3c   VDD VSS rst3_l rstb3_l  line_driver

xdprsta   VDD VSS PRST   prst_n   line_driver
xdprstb   VDD VSS prst_n prst_l   line_driver

xdaz1a    VDD VSS AZ1    az1_n    line_driver
xdaz1b    VDD VSS az1_n  az1_l    line_driver
xdaz2a    VDD VSS AZ2    az2_n    line_driver
xdaz2b    VDD VSS az2_n  az2_l    line_driver
xdthra    VDD VSS THR    thrb_l   line_driver
xdthrb    VDD VSS thrb_l thr_l    line_driver
xdlatcha  VDD VSS LATCH  latch_n  line_driver
xdlatchb  VDD VSS latch_n latch_l line_driver

* ----------------------------------------------------------------------------
* Pixels
* ----------------------------------------------------------------------------

xpix0 VDD VSS SENSE0 rst0_l rstb0_l prst_l clamp0_l sel0_l vrst vclamp vload vfb col
+     pixel
xpix1 VDD VSS SENSE1 rst1_l rstb1_l prst_l clamp1_l sel1_l vrst vclamp vload vfb col
+     pixel
xpix2 VDD VSS SENSE2 rst2_l rstb2_l prst_l clamp2_l sel2_l vrst vclamp vload vfb col
+     pixel
xpix3 VDD VSS SENSE3 rst3_l rstb3_l prst_l clamp3_l sel3_l vrst vclamp vload vfb col
+     pixel

* ----------------------------------------------------------------------------
* Column line and discriminator
* ----------------------------------------------------------------------------

xsink col vbn vbc VSS column_sink

xpre VDD VSS col THRH THRL az1_l az2_l thr_l thrb_l outp outn vbp vcm preamp
xlat VDD VSS outp outn latch_l HIT hit_n latch

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------

* Column line 130 um of metal 2 at about 0.2 fF/um; row lines span one
* 20 um pitch and the column's phase lines about 60 um of the periphery.
* The preamplifier and the latch are drawn, so their wiring comes from
* their extracted layouts.
cw_col     col     VSS 26f
cw_sel0    sel0_l  VSS 6f
cw_sel1    sel1_l  VSS 6f
cw_sel2    sel2_l  VSS 6f
cw_sel3    sel3_l  VSS 6f
cw_clamp0  clamp0_l VSS 6f
cw_clamp1  clamp1_l VSS 6f
cw_clamp2  clamp2_l VSS 6f
cw_clamp3  clamp3_l VSS 6f
cw_rst0    rst0_l  VSS 6f
cw_rst1    rst1_l  VSS 6f
cw_rst2    rst2_l  VSS 6f
cw_rst3    rst3_l  VSS 6f
cw_rstb0   rstb0_l VSS 6f
cw_rstb1   rstb1_l VSS 6f
cw_rstb2   rstb2_l VSS 6f
cw_rstb3   rstb3_l VSS 6f
cw_prst    prst_l  VSS 26f
cw_az1     az1_l   VSS 12f
cw_az2     az2_l   VSS 12f
cw_thr     thr_l   VSS 12f
cw_thrb    thrb_l  VSS 12f
cw_latch   latch_l VSS 12f

.ends column
