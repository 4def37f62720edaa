v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
line_driver.sch   Inverting driver for one phase line
============================================================} 0 -330 0 0 0.3 0.3 {}
T {M1  4 / 0.15
pull-up, twice M2
for balanced edges} 475 -112 0 0 0.2 0.2 {}
T {M2  2 / 0.15
pull-down, 0.24 ns fall
into 100 fF at ss_cold} 475 68 0 0 0.2 0.2 {}
N 320 -90 420 -90 {}
N 320 90 420 90 {}
N 80 0 200 0 {}
N 280 -90 200 -90 {}
N 200 -90 200 0 {}
N 200 0 200 90 {}
N 200 90 280 90 {}
N 320 -60 320 0 {}
N 320 0 320 60 {}
N 320 0 520 0 {}
N 80 -180 320 -180 {}
N 320 -180 320 -120 {}
N 80 180 320 180 {}
N 320 180 320 120 {}
C {iopin.sym} 80 -180 0 1 {name=p1 lab=VDD}
C {iopin.sym} 80 180 0 1 {name=p2 lab=VSS}
C {ipin.sym} 80 0 0 0 {name=p3 lab=A}
C {opin.sym} 520 0 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 300 -90 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 90 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -90 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 420 90 0 1 {name=l2 lab=VSS}
