v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.18 W=1.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input, lvt for low 1/f, 0.29 um2 gate, gm 160 uS at 9.3 uA} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=AMP_OUT}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=SENSE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 0 0 0 {name=M2 L=0.6 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lower load, native, in series with M12 for 1/f and a low output conductance} 440 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=LOAD_MID}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=LOAD_GATE}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=AMP_OUT}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 800 0 0 0 {name=M3 L=0.8 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load-gate feed, subthreshold, 1.3 to 2.1 nS set by its copies in the bias block through VFEED, native for headroom at ss_cold} 840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 -30 0 0 {name=l9 lab=VLOAD}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VFEED}
C {lab_pin.sym} 820 30 0 0 {name=l11 lab=LOAD_GATE}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 0 0 0 {name=M4 L=0.6 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {load gate preset at start-up, native to pass VLOAD, narrow for a small release kick} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VLOAD}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=PRST}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=LOAD_GATE}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {feedback, subthreshold, about 5 nS, 10 us with C3} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l17 lab=AMP_OUT}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=VFB}
C {lab_pin.sym} 20 330 0 0 {name=l19 lab=FILTER}
C {lab_pin.sym} 20 300 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {forward diode, thick oxide for low junction leakage on SENSE} 440 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 270 0 0 {name=l21 lab=FILTER}
C {lab_pin.sym} 380 300 0 0 {name=l22 lab=FILTER}
C {lab_pin.sym} 420 330 0 0 {name=l23 lab=SENSE}
C {lab_pin.sym} 420 300 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {row reset of SENSE to the amplifier output, thin oxide conducts at 1.62 V and 0 C, twice the dummy} 840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 270 0 0 {name=l25 lab=AMP_OUT}
C {lab_pin.sym} 780 300 0 0 {name=l26 lab=RST}
C {lab_pin.sym} 820 330 0 0 {name=l27 lab=SENSE}
C {lab_pin.sym} 820 300 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {filter preset at start-up to VRST, near where the filter node settles} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l29 lab=VRST}
C {lab_pin.sym} 1180 300 0 0 {name=l30 lab=PRST}
C {lab_pin.sym} 1220 330 0 0 {name=l31 lab=FILTER}
C {lab_pin.sym} 1220 300 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 600 0 0 {name=M9 L=0.6 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clamp switch, native to pass VCLAMP at ss_cold} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l33 lab=VCLAMP}
C {lab_pin.sym} -20 600 0 0 {name=l34 lab=CLAMP}
C {lab_pin.sym} 20 630 0 0 {name=l35 lab=CLAMP_NODE}
C {lab_pin.sym} 20 600 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 600 0 0 {name=M10 L=0.6 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {follower, native, L 0.6 keeps VT above 0} 440 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 570 0 0 {name=l37 lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 380 600 0 0 {name=l38 lab=CLAMP_NODE}
C {lab_pin.sym} 420 630 0 0 {name=l39 lab=COL}
C {lab_pin.sym} 420 600 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {row select, wide so follower VDS stays above 0.1 V at ss_cold} 840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 570 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 780 600 0 0 {name=l42 lab=SEL}
C {lab_pin.sym} 820 630 0 0 {name=l43 lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 820 600 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1200 600 0 0 {name=M12 L=0.6 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {upper load, native bins stop at L 0.8, so two in series give L 1.2} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l46 lab=LOAD_GATE}
C {lab_pin.sym} 1220 630 0 0 {name=l47 lab=LOAD_MID}
C {lab_pin.sym} 1220 600 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {dummy, half of M7, takes back the release charge when RSTB rises} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l49 lab=SENSE}
C {lab_pin.sym} -20 900 0 0 {name=l50 lab=RSTB}
C {lab_pin.sym} 20 930 0 0 {name=l51 lab=SENSE}
C {lab_pin.sym} 20 900 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 900 0 0 {name=C1 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
T {bootstrap, about 20 fF, no larger or the reset step leaves the window} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 870 0 0 {name=l53 lab=LOAD_GATE}
C {lab_pin.sym} 0 930 0 0 {name=l54 lab=AMP_OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 900 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
T {clamp, about 100 fF} 440 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 870 0 0 {name=l55 lab=AMP_OUT}
C {lab_pin.sym} 400 930 0 0 {name=l56 lab=CLAMP_NODE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {filter, about 50 fF} 840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 800 870 0 0 {name=l57 lab=FILTER}
C {lab_pin.sym} 800 930 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=C4 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
T {band limit, about 200 fF, sets the thermal noise bandwidth} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 870 0 0 {name=l59 lab=AMP_OUT}
C {lab_pin.sym} 1200 930 0 0 {name=l60 lab=VSS}
C {iopin.sym} 1800 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} 1800 20 0 0 {name=p2 lab=VSS}
C {iopin.sym} 1800 40 0 0 {name=p3 lab=SENSE}
C {ipin.sym} 1800 60 0 0 {name=p4 lab=RST}
C {ipin.sym} 1800 80 0 0 {name=p5 lab=RSTB}
C {ipin.sym} 1800 100 0 0 {name=p6 lab=PRST}
C {ipin.sym} 1800 120 0 0 {name=p7 lab=CLAMP}
C {ipin.sym} 1800 140 0 0 {name=p8 lab=SEL}
C {ipin.sym} 1800 160 0 0 {name=p9 lab=VRST}
C {ipin.sym} 1800 180 0 0 {name=p10 lab=VCLAMP}
C {ipin.sym} 1800 200 0 0 {name=p11 lab=VLOAD}
C {ipin.sym} 1800 220 0 0 {name=p12 lab=VFB}
C {ipin.sym} 1800 240 0 0 {name=p13 lab=VFEED}
C {opin.sym} 1800 260 0 0 {name=p14 lab=COL}
T {============================================================
pixel.sch   Self-biased feedback pixel with clamp and follower
============================================================} 0 -400 0 0 0.4 0.4 {}
T {generated by cells/generators/pixel.py} 0 -250 0 0 0.3 0.3 {}
