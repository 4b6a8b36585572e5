v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlshift: IN (VCC) to VHI, cross-coupled 5 V, KEEP forces OUT low} 60 -960 0 0 0.3 0.3 {}
T {P9 2/0.15 thin: VCC-domain input
inverter, 2x N6 for equal edges} 100 -860 0 0 0.2 0.2 {}
T {P7 1/1: weak cross-coupled load so N4
wins, still pulls OUTB up in a few ns} 420 -860 0 0 0.2 0.2 {}
T {P8 1/1: as P7; keeps OUT on VHI
through a 2.4 V step} 900 -860 0 0 0.2 0.2 {}
T {N6 1/0.15 thin: input inverter,
only drives the gate of N5} 100 -170 0 0 0.2 0.2 {}
T {N4 10/0.5 nf2: gate only at VCC 1.62 V,
must overpower P7 at VHI 5.4 V fs} 480 -170 0 0 0.2 0.2 {}
T {N5 10/0.5 nf2: as N4,
pulls OUT low} 880 -170 0 0 0.2 0.2 {}
T {NK 10/0.5 nf2: KEEP at VHI forces
OUT low, as strong as N5 (DR6)} 1160 -170 0 0 0.2 0.2 {}
N 60 -760 480 -760 {lab=VHI}
N 480 -760 620 -760 {lab=VHI}
N 620 -760 960 -760 {lab=VHI}
N 960 -760 1100 -760 {lab=VHI}
N 60 -680 260 -680 {lab=VCC}
N 260 -680 380 -680 {lab=VCC}
N 60 -200 260 -200 {lab=VSS}
N 260 -200 620 -200 {lab=VSS}
N 620 -200 760 -200 {lab=VSS}
N 760 -200 960 -200 {lab=VSS}
N 960 -200 1100 -200 {lab=VSS}
N 1100 -200 1260 -200 {lab=VSS}
N 1260 -200 1380 -200 {lab=VSS}
N 260 -590 260 -680 {lab=VCC}
N 260 -560 380 -560 {lab=VCC}
N 380 -560 380 -680 {lab=VCC}
N 260 -530 260 -500 {lab=INB}
N 260 -500 260 -470 {lab=INB}
N 260 -410 260 -380 {lab=VSS}
N 260 -380 260 -200 {lab=VSS}
N 260 -440 380 -440 {lab=VSS}
N 380 -440 380 -380 {lab=VSS}
N 380 -380 260 -380 {lab=VSS}
N 220 -560 200 -560 {lab=IN}
N 200 -560 200 -500 {lab=IN}
N 200 -500 200 -440 {lab=IN}
N 200 -440 220 -440 {lab=IN}
N 200 -440 200 -300 {lab=IN}
N 60 -500 200 -500 {lab=IN}
N 200 -300 580 -300 {lab=IN}
N 260 -500 400 -500 {lab=INB}
N 400 -500 440 -500 {lab=INB}
N 440 -500 440 -400 {lab=INB}
N 440 -400 820 -400 {lab=INB}
N 820 -400 820 -300 {lab=INB}
N 820 -300 920 -300 {lab=INB}
N 620 -650 620 -760 {lab=VHI}
N 620 -620 480 -620 {lab=VHI}
N 480 -620 480 -760 {lab=VHI}
N 960 -650 960 -760 {lab=VHI}
N 960 -620 1100 -620 {lab=VHI}
N 1100 -620 1100 -760 {lab=VHI}
N 620 -590 620 -540 {lab=OUTB}
N 620 -540 620 -480 {lab=OUTB}
N 620 -480 620 -330 {lab=OUTB}
N 960 -590 960 -540 {lab=OUT}
N 960 -540 960 -420 {lab=OUT}
N 960 -420 960 -330 {lab=OUT}
N 660 -620 960 -540 {lab=OUT}
N 920 -620 620 -540 {lab=OUTB}
N 620 -480 1400 -480 {lab=OUTB}
N 960 -420 1260 -420 {lab=OUT}
N 1260 -420 1400 -420 {lab=OUT}
N 1260 -420 1260 -330 {lab=OUT}
N 620 -270 620 -200 {lab=VSS}
N 620 -300 760 -300 {lab=VSS}
N 760 -300 760 -200 {lab=VSS}
N 960 -270 960 -200 {lab=VSS}
N 960 -300 1100 -300 {lab=VSS}
N 1100 -300 1100 -200 {lab=VSS}
N 1260 -270 1260 -200 {lab=VSS}
N 1260 -300 1380 -300 {lab=VSS}
N 1380 -300 1380 -200 {lab=VSS}
N 1220 -300 1180 -300 {lab=KEEP}
C {ipin.sym} 60 -500 0 0 {name=p1 lab=IN}
C {iopin.sym} 60 -680 0 1 {name=p2 lab=VCC}
C {iopin.sym} 60 -760 0 1 {name=p3 lab=VHI}
C {iopin.sym} 60 -200 0 1 {name=p4 lab=VSS}
C {opin.sym} 1400 -420 0 0 {name=p5 lab=OUT}
C {opin.sym} 1400 -480 0 0 {name=p6 lab=OUTB}
C {ipin.sym} 60 -260 0 0 {name=p7 lab=KEEP}
C {lab_pin.sym} 1180 -300 0 0 {name=l1 lab=KEEP}
C {lab_wire.sym} 400 -500 0 0 {name=l2 lab=INB}
C {sky130_fd_pr/pfet_01v8.sym} 240 -560 0 0 {name=P9 W=2 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 240 -440 0 0 {name=N6 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 -300 0 0 {name=N4 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 940 -300 0 0 {name=N5 W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 640 -620 0 1 {name=P7 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 940 -620 0 0 {name=P8 W=1 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1240 -300 0 0 {name=NK W=10 L=0.5 nf=2 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0}
