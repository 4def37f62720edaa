v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
preamp.sch   Auto-zeroed two-stage discriminator preamplifier
============================================================} -40 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MTHN L=0.15 W=1 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, conducts at mid-rail at 1.62 V} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=REF}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=THR}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=THRH}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 0 0 0 {name=MTHP L=0.35 W=2 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, conducts at mid-rail at 1.62 V} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=THRH}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=THRB}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=REF}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MTLN L=0.15 W=1 model=nfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, conducts at mid-rail at 1.62 V} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=REF}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=THRB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=THRL}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MTLP L=0.35 W=2 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, conducts at mid-rail at 1.62 V} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=THRL}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=THR}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=REF}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CIN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {C_in, 2kT/C of both about 3.7 e- at 70 C} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -30 0 0 {name=l17 lab=G1A}
C {lab_pin.sym} 1200 30 0 0 {name=l18 lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=CREF model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
T {C_ref, matches C_in} 1540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -30 0 0 {name=l19 lab=G1B}
C {lab_pin.sym} 1500 30 0 0 {name=l20 lab=REF}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MT1A L=2 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 uA copy of VBP} 1840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 1780 0 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} 1820 30 0 0 {name=l23 lab=S1}
C {lab_pin.sym} 1820 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MT1B L=2 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 uA copy of VBP} 2140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 2080 0 0 0 {name=l26 lab=VBP}
C {lab_pin.sym} 2120 30 0 0 {name=l27 lab=S1}
C {lab_pin.sym} 2120 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MT1C L=2 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 uA copy of VBP} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} -20 300 0 0 {name=l30 lab=VBP}
C {lab_pin.sym} 20 330 0 0 {name=l31 lab=S1}
C {lab_pin.sym} 20 300 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 300 0 0 {name=MP1A L=1 W=10 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, gate sits at VCM} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l33 lab=S1}
C {lab_pin.sym} 280 300 0 0 {name=l34 lab=G1A}
C {lab_pin.sym} 320 330 0 0 {name=l35 lab=D1A}
C {lab_pin.sym} 320 300 0 0 {name=l36 lab=S1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 300 0 0 {name=MP1B L=1 W=10 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, gate sits at VCM} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l37 lab=S1}
C {lab_pin.sym} 580 300 0 0 {name=l38 lab=G1B}
C {lab_pin.sym} 620 330 0 0 {name=l39 lab=D1B}
C {lab_pin.sym} 620 300 0 0 {name=l40 lab=S1}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MD1A L=0.5 W=1.5 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode load} 940 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l41 lab=D1A}
C {lab_pin.sym} 880 300 0 0 {name=l42 lab=D1A}
C {lab_pin.sym} 920 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MD1B L=0.5 W=1.5 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode load} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l45 lab=D1B}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=D1B}
C {lab_pin.sym} 1220 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=MX1A L=0.5 W=1.2 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cancels part of the diode gm} 1540 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l49 lab=D1A}
C {lab_pin.sym} 1480 300 0 0 {name=l50 lab=D1B}
C {lab_pin.sym} 1520 330 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1520 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MX1B L=0.5 W=1.2 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cancels part of the diode gm} 1840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l53 lab=D1B}
C {lab_pin.sym} 1780 300 0 0 {name=l54 lab=D1A}
C {lab_pin.sym} 1820 330 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1820 300 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MZ1A L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero clamp} 2140 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 270 0 0 {name=l57 lab=G1A}
C {lab_pin.sym} 2080 300 0 0 {name=l58 lab=AZ}
C {lab_pin.sym} 2120 330 0 0 {name=l59 lab=VCM}
C {lab_pin.sym} 2120 300 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MZ1B L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero clamp} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=G1B}
C {lab_pin.sym} -20 600 0 0 {name=l62 lab=AZ}
C {lab_pin.sym} 20 630 0 0 {name=l63 lab=VCM}
C {lab_pin.sym} 20 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MT2A L=2 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 uA copy of VBP} 340 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 320 630 0 0 {name=l67 lab=S2}
C {lab_pin.sym} 320 600 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MT2B L=2 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {5 uA copy of VBP} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l70 lab=VBP}
C {lab_pin.sym} 620 630 0 0 {name=l71 lab=S2}
C {lab_pin.sym} 620 600 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MP2A L=0.75 W=6 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, gate sits at VCM} 940 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l73 lab=S2}
C {lab_pin.sym} 880 600 0 0 {name=l74 lab=G2A}
C {lab_pin.sym} 920 630 0 0 {name=l75 lab=D2A}
C {lab_pin.sym} 920 600 0 0 {name=l76 lab=S2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 600 0 0 {name=MP2B L=0.75 W=6 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {lvt, gate sits at VCM} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l77 lab=S2}
C {lab_pin.sym} 1180 600 0 0 {name=l78 lab=G2B}
C {lab_pin.sym} 1220 630 0 0 {name=l79 lab=D2B}
C {lab_pin.sym} 1220 600 0 0 {name=l80 lab=S2}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MD2A L=0.5 W=1 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode load} 1540 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 0 {name=l81 lab=D2A}
C {lab_pin.sym} 1480 600 0 0 {name=l82 lab=D2A}
C {lab_pin.sym} 1520 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1520 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MD2B L=0.5 W=1 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {diode load} 1840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 0 {name=l85 lab=D2B}
C {lab_pin.sym} 1780 600 0 0 {name=l86 lab=D2B}
C {lab_pin.sym} 1820 630 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 1820 600 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MX2A L=0.5 W=0.8 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cancels part of the diode gm} 2140 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 0 {name=l89 lab=D2A}
C {lab_pin.sym} 2080 600 0 0 {name=l90 lab=D2B}
C {lab_pin.sym} 2120 630 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MX2B L=0.5 W=0.8 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {cancels part of the diode gm} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l93 lab=D2B}
C {lab_pin.sym} -20 900 0 0 {name=l94 lab=D2A}
C {lab_pin.sym} 20 930 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=MZ2A L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero clamp} 340 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 870 0 0 {name=l97 lab=G2A}
C {lab_pin.sym} 280 900 0 0 {name=l98 lab=AZ}
C {lab_pin.sym} 320 930 0 0 {name=l99 lab=VCM}
C {lab_pin.sym} 320 900 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=MZ2B L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero clamp} 640 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 870 0 0 {name=l101 lab=G2B}
C {lab_pin.sym} 580 900 0 0 {name=l102 lab=AZ}
C {lab_pin.sym} 620 930 0 0 {name=l103 lab=VCM}
C {lab_pin.sym} 620 900 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=CC1A model=cap_mim_m3_1 W=5.77 L=5.77 MF=1 spiceprefix=X}
T {stores stage 1 offset} 940 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 870 0 0 {name=l105 lab=G2A}
C {lab_pin.sym} 900 930 0 0 {name=l106 lab=D1A}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=CC1B model=cap_mim_m3_1 W=5.77 L=5.77 MF=1 spiceprefix=X}
T {stores stage 1 offset} 1240 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 870 0 0 {name=l107 lab=G2B}
C {lab_pin.sym} 1200 930 0 0 {name=l108 lab=D1B}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 900 0 0 {name=CC2A model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
T {stores stage 2 offset} 1540 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 870 0 0 {name=l109 lab=OUTN}
C {lab_pin.sym} 1500 930 0 0 {name=l110 lab=D2A}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=CC2B model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
T {stores stage 2 offset} 1840 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 1800 870 0 0 {name=l111 lab=OUTP}
C {lab_pin.sym} 1800 930 0 0 {name=l112 lab=D2B}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=MZ3A L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero clamp} 2140 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 870 0 0 {name=l113 lab=OUTN}
C {lab_pin.sym} 2080 900 0 0 {name=l114 lab=AZ}
C {lab_pin.sym} 2120 930 0 0 {name=l115 lab=VCM}
C {lab_pin.sym} 2120 900 0 0 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MZ3B L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {auto-zero clamp} 40 1240 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1170 0 0 {name=l117 lab=OUTP}
C {lab_pin.sym} -20 1200 0 0 {name=l118 lab=AZ}
C {lab_pin.sym} 20 1230 0 0 {name=l119 lab=VCM}
C {lab_pin.sym} 20 1200 0 0 {name=l120 lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 40 0 0 {name=p3 lab=IN}
C {ipin.sym} -300 60 0 0 {name=p4 lab=THRH}
C {ipin.sym} -300 80 0 0 {name=p5 lab=THRL}
C {ipin.sym} -300 100 0 0 {name=p6 lab=AZ}
C {ipin.sym} -300 120 0 0 {name=p7 lab=AZB}
C {ipin.sym} -300 140 0 0 {name=p8 lab=THR}
C {ipin.sym} -300 160 0 0 {name=p9 lab=THRB}
C {opin.sym} -300 180 0 0 {name=p10 lab=OUTP}
C {opin.sym} -300 200 0 0 {name=p11 lab=OUTN}
C {ipin.sym} -300 220 0 0 {name=p12 lab=VBP}
C {ipin.sym} -300 240 0 0 {name=p13 lab=VCM}
