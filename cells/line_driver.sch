v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
line_driver.sch   Inverting driver for one phase line
============================================================} -400 -400 0 0 0.3 0.3 {}
C {iopin.sym} -300 -250 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -220 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -190 0 0 {name=p3 lab=A}
C {opin.sym} -300 -160 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-up, twice M2 for balanced edges} 60 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=Y}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
T {pull-down, 0.24 ns fall into 100 fF at ss_cold} 560 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 520 -30 0 0 {name=l5 lab=Y}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=A}
C {lab_pin.sym} 520 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
