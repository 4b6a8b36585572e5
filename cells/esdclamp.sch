v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {esdclamp: N1 gated by an RC detector on H through three inverters, P4 feedback, VDD hold} 0 -1300 0 0 0.35 0.35 {}
C {iopin.sym} 3800 -1060 0 0 {name=p1 lab=VPP}
C {iopin.sym} 0 -1000 0 1 {name=p2 lab=H}
C {iopin.sym} 0 -1120 0 1 {name=p3 lab=VDD}
C {iopin.sym} 0 -440 0 1 {name=p4 lab=VSS}
C {opin.sym} 3800 -720 0 0 {name=p5 lab=G1}
N 0 -1000 2540 -1000 {lab=H}
N 0 -440 3580 -440 {lab=VSS}
N 2920 -1060 3800 -1060 {lab=VPP}
C {sky130_fd_pr/res_high_po.sym} 100 -950 0 0 {name=R1 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
N 100 -1000 100 -980 {lab=H}
T {R1: four 0.35x100 um res_high_po in series,
about 400 kohm: RC about 4 us} 220 -975 0 0 0.2 0.2 {}
N 100 -920 100 -900 {lab=r1}
N 100 -900 100 -880 {lab=r1}
C {lab_pin.sym} 100 -900 0 1 {name=l1 lab=r1}
C {sky130_fd_pr/res_high_po.sym} 100 -850 0 0 {name=R2 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {R2: R1 part 2} 220 -860 0 0 0.2 0.2 {}
N 100 -820 100 -800 {lab=r2}
N 100 -800 100 -780 {lab=r2}
C {lab_pin.sym} 100 -800 0 1 {name=l2 lab=r2}
C {sky130_fd_pr/res_high_po.sym} 100 -750 0 0 {name=R3 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {R3: R1 part 3} 220 -760 0 0 0.2 0.2 {}
N 100 -720 100 -700 {lab=r3}
N 100 -700 100 -680 {lab=r3}
C {lab_pin.sym} 100 -700 0 1 {name=l3 lab=r3}
C {sky130_fd_pr/res_high_po.sym} 100 -650 0 0 {name=R4 W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
T {R4: R1 part 4} 220 -660 0 0 0.2 0.2 {}
N 80 -950 80 -850 {lab=VSS}
N 80 -850 80 -750 {lab=VSS}
N 80 -750 80 -650 {lab=VSS}
N 80 -650 80 -440 {lab=VSS}
N 100 -620 100 -600 {lab=G2}
N 100 -600 300 -600 {lab=G2}
N 300 -600 620 -600 {lab=G2}
N 620 -600 830 -600 {lab=G2}
N 830 -600 1030 -600 {lab=G2}
C {lab_wire.sym} 830 -600 0 0 {name=l4 lab=G2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -540 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
N 300 -600 300 -570 {lab=G2}
N 300 -510 300 -440 {lab=VSS}
T {C1: 6 x 30x30 um MIM, about 11 pF: with R1
holds the clamp on 2.2 us at the shortest
RC, VPP held at 5.5 V (DR12, esd_ontime)} 420 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -900 0 0 {name=P4 W=1 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
N 620 -1000 620 -930 {lab=H}
N 620 -900 740 -900 {lab=H}
N 740 -900 740 -1000 {lab=H}
N 620 -870 620 -600 {lab=G2}
N 580 -900 550 -900 {lab=G1}
C {lab_pin.sym} 550 -900 0 0 {name=l5 lab=G1}
T {P4 1/2: weak feedback; latches G2 at H on
slow ramps, too weak to lift 11 pF within
an ESD edge} 760 -940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1050 -820 0 0 {name=P3A W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1070 -1000 1070 -850 {lab=H}
N 1070 -820 1190 -820 {lab=H}
N 1190 -820 1190 -1000 {lab=H}
T {P3A 0.42/4: small first stage so the
VDD hold overpowers it} 1210 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1050 -540 0 0 {name=N2A W=0.42 L=8 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1070 -510 1070 -440 {lab=VSS}
N 1070 -540 1190 -540 {lab=VSS}
N 1190 -540 1190 -440 {lab=VSS}
T {N2A 0.42/8: weak pull-down, ratioed with
P3A so the first stage trips near H / 2
(G2 2.44..2.72 V): the on-time follows RC,
not Vth (esd_ontime)} 1210 -530 0 0 0.2 0.2 {}
N 1030 -820 1030 -600 {lab=G2}
N 1030 -600 1030 -540 {lab=G2}
N 1070 -790 1070 -750 {lab=X}
N 1070 -750 1070 -570 {lab=X}
N 1070 -750 1300 -750 {lab=X}
N 1300 -750 1520 -750 {lab=X}
C {lab_wire.sym} 1300 -750 0 0 {name=l6 lab=X}
N 1520 -750 1520 -720 {lab=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -690 0 0 {name=NH1 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
N 1480 -690 1450 -690 {lab=VDD}
C {lab_pin.sym} 1450 -690 0 0 {name=l7 lab=VDD}
N 1520 -690 1640 -690 {lab=VSS}
N 1640 -690 1640 -590 {lab=VSS}
N 1640 -590 1640 -440 {lab=VSS}
T {NH1 4/0.5: VDD-present hold, X low
while VDD above 2 Vth (DR5)} 1660 -710 0 0 0.2 0.2 {}
N 1520 -660 1520 -640 {lab=nh}
N 1520 -640 1520 -620 {lab=nh}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 -590 0 0 {name=NH2 W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
N 1480 -590 1460 -590 {lab=nh}
N 1460 -590 1460 -640 {lab=nh}
N 1460 -640 1520 -640 {lab=nh}
C {lab_pin.sym} 1460 -640 0 0 {name=l8 lab=nh}
N 1520 -560 1520 -440 {lab=VSS}
N 1520 -590 1640 -590 {lab=VSS}
T {NH2 4/0.5 diode: raises the hold threshold
to about 2 Vth so a floating VDD cannot
hold the clamp off} 1660 -610 0 0 0.2 0.2 {}
N 1520 -750 1930 -750 {lab=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1950 -820 0 0 {name=P3B W=8 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
N 1970 -1000 1970 -850 {lab=H}
N 1970 -820 2090 -820 {lab=H}
N 2090 -820 2090 -1000 {lab=H}
T {P3B 8/0.5: second stage} 2110 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1950 -620 0 0 {name=N2B W=4 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
N 1970 -590 1970 -440 {lab=VSS}
N 1970 -620 2090 -620 {lab=VSS}
N 2090 -620 2090 -440 {lab=VSS}
T {N2B 4/0.5: second stage; trips low so
X at the hold level reads low} 2110 -610 0 0 0.2 0.2 {}
N 1930 -820 1930 -750 {lab=X}
N 1930 -750 1930 -620 {lab=X}
N 1970 -790 1970 -720 {lab=Y}
N 1970 -720 1970 -650 {lab=Y}
N 1970 -720 2180 -720 {lab=Y}
N 2180 -720 2380 -720 {lab=Y}
C {lab_wire.sym} 2180 -720 0 0 {name=l9 lab=Y}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -820 0 0 {name=P3 W=120 L=0.5 nf=8 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=17.4 as=21.75 pd=122.32 ps=152.9 nrd=0.00241667 nrs=0.00241667 sa=0 sb=0 sd=0}
N 2420 -1000 2420 -850 {lab=H}
N 2420 -820 2540 -820 {lab=H}
N 2540 -820 2540 -1000 {lab=H}
T {P3 120/0.5 nf8: drives the 3 pF gate of N1
to H within a few ns of the 10 ns ESD edge} 2560 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -620 0 0 {name=N2 W=40 L=0.5 nf=4 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=5.8 as=8.7 pd=41.16 ps=61.74 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0}
N 2420 -590 2420 -440 {lab=VSS}
N 2420 -620 2540 -620 {lab=VSS}
N 2540 -620 2540 -440 {lab=VSS}
T {N2 40/0.5 nf4: holds G1 low in
normal operation} 2560 -610 0 0 0.2 0.2 {}
N 2380 -820 2380 -720 {lab=Y}
N 2380 -720 2380 -620 {lab=Y}
N 2420 -790 2420 -720 {lab=G1}
N 2420 -720 2420 -650 {lab=G1}
N 2420 -720 2650 -720 {lab=G1}
N 2650 -720 2880 -720 {lab=G1}
C {lab_wire.sym} 2650 -720 0 0 {name=l10 lab=G1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2900 -720 0 0 {name=N1A W=500 L=0.5 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=72.5 as=75.4 pd=514.5 ps=535.08 nrd=0.00058 nrs=0.00058 sa=0 sb=0 sd=0}
N 2920 -1060 2920 -750 {lab=VPP}
N 2920 -690 2920 -440 {lab=VSS}
N 2920 -720 3040 -720 {lab=VSS}
N 3040 -720 3040 -440 {lab=VSS}
T {N1A 500/0.5 nf50: one third of the
1500 um clamp, 0.67 A at about 5.5 V} 2940 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3250 -720 0 0 {name=N1B W=500 L=0.5 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=72.5 as=75.4 pd=514.5 ps=535.08 nrd=0.00058 nrs=0.00058 sa=0 sb=0 sd=0}
N 3230 -720 3200 -720 {lab=G1}
C {lab_pin.sym} 3200 -720 0 0 {name=l11 lab=G1}
N 3270 -1060 3270 -750 {lab=VPP}
N 3270 -690 3270 -440 {lab=VSS}
N 3270 -720 3390 -720 {lab=VSS}
N 3390 -720 3390 -440 {lab=VSS}
T {N1B: second third of N1} 3290 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 -720 0 1 {name=N1C W=500 L=0.5 nf=50 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=72.5 as=75.4 pd=514.5 ps=535.08 nrd=0.00058 nrs=0.00058 sa=0 sb=0 sd=0}
N 3620 -720 3800 -720 {lab=G1}
N 3580 -1060 3580 -750 {lab=VPP}
N 3580 -690 3580 -440 {lab=VSS}
N 3580 -720 3460 -720 {lab=VSS}
N 3460 -720 3460 -440 {lab=VSS}
T {N1C: last third of N1} 3600 -900 0 0 0.2 0.2 {}
