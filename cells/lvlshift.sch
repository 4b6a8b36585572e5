v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlshift: IN (VCC) to VHI, cross-coupled 5 V, KEEP forces OUT low; every device 5 V (correction 5)} 60 -960 0 0 0.3 0.3 {}
T {P9 4/0.5 5 V: VCC-domain input inverter;
a 5 V PMOS has only 0.4 V over Vt at ss
1.62 V, still drives N5 in under 1 ns} 60 -900 0 0 0.2 0.2 {}
T {N6 2/0.5 5 V: input inverter,
only drives the gate of N5} 60 -170 0 0 0.2 0.2 {}
T {PI 0.42/1, NI 0.42/1: KB = not KEEP on VHI;
long, so a slow KEEP edge draws little} 440 -900 0 0 0.2 0.2 {}
T {P7 0.42/0.5: weak load so N4 wins; small
gate: OUT (its gate) couples little to VHI
while VHI rises with VCC absent} 600 -900 0 0 0.2 0.2 {}
T {NS 10/0.5 nf2: KB turns N4 off while KEEP
is high, so P7 holds OUTB at VHI, no current} 640 -170 0 0 0.2 0.2 {}
T {N4 10/0.5 nf2: gate only at VCC 1.62 V,
must overpower P7 at VHI 5.4 V fs} 640 -120 0 0 0.2 0.2 {}
T {P8 1/1: drives the word line; keeps OUT on VHI
through a 2.4 V step} 1040 -900 0 0 0.2 0.2 {}
T {N5 10/0.5 nf2: pulls OUT low against P8} 1040 -170 0 0 0.2 0.2 {}
T {NK 2/0.5: KEEP at VHI pulls OUT low; no fight
(OUTB at VHI turns P8 off); small gate: a
KEEP edge couples little into OUT (DR6)} 1300 -170 0 0 0.2 0.2 {}
T {NH 1/0.5: OUTB high holds OUT low,
also while VCC is absent and KEEP low} 1300 -90 0 0 0.2 0.2 {}
N 60 -760 520 -760 {lab=VHI}
N 520 -760 600 -760 {lab=VHI}
N 600 -760 740 -760 {lab=VHI}
N 740 -760 820 -760 {lab=VHI}
N 820 -760 1180 -760 {lab=VHI}
N 1180 -760 1300 -760 {lab=VHI}
N 60 -680 260 -680 {lab=VCC}
N 260 -680 380 -680 {lab=VCC}
N 60 -200 260 -200 {lab=VSS}
N 260 -200 520 -200 {lab=VSS}
N 520 -200 600 -200 {lab=VSS}
N 600 -200 820 -200 {lab=VSS}
N 820 -200 900 -200 {lab=VSS}
N 900 -200 1180 -200 {lab=VSS}
N 1180 -200 1260 -200 {lab=VSS}
N 1260 -200 1400 -200 {lab=VSS}
N 1400 -200 1480 -200 {lab=VSS}
N 1480 -200 1580 -200 {lab=VSS}
N 1580 -200 1660 -200 {lab=VSS}
N 260 -590 260 -680 {lab=VCC}
N 260 -560 380 -560 {lab=VCC}
N 380 -560 380 -680 {lab=VCC}
N 260 -530 260 -500 {lab=INB}
N 260 -500 260 -470 {lab=INB}
N 260 -500 400 -500 {lab=INB}
N 260 -410 260 -380 {lab=VSS}
N 260 -380 260 -200 {lab=VSS}
N 260 -440 380 -440 {lab=VSS}
N 380 -440 380 -380 {lab=VSS}
N 380 -380 260 -380 {lab=VSS}
N 220 -560 200 -560 {lab=IN}
N 200 -560 200 -500 {lab=IN}
N 200 -500 200 -440 {lab=IN}
N 200 -440 220 -440 {lab=IN}
N 60 -500 200 -500 {lab=IN}
N 520 -590 520 -760 {lab=VHI}
N 520 -560 600 -560 {lab=VHI}
N 600 -560 600 -760 {lab=VHI}
N 520 -530 520 -500 {lab=KB}
N 520 -500 520 -470 {lab=KB}
N 520 -500 580 -500 {lab=KB}
N 520 -410 520 -200 {lab=VSS}
N 520 -440 600 -440 {lab=VSS}
N 600 -440 600 -200 {lab=VSS}
N 480 -560 460 -560 {lab=KEEP}
N 460 -560 460 -500 {lab=KEEP}
N 460 -500 460 -440 {lab=KEEP}
N 460 -440 480 -440 {lab=KEEP}
N 440 -500 460 -500 {lab=KEEP}
N 820 -650 820 -760 {lab=VHI}
N 820 -620 740 -620 {lab=VHI}
N 740 -620 740 -760 {lab=VHI}
N 820 -590 820 -540 {lab=OUTB}
N 820 -540 820 -480 {lab=OUTB}
N 820 -480 820 -450 {lab=OUTB}
N 820 -390 820 -360 {lab=N4D}
N 820 -360 820 -330 {lab=N4D}
N 820 -270 820 -200 {lab=VSS}
N 820 -420 900 -420 {lab=VSS}
N 900 -420 900 -300 {lab=VSS}
N 820 -300 900 -300 {lab=VSS}
N 900 -300 900 -200 {lab=VSS}
N 760 -420 780 -420 {lab=KB}
N 760 -300 780 -300 {lab=IN}
N 1180 -650 1180 -760 {lab=VHI}
N 1180 -620 1300 -620 {lab=VHI}
N 1300 -620 1300 -760 {lab=VHI}
N 1180 -590 1180 -540 {lab=OUT}
N 1180 -540 1180 -420 {lab=OUT}
N 1180 -420 1180 -330 {lab=OUT}
N 860 -620 1180 -540 {lab=OUT}
N 1140 -620 820 -540 {lab=OUTB}
N 1180 -270 1180 -200 {lab=VSS}
N 1180 -300 1260 -300 {lab=VSS}
N 1260 -300 1260 -200 {lab=VSS}
N 1120 -300 1140 -300 {lab=INB}
N 820 -480 1700 -480 {lab=OUTB}
N 1180 -420 1400 -420 {lab=OUT}
N 1400 -420 1580 -420 {lab=OUT}
N 1580 -420 1700 -420 {lab=OUT}
N 1400 -420 1400 -330 {lab=OUT}
N 1400 -270 1400 -200 {lab=VSS}
N 1400 -300 1480 -300 {lab=VSS}
N 1480 -300 1480 -200 {lab=VSS}
N 1340 -300 1360 -300 {lab=KEEP}
N 1580 -420 1580 -330 {lab=OUT}
N 1580 -270 1580 -200 {lab=VSS}
N 1580 -300 1660 -300 {lab=VSS}
N 1660 -300 1660 -200 {lab=VSS}
N 1520 -300 1540 -300 {lab=OUTB}
C {ipin.sym} 60 -500 0 0 {name=p1 lab=IN}
C {iopin.sym} 60 -680 0 1 {name=p2 lab=VCC}
C {iopin.sym} 60 -760 0 1 {name=p3 lab=VHI}
C {iopin.sym} 60 -200 0 1 {name=p4 lab=VSS}
C {opin.sym} 1700 -420 0 0 {name=p5 lab=OUT}
C {opin.sym} 1700 -480 0 0 {name=p6 lab=OUTB}
C {ipin.sym} 60 -260 0 0 {name=p7 lab=KEEP}
C {lab_pin.sym} 400 -500 0 1 {name=l2 lab=INB}
C {lab_pin.sym} 440 -500 0 0 {name=l3 lab=KEEP}
C {lab_pin.sym} 580 -500 0 1 {name=l4 lab=KB}
C {lab_pin.sym} 760 -420 0 0 {name=l5 lab=KB}
C {lab_pin.sym} 760 -300 0 0 {name=l6 lab=IN}
C {lab_wire.sym} 820 -360 0 0 {name=l7 lab=N4D}
C {lab_pin.sym} 1120 -300 0 0 {name=l8 lab=INB}
C {lab_pin.sym} 1340 -300 0 0 {name=l1 lab=KEEP}
C {lab_pin.sym} 1520 -300 0 0 {name=l9 lab=OUTB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 -560 0 0 {name=P9 W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 240 -440 0 0 {name=N6 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -560 0 0 {name=PI W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 -440 0 0 {name=NI W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -620 0 1 {name=P7 W=0.42 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -420 0 0 {name=NS W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -300 0 0 {name=N4 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1160 -620 0 0 {name=P8 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1160 -300 0 0 {name=N5 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1380 -300 0 0 {name=NK W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1560 -300 0 0 {name=NH W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
