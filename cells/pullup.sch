v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pullup: P10 VDD to VOTP, C1 and C2 made apart with dead time from PH (cross-coupled NAND pair on H)} 60 -1100 0 0 0.3 0.3 {}
T {P13 1/0.5: PHB = not PH,
small local inverter} 100 -980 0 0 0.2 0.2 {}
T {P12A 10/0.5 nf2: lifts C1 and its
about 2.5 pF (CH and P1's gate) to H
at program exit in about 10 ns} 450 -980 0 0 0.2 0.2 {}
T {P12B 10/0.5 nf2: holds C1 at H
while C2 is low (P10 on)} 760 -980 0 0 0.2 0.2 {}
T {CH 32x32 um MIM, about 2 pF: C1
coupled to H at least 15x its
capacitance to VSS, C1 follows H
on edges (DR5, DR7)} 1040 -980 0 0 0.2 0.2 {}
T {P11B 4/0.5: strong against N7 so
C2 falls only once C1 is within a
Vtp of H, P1 off (DR8)} 1320 -980 0 0 0.2 0.2 {}
T {P11A 12/0.5 nf2: lifts C2 and the
0.3 pF gate of P10 in about 1 ns, so
P10 is off before C1 falls (DR8)} 1600 -980 0 0 0.2 0.2 {}
T {P10 160/0.5 nf8: about 100 ohm at
sf (VDD 3.0 V, 125 C), 20 mV at the
200 uA read load} 1900 -980 0 0 0.2 0.2 {}
T {N9 1/0.5: as P13} 100 -270 0 0 0.2 0.2 {}
T {N8B 3/0.5: gated by C2, so P1 turns
on after P10 is off; narrow so C1
falls in about 20 ns, giving several
ns of dead time (DR8)} 380 -270 0 0 0.2 0.2 {}
T {N8A 10/0.5 nf2: series pull-down
of C1, 2.5 pF in about 20 ns} 700 -270 0 0 0.2 0.2 {}
T {N7A 0.42/2: weak series pull-down,
sets the high trip on C1} 1300 -270 0 0 0.2 0.2 {}
T {N7B 0.42/2: as N7A} 1620 -270 0 0 0.2 0.2 {}
T {CR 2 x 30x30 um MIM, about 3.6 pF:
rail decoupling; holds VOTP within
100 mV of VDD while H catches up
with a 2 ns VPP edge (DR5)} 1900 -270 0 0 0.2 0.2 {}
N 60 -880 260 -880 {lab=H}
N 260 -880 400 -880 {lab=H}
N 400 -880 620 -880 {lab=H}
N 620 -880 770 -880 {lab=H}
N 770 -880 920 -880 {lab=H}
N 920 -880 1120 -880 {lab=H}
N 1120 -880 1320 -880 {lab=H}
N 1320 -880 1470 -880 {lab=H}
N 1470 -880 1620 -880 {lab=H}
N 1620 -880 2000 -880 {lab=H}
N 60 -300 260 -300 {lab=VSS}
N 260 -300 400 -300 {lab=VSS}
N 400 -300 480 -300 {lab=VSS}
N 480 -300 620 -300 {lab=VSS}
N 620 -300 760 -300 {lab=VSS}
N 760 -300 1480 -300 {lab=VSS}
N 1480 -300 1620 -300 {lab=VSS}
N 1620 -300 1760 -300 {lab=VSS}
N 1760 -300 2060 -300 {lab=VSS}
N 60 -660 200 -660 {lab=PH}
N 220 -760 200 -760 {lab=PH}
N 200 -760 200 -660 {lab=PH}
N 200 -660 200 -620 {lab=PH}
N 200 -620 200 -560 {lab=PH}
N 200 -560 220 -560 {lab=PH}
N 200 -620 560 -620 {lab=PH}
N 260 -790 260 -880 {lab=H}
N 260 -760 400 -760 {lab=H}
N 400 -760 400 -880 {lab=H}
N 260 -730 260 -700 {lab=PHB}
N 260 -700 260 -590 {lab=PHB}
N 260 -700 320 -700 {lab=PHB}
N 260 -530 260 -300 {lab=VSS}
N 260 -560 400 -560 {lab=VSS}
N 400 -560 400 -300 {lab=VSS}
N 580 -760 560 -760 {lab=PH}
N 560 -760 560 -620 {lab=PH}
N 560 -620 560 -560 {lab=PH}
N 560 -560 580 -560 {lab=PH}
N 620 -790 620 -880 {lab=H}
N 920 -790 920 -880 {lab=H}
N 620 -760 770 -760 {lab=H}
N 920 -760 770 -760 {lab=H}
N 770 -760 770 -880 {lab=H}
N 620 -730 620 -680 {lab=C1}
N 920 -730 920 -680 {lab=C1}
N 620 -680 920 -680 {lab=C1}
N 620 -680 620 -590 {lab=C1}
N 920 -680 1060 -680 {lab=C1}
N 1060 -680 1120 -680 {lab=C1}
N 1120 -680 1260 -680 {lab=C1}
N 620 -530 620 -500 {lab=n8}
N 620 -500 620 -470 {lab=n8}
N 620 -410 620 -300 {lab=VSS}
N 620 -560 760 -560 {lab=VSS}
N 760 -560 760 -300 {lab=VSS}
N 620 -440 480 -440 {lab=VSS}
N 480 -440 480 -300 {lab=VSS}
N 960 -760 980 -760 {lab=C2}
N 980 -760 980 -640 {lab=C2}
N 980 -640 980 -440 {lab=C2}
N 980 -440 660 -440 {lab=C2}
N 1120 -790 1120 -880 {lab=H}
N 1120 -730 1120 -680 {lab=C1}
N 1280 -760 1260 -760 {lab=C1}
N 1260 -760 1260 -680 {lab=C1}
N 1260 -680 1260 -440 {lab=C1}
N 1260 -440 1580 -440 {lab=C1}
N 1320 -790 1320 -880 {lab=H}
N 1620 -790 1620 -880 {lab=H}
N 1320 -760 1470 -760 {lab=H}
N 1620 -760 1470 -760 {lab=H}
N 1470 -760 1470 -880 {lab=H}
N 1320 -730 1320 -640 {lab=C2}
N 1620 -730 1620 -680 {lab=C2}
N 1620 -680 1620 -640 {lab=C2}
N 980 -640 1320 -640 {lab=C2}
N 1320 -640 1620 -640 {lab=C2}
N 1620 -680 1760 -680 {lab=C2}
N 1760 -680 1820 -680 {lab=C2}
N 1620 -640 1620 -590 {lab=C2}
N 1660 -760 1700 -760 {lab=PHB}
N 1660 -560 1700 -560 {lab=PHB}
N 1620 -530 1620 -500 {lab=n7}
N 1620 -500 1620 -470 {lab=n7}
N 1620 -410 1620 -300 {lab=VSS}
N 1620 -560 1480 -560 {lab=VSS}
N 1480 -560 1480 -300 {lab=VSS}
N 1620 -440 1760 -440 {lab=VSS}
N 1760 -440 1760 -300 {lab=VSS}
N 1760 -820 1860 -820 {lab=VDD}
N 1860 -820 1860 -710 {lab=VDD}
N 1860 -680 2000 -680 {lab=H}
N 2000 -680 2000 -880 {lab=H}
N 1860 -650 1860 -520 {lab=VOTP}
N 1860 -520 2060 -520 {lab=VOTP}
N 2060 -520 2200 -520 {lab=VOTP}
N 2060 -520 2060 -480 {lab=VOTP}
N 2060 -420 2060 -300 {lab=VSS}
C {iopin.sym} 1760 -820 0 1 {name=p1 lab=VDD}
C {iopin.sym} 2200 -520 0 0 {name=p2 lab=VOTP}
C {iopin.sym} 60 -880 0 1 {name=p3 lab=H}
C {opin.sym} 2200 -800 0 0 {name=p4 lab=C1}
C {opin.sym} 2200 -740 0 0 {name=p5 lab=C2}
C {iopin.sym} 60 -300 0 1 {name=p6 lab=VSS}
C {ipin.sym} 60 -660 0 0 {name=p7 lab=PH}
C {lab_pin.sym} 320 -700 0 1 {name=l1 lab=PHB}
C {lab_pin.sym} 1700 -760 0 1 {name=l2 lab=PHB}
C {lab_pin.sym} 1700 -560 0 1 {name=l3 lab=PHB}
C {lab_wire.sym} 620 -500 0 0 {name=l4 lab=n8}
C {lab_wire.sym} 1620 -500 0 0 {name=l5 lab=n7}
C {lab_wire.sym} 1060 -680 0 0 {name=l6 lab=C1}
C {lab_wire.sym} 1760 -680 0 0 {name=l7 lab=C2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1840 -680 0 0 {name=P10 W=160 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=23.2 as=29 pd=162.32 ps=202.9 nrd=0.0018125 nrs=0.0018125 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1640 -760 0 1 {name=P11A W=12 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.0241667 nrs=0.0241667 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -760 0 0 {name=P11B W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1640 -560 0 1 {name=N7A W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 -440 0 0 {name=N7B W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -760 0 0 {name=P12A W=10 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 -760 0 1 {name=P12B W=10 L=0.5 nf=2 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -560 0 0 {name=N8A W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 640 -440 0 1 {name=N8B W=3 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0966667 nrs=0.0966667 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -760 0 0 {name=P13 W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -560 0 0 {name=N9 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1120 -760 2 0 {name=CH model=cap_mim_m3_1 W=32 L=32 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2060 -450 0 0 {name=CR model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
