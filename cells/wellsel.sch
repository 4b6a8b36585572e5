v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {wellsel: H = max(VPP, VDD), cross-coupled 5 V PMOS, wells at H} 120 -640 0 0 0.3 0.3 {}
T {P5 60/0.5 nf4: VPP to H when VPP > VDD + Vtp;
charges the H wells, about 3 pF,
within a 2 ns VPP edge} 120 -240 0 0 0.2 0.2 {}
T {P6 60/0.5 nf4: VDD to H when
VDD > VPP + Vtp; mirror of P5} 620 -240 0 0 0.2 0.2 {}
N 240 -520 380 -520 {lab=H}
N 380 -520 620 -520 {lab=H}
N 620 -520 760 -520 {lab=H}
N 760 -520 880 -520 {lab=H}
N 380 -520 380 -430 {lab=H}
N 620 -520 620 -430 {lab=H}
N 380 -400 240 -400 {lab=H}
N 240 -400 240 -520 {lab=H}
N 620 -400 760 -400 {lab=H}
N 760 -400 760 -520 {lab=H}
N 380 -370 380 -320 {lab=VPP}
N 380 -320 380 -280 {lab=VPP}
N 120 -280 380 -280 {lab=VPP}
N 620 -370 620 -320 {lab=VDD}
N 620 -320 620 -280 {lab=VDD}
N 620 -280 880 -280 {lab=VDD}
N 420 -400 620 -320 {lab=VDD}
N 580 -400 380 -320 {lab=VPP}
C {iopin.sym} 120 -280 0 1 {name=p1 lab=VPP}
C {iopin.sym} 880 -280 0 0 {name=p2 lab=VDD}
C {iopin.sym} 880 -520 0 0 {name=p3 lab=H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -400 2 0 {name=P5 W=60 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -400 2 1 {name=P6 W=60 L=0.5 nf=4 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0.00483333 nrs=0.00483333 sa=0 sb=0 sd=0}
