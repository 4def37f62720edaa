v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
latch.sch   StrongARM latch with SR hold latch
============================================================} -40 -260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MCP L=0.15 W=1 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock inverter} 40 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=CLK}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=CLKB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MCN L=0.15 W=0.5 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {clock inverter} 340 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=CLK}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MTAIL L=0.15 W=2 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {on while CLK is high} 640 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=CLKB}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MINP L=1 W=1.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, area sets the latch offset} 940 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=INP}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=XP}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 0 0 0 {name=MINN L=1 W=1.5 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {input pair, area sets the latch offset} 1240 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=INN}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=XN}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MRPP L=0.15 W=1 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration} 1540 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=XP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=ON}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=OP}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MRPN L=0.15 W=1 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration} 1840 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -30 0 0 {name=l25 lab=XN}
C {lab_pin.sym} 1780 0 0 0 {name=l26 lab=OP}
C {lab_pin.sym} 1820 30 0 0 {name=l27 lab=ON}
C {lab_pin.sym} 1820 0 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MRNP L=0.15 W=0.5 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration} 2140 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 -30 0 0 {name=l29 lab=OP}
C {lab_pin.sym} 2080 0 0 0 {name=l30 lab=ON}
C {lab_pin.sym} 2120 30 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MRNN L=0.15 W=0.5 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {regeneration} 40 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 270 0 0 {name=l33 lab=ON}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=OP}
C {lab_pin.sym} 20 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MRXP L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset low} 340 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 270 0 0 {name=l37 lab=XP}
C {lab_pin.sym} 280 300 0 0 {name=l38 lab=CLKB}
C {lab_pin.sym} 320 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 320 300 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MRXN L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset low} 640 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 270 0 0 {name=l41 lab=XN}
C {lab_pin.sym} 580 300 0 0 {name=l42 lab=CLKB}
C {lab_pin.sym} 620 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 620 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MROP L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset low} 940 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 270 0 0 {name=l45 lab=OP}
C {lab_pin.sym} 880 300 0 0 {name=l46 lab=CLKB}
C {lab_pin.sym} 920 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 920 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=MRON L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {reset low} 1240 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 270 0 0 {name=l49 lab=ON}
C {lab_pin.sym} 1180 300 0 0 {name=l50 lab=CLKB}
C {lab_pin.sym} 1220 330 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 1220 300 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 300 0 0 {name=MBOPP L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {equal load on OP and ON} 1540 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 270 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 1480 300 0 0 {name=l54 lab=OP}
C {lab_pin.sym} 1520 330 0 0 {name=l55 lab=OPB}
C {lab_pin.sym} 1520 300 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 300 0 0 {name=MBOPN L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {equal load on OP and ON} 1840 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 270 0 0 {name=l57 lab=OPB}
C {lab_pin.sym} 1780 300 0 0 {name=l58 lab=OP}
C {lab_pin.sym} 1820 330 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1820 300 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=MBONP L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {equal load on OP and ON} 2140 340 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 270 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 2080 300 0 0 {name=l62 lab=ON}
C {lab_pin.sym} 2120 330 0 0 {name=l63 lab=ONB}
C {lab_pin.sym} 2120 300 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MBONN L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {equal load on OP and ON} 40 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=ONB}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=ON}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=MSQ1 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND pull-up} 340 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=ONB}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=Q}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MSQ2 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND pull-up} 640 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=QB}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=Q}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=MSQ3 L=0.15 W=0.84 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND pull-down} 940 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 920 570 0 0 {name=l77 lab=Q}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=ONB}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=QM}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MSQ4 L=0.15 W=0.84 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND pull-down} 1240 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=QM}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=QB}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MSQB1 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND pull-up} 1540 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=OPB}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=QB}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MSQB2 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND pull-up} 1840 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 570 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1780 600 0 0 {name=l90 lab=Q}
C {lab_pin.sym} 1820 630 0 0 {name=l91 lab=QB}
C {lab_pin.sym} 1820 600 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MSQB3 L=0.15 W=0.84 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND pull-down} 2140 640 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 570 0 0 {name=l93 lab=QB}
C {lab_pin.sym} 2080 600 0 0 {name=l94 lab=OPB}
C {lab_pin.sym} 2120 630 0 0 {name=l95 lab=QBM}
C {lab_pin.sym} 2120 600 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSQB4 L=0.15 W=0.84 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {NAND pull-down} 40 940 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 870 0 0 {name=l97 lab=QBM}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=Q}
C {lab_pin.sym} 20 930 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 900 0 0 {name=l100 lab=VSS}
C {iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 40 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 60 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 80 0 0 {name=p5 lab=CLK}
C {opin.sym} -300 100 0 0 {name=p6 lab=Q}
C {opin.sym} -300 120 0 0 {name=p7 lab=QB}
