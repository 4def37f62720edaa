v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
preamp.sch   Auto-zeroed two-stage diode-loaded preamplifier
============================================================} -800 -960 0 0 0.3 0.3 {}
T {ML1A, ML1B  1 / 2 lvt
gm/I near 4 for a stage gain near 5} 240 -540 0 0 0.2 0.2 {}
T {MN1A, MN1B  8 / 0.5 lvt, nf 2
weak inversion, two 4 um fingers,
small Miller load on CIN} 240 -470 0 0 0.2 0.2 {}
T {CIN, CREF  11 / 11
249 fF, input division near 0.94,
2kT/C of both near 3 e-} -20 -700 0 0 0.2 0.2 {}
T {MT1A to MT1C  4 / 1
2.5 uA unit, wide for a low V_DSAT
MZ1A, MZ1B  0.42 / 0.5 native
an lvt device is in weak inversion
at a 0.86 V level at ss_cold} 120 -30 0 0 0.2 0.2 {}
T {ML2A, ML2B  1 / 2 lvt
gm/I near 4, faster recovery
at the larger current} 1490 -540 0 0 0.2 0.2 {}
T {MN2A, MN2B  4 / 0.5 lvt, nf 2
weak inversion, two 2 um fingers,
small gate for the CC1 division} 1490 -470 0 0 0.2 0.2 {}
T {CC1A, CC1B  7 / 7
about 100 fF, division near 0.86
against the stage 2 gate} 1230 -700 0 0 0.2 0.2 {}
T {MT2A to MT2D  4 / 1
2.5 uA unit, wide for a low V_DSAT
MZ2A, MZ2B  0.42 / 0.5 native, as MZ1A} 1370 -30 0 0 0.2 0.2 {}
T {CC2A, CC2B  8 / 8
about 130 fF, division near 0.8
against a latch pair of 16 um2,
fast recovery} 2310 -680 0 0 0.2 0.2 {}
T {MZOA, MZOB  0.42 / 0.15 lvt
minimum charge on
the latch inputs} 2670 -440 0 0 0.2 0.2 {}
T {MTHN, MTLN  1 / 0.15 lvt
MTHP, MTLP  2 / 0.35 lvt
conduct at mid-rail at 1.62 V} -220 330 0 0 0.2 0.2 {}
T {MBP  1 / 4, a quarter of the 5 uA VBP reference
MBN  2 / 1, half a tail unit, so each unit
carries twice its current
CBN  10 / 10, about 0.2 pF, keeps the tail gate quiet} 280 420 0 0 0.2 0.2 {}
T {MLP1, MLP2  1 / 4, a quarter of the 5 uA VBP reference
MLN1, MLN2  0.42 / 4 lvt at high density,
one pair V_GS plus the tail headroom
CL1, CL2  20 / 20, about 0.8 pF,
holds the level through a clamp release} 980 420 0 0 0.2 0.2 {}
N -800 -300 -700 -300 {}
N -800 -250 -700 -250 {}
N -800 -200 -700 -200 {}
N -800 -150 -700 -150 {}
N -800 20 -700 20 {}
N -800 70 -700 70 {}
N -800 -400 -120 -400 {}
N -120 -400 -120 -380 {}
N -120 -380 -60 -380 {}
N 0 -380 30 -380 {}
N 800 -380 770 -380 {}
N 860 -380 900 -380 {}
N 220 -580 320 -580 {}
N 580 -580 480 -580 {}
N 220 -380 320 -380 {}
N 580 -380 480 -380 {}
N 220 -610 220 -780 {}
N 580 -610 580 -780 {}
N 180 -580 150 -580 {}
N 150 -580 150 -500 {}
N 150 -500 220 -500 {}
N 620 -580 650 -580 {}
N 650 -580 650 -500 {}
N 650 -500 580 -500 {}
N 220 -550 220 -500 {}
N 220 -500 220 -410 {}
N 580 -550 580 -500 {}
N 580 -500 580 -410 {}
N 220 -350 220 -320 {}
N 220 -320 400 -320 {}
N 400 -320 580 -320 {}
N 580 -320 580 -350 {}
N 400 -320 400 -220 {}
N 140 -160 140 -220 {}
N 140 -100 140 -40 {}
N 140 -130 240 -130 {}
N 240 -130 240 -40 {}
N 400 -160 400 -220 {}
N 400 -100 400 -40 {}
N 400 -130 500 -130 {}
N 500 -130 500 -40 {}
N 660 -160 660 -220 {}
N 660 -100 660 -40 {}
N 660 -130 760 -130 {}
N 760 -130 760 -40 {}
N 140 -220 400 -220 {}
N 400 -220 400 -220 {}
N 400 -220 660 -220 {}
N 100 -260 200 -260 {}
N 700 -260 600 -260 {}
N 100 -290 100 -380 {}
N 700 -290 700 -380 {}
N 30 -380 100 -380 {}
N 100 -380 180 -380 {}
N 620 -380 700 -380 {}
N 700 -380 770 -380 {}
N 100 -230 100 -200 {}
N 700 -230 700 -200 {}
N 1190 -380 1150 -380 {}
N 1250 -380 1280 -380 {}
N 2050 -380 2020 -380 {}
N 2110 -380 2150 -380 {}
N 1470 -580 1570 -580 {}
N 1830 -580 1730 -580 {}
N 1470 -380 1570 -380 {}
N 1830 -380 1730 -380 {}
N 1470 -610 1470 -780 {}
N 1830 -610 1830 -780 {}
N 1430 -580 1400 -580 {}
N 1400 -580 1400 -500 {}
N 1400 -500 1470 -500 {}
N 1870 -580 1900 -580 {}
N 1900 -580 1900 -500 {}
N 1900 -500 1830 -500 {}
N 1470 -550 1470 -500 {}
N 1470 -500 1470 -410 {}
N 1830 -550 1830 -500 {}
N 1830 -500 1830 -410 {}
N 1470 -350 1470 -320 {}
N 1470 -320 1650 -320 {}
N 1650 -320 1830 -320 {}
N 1830 -320 1830 -350 {}
N 1650 -320 1650 -220 {}
N 1390 -160 1390 -220 {}
N 1390 -100 1390 -40 {}
N 1390 -130 1490 -130 {}
N 1490 -130 1490 -40 {}
N 1650 -160 1650 -220 {}
N 1650 -100 1650 -40 {}
N 1650 -130 1750 -130 {}
N 1750 -130 1750 -40 {}
N 1910 -160 1910 -220 {}
N 1910 -100 1910 -40 {}
N 1910 -130 2010 -130 {}
N 2010 -130 2010 -40 {}
N 2170 -160 2170 -220 {}
N 2170 -100 2170 -40 {}
N 2170 -130 2270 -130 {}
N 2270 -130 2270 -40 {}
N 1390 -220 1650 -220 {}
N 1650 -220 1650 -220 {}
N 1650 -220 1910 -220 {}
N 1910 -220 2170 -220 {}
N 1350 -260 1450 -260 {}
N 1950 -260 1850 -260 {}
N 1350 -290 1350 -380 {}
N 1950 -290 1950 -380 {}
N 1280 -380 1350 -380 {}
N 1350 -380 1430 -380 {}
N 1870 -380 1950 -380 {}
N 1950 -380 2020 -380 {}
N 1350 -230 1350 -200 {}
N 1950 -230 1950 -200 {}
N -800 -780 220 -780 {}
N 220 -780 580 -780 {}
N 580 -780 1470 -780 {}
N 1470 -780 1830 -780 {}
N -800 -40 140 -40 {}
N 140 -40 240 -40 {}
N 240 -40 400 -40 {}
N 400 -40 500 -40 {}
N 500 -40 660 -40 {}
N 660 -40 760 -40 {}
N 760 -40 1390 -40 {}
N 1390 -40 1490 -40 {}
N 1490 -40 1650 -40 {}
N 1650 -40 1750 -40 {}
N 1750 -40 1910 -40 {}
N 1910 -40 2010 -40 {}
N 2010 -40 2170 -40 {}
N 2170 -40 2270 -40 {}
N 2320 -500 2280 -500 {}
N 2320 -200 2280 -200 {}
N 2380 -500 2490 -500 {}
N 2490 -500 2850 -500 {}
N 2380 -200 2490 -200 {}
N 2490 -200 2850 -200 {}
N 2490 -420 2590 -420 {}
N 2490 -120 2590 -120 {}
N 2490 -450 2490 -500 {}
N 2490 -150 2490 -200 {}
N 2490 -390 2490 -360 {}
N 2490 -90 2490 -60 {}
N -480 170 -380 170 {}
N -480 330 -380 330 {}
N -480 200 -480 250 {}
N -480 250 -480 300 {}
N -800 250 -480 250 {}
N -480 140 -480 110 {}
N -480 110 -250 110 {}
N -480 360 -480 390 {}
N -480 390 -250 390 {}
N -480 490 -380 490 {}
N -480 650 -380 650 {}
N -480 520 -480 570 {}
N -480 570 -480 620 {}
N -800 570 -480 570 {}
N -480 460 -480 430 {}
N -480 430 -250 430 {}
N -480 680 -480 710 {}
N -480 710 -250 710 {}
N -250 110 -250 390 {}
N -250 390 -250 430 {}
N -250 430 -250 710 {}
N -250 270 -190 270 {}
N 320 200 420 200 {}
N 320 340 420 340 {}
N 320 170 320 140 {}
N 320 230 320 270 {}
N 320 270 320 310 {}
N 280 340 250 340 {}
N 250 340 250 270 {}
N 250 270 320 270 {}
N 320 270 550 270 {}
N 320 370 320 400 {}
N 550 330 550 360 {}
N 1020 200 1120 200 {}
N 1020 340 1120 340 {}
N 1020 170 1020 140 {}
N 1020 230 1020 270 {}
N 1020 270 1020 310 {}
N 980 340 950 340 {}
N 950 340 950 270 {}
N 950 270 1020 270 {}
N 1020 270 1250 270 {}
N 1020 370 1020 400 {}
N 1250 330 1250 360 {}
N 1720 200 1820 200 {}
N 1720 340 1820 340 {}
N 1720 170 1720 140 {}
N 1720 230 1720 270 {}
N 1720 270 1720 310 {}
N 1680 340 1650 340 {}
N 1650 340 1650 270 {}
N 1650 270 1720 270 {}
N 1720 270 1950 270 {}
N 1720 370 1720 400 {}
N 1950 330 1950 360 {}
C {iopin.sym} -800 -780 0 1 {name=p1 lab=VDD}
C {iopin.sym} -800 -40 0 1 {name=p2 lab=VSS}
C {ipin.sym} -800 -400 0 0 {name=p3 lab=IN}
C {ipin.sym} -800 250 0 0 {name=p4 lab=THRH}
C {ipin.sym} -800 570 0 0 {name=p5 lab=THRL}
C {ipin.sym} -800 -300 0 0 {name=p6 lab=AZ1}
C {ipin.sym} -800 -250 0 0 {name=p7 lab=AZ2}
C {ipin.sym} -800 -200 0 0 {name=p8 lab=THR}
C {ipin.sym} -800 -150 0 0 {name=p9 lab=THRB}
C {opin.sym} 2850 -200 0 0 {name=p10 lab=OUTP}
C {opin.sym} 2850 -500 0 0 {name=p11 lab=OUTN}
C {ipin.sym} -800 20 0 0 {name=p12 lab=VBP}
C {ipin.sym} -800 70 0 0 {name=p13 lab=VCM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 170 0 0 {name=MTHN L=0.15 W=1 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 330 0 0 {name=MTHP L=0.35 W=2 nf=1 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 490 0 0 {name=MTLN L=0.15 W=1 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -500 650 0 0 {name=MTLP L=0.35 W=2 nf=1 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} -30 -380 1 0 {name=CIN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 830 -380 3 0 {name=CREF model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MBP L=4 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 300 340 0 0 {name=MBN L=1 W=2 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 300 0 0 {name=CBN model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MLP1 L=4 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 340 0 0 {name=MLN1 L=4 W=0.42 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1250 300 0 0 {name=CL1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1700 200 0 0 {name=MLP2 L=4 W=1 nf=1 model=pfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 340 0 0 {name=MLN2 L=4 W=0.42 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1950 300 0 0 {name=CL2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 120 -130 0 0 {name=MT1A L=1 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 380 -130 0 0 {name=MT1B L=1 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 640 -130 0 0 {name=MT1C L=1 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -380 0 0 {name=MN1A L=0.5 W=8 nf=2 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -580 0 0 {name=ML1A L=2 W=1 nf=1 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 80 -260 0 0 {name=MZ1A L=0.5 W=0.42 nf=1 model=nfet_03v3_nvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -380 0 1 {name=MN1B L=0.5 W=8 nf=2 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -580 0 1 {name=ML1B L=2 W=1 nf=1 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 720 -260 0 1 {name=MZ1B L=0.5 W=0.42 nf=1 model=nfet_03v3_nvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1370 -130 0 0 {name=MT2A L=1 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1630 -130 0 0 {name=MT2B L=1 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1890 -130 0 0 {name=MT2C L=1 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -130 0 0 {name=MT2D L=1 W=4 nf=1 model=nfet_01v8 mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 -380 0 0 {name=MN2A L=0.5 W=4 nf=2 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1450 -580 0 0 {name=ML2A L=2 W=1 nf=1 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1330 -260 0 0 {name=MZ2A L=0.5 W=0.42 nf=1 model=nfet_03v3_nvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 -380 0 1 {name=MN2B L=0.5 W=4 nf=2 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 -580 0 1 {name=ML2B L=2 W=1 nf=1 model=pfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1970 -260 0 1 {name=MZ2B L=0.5 W=0.42 nf=1 model=nfet_03v3_nvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -380 1 0 {name=CC1A model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2080 -380 3 0 {name=CC1B model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 -500 1 0 {name=CC2A model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2350 -200 1 0 {name=CC2B model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2470 -120 0 0 {name=MZOA L=0.15 W=0.42 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2470 -420 0 0 {name=MZOB L=0.15 W=0.42 nf=1 model=nfet_01v8_lvt mult=1 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -700 -300 0 1 {name=l1 lab=AZ1}
C {lab_pin.sym} -700 -250 0 1 {name=l2 lab=AZ2}
C {lab_pin.sym} -700 -200 0 1 {name=l3 lab=THR}
C {lab_pin.sym} -700 -150 0 1 {name=l4 lab=THRB}
C {lab_pin.sym} -700 20 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} -700 70 0 1 {name=l6 lab=VCM}
C {lab_pin.sym} 900 -380 0 1 {name=l7 lab=REF}
C {lab_pin.sym} 320 -580 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} 480 -580 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 320 -380 0 1 {name=l10 lab=VSS}
C {lab_pin.sym} 480 -380 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 150 -540 0 0 {name=l12 lab=D1A}
C {lab_pin.sym} 650 -540 0 1 {name=l13 lab=D1B}
C {lab_pin.sym} 400 -270 0 1 {name=l14 lab=S1}
C {lab_pin.sym} 100 -130 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 360 -130 0 0 {name=l16 lab=VBN}
C {lab_pin.sym} 620 -130 0 0 {name=l17 lab=VBN}
C {lab_pin.sym} 200 -260 0 1 {name=l18 lab=VSS}
C {lab_pin.sym} 600 -260 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 60 -260 0 0 {name=l20 lab=AZ1}
C {lab_pin.sym} 740 -260 0 1 {name=l21 lab=AZ1}
C {lab_pin.sym} 100 -200 0 1 {name=l22 lab=VL1}
C {lab_pin.sym} 700 -200 0 1 {name=l23 lab=VL1}
C {lab_pin.sym} 60 -380 0 0 {name=l24 lab=G1A}
C {lab_pin.sym} 740 -380 0 1 {name=l25 lab=G1B}
C {lab_pin.sym} 1150 -380 0 0 {name=l26 lab=D1A}
C {lab_pin.sym} 2150 -380 0 1 {name=l27 lab=D1B}
C {lab_pin.sym} 1570 -580 0 1 {name=l28 lab=VDD}
C {lab_pin.sym} 1730 -580 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1570 -380 0 1 {name=l30 lab=VSS}
C {lab_pin.sym} 1730 -380 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1400 -540 0 0 {name=l32 lab=D2A}
C {lab_pin.sym} 1900 -540 0 1 {name=l33 lab=D2B}
C {lab_pin.sym} 1650 -270 0 1 {name=l34 lab=S2}
C {lab_pin.sym} 1350 -130 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} 1610 -130 0 0 {name=l36 lab=VBN}
C {lab_pin.sym} 1870 -130 0 0 {name=l37 lab=VBN}
C {lab_pin.sym} 2130 -130 0 0 {name=l38 lab=VBN}
C {lab_pin.sym} 1450 -260 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1850 -260 0 0 {name=l40 lab=VSS}
C {lab_pin.sym} 1310 -260 0 0 {name=l41 lab=AZ2}
C {lab_pin.sym} 1990 -260 0 1 {name=l42 lab=AZ2}
C {lab_pin.sym} 1350 -200 0 1 {name=l43 lab=VL2}
C {lab_pin.sym} 1950 -200 0 1 {name=l44 lab=VL2}
C {lab_pin.sym} 1310 -380 0 0 {name=l45 lab=G2A}
C {lab_pin.sym} 1990 -380 0 1 {name=l46 lab=G2B}
C {lab_pin.sym} 2280 -500 0 0 {name=l47 lab=D2A}
C {lab_pin.sym} 2280 -200 0 0 {name=l48 lab=D2B}
C {lab_pin.sym} 2590 -420 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 2590 -120 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 2450 -420 0 0 {name=l51 lab=AZ2}
C {lab_pin.sym} 2450 -120 0 0 {name=l52 lab=AZ2}
C {lab_pin.sym} 2490 -360 0 1 {name=l53 lab=VCM}
C {lab_pin.sym} 2490 -60 0 1 {name=l54 lab=VCM}
C {lab_pin.sym} -380 170 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} -380 330 0 1 {name=l56 lab=VDD}
C {lab_pin.sym} -520 170 0 0 {name=l57 lab=THR}
C {lab_pin.sym} -520 330 0 0 {name=l58 lab=THRB}
C {lab_pin.sym} -380 490 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} -380 650 0 1 {name=l60 lab=VDD}
C {lab_pin.sym} -520 490 0 0 {name=l61 lab=THRB}
C {lab_pin.sym} -520 650 0 0 {name=l62 lab=THR}
C {lab_pin.sym} -190 270 0 1 {name=l63 lab=REF}
C {lab_pin.sym} 420 200 0 1 {name=l64 lab=VDD}
C {lab_pin.sym} 420 340 0 1 {name=l65 lab=VSS}
C {lab_pin.sym} 280 200 0 0 {name=l66 lab=VBP}
C {lab_pin.sym} 320 140 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 320 400 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 550 360 0 1 {name=l69 lab=VSS}
C {lab_pin.sym} 420 270 0 1 {name=l70 lab=VBN}
C {lab_pin.sym} 1120 200 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 1120 340 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} 980 200 0 0 {name=l73 lab=VBP}
C {lab_pin.sym} 1020 140 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} 1020 400 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1250 360 0 1 {name=l76 lab=VSS}
C {lab_pin.sym} 1120 270 0 1 {name=l77 lab=VL1}
C {lab_pin.sym} 1820 200 0 1 {name=l78 lab=VDD}
C {lab_pin.sym} 1820 340 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1680 200 0 0 {name=l80 lab=VBP}
C {lab_pin.sym} 1720 140 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 1720 400 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 1950 360 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1820 270 0 1 {name=l84 lab=VL2}
