v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
column_sink.sch   Cascoded 6 uA column current sink
============================================================} 60 -200 0 0 0.3 0.3 {}
T {M2  10 / 1
cascode, wide for a
small saturation voltage} 475 38 0 0 0.2 0.2 {}
T {M1A to M1J  0.52 / 6 each
source in ten units the width of the bias replica, long L keeps gm and noise low} 300 400 0 0 0.2 0.2 {}
N 320 60 420 60 {}
N 100 -40 320 -40 {}
N 320 -40 320 30 {}
N 100 60 280 60 {}
N 320 230 320 180 {}
N 320 290 320 360 {}
N 320 260 420 260 {}
N 420 260 420 360 {}
N 100 260 280 260 {}
N 580 230 580 180 {}
N 580 290 580 360 {}
N 580 260 680 260 {}
N 680 260 680 360 {}
N 840 230 840 180 {}
N 840 290 840 360 {}
N 840 260 940 260 {}
N 940 260 940 360 {}
N 1100 230 1100 180 {}
N 1100 290 1100 360 {}
N 1100 260 1200 260 {}
N 1200 260 1200 360 {}
N 1360 230 1360 180 {}
N 1360 290 1360 360 {}
N 1360 260 1460 260 {}
N 1460 260 1460 360 {}
N 1620 230 1620 180 {}
N 1620 290 1620 360 {}
N 1620 260 1720 260 {}
N 1720 260 1720 360 {}
N 1880 230 1880 180 {}
N 1880 290 1880 360 {}
N 1880 260 1980 260 {}
N 1980 260 1980 360 {}
N 2140 230 2140 180 {}
N 2140 290 2140 360 {}
N 2140 260 2240 260 {}
N 2240 260 2240 360 {}
N 2400 230 2400 180 {}
N 2400 290 2400 360 {}
N 2400 260 2500 260 {}
N 2500 260 2500 360 {}
N 2660 230 2660 180 {}
N 2660 290 2660 360 {}
N 2660 260 2760 260 {}
N 2760 260 2760 360 {}
N 320 90 320 180 {}
N 320 180 580 180 {}
N 580 180 840 180 {}
N 840 180 1100 180 {}
N 1100 180 1360 180 {}
N 1360 180 1620 180 {}
N 1620 180 1880 180 {}
N 1880 180 2140 180 {}
N 2140 180 2400 180 {}
N 2400 180 2660 180 {}
N 100 360 320 360 {}
N 320 360 420 360 {}
N 420 360 580 360 {}
N 580 360 680 360 {}
N 680 360 840 360 {}
N 840 360 940 360 {}
N 940 360 1100 360 {}
N 1100 360 1200 360 {}
N 1200 360 1360 360 {}
N 1360 360 1460 360 {}
N 1460 360 1620 360 {}
N 1620 360 1720 360 {}
N 1720 360 1880 360 {}
N 1880 360 1980 360 {}
N 1980 360 2140 360 {}
N 2140 360 2240 360 {}
N 2240 360 2400 360 {}
N 2400 360 2500 360 {}
N 2500 360 2660 360 {}
N 2660 360 2760 360 {}
C {iopin.sym} 100 -40 0 1 {name=p1 lab=COL}
C {ipin.sym} 100 260 0 0 {name=p2 lab=VBN}
C {ipin.sym} 100 60 0 0 {name=p3 lab=VBC}
C {iopin.sym} 100 360 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 260 0 0 {name=M1A L=6 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 560 260 0 0 {name=M1B L=6 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 820 260 0 0 {name=M1C L=6 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1080 260 0 0 {name=M1D L=6 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1340 260 0 0 {name=M1E L=6 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1600 260 0 0 {name=M1F L=6 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1860 260 0 0 {name=M1G L=6 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2120 260 0 0 {name=M1H L=6 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2380 260 0 0 {name=M1I L=6 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2640 260 0 0 {name=M1J L=6 W=0.52 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 60 0 0 {name=M2 L=1 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 60 0 1 {name=l1 lab=VSS}
C {lab_pin.sym} 540 260 0 0 {name=l2 lab=VBN}
C {lab_pin.sym} 800 260 0 0 {name=l3 lab=VBN}
C {lab_pin.sym} 1060 260 0 0 {name=l4 lab=VBN}
C {lab_pin.sym} 1320 260 0 0 {name=l5 lab=VBN}
C {lab_pin.sym} 1580 260 0 0 {name=l6 lab=VBN}
C {lab_pin.sym} 1840 260 0 0 {name=l7 lab=VBN}
C {lab_pin.sym} 2100 260 0 0 {name=l8 lab=VBN}
C {lab_pin.sym} 2360 260 0 0 {name=l9 lab=VBN}
C {lab_pin.sym} 2620 260 0 0 {name=l10 lab=VBN}
C {lab_pin.sym} 320 130 0 1 {name=l11 lab=TAP}
