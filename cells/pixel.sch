v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
pixel.sch   Self-biased feedback pixel with clamp and follower
============================================================} -900 -900 0 0 0.3 0.3 {}
T {M1  1.6 / 0.18 lvt
input, lvt for low 1/f, 0.29 um2 gate,
gm 160 uS at 9.3 uA} 575 378 0 0 0.2 0.2 {}
T {M2  1 / 0.6 native
lower load, in series with M12
for 1/f and a low output conductance} 575 -172 0 0 0.2 0.2 {}
T {M12  1 / 0.6 native
upper load, native bins stop at L 0.8,
so two in series give L 1.2} 575 -422 0 0 0.2 0.2 {}
T {M14  0.42 / 0.8 native
dummy on RSTB, takes back the charge
that M4 leaves on the load gate,
native and long so that its channel
tracks M4's over the corners} 40 -620 0 0 0.2 0.2 {}
T {M4  1 / 0.5 native
load gate refresh to VLOAD on RST,
native to pass VLOAD at ss_cold,
wide for an overlap that balances M14's} -500 -610 0 0 0.2 0.2 {}
T {C1  4 / 4
bootstrap, about 35 fF, makes up for
the channel of M14, a larger one
slows the output for a late hit} -140 -230 0 0 0.2 0.2 {}
T {M5  0.42 / 1 lvt
feedback, subthreshold,
2 to 3 nS, 20 us with C3} -70 70 0 0 0.2 0.2 {}
T {M6  0.42 / 0.5 thick oxide
forward diode, low junction
leakage on SENSE} -70 270 0 0 0.2 0.2 {}
T {C3  5 / 5
filter, about 50 fF} -760 290 0 0 0.2 0.2 {}
T {M8  0.42 / 0.15
filter preset at start-up to VRST,
near where the filter node settles} -880 130 0 0 0.2 0.2 {}
T {M7  0.84 / 0.15
row reset of SENSE to the amplifier output,
thin oxide conducts at 1.62 V and 0 C,
twice the dummy} 130 430 0 0 0.2 0.2 {}
T {M13  0.42 / 0.15
dummy, half of M7, takes back
the release charge when RSTB rises} -60 600 0 0 0.2 0.2 {}
T {C4  9.8 / 9.8
band limit, about 200 fF,
sets the thermal noise bandwidth} 560 200 0 0 0.2 0.2 {}
T {C2  7 / 7
clamp, about 100 fF} 800 -200 0 0 0.2 0.2 {}
T {M9  0.42 / 0.6 native
clamp switch, native
to pass VCLAMP at ss_cold} 1000 -330 0 0 0.2 0.2 {}
T {M10  1 / 0.6 native
follower, L 0.6 keeps VT above 0} 1475 -42 0 0 0.2 0.2 {}
T {M11  2 / 0.15
row select, wide so follower VDS
stays above 0.1 V at ss_cold} 1475 -242 0 0 0.2 0.2 {}
N -1100 -150 -1020 -150 {}
N -1100 -100 -1020 -100 {}
N -1100 -50 -1020 -50 {}
N -1100 0 -1020 0 {}
N -1100 50 -1020 50 {}
N -1100 100 -1020 100 {}
N -1100 150 -1020 150 {}
N -1100 250 -1020 250 {}
N 420 400 520 400 {}
N 420 -150 520 -150 {}
N 420 -400 520 -400 {}
N 420 -430 420 -700 {}
N 420 -370 420 -180 {}
N 420 -120 420 -20 {}
N 420 -20 420 370 {}
N 420 430 420 700 {}
N -1100 -700 420 -700 {}
N 420 -700 1320 -700 {}
N -1100 700 420 700 {}
N 380 -400 300 -400 {}
N 300 -400 300 -275 {}
N 300 -275 300 -150 {}
N 300 -150 380 -150 {}
N 20 -420 120 -420 {}
N -280 -420 -180 -420 {}
N 20 -390 20 -275 {}
N -280 -390 -280 -275 {}
N -280 -275 20 -275 {}
N 20 -275 200 -275 {}
N 200 -275 300 -275 {}
N -1100 -520 -280 -520 {}
N 20 -450 20 -480 {}
N -280 -450 -280 -520 {}
N 200 -230 200 -275 {}
N 200 -170 200 -20 {}
N -230 100 -130 100 {}
N -230 300 -130 300 {}
N -230 70 -230 -20 {}
N -230 130 -230 200 {}
N -230 200 -230 270 {}
N -270 300 -300 300 {}
N -300 300 -300 200 {}
N -230 330 -230 400 {}
N -450 230 -450 200 {}
N -450 200 -300 200 {}
N -300 200 -230 200 {}
N -450 290 -450 320 {}
N -580 100 -480 100 {}
N -580 130 -580 200 {}
N -580 200 -450 200 {}
N -580 70 -580 30 {}
N 120 200 220 200 {}
N 120 170 120 -20 {}
N 120 230 120 400 {}
N -80 520 20 520 {}
N -80 490 -80 400 {}
N -80 550 -80 580 {}
N -1100 400 -230 400 {}
N -230 400 -80 400 {}
N -80 400 120 400 {}
N 120 400 380 400 {}
N -230 -20 120 -20 {}
N 120 -20 200 -20 {}
N 200 -20 420 -20 {}
N 420 -20 700 -20 {}
N 700 -20 870 -20 {}
N 700 70 700 -20 {}
N 700 130 700 160 {}
N 1100 -150 1200 -150 {}
N 930 -20 1100 -20 {}
N 1100 -20 1280 -20 {}
N 1100 -120 1100 -20 {}
N 1100 -180 1100 -220 {}
N 1100 -20 1100 40 {}
N 1320 -20 1420 -20 {}
N 1320 -220 1420 -220 {}
N 1320 -250 1320 -700 {}
N 1320 -190 1320 -50 {}
N 1320 10 1320 100 {}
N 1320 100 1650 100 {}
C {iopin.sym} -1100 -700 0 1 {name=p1 lab=VDD}
C {iopin.sym} -1100 700 0 1 {name=p2 lab=VSS}
C {iopin.sym} -1100 400 0 1 {name=p3 lab=SENSE}
C {ipin.sym} -1100 -150 0 0 {name=p4 lab=RST}
C {ipin.sym} -1100 -100 0 0 {name=p5 lab=RSTB}
C {ipin.sym} -1100 -50 0 0 {name=p6 lab=PRST}
C {ipin.sym} -1100 0 0 0 {name=p7 lab=CLAMP}
C {ipin.sym} -1100 50 0 0 {name=p8 lab=SEL}
C {ipin.sym} -1100 100 0 0 {name=p9 lab=VRST}
C {ipin.sym} -1100 150 0 0 {name=p10 lab=VCLAMP}
C {ipin.sym} -1100 -520 0 0 {name=p11 lab=VLOAD}
C {ipin.sym} -1100 250 0 0 {name=p12 lab=VFB}
C {opin.sym} 1650 100 0 0 {name=p13 lab=COL}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 400 0 0 {name=M1 L=0.18 W=1.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -150 0 0 {name=M2 L=0.6 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 -420 0 0 {name=M14 L=0.8 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -300 -420 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -250 100 0 0 {name=M5 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -250 300 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 100 200 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1080 -150 0 0 {name=M9 L=0.6 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1300 -20 0 0 {name=M10 L=0.6 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -220 0 0 {name=M11 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 400 -400 0 0 {name=M12 L=0.6 W=1 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -100 520 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -200 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -20 3 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -450 260 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 100 0 0 {name=C4 model=cap_mim_m3_1 W=9.8 L=9.8 MF=1 spiceprefix=X}
C {lab_pin.sym} -1020 -150 0 1 {name=l1 lab=RST}
C {lab_pin.sym} -1020 -100 0 1 {name=l2 lab=RSTB}
C {lab_pin.sym} -1020 -50 0 1 {name=l3 lab=PRST}
C {lab_pin.sym} -1020 0 0 1 {name=l4 lab=CLAMP}
C {lab_pin.sym} -1020 50 0 1 {name=l5 lab=SEL}
C {lab_pin.sym} -1020 100 0 1 {name=l6 lab=VRST}
C {lab_pin.sym} -1020 150 0 1 {name=l7 lab=VCLAMP}
C {lab_pin.sym} -1020 250 0 1 {name=l8 lab=VFB}
C {lab_pin.sym} 520 400 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 520 -150 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 520 -400 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -275 0 1 {name=l12 lab=LOAD_MID}
C {lab_pin.sym} 120 -420 0 1 {name=l13 lab=VSS}
C {lab_pin.sym} -180 -420 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} 50 -275 0 1 {name=l15 lab=LOAD_GATE}
C {lab_pin.sym} -320 -420 0 0 {name=l16 lab=RST}
C {lab_pin.sym} -130 100 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} -130 300 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} -270 100 0 0 {name=l19 lab=VFB}
C {lab_pin.sym} -450 320 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} -480 100 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} -580 30 0 1 {name=l22 lab=VRST}
C {lab_pin.sym} -620 100 0 0 {name=l23 lab=PRST}
C {lab_pin.sym} -380 200 0 1 {name=l24 lab=FILTER}
C {lab_pin.sym} 220 200 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 80 200 0 0 {name=l26 lab=RST}
C {lab_pin.sym} 20 520 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} -80 580 0 1 {name=l28 lab=SENSE}
C {lab_pin.sym} -120 520 0 0 {name=l29 lab=RSTB}
C {lab_pin.sym} -100 -20 0 0 {name=l30 lab=AMP_OUT}
C {lab_pin.sym} 700 160 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 1200 -150 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 1100 -220 0 1 {name=l33 lab=VCLAMP}
C {lab_pin.sym} 1060 -150 0 0 {name=l34 lab=CLAMP}
C {lab_pin.sym} 1100 40 0 1 {name=l35 lab=CLAMP_NODE}
C {lab_pin.sym} 1420 -20 0 1 {name=l36 lab=VSS}
C {lab_pin.sym} 1420 -220 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 1320 -90 0 0 {name=l38 lab=FOLLOWER_DRAIN}
C {lab_pin.sym} 1280 -220 0 0 {name=l39 lab=SEL}
C {lab_pin.sym} -20 -420 0 0 {name=l40 lab=RSTB}
C {lab_pin.sym} 20 -480 0 1 {name=l41 lab=LOAD_GATE}
