v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias.sch   Constant-gm reference and bias lines
============================================================} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=VSS}
C {opin.sym} -300 -190 0 0 {name=p3 lab=VRST}
C {opin.sym} -300 -160 0 0 {name=p4 lab=VCLAMP}
C {opin.sym} -300 -130 0 0 {name=p5 lab=VLOAD}
C {opin.sym} -300 -100 0 0 {name=p6 lab=VFB}
C {opin.sym} -300 -70 0 0 {name=p7 lab=VBN}
C {opin.sym} -300 -40 0 0 {name=p8 lab=VBC}
C {opin.sym} -300 -10 0 0 {name=p9 lab=VBP}
C {opin.sym} -300 20 0 0 {name=p10 lab=VCM}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit NMOS, long L for mirror accuracy} 60 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VNG}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VNG}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MN2A L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {four units, K = 4} 560 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=VPG}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=VNG}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=NR}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN2B L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l9 lab=VPG}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=VNG}
C {lab_pin.sym} 1020 30 0 0 {name=l11 lab=NR}
C {lab_pin.sym} 1020 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN2C L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l13 lab=VPG}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=VNG}
C {lab_pin.sym} 1520 30 0 0 {name=l15 lab=NR}
C {lab_pin.sym} 1520 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MN2D L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 0 {name=l17 lab=VPG}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=VNG}
C {lab_pin.sym} 2020 30 0 0 {name=l19 lab=NR}
C {lab_pin.sym} 2020 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=RREF W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
T {about 120 kOhm, sets the 0.48 uA unit current} 2560 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 -30 0 0 {name=l21 lab=NR}
C {lab_pin.sym} 2500 30 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 2480 0 0 0 {name=l23 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit PMOS, 0.48 uA} 60 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 370 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l25 lab=VPG}
C {lab_pin.sym} 20 430 0 0 {name=l26 lab=VPG}
C {lab_pin.sym} 20 400 0 0 {name=l27 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MP2 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 370 0 0 {name=l28 lab=VDD}
C {lab_pin.sym} 480 400 0 0 {name=l29 lab=VPG}
C {lab_pin.sym} 520 430 0 0 {name=l30 lab=VNG}
C {lab_pin.sym} 520 400 0 0 {name=l31 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak pull-up, KICK high only while VNG is low} 1060 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 370 0 0 {name=l32 lab=VDD}
C {lab_pin.sym} 980 400 0 0 {name=l33 lab=VNG}
C {lab_pin.sym} 1020 430 0 0 {name=l34 lab=KICK}
C {lab_pin.sym} 1020 400 0 0 {name=l35 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {disarms start-up once VNG is up} 1560 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 370 0 0 {name=l36 lab=KICK}
C {lab_pin.sym} 1480 400 0 0 {name=l37 lab=VNG}
C {lab_pin.sym} 1520 430 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MS3 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pulls VPG down and VNG up from the zero state} 2060 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 370 0 0 {name=l40 lab=VPG}
C {lab_pin.sym} 1980 400 0 0 {name=l41 lab=KICK}
C {lab_pin.sym} 2020 430 0 0 {name=l42 lab=VNG}
C {lab_pin.sym} 2020 400 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=MP3 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 370 0 0 {name=l44 lab=VDD}
C {lab_pin.sym} 2480 400 0 0 {name=l45 lab=VPG}
C {lab_pin.sym} 2520 430 0 0 {name=l46 lab=VBN}
C {lab_pin.sym} 2520 400 0 0 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN3 L=4 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {replica of the sink source at 1/12} 60 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 770 0 0 {name=l48 lab=VBN}
C {lab_pin.sym} -20 800 0 0 {name=l49 lab=VBN}
C {lab_pin.sym} 20 830 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} 20 800 0 0 {name=l51 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MP4 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 770 0 0 {name=l52 lab=VDD}
C {lab_pin.sym} 480 800 0 0 {name=l53 lab=VPG}
C {lab_pin.sym} 520 830 0 0 {name=l54 lab=VBC}
C {lab_pin.sym} 520 800 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MN4 L=10 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {weak diode, leaves about 0.2 V on the sink source} 1060 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 770 0 0 {name=l56 lab=VBC}
C {lab_pin.sym} 980 800 0 0 {name=l57 lab=VBC}
C {lab_pin.sym} 1020 830 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 1020 800 0 0 {name=l59 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 800 0 0 {name=CBN model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {decoupling, 1.9 pF} 1560 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 770 0 0 {name=l60 lab=VBN}
C {lab_pin.sym} 1500 830 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 800 0 0 {name=CBC model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {decoupling, 1.9 pF} 2060 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 770 0 0 {name=l62 lab=VBC}
C {lab_pin.sym} 2000 830 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 800 0 0 {name=MN5 L=4 W=17 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 uA, W trimmed for the output V_DS} 2560 740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 770 0 0 {name=l64 lab=VBP}
C {lab_pin.sym} 2480 800 0 0 {name=l65 lab=VNG}
C {lab_pin.sym} 2520 830 0 0 {name=l66 lab=VSS}
C {lab_pin.sym} 2520 800 0 0 {name=l67 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP5 L=2 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {tail reference, W/L fixed by the preamplifier} 60 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l68 lab=VDD}
C {lab_pin.sym} -20 1200 0 0 {name=l69 lab=VBP}
C {lab_pin.sym} 20 1230 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 20 1200 0 0 {name=l71 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 1200 0 0 {name=CBP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {to VDD, holds the tail V_SG} 560 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 1170 0 0 {name=l72 lab=VDD}
C {lab_pin.sym} 500 1230 0 0 {name=l73 lab=VBP}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MP6A L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {supply-tracking feed, lowers VCLAMP at 1.62 V} 1060 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 1170 0 0 {name=l74 lab=VDD}
C {lab_pin.sym} 980 1200 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 1020 1230 0 0 {name=l76 lab=CLMID}
C {lab_pin.sym} 1020 1200 0 0 {name=l77 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1200 0 0 {name=MP6B L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1170 0 0 {name=l78 lab=CLMID}
C {lab_pin.sym} 1480 1200 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 1520 1230 0 0 {name=l80 lab=VCLAMP}
C {lab_pin.sym} 1520 1200 0 0 {name=l81 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=MN6 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {long diode, about 0.8 V} 2060 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1170 0 0 {name=l82 lab=VCLAMP}
C {lab_pin.sym} 1980 1200 0 0 {name=l83 lab=VCLAMP}
C {lab_pin.sym} 2020 1230 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 2020 1200 0 0 {name=l85 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1200 0 0 {name=CCL1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {3.8 pF in all, clamp charge kick under 2 mV} 2560 1140 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 1170 0 0 {name=l86 lab=VCLAMP}
C {lab_pin.sym} 2500 1230 0 0 {name=l87 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1600 0 0 {name=CCL2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1570 0 0 {name=l88 lab=VCLAMP}
C {lab_pin.sym} 0 1630 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 1600 0 0 {name=MP7A L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {feed grows with VDD and fast process} 560 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 1570 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 480 1600 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 520 1630 0 0 {name=l92 lab=CMMID}
C {lab_pin.sym} 520 1600 0 0 {name=l93 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1600 0 0 {name=MP7B L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1570 0 0 {name=l94 lab=CMMID}
C {lab_pin.sym} 980 1600 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 1020 1630 0 0 {name=l96 lab=VCMREF}
C {lab_pin.sym} 1020 1600 0 0 {name=l97 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1600 0 0 {name=MN7 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt diode near 0.5 V, Vth and overdrive drifts cancel} 1560 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 1570 0 0 {name=l98 lab=VCMREF}
C {lab_pin.sym} 1480 1600 0 0 {name=l99 lab=VCMREF}
C {lab_pin.sym} 1520 1630 0 0 {name=l100 lab=VSS}
C {lab_pin.sym} 1520 1600 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1600 0 0 {name=MP8A L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {buffer tail, two units} 2060 1540 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 1570 0 0 {name=l102 lab=VDD}
C {lab_pin.sym} 1980 1600 0 0 {name=l103 lab=VPG}
C {lab_pin.sym} 2020 1630 0 0 {name=l104 lab=TAIL}
C {lab_pin.sym} 2020 1600 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1600 0 0 {name=MP8B L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2520 1570 0 0 {name=l106 lab=VDD}
C {lab_pin.sym} 2480 1600 0 0 {name=l107 lab=VPG}
C {lab_pin.sym} 2520 1630 0 0 {name=l108 lab=TAIL}
C {lab_pin.sym} 2520 1600 0 0 {name=l109 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 2000 0 0 {name=MP9 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt pair for headroom at 1.62 V} 60 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1970 0 0 {name=l110 lab=TAIL}
C {lab_pin.sym} -20 2000 0 0 {name=l111 lab=VCMREF}
C {lab_pin.sym} 20 2030 0 0 {name=l112 lab=FOLD}
C {lab_pin.sym} 20 2000 0 0 {name=l113 lab=TAIL}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 2000 0 0 {name=MP10 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1970 0 0 {name=l114 lab=TAIL}
C {lab_pin.sym} 480 2000 0 0 {name=l115 lab=VCM}
C {lab_pin.sym} 520 2030 0 0 {name=l116 lab=VCM}
C {lab_pin.sym} 520 2000 0 0 {name=l117 lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2000 0 0 {name=MN8 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1970 0 0 {name=l118 lab=FOLD}
C {lab_pin.sym} 980 2000 0 0 {name=l119 lab=FOLD}
C {lab_pin.sym} 1020 2030 0 0 {name=l120 lab=VSS}
C {lab_pin.sym} 1020 2000 0 0 {name=l121 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 2000 0 0 {name=MN9 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1970 0 0 {name=l122 lab=VCM}
C {lab_pin.sym} 1480 2000 0 0 {name=l123 lab=FOLD}
C {lab_pin.sym} 1520 2030 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1520 2000 0 0 {name=l125 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 2000 0 0 {name=CCM1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {3.8 pF in all, dominant pole of the buffer} 2060 1940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 1970 0 0 {name=l126 lab=VCM}
C {lab_pin.sym} 2000 2030 0 0 {name=l127 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2000 0 0 {name=CCM2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2500 1970 0 0 {name=l128 lab=VCM}
C {lab_pin.sym} 2500 2030 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 2400 0 0 {name=MN11 L=0.6 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pixel load replica, drain at VDD as in the pixel} 60 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2370 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} -20 2400 0 0 {name=l131 lab=VLOAD}
C {lab_pin.sym} 20 2430 0 0 {name=l132 lab=SREP}
C {lab_pin.sym} 20 2400 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 2400 0 0 {name=MN12 L=0.18 W=1.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pixel input replica, 5 uA, gives SREP} 560 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 2370 0 0 {name=l134 lab=SREP}
C {lab_pin.sym} 480 2400 0 0 {name=l135 lab=SREP}
C {lab_pin.sym} 520 2430 0 0 {name=l136 lab=VSS}
C {lab_pin.sym} 520 2400 0 0 {name=l137 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1000 2400 0 0 {name=MN16 L=0.6 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {native cascode, holds MN15 drain near SREP} 1060 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 2370 0 0 {name=l138 lab=VLOAD}
C {lab_pin.sym} 980 2400 0 0 {name=l139 lab=VLOAD}
C {lab_pin.sym} 1020 2430 0 0 {name=l140 lab=SENSED}
C {lab_pin.sym} 1020 2400 0 0 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 2400 0 0 {name=MN15 L=0.18 W=1.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {copy of MN12, compares its current with MP11} 1560 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2370 0 0 {name=l142 lab=SENSED}
C {lab_pin.sym} 1480 2400 0 0 {name=l143 lab=SREP}
C {lab_pin.sym} 1520 2430 0 0 {name=l144 lab=VSS}
C {lab_pin.sym} 1520 2400 0 0 {name=l145 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2400 0 0 {name=MP11 L=2 W=60 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5.5 uA, sets the replica current} 2060 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 2370 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 1980 2400 0 0 {name=l147 lab=VPG}
C {lab_pin.sym} 2020 2430 0 0 {name=l148 lab=VLOAD}
C {lab_pin.sym} 2020 2400 0 0 {name=l149 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 2400 0 0 {name=CLD model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {decoupling and dominant pole of the replica loop} 2560 2340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2500 2370 0 0 {name=l150 lab=VLOAD}
C {lab_pin.sym} 2500 2430 0 0 {name=l151 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MP13 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit current through RRST} 60 2740 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 2770 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} -20 2800 0 0 {name=l153 lab=VPG}
C {lab_pin.sym} 20 2830 0 0 {name=l154 lab=VRST}
C {lab_pin.sym} 20 2800 0 0 {name=l155 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 500 2800 0 0 {name=RRST W=0.35 L=258 model=res_high_po spiceprefix=X mult=1}
T {VRST 110 to 145 mV above the input replica} 560 2740 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 2770 0 0 {name=l156 lab=VRST}
C {lab_pin.sym} 500 2830 0 0 {name=l157 lab=SREP}
C {lab_pin.sym} 480 2800 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2800 0 0 {name=CRST model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
T {decoupling, 1.9 pF} 1060 2740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 2770 0 0 {name=l159 lab=VRST}
C {lab_pin.sym} 1000 2830 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1500 2800 0 0 {name=MN17 L=0.6 W=0.42 nf=1 mult=1 model=nfet_03v3_nvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {native drop, its spread offsets that of MN14} 1560 2740 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 2770 0 0 {name=l161 lab=SREP}
C {lab_pin.sym} 1480 2800 0 0 {name=l162 lab=SREP}
C {lab_pin.sym} 1520 2830 0 0 {name=l163 lab=FBMID}
C {lab_pin.sym} 1520 2800 0 0 {name=l164 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2000 2800 0 0 {name=RFB W=0.35 L=218 model=res_high_po spiceprefix=X mult=1}
T {centres VFB at tt} 2060 2740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 2770 0 0 {name=l165 lab=FBMID}
C {lab_pin.sym} 2000 2830 0 0 {name=l166 lab=FBLOW}
C {lab_pin.sym} 1980 2800 0 0 {name=l167 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2500 2800 0 0 {name=MN13 L=4 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {unit sink for the drop string} 2560 2740 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 2770 0 0 {name=l168 lab=FBLOW}
C {lab_pin.sym} 2480 2800 0 0 {name=l169 lab=VNG}
C {lab_pin.sym} 2520 2830 0 0 {name=l170 lab=VSS}
C {lab_pin.sym} 2520 2800 0 0 {name=l171 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MP12 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {about 50 nA, keeps MN14 in weak inversion} 60 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 3170 0 0 {name=l172 lab=VDD}
C {lab_pin.sym} -20 3200 0 0 {name=l173 lab=VPG}
C {lab_pin.sym} 20 3230 0 0 {name=l174 lab=VFB}
C {lab_pin.sym} 20 3200 0 0 {name=l175 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 3200 0 0 {name=MN14 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pixel feedback replica} 560 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 3170 0 0 {name=l176 lab=VFB}
C {lab_pin.sym} 480 3200 0 0 {name=l177 lab=VFB}
C {lab_pin.sym} 520 3230 0 0 {name=l178 lab=FBLOW}
C {lab_pin.sym} 520 3200 0 0 {name=l179 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 3200 0 0 {name=CFB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
T {small, charged by 50 nA} 1060 3140 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 3170 0 0 {name=l180 lab=VFB}
C {lab_pin.sym} 1000 3230 0 0 {name=l181 lab=VSS}
