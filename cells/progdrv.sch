v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {progdrv: bit-line program driver with program inhibit (5 V devices). EN (VDD domain, from a level shifter) high} 60 -940 0 0 0.25 0.25 {}
T {pulls BL to VSS: 400 uA at VDS <= 100 mV with EN = 3.0 V at every corner and at 125 C: 568 uA (ss 125 C),} 60 -910 0 0 0.25 0.25 {}
T {620 uA (sf 125 C), 943 uA (ss -40 C), 696 uA (ff 125 C, 3.6 V) at VDS = 100 mV. The drain takes 5.4 V when off.} 60 -880 0 0 0.25 0.25 {}
T {Program inhibit (RC1): PMB (VDD domain) is low in program mode only; with EN low (bit not selected) MPH1 and} 60 -850 0 0 0.25 0.25 {}
T {MPH2 then hold BL at VDD, so an unselected cell under a raised word line sees VOTP - VDD = 0.5 x VDD, not ~4 V.} 60 -820 0 0 0.25 0.25 {}
T {Outside program mode MPH1 is off and BL is the sense amplifier's. Wells at VDD: BL never rises above VDD.} 60 -790 0 0 0.25 0.25 {}
T {MPH1: inhibit enable: on in program mode
only; 2/0.5 holds a 10 uA cell within
50 mV of VDD at sf 125 C} 520 -650 0 0 0.2 0.2 {}
T {MPH2: inhibit select: off while EN
drives MN1 (selected bit), so no
current fights the pull-down} 520 -530 0 0 0.2 0.2 {}
T {MN1: Ron <= 250 ohm at EN = 3.0 V,
slow NMOS, 125 C; minimum L for
the least area} 520 -350 0 0 0.2 0.2 {}
N 60 -700 400 -700 {lab=VDD}
N 400 -700 480 -700 {lab=VDD}
N 60 -200 400 -200 {lab=VSS}
N 400 -700 400 -630 {lab=VDD}
N 400 -600 480 -600 {lab=VDD}
N 400 -480 480 -480 {lab=VDD}
N 480 -480 480 -600 {lab=VDD}
N 480 -600 480 -700 {lab=VDD}
N 60 -600 360 -600 {lab=PMB}
N 400 -570 400 -540 {lab=ih}
N 400 -540 400 -510 {lab=ih}
N 60 -400 300 -400 {lab=EN}
N 300 -400 300 -480 {lab=EN}
N 300 -480 360 -480 {lab=EN}
N 300 -400 300 -320 {lab=EN}
N 300 -320 360 -320 {lab=EN}
N 400 -450 400 -400 {lab=BL}
N 400 -400 400 -350 {lab=BL}
N 400 -400 700 -400 {lab=BL}
N 400 -320 480 -320 {lab=VSS}
N 480 -320 480 -200 {lab=VSS}
N 400 -290 400 -200 {lab=VSS}
N 400 -200 480 -200 {lab=VSS}
C {iopin.sym} 700 -400 0 0 {name=p1 lab=BL}
C {ipin.sym} 60 -400 0 0 {name=p2 lab=EN}
C {ipin.sym} 60 -600 0 0 {name=p3 lab=PMB}
C {iopin.sym} 60 -700 0 1 {name=p4 lab=VDD}
C {iopin.sym} 60 -200 0 1 {name=p5 lab=VSS}
C {lab_wire.sym} 400 -540 0 0 {name=l1 lab=ih}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 380 -320 0 0 {name=MN1 W=20 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=5.8 as=5.8 pd=40.58 ps=40.58 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -600 0 0 {name=MPH1 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 380 -480 0 0 {name=MPH2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
