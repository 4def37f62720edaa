v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
latch.sch   StrongARM latch with SR hold latch
============================================================} -600 -640 0 0 0.3 0.3 {}
T {MTAIL  8 / 0.15
evaluation switch, wide enough
that the input pair sets the current} 955 -362 0 0 0.2 0.2 {}
T {MINP, MINN  32 / 0.5 lvt
16 um2 for offset, W/L 64
keeps gm/I up at 0.5 V inputs} 1100 -290 0 0 0.2 0.2 {}
T {MRPP, MRPN  8 / 0.3
regeneration, 2.4 um2
for offset, short for speed} 1100 -90 0 0 0.2 0.2 {}
T {MRNP, MRNN  4 / 0.3
regeneration, 1.2 um2
for offset, short for speed} 1100 70 0 0 0.2 0.2 {}
T {MRXP, MRXN, MROP, MRON  0.42 / 0.15
reset low} 200 -40 0 0 0.2 0.2 {}
T {MCP  1 / 0.15
clock inverter} -185 348 0 0 0.2 0.2 {}
T {MCN  0.5 / 0.15
clock inverter} -185 488 0 0 0.2 0.2 {}
T {MBOPP, MBONP  0.84 / 0.15
MBOPN, MBONN  0.42 / 0.15
equal load on OP and ON} 1960 -440 0 0 0.2 0.2 {}
T {MSQ1, MSQ2, MSQB1, MSQB2  0.84 / 0.15
NAND pull-up
MSQ3, MSQ4, MSQB3, MSQB4  0.84 / 0.15
NAND pull-down} 2780 290 0 0 0.2 0.2 {}
N 800 -340 900 -340 {}
N -600 -440 800 -440 {}
N 800 -440 800 -370 {}
N 620 -200 720 -200 {}
N 980 -200 880 -200 {}
N 620 -230 620 -260 {}
N 620 -260 800 -260 {}
N 800 -260 980 -260 {}
N 980 -260 980 -230 {}
N 800 -310 800 -260 {}
N -600 -200 580 -200 {}
N -600 -160 -480 -160 {}
N 620 -60 720 -60 {}
N 980 -60 880 -60 {}
N 620 100 720 100 {}
N 980 100 880 100 {}
N 620 -170 620 -130 {}
N 620 -130 620 -90 {}
N 980 -170 980 -130 {}
N 980 -130 980 -90 {}
N 620 -30 620 20 {}
N 620 20 620 70 {}
N 980 -30 980 20 {}
N 980 20 980 70 {}
N 620 130 620 240 {}
N 980 130 980 240 {}
N 180 -100 280 -100 {}
N 380 50 480 50 {}
N 1620 -100 1520 -100 {}
N 1420 50 1320 50 {}
N 180 -130 620 -130 {}
N 380 20 620 20 {}
N 1620 -130 980 -130 {}
N 1420 20 980 20 {}
N 180 -70 180 240 {}
N 380 80 380 240 {}
N 1620 -70 1620 240 {}
N 1420 80 1420 240 {}
N -600 240 180 240 {}
N 180 240 380 240 {}
N 380 240 620 240 {}
N 620 240 980 240 {}
N 980 240 1420 240 {}
N 1420 240 1620 240 {}
N -340 370 -240 370 {}
N -340 510 -240 510 {}
N -600 440 -440 440 {}
N -380 370 -440 370 {}
N -440 370 -440 440 {}
N -440 440 -440 510 {}
N -440 510 -380 510 {}
N -340 400 -340 440 {}
N -340 440 -340 480 {}
N -340 440 -240 440 {}
N -340 340 -340 310 {}
N -340 540 -340 570 {}
N 2020 -320 2120 -320 {}
N 2020 -180 2120 -180 {}
N 1980 -320 1940 -320 {}
N 1940 -320 1940 -250 {}
N 1940 -250 1940 -180 {}
N 1940 -180 1980 -180 {}
N 1940 -250 1900 -250 {}
N 2020 -290 2020 -250 {}
N 2020 -250 2020 -210 {}
N 2020 -350 2020 -380 {}
N 2020 -150 2020 -120 {}
N 2020 120 2120 120 {}
N 2020 260 2120 260 {}
N 1980 120 1940 120 {}
N 1940 120 1940 190 {}
N 1940 190 1940 260 {}
N 1940 260 1980 260 {}
N 1940 190 1900 190 {}
N 2020 150 2020 190 {}
N 2020 190 2020 230 {}
N 2020 90 2020 60 {}
N 2020 290 2020 320 {}
N 2020 -250 2270 -250 {}
N 2020 190 2270 190 {}
N 2520 -310 2620 -310 {}
N 2820 -310 2920 -310 {}
N 2620 -180 2720 -180 {}
N 2620 -60 2720 -60 {}
N 2520 -340 2520 -370 {}
N 2820 -340 2820 -370 {}
N 2520 -280 2520 -250 {}
N 2520 -250 2620 -250 {}
N 2620 -250 2820 -250 {}
N 2820 -250 2820 -280 {}
N 2620 -250 2620 -210 {}
N 2620 -150 2620 -90 {}
N 2620 -30 2620 0 {}
N 2820 -250 3200 -250 {}
N 2520 130 2620 130 {}
N 2820 130 2920 130 {}
N 2620 260 2720 260 {}
N 2620 380 2720 380 {}
N 2520 100 2520 70 {}
N 2820 100 2820 70 {}
N 2520 160 2520 190 {}
N 2520 190 2620 190 {}
N 2620 190 2820 190 {}
N 2820 190 2820 160 {}
N 2620 190 2620 230 {}
N 2620 290 2620 350 {}
N 2620 410 2620 440 {}
N 2820 190 3200 190 {}
C {iopin.sym} -600 -440 0 1 {name=p1 lab=VDD}
C {iopin.sym} -600 240 0 1 {name=p2 lab=VSS}
C {ipin.sym} -600 -200 0 0 {name=p3 lab=INP}
C {ipin.sym} -600 -160 0 0 {name=p4 lab=INN}
C {ipin.sym} -600 440 0 0 {name=p5 lab=CLK}
C {opin.sym} 3200 -250 0 0 {name=p6 lab=Q}
C {opin.sym} 3200 190 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/pfet_01v8.sym} -360 370 0 0 {name=MCP L=0.15 W=1 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} -360 510 0 0 {name=MCN L=0.15 W=0.5 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 780 -340 0 0 {name=MTAIL L=0.15 W=8 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MINP L=0.5 W=32 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -200 0 1 {name=MINN L=0.5 W=32 model=pfet_01v8_lvt nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=MRPP L=0.3 W=8 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -60 0 1 {name=MRPN L=0.3 W=8 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MRNP L=0.3 W=4 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 1 {name=MRNN L=0.3 W=4 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 160 -100 0 0 {name=MRXP L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1640 -100 0 1 {name=MRXN L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 360 50 0 0 {name=MROP L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1440 50 0 1 {name=MRON L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -320 0 0 {name=MBOPP L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=MBOPN L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2000 120 0 0 {name=MBONP L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2000 260 0 0 {name=MBONN L=0.15 W=0.42 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -310 0 0 {name=MSQ1 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -310 0 0 {name=MSQ2 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -180 0 0 {name=MSQ3 L=0.15 W=0.84 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2600 -60 0 0 {name=MSQ4 L=0.15 W=0.84 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2500 130 0 0 {name=MSQB1 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2800 130 0 0 {name=MSQB2 L=0.15 W=0.84 model=pfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2600 260 0 0 {name=MSQB3 L=0.15 W=0.84 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2600 380 0 0 {name=MSQB4 L=0.15 W=0.84 model=nfet_01v8 nf=1 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 900 -340 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 760 -340 0 0 {name=l2 lab=CLKB}
C {lab_pin.sym} 720 -200 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l4 lab=VDD}
C {lab_pin.sym} 900 -260 0 1 {name=l5 lab=TAIL}
C {lab_pin.sym} -480 -160 0 1 {name=l6 lab=INN}
C {lab_pin.sym} 1020 -200 0 1 {name=l7 lab=INN}
C {lab_pin.sym} 720 -60 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 880 -60 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 720 100 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 880 100 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 580 -60 0 0 {name=l12 lab=ON}
C {lab_pin.sym} 580 100 0 0 {name=l13 lab=ON}
C {lab_pin.sym} 1020 -60 0 1 {name=l14 lab=OP}
C {lab_pin.sym} 1020 100 0 1 {name=l15 lab=OP}
C {lab_pin.sym} 620 -130 0 1 {name=l16 lab=XP}
C {lab_pin.sym} 980 -130 0 0 {name=l17 lab=XN}
C {lab_pin.sym} 620 20 0 1 {name=l18 lab=OP}
C {lab_pin.sym} 980 20 0 0 {name=l19 lab=ON}
C {lab_pin.sym} 280 -100 0 1 {name=l20 lab=VSS}
C {lab_pin.sym} 480 50 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1520 -100 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 1320 50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 140 -100 0 0 {name=l24 lab=CLKB}
C {lab_pin.sym} 340 50 0 0 {name=l25 lab=CLKB}
C {lab_pin.sym} 1660 -100 0 1 {name=l26 lab=CLKB}
C {lab_pin.sym} 1460 50 0 1 {name=l27 lab=CLKB}
C {lab_pin.sym} -240 370 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} -240 510 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} -240 440 0 1 {name=l30 lab=CLKB}
C {lab_pin.sym} -340 310 0 1 {name=l31 lab=VDD}
C {lab_pin.sym} -340 570 0 1 {name=l32 lab=VSS}
C {lab_pin.sym} 2120 -320 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 2120 -180 0 1 {name=l34 lab=VSS}
C {lab_pin.sym} 1900 -250 0 0 {name=l35 lab=OP}
C {lab_pin.sym} 2020 -380 0 1 {name=l36 lab=VDD}
C {lab_pin.sym} 2020 -120 0 1 {name=l37 lab=VSS}
C {lab_pin.sym} 2120 120 0 1 {name=l38 lab=VDD}
C {lab_pin.sym} 2120 260 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1900 190 0 0 {name=l40 lab=ON}
C {lab_pin.sym} 2020 60 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 2020 320 0 1 {name=l42 lab=VSS}
C {lab_pin.sym} 2270 -250 0 1 {name=l43 lab=OPB}
C {lab_pin.sym} 2270 190 0 1 {name=l44 lab=ONB}
C {lab_pin.sym} 2620 -310 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 2920 -310 0 1 {name=l46 lab=VDD}
C {lab_pin.sym} 2720 -180 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 2720 -60 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} 2520 -370 0 1 {name=l49 lab=VDD}
C {lab_pin.sym} 2820 -370 0 1 {name=l50 lab=VDD}
C {lab_pin.sym} 2620 -120 0 1 {name=l51 lab=QM}
C {lab_pin.sym} 2620 0 0 1 {name=l52 lab=VSS}
C {lab_pin.sym} 2480 -310 0 0 {name=l53 lab=ONB}
C {lab_pin.sym} 2580 -180 0 0 {name=l54 lab=ONB}
C {lab_pin.sym} 2780 -310 0 0 {name=l55 lab=QB}
C {lab_pin.sym} 2580 -60 0 0 {name=l56 lab=QB}
C {lab_pin.sym} 2620 130 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 2920 130 0 1 {name=l58 lab=VDD}
C {lab_pin.sym} 2720 260 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 2720 380 0 1 {name=l60 lab=VSS}
C {lab_pin.sym} 2520 70 0 1 {name=l61 lab=VDD}
C {lab_pin.sym} 2820 70 0 1 {name=l62 lab=VDD}
C {lab_pin.sym} 2620 320 0 1 {name=l63 lab=QBM}
C {lab_pin.sym} 2620 440 0 1 {name=l64 lab=VSS}
C {lab_pin.sym} 2480 130 0 0 {name=l65 lab=OPB}
C {lab_pin.sym} 2580 260 0 0 {name=l66 lab=OPB}
C {lab_pin.sym} 2780 130 0 0 {name=l67 lab=Q}
C {lab_pin.sym} 2580 380 0 0 {name=l68 lab=Q}
