v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {passpair: VPP - P1 - M - P2 - VOTP, wells at H} 100 -640 0 0 0.3 0.3 {}
T {P1 340/0.5 nf20: about 20 ohm at sf,
VPP 4.5 V; half the 50 ohm pass budget} 180 -220 0 0 0.2 0.2 {}
T {P2 340/0.5 nf20: as P1; gate G1 from the clamp,
off while the clamp fires (DR7)} 480 -220 0 0 0.2 0.2 {}
N 100 -520 300 -520 {lab=H}
N 300 -520 600 -520 {lab=H}
N 300 -520 300 -420 {lab=H}
N 600 -520 600 -420 {lab=H}
N 100 -420 270 -420 {lab=VPP}
N 330 -420 450 -420 {lab=M}
N 450 -420 570 -420 {lab=M}
N 630 -420 820 -420 {lab=VOTP}
N 100 -300 300 -300 {lab=C1}
N 300 -300 300 -380 {lab=C1}
N 100 -260 600 -260 {lab=G1}
N 600 -260 600 -380 {lab=G1}
C {iopin.sym} 100 -420 0 1 {name=p1 lab=VPP}
C {iopin.sym} 820 -420 0 0 {name=p2 lab=VOTP}
C {iopin.sym} 100 -520 0 1 {name=p3 lab=H}
C {ipin.sym} 100 -300 0 0 {name=p4 lab=C1}
C {ipin.sym} 100 -260 0 0 {name=p5 lab=G1}
C {lab_wire.sym} 450 -420 0 0 {name=l1 lab=M}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -400 3 0 {name=P1 W=340 L=0.5 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=49.3 as=54.23 pd=345.8 ps=380.38 nrd=0.000852941 nrs=0.000852941 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 3 0 {name=P2 W=340 L=0.5 nf=20 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=49.3 as=54.23 pd=345.8 ps=380.38 nrd=0.000852941 nrs=0.000852941 sa=0 sb=0 sd=0}
