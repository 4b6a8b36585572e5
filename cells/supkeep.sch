v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {supkeep: static supply keeper, KEEP high while VCC below about 1.2 V or VDD below 2.0 to 2.9 V (hot to cold)} 0 -1200 0 0 0.35 0.35 {}
C {iopin.sym} 0 -950 0 1 {name=p1 lab=VCC}
C {iopin.sym} 0 -1000 0 1 {name=p2 lab=VDD}
C {iopin.sym} 3500 -1060 0 1 {name=p3 lab=H}
C {iopin.sym} 0 0 0 1 {name=p4 lab=VSS}
C {opin.sym} 6560 -780 0 0 {name=p5 lab=KEEP_H}
C {opin.sym} 6560 -600 0 0 {name=p6 lab=KEEP_D}
N 0 -1000 3240 -1000 {lab=VDD}
N 3500 -1060 6190 -1060 {lab=H}
N 0 0 5590 0 {lab=VSS}
N 0 -950 180 -950 {lab=VCC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -950 0 0 {name=PA1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 220 -1000 220 -980 {lab=VDD}
N 220 -950 340 -950 {lab=VDD}
T {PA1..PA8 0.42/20 in series: weak ratioed load
of the VCC detector, under 0.15 uA,
strengthens as VCC falls} 360 -985 0 0 0.2 0.2 {}
N 220 -920 220 -910 {lab=pa1}
N 220 -910 220 -900 {lab=pa1}
C {lab_pin.sym} 220 -910 0 1 {name=l1 lab=pa1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -870 0 0 {name=PA2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 220 -870 340 -870 {lab=VDD}
T {PA2: series} 360 -880 0 0 0.2 0.2 {}
N 220 -840 220 -830 {lab=pa2}
N 220 -830 220 -820 {lab=pa2}
C {lab_pin.sym} 220 -830 0 1 {name=l2 lab=pa2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -790 0 0 {name=PA3 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 220 -790 340 -790 {lab=VDD}
T {PA3: series} 360 -800 0 0 0.2 0.2 {}
N 220 -760 220 -750 {lab=pa3}
N 220 -750 220 -740 {lab=pa3}
C {lab_pin.sym} 220 -750 0 1 {name=l3 lab=pa3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -710 0 0 {name=PA4 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 220 -710 340 -710 {lab=VDD}
T {PA4: series} 360 -720 0 0 0.2 0.2 {}
N 220 -680 220 -670 {lab=pa4}
N 220 -670 220 -660 {lab=pa4}
C {lab_pin.sym} 220 -670 0 1 {name=l4 lab=pa4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -630 0 0 {name=PA5 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 220 -630 340 -630 {lab=VDD}
T {PA5: series} 360 -640 0 0 0.2 0.2 {}
N 220 -600 220 -590 {lab=pa5}
N 220 -590 220 -580 {lab=pa5}
C {lab_pin.sym} 220 -590 0 1 {name=l5 lab=pa5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -550 0 0 {name=PA6 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 220 -550 340 -550 {lab=VDD}
T {PA6: series} 360 -560 0 0 0.2 0.2 {}
N 220 -520 220 -510 {lab=pa6}
N 220 -510 220 -500 {lab=pa6}
C {lab_pin.sym} 220 -510 0 1 {name=l6 lab=pa6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -470 0 0 {name=PA7 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 220 -470 340 -470 {lab=VDD}
T {PA7: series} 360 -480 0 0 0.2 0.2 {}
N 220 -440 220 -430 {lab=pa7}
N 220 -430 220 -420 {lab=pa7}
C {lab_pin.sym} 220 -430 0 1 {name=l7 lab=pa7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -390 0 0 {name=PA8 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 220 -390 340 -390 {lab=VDD}
T {PA8: series} 360 -400 0 0 0.2 0.2 {}
N 340 -390 340 -470 {lab=VDD}
N 340 -470 340 -550 {lab=VDD}
N 340 -550 340 -630 {lab=VDD}
N 340 -630 340 -710 {lab=VDD}
N 340 -710 340 -790 {lab=VDD}
N 340 -790 340 -870 {lab=VDD}
N 340 -870 340 -950 {lab=VDD}
N 340 -950 340 -1000 {lab=VDD}
N 180 -950 180 -870 {lab=VCC}
N 180 -870 180 -790 {lab=VCC}
N 180 -790 180 -710 {lab=VCC}
N 180 -710 180 -630 {lab=VCC}
N 180 -630 180 -550 {lab=VCC}
N 180 -550 180 -470 {lab=VCC}
N 180 -470 180 -390 {lab=VCC}
N 180 -390 180 -310 {lab=VCC}
N 220 -360 220 -350 {lab=VA}
N 220 -350 220 -340 {lab=VA}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -310 0 0 {name=NA W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 220 -280 220 0 {lab=VSS}
N 220 -310 340 -310 {lab=VSS}
N 340 -310 340 0 {lab=VSS}
T {NA 0.42/20: weak, so VA falls only once VCC
is well above the NMOS threshold} 360 -320 0 0 0.2 0.2 {}
N 220 -350 500 -350 {lab=VA}
N 500 -350 720 -350 {lab=VA}
C {lab_wire.sym} 500 -350 0 0 {name=l8 lab=VA}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 740 -450 0 0 {name=PIA W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 760 -1000 760 -480 {lab=VDD}
N 760 -450 880 -450 {lab=VDD}
N 880 -450 880 -1000 {lab=VDD}
T {PIA 0.42/1: VAG = VCC good} 900 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 740 -250 0 0 {name=NIA W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 760 -220 760 0 {lab=VSS}
N 760 -250 880 -250 {lab=VSS}
N 880 -250 880 0 {lab=VSS}
T {NIA 0.42/1} 900 -260 0 0 0.2 0.2 {}
N 720 -450 720 -350 {lab=VA}
N 720 -350 720 -250 {lab=VA}
N 760 -420 760 -350 {lab=VAG}
N 760 -350 760 -280 {lab=VAG}
N 760 -350 820 -350 {lab=VAG}
C {lab_pin.sym} 820 -350 0 1 {name=l9 lab=VAG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -950 0 0 {name=PB1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1320 -1000 1320 -980 {lab=VDD}
N 1320 -950 1440 -950 {lab=VDD}
T {PB1..PB8 0.42/20 in series, gate VSS: current
reference of the VDD detector, about 0.1 uA} 1460 -985 0 0 0.2 0.2 {}
N 1320 -920 1320 -910 {lab=pb1}
N 1320 -910 1320 -900 {lab=pb1}
C {lab_pin.sym} 1320 -910 0 1 {name=l10 lab=pb1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -870 0 0 {name=PB2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1320 -870 1440 -870 {lab=VDD}
T {PB2: series} 1460 -880 0 0 0.2 0.2 {}
N 1320 -840 1320 -830 {lab=pb2}
N 1320 -830 1320 -820 {lab=pb2}
C {lab_pin.sym} 1320 -830 0 1 {name=l11 lab=pb2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -790 0 0 {name=PB3 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1320 -790 1440 -790 {lab=VDD}
T {PB3: series} 1460 -800 0 0 0.2 0.2 {}
N 1320 -760 1320 -750 {lab=pb3}
N 1320 -750 1320 -740 {lab=pb3}
C {lab_pin.sym} 1320 -750 0 1 {name=l12 lab=pb3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -710 0 0 {name=PB4 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1320 -710 1440 -710 {lab=VDD}
T {PB4: series} 1460 -720 0 0 0.2 0.2 {}
N 1320 -680 1320 -670 {lab=pb4}
N 1320 -670 1320 -660 {lab=pb4}
C {lab_pin.sym} 1320 -670 0 1 {name=l13 lab=pb4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -630 0 0 {name=PB5 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1320 -630 1440 -630 {lab=VDD}
T {PB5: series} 1460 -640 0 0 0.2 0.2 {}
N 1320 -600 1320 -590 {lab=pb5}
N 1320 -590 1320 -580 {lab=pb5}
C {lab_pin.sym} 1320 -590 0 1 {name=l14 lab=pb5}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -550 0 0 {name=PB6 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1320 -550 1440 -550 {lab=VDD}
T {PB6: series} 1460 -560 0 0 0.2 0.2 {}
N 1320 -520 1320 -510 {lab=pb6}
N 1320 -510 1320 -500 {lab=pb6}
C {lab_pin.sym} 1320 -510 0 1 {name=l15 lab=pb6}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -470 0 0 {name=PB7 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1320 -470 1440 -470 {lab=VDD}
T {PB7: series} 1460 -480 0 0 0.2 0.2 {}
N 1320 -440 1320 -430 {lab=pb7}
N 1320 -430 1320 -420 {lab=pb7}
C {lab_pin.sym} 1320 -430 0 1 {name=l16 lab=pb7}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -390 0 0 {name=PB8 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1320 -390 1440 -390 {lab=VDD}
T {PB8: series} 1460 -400 0 0 0.2 0.2 {}
N 1440 -390 1440 -470 {lab=VDD}
N 1440 -470 1440 -550 {lab=VDD}
N 1440 -550 1440 -630 {lab=VDD}
N 1440 -630 1440 -710 {lab=VDD}
N 1440 -710 1440 -790 {lab=VDD}
N 1440 -790 1440 -870 {lab=VDD}
N 1440 -870 1440 -950 {lab=VDD}
N 1440 -950 1440 -1000 {lab=VDD}
N 1280 -950 1280 -870 {lab=VSS}
N 1280 -870 1280 -790 {lab=VSS}
N 1280 -790 1280 -710 {lab=VSS}
N 1280 -710 1280 -630 {lab=VSS}
N 1280 -630 1280 -550 {lab=VSS}
N 1280 -550 1280 -470 {lab=VSS}
N 1280 -470 1280 -390 {lab=VSS}
N 1280 -390 1200 -390 {lab=VSS}
N 1200 -390 1200 0 {lab=VSS}
N 1320 -360 1320 -350 {lab=VB}
N 1320 -350 1320 -340 {lab=VB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 -310 0 0 {name=NB W=0.46 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1334 as=0.1334 pd=1.5 ps=1.5 nrd=0.630435 nrs=0.630435 sa=0 sb=0 sd=0}
N 1280 -310 1250 -310 {lab=nd}
C {lab_pin.sym} 1250 -310 0 0 {name=l17 lab=nd}
N 1320 -310 1440 -310 {lab=VSS}
N 1440 -310 1440 -210 {lab=VSS}
N 1440 -210 1440 0 {lab=VSS}
T {NB 0.46/20: 2.2:1 mirror of NBD1-NBD2, pulls VB to VSS
once the stack carries about half PB's current;
W sets the release (0.42: 3.0 V at ss -40 C)} 1460 -330 0 0 0.2 0.2 {}
N 1320 -280 1320 0 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -640 0 0 {name=PD1 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1060 -1000 1060 -670 {lab=VDD}
N 1060 -640 1140 -640 {lab=VDD}
N 1060 -610 1060 -600 {lab=pd1}
N 1060 -600 1060 -590 {lab=pd1}
C {lab_pin.sym} 1060 -600 0 1 {name=l40 lab=pd1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1040 -560 0 0 {name=PD2 W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1060 -560 1140 -560 {lab=VDD}
N 1140 -560 1140 -640 {lab=VDD}
N 1140 -640 1140 -1000 {lab=VDD}
N 1020 -640 1020 -560 {lab=nd}
N 1020 -560 1020 -480 {lab=nd}
N 1020 -480 1060 -480 {lab=nd}
N 1060 -530 1060 -480 {lab=nd}
N 1060 -480 1060 -400 {lab=nd}
N 1060 -400 1060 -360 {lab=nd}
C {lab_pin.sym} 1060 -400 0 1 {name=l18 lab=nd}
T {PD1, PD2
0.42/20 each:
0.42/40 diode} 900 -740 0 0 0.2 0.2 {}
T {VDD detector: PD1-PD2 (PMOS diode) over NBD1-NBD2 (NMOS diode) conduct once VDD passes
|Vgs,p| + Vgs,n at PB's current, so fast N with slow P (sf) and slow N with fast P (fs)
cancel; NB mirrors NBD1-NBD2 against PB. Release 2.0 V (125 C) to 2.9 V (-40 C), 0.05 to 0.3 uA} 1000 -1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -330 0 0 {name=NBD1 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1060 -300 1060 -290 {lab=nbd1}
N 1060 -290 1060 -280 {lab=nbd1}
C {lab_pin.sym} 1060 -290 0 1 {name=l41 lab=nbd1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1040 -250 0 0 {name=NBD2 W=0.42 L=20 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1020 -250 1020 -330 {lab=nd}
N 1020 -330 1020 -400 {lab=nd}
N 1020 -400 1060 -400 {lab=nd}
N 1060 -220 1060 0 {lab=VSS}
N 1060 -330 1140 -330 {lab=VSS}
N 1060 -250 1140 -250 {lab=VSS}
N 1140 -330 1140 -250 {lab=VSS}
N 1140 -250 1140 0 {lab=VSS}
T {NBD1, NBD2
0.42/20 each:
0.42/40 diode,
NB's master;
long: half the
stack current} 900 -200 0 0 0.2 0.2 {}
N 1320 -350 1600 -350 {lab=VB}
N 1600 -350 1700 -350 {lab=VB}
N 1700 -350 1880 -350 {lab=VB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -420 0 0 {name=CVB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 1700 -450 1700 -470 {lab=VDD}
C {lab_pin.sym} 1700 -470 0 1 {name=l89 lab=VDD}
N 1700 -390 1700 -350 {lab=VB}
T {CVB 5x5 MIM (50 fF): VB follows a fast VDD ramp, so KEEP_D holds until NB pulls VB down} 1720 -520 0 0 0.2 0.2 {}
C {lab_wire.sym} 1600 -350 0 0 {name=l19 lab=VB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1900 -450 0 0 {name=PIB W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1920 -1000 1920 -480 {lab=VDD}
N 1920 -450 2040 -450 {lab=VDD}
N 2040 -450 2040 -1000 {lab=VDD}
T {PIB 0.42/1: VBG = VDD good} 2060 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1900 -250 0 0 {name=NIB W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 1920 -220 1920 0 {lab=VSS}
N 1920 -250 2040 -250 {lab=VSS}
N 2040 -250 2040 0 {lab=VSS}
T {NIB 0.42/4: long, its gate rests at one
Vth above VSS} 2060 -260 0 0 0.2 0.2 {}
N 1880 -450 1880 -350 {lab=VB}
N 1880 -350 1880 -250 {lab=VB}
N 1920 -420 1920 -300 {lab=VBG}
N 1920 -300 1920 -280 {lab=VBG}
N 1920 -300 2200 -300 {lab=VBG}
N 2200 -300 2460 -300 {lab=VBG}
C {lab_wire.sym} 2200 -300 0 0 {name=l20 lab=VBG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 -560 0 0 {name=PN1 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 2500 -1000 2500 -590 {lab=VDD}
N 2500 -560 2620 -560 {lab=VDD}
N 2620 -560 2620 -1000 {lab=VDD}
T {PN1: KEEP_D = NAND(VAG, VBG)} 2320 -640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 -560 0 0 {name=PN2 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 2800 -1000 2800 -590 {lab=VDD}
N 2800 -560 2920 -560 {lab=VDD}
N 2920 -560 2920 -1000 {lab=VDD}
N 2760 -560 2720 -560 {lab=VBG}
C {lab_pin.sym} 2720 -560 0 0 {name=l21 lab=VBG}
T {PN2} 2940 -600 0 0 0.2 0.2 {}
N 2460 -560 2460 -480 {lab=VAG}
N 2460 -480 2460 -400 {lab=VAG}
N 2460 -480 2420 -480 {lab=VAG}
C {lab_pin.sym} 2420 -480 0 0 {name=l22 lab=VAG}
N 2500 -530 2500 -480 {lab=KEEP_D}
N 2500 -480 2500 -430 {lab=KEEP_D}
N 2800 -530 2800 -480 {lab=KEEP_D}
N 2500 -480 2800 -480 {lab=KEEP_D}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 -400 0 0 {name=NN1 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
N 2500 -400 2620 -400 {lab=VSS}
N 2620 -400 2620 -300 {lab=VSS}
N 2620 -300 2620 0 {lab=VSS}
T {NN1 1/0.5 series} 2640 -410 0 0 0.2 0.2 {}
N 2500 -370 2500 -350 {lab=nn}
N 2500 -350 2500 -330 {lab=nn}
C {lab_pin.sym} 2500 -350 0 1 {name=l23 lab=nn}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2480 -300 0 0 {name=NN2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
N 2500 -270 2500 0 {lab=VSS}
N 2500 -300 2620 -300 {lab=VSS}
T {NN2 1/0.5 series} 2640 -310 0 0 0.2 0.2 {}
N 2800 -480 2960 -480 {lab=KEEP_D}
N 2960 -480 3080 -480 {lab=KEEP_D}
C {lab_wire.sym} 2960 -480 0 0 {name=l24 lab=KEEP_D}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -560 0 0 {name=PG W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 3120 -1000 3120 -590 {lab=VDD}
N 3120 -560 3240 -560 {lab=VDD}
N 3240 -560 3240 -1000 {lab=VDD}
T {PG: GOOD = not KEEP_D} 3260 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 -400 0 0 {name=NG W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 3120 -370 3120 0 {lab=VSS}
N 3120 -400 3240 -400 {lab=VSS}
N 3240 -400 3240 0 {lab=VSS}
T {NG} 3260 -410 0 0 0.2 0.2 {}
N 3080 -560 3080 -480 {lab=KEEP_D}
N 3080 -480 3080 -400 {lab=KEEP_D}
N 3120 -530 3120 -480 {lab=GOOD}
N 3120 -480 3120 -430 {lab=GOOD}
N 3120 -480 3180 -480 {lab=GOOD}
C {lab_pin.sym} 3180 -480 0 1 {name=l25 lab=GOOD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3720 -880 0 1 {name=PC2 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 3700 -1060 3700 -910 {lab=H}
N 3700 -880 3580 -880 {lab=H}
N 3580 -880 3580 -1060 {lab=H}
T {PC2 0.42/2} 3420 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3980 -880 0 0 {name=PC1 W=0.42 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 4000 -1060 4000 -910 {lab=H}
N 4000 -880 4120 -880 {lab=H}
N 4120 -880 4120 -1060 {lab=H}
T {PC1 0.42/2: cross-coupled load to H} 4140 -920 0 0 0.2 0.2 {}
N 3740 -880 3740 -800 {lab=KH}
N 3740 -800 4000 -800 {lab=KH}
N 3960 -880 3960 -760 {lab=KHB}
N 3960 -760 3830 -760 {lab=KHB}
N 3830 -760 3700 -760 {lab=KHB}
C {lab_wire.sym} 3830 -760 0 0 {name=l26 lab=KHB}
N 4000 -850 4000 -800 {lab=KH}
N 4000 -800 4000 -670 {lab=KH}
N 3700 -850 3700 -760 {lab=KHB}
N 3700 -760 3700 -670 {lab=KHB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3720 -640 0 1 {name=NC2 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
N 3700 -610 3700 0 {lab=VSS}
N 3700 -640 3580 -640 {lab=VSS}
N 3580 -640 3580 0 {lab=VSS}
N 3740 -640 3770 -640 {lab=KEEP_D}
C {lab_pin.sym} 3770 -640 0 1 {name=l27 lab=KEEP_D}
T {NC2 2/0.5: KH high when one is missing} 3340 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 -640 0 0 {name=NC1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
N 3960 -640 3930 -640 {lab=GOOD}
C {lab_pin.sym} 3930 -640 0 0 {name=l28 lab=GOOD}
N 4000 -640 4120 -640 {lab=VSS}
N 4120 -640 4120 -540 {lab=VSS}
N 4120 -540 4120 -440 {lab=VSS}
N 4120 -440 4120 0 {lab=VSS}
T {NC1 2/0.5: KH low when both supplies are good} 4140 -660 0 0 0.2 0.2 {}
N 4000 -610 4000 -590 {lab=nc1}
N 4000 -590 4000 -570 {lab=nc1}
C {lab_pin.sym} 4000 -590 0 1 {name=l29 lab=nc1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 -540 0 0 {name=NC3 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
N 3960 -540 3930 -540 {lab=VDD}
C {lab_pin.sym} 3930 -540 0 0 {name=l30 lab=VDD}
N 4000 -540 4120 -540 {lab=VSS}
T {NC3 2/0.5: in series, gate VDD: a weak VDD cannot
pull KH low through half-valid VDD logic} 4140 -560 0 0 0.2 0.2 {}
N 4000 -510 4000 -490 {lab=nc3}
N 4000 -490 4000 -470 {lab=nc3}
C {lab_pin.sym} 4000 -490 0 1 {name=l31 lab=nc3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3980 -440 0 0 {name=NC4 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
N 3960 -440 3940 -440 {lab=nc3}
N 3940 -440 3940 -490 {lab=nc3}
N 3940 -490 4000 -490 {lab=nc3}
N 4000 -410 4000 0 {lab=VSS}
N 4000 -440 4120 -440 {lab=VSS}
T {NC4 2/0.5 diode: the KH pull-down needs VDD
above two thresholds} 4140 -460 0 0 0.2 0.2 {}
N 4000 -800 4250 -800 {lab=KH}
N 4250 -800 4450 -800 {lab=KH}
N 4450 -800 4700 -800 {lab=KH}
N 4700 -800 4980 -800 {lab=KH}
C {lab_wire.sym} 4250 -800 0 0 {name=l32 lab=KH}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4450 -860 0 0 {name=CKH model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
N 4450 -1060 4450 -890 {lab=H}
N 4450 -830 4450 -800 {lab=KH}
T {CKH 6x6 um MIM, about 70 fF: KH rises
with H on a fast VPP edge, so the latch
powers up in keep} 4420 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4680 -880 0 0 {name=PK W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4680 -960 0 0 {name=PKD W=0.42 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 4700 -1060 4700 -990 {lab=H}
N 4700 -960 4820 -960 {lab=H}
N 4660 -960 4660 -920 {lab=pkd}
N 4660 -920 4700 -920 {lab=pkd}
N 4700 -930 4700 -920 {lab=pkd}
N 4700 -920 4700 -910 {lab=pkd}
C {lab_pin.sym} 4660 -920 0 0 {name=l39 lab=pkd}
T {PKD 0.42/20 diode: PK's source one |Vtp|
under H, so in program mode (H - VDD 2.4 V)
PK is near off} 4840 -1010 0 0 0.2 0.2 {}
N 4700 -850 4700 -800 {lab=KH}
N 4660 -880 4630 -880 {lab=VDD}
C {lab_pin.sym} 4630 -880 0 0 {name=l33 lab=VDD}
N 4700 -880 4820 -880 {lab=H}
N 4820 -880 4820 -960 {lab=H}
N 4820 -960 4820 -1060 {lab=H}
T {PK 0.42/20: holds KH high (H less one |Vtp|)
while VDD is absent; off at VPP = VDD} 4640 -780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5000 -880 0 0 {name=PO1 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 5020 -1060 5020 -910 {lab=H}
N 5020 -880 5140 -880 {lab=H}
N 5140 -880 5140 -1060 {lab=H}
T {PO1: output buffer on H} 5160 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5000 -700 0 0 {name=NO1 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
N 5020 -670 5020 0 {lab=VSS}
N 5020 -700 5140 -700 {lab=VSS}
N 5140 -700 5140 0 {lab=VSS}
T {NO1} 5160 -710 0 0 0.2 0.2 {}
N 4980 -880 4980 -800 {lab=KH}
N 4980 -800 4980 -700 {lab=KH}
N 5020 -850 5020 -780 {lab=KHN}
N 5020 -780 5020 -730 {lab=KHN}
N 5020 -780 5250 -780 {lab=KHN}
N 5250 -780 5430 -780 {lab=KHN}
C {lab_wire.sym} 5250 -780 0 0 {name=l34 lab=KHN}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5450 -880 0 0 {name=PO2 W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
N 5470 -1060 5470 -910 {lab=H}
N 5470 -880 5590 -880 {lab=H}
N 5590 -880 5590 -1060 {lab=H}
T {PO2 2/0.5: drives the KEEP gates of the H shifters} 5610 -920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5450 -700 0 0 {name=NO2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
N 5470 -670 5470 0 {lab=VSS}
N 5470 -700 5590 -700 {lab=VSS}
N 5590 -700 5590 0 {lab=VSS}
T {NO2 1/0.5} 5610 -710 0 0 0.2 0.2 {}
N 5430 -880 5430 -780 {lab=KHN}
N 5430 -780 5430 -700 {lab=KHN}
N 5470 -850 5470 -780 {lab=KEEP_H}
N 5470 -780 5470 -730 {lab=KEEP_H}
N 5470 -780 6070 -780 {lab=KEEP_H}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6050 -920 0 0 {name=PKO W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
N 6070 -1060 6070 -950 {lab=H}
N 6030 -920 6000 -920 {lab=VDD}
C {lab_pin.sym} 6000 -920 0 0 {name=l35 lab=VDD}
N 6070 -920 6190 -920 {lab=H}
N 6190 -920 6190 -1060 {lab=H}
T {PKO 4/0.5: with VDD absent (ESD) lifts KEEP_H
with H at once, before KH settles (DR7)} 6210 -960 0 0 0.2 0.2 {}
N 6070 -890 6070 -870 {lab=kso}
N 6070 -870 6070 -850 {lab=kso}
C {lab_pin.sym} 6070 -870 0 1 {name=l36 lab=kso}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 6050 -820 0 0 {name=PKS W=4 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
N 6030 -820 6000 -820 {lab=KHN}
C {lab_pin.sym} 6000 -820 0 0 {name=l37 lab=KHN}
N 6070 -820 6190 -820 {lab=H}
N 6190 -820 6190 -920 {lab=H}
T {PKS 4/0.5: in series, cut by KHN = H whenever
both supplies are good, so no static current} 6210 -840 0 0 0.2 0.2 {}
N 6070 -790 6070 -780 {lab=KEEP_H}
N 6070 -780 6560 -780 {lab=KEEP_H}
T {VDD_OK = GOOD and KHN (KEEP_H released) in the core domain: a NAND (PV1, PV3, NV1, NV3) and an inverter on VCC,
5 V gates (GOOD swings to VDD, KHN to H). Low whenever VDD or VCC is absent or KEEP_H still holds the word lines,
so the sequencer's read waits for both keeper outputs} 4640 -600 0 0 0.2 0.2 {}
C {opin.sym} 5500 -340 0 0 {name=p7 lab=VDD_OK}
C {lab_pin.sym} 4840 -340 0 0 {name=l90 lab=GOOD}
N 4840 -340 4880 -340 {lab=GOOD}
N 4880 -420 4880 -340 {lab=GOOD}
N 4880 -340 4880 -260 {lab=GOOD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4900 -420 0 0 {name=PV1 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {PV1 0.42/1: off with GOOD at VDD} 4940 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4740 -420 0 0 {name=PV3 W=0.42 L=1 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {PV3 0.42/1} 4640 -480 0 0 0.2 0.2 {}
C {lab_pin.sym} 4720 -420 0 0 {name=l80 lab=KHN}
C {lab_pin.sym} 4760 -470 0 1 {name=l79 lab=VCC}
N 4760 -470 4760 -450 {lab=VCC}
N 4760 -420 4800 -420 {lab=VCC}
C {lab_pin.sym} 4800 -420 0 1 {name=l78 lab=VCC}
N 4760 -390 4760 -370 {lab=GBC}
N 4760 -370 4920 -370 {lab=GBC}
C {lab_pin.sym} 4920 -470 0 1 {name=l91 lab=VCC}
N 4920 -470 4920 -450 {lab=VCC}
N 4920 -420 5000 -420 {lab=VCC}
C {lab_pin.sym} 5000 -420 0 1 {name=l92 lab=VCC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 -260 0 0 {name=NV1 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {NV1 0.42/1} 4940 -220 0 0 0.2 0.2 {}
N 4920 -230 4920 -190 {lab=nv1s}
C {lab_wire.sym} 4920 -210 0 0 {name=l77 lab=nv1s}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4900 -160 0 0 {name=NV3 W=0.42 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {NV3 0.42/1} 4940 -120 0 0 0.2 0.2 {}
N 4920 -130 4920 -100 {lab=VSS}
C {lab_pin.sym} 4920 -100 0 1 {name=l93 lab=VSS}
N 4920 -160 5000 -160 {lab=VSS}
C {lab_pin.sym} 5000 -160 0 1 {name=l82 lab=VSS}
C {lab_pin.sym} 4840 -160 0 0 {name=l81 lab=KHN}
N 4840 -160 4880 -160 {lab=KHN}
N 4920 -260 5000 -260 {lab=VSS}
C {lab_pin.sym} 5000 -260 0 1 {name=l94 lab=VSS}
N 4920 -390 4920 -370 {lab=GBC}
N 4920 -370 4920 -340 {lab=GBC}
N 4920 -340 4920 -290 {lab=GBC}
N 4920 -340 5120 -340 {lab=GBC}
N 5120 -340 5280 -340 {lab=GBC}
C {lab_wire.sym} 4960 -340 0 0 {name=l95 lab=GBC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5100 -440 0 0 {name=PF W=0.42 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {lab_pin.sym} 5080 -440 0 0 {name=l88 lab=VDD_OK}
C {lab_pin.sym} 5120 -470 0 1 {name=l87 lab=VCC}
N 5120 -440 5180 -440 {lab=VCC}
C {lab_pin.sym} 5180 -440 0 1 {name=l86 lab=VCC}
N 5120 -410 5120 -340 {lab=GBC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5100 -240 0 0 {name=NF W=0.42 L=4 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {lab_pin.sym} 5080 -240 0 0 {name=l85 lab=VDD_OK}
N 5120 -270 5120 -340 {lab=GBC}
C {lab_pin.sym} 5120 -210 0 1 {name=l84 lab=VSS}
N 5120 -240 5180 -240 {lab=VSS}
C {lab_pin.sym} 5180 -240 0 1 {name=l83 lab=VSS}
T {PF, NF 0.42/4: weak feedback from VDD_OK to GBC (a Schmitt pair with the NAND),
so VDD_OK switches at once
however slowly GOOD moves} 5220 -150 0 0 0.2 0.2 {}
N 5280 -420 5280 -340 {lab=GBC}
N 5280 -340 5280 -260 {lab=GBC}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 5300 -420 0 0 {name=PV2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
T {PV2 0.84/0.5: drives the sequencer's input} 5340 -470 0 0 0.2 0.2 {}
C {lab_pin.sym} 5320 -470 0 1 {name=l96 lab=VCC}
N 5320 -470 5320 -450 {lab=VCC}
N 5320 -420 5400 -420 {lab=VCC}
C {lab_pin.sym} 5400 -420 0 1 {name=l97 lab=VCC}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 5300 -260 0 0 {name=NV2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {NV2 0.42/0.5} 5340 -220 0 0 0.2 0.2 {}
N 5320 -230 5320 -190 {lab=VSS}
C {lab_pin.sym} 5320 -190 0 1 {name=l98 lab=VSS}
N 5320 -260 5400 -260 {lab=VSS}
C {lab_pin.sym} 5400 -260 0 1 {name=l99 lab=VSS}
N 5320 -390 5320 -340 {lab=VDD_OK}
N 5320 -340 5320 -290 {lab=VDD_OK}
N 5320 -340 5500 -340 {lab=VDD_OK}
