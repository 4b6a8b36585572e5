v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {senselatch: positive-edge master-slave latch on VCC, static, no static current (input inverter in 5 V devices, rest thin).} 0 -1420 0 0 0.25 0.25 {}
T {Captures SN at the rising edge of SAE and holds Q until the next rising edge. Q = NOT SN: SN low} 0 -1390 0 0 0.25 0.25 {}
T {(programmed cell) gives Q = 1, SN high (blank cell) Q = 0. Master transparent while SAE is low.} 0 -1360 0 0 0.25 0.25 {}
T {Thin devices at L = 0.5 (MT1 aside): at 0.15 each latch leaked 0.76 uA at ff 125 C (pd); minimum widths: the load is one sequencer input.} 0 -1330 0 0 0.25 0.25 {}
C {iopin.sym} 60 -1100 0 1 {name=p1 lab=VCC}
C {iopin.sym} 60 -300 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 -820 0 0 {name=p3 lab=SN}
C {ipin.sym} 60 -540 0 0 {name=p4 lab=SAE}
C {opin.sym} 3600 -700 0 0 {name=p5 lab=Q}
N 60 -1100 3560 -1100 {lab=VCC}
N 60 -300 3560 -300 {lab=VSS}
T {SAE inverter} 130 -1140 0 0 0.2 0.2 {}
T {input inverter (5 V)} 440 -1140 0 0 0.2 0.2 {}
T {master: transparent while SAE low, holds while SAE high} 860 -1140 0 0 0.2 0.2 {}
T {slave: transparent while SAE high, holds while SAE low} 2060 -1140 0 0 0.2 0.2 {}
T {output inverter} 3260 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -980 0 0 {name=MPC W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
T {MPC: SAE inverter} 340 -995 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -420 0 0 {name=MNC W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MNC: SAE inverter} 340 -435 0 0 0.16 0.16 {}
N 220 -1010 220 -1100 {lab=VCC}
N 220 -980 230 -980 {lab=VCC}
N 230 -980 230 -1100 {lab=VCC}
N 220 -390 220 -300 {lab=VSS}
N 220 -420 230 -420 {lab=VSS}
N 230 -420 230 -300 {lab=VSS}
N 180 -980 160 -980 {lab=SAE}
N 160 -980 160 -420 {lab=SAE}
N 160 -420 180 -420 {lab=SAE}
N 60 -540 160 -540 {lab=SAE}
N 220 -950 220 -450 {lab=CKB}
N 220 -880 300 -880 {lab=CKB}
C {lab_pin.sym} 300 -880 0 1 {name=l1 lab=CKB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 520 -980 0 0 {name=MPA W=2 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {MPA: input inverter in 5 V devices: high
thresholds, so a programmed SN at 0.3 V
(ff) draws no crossbar current} 660 -1010 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -420 0 0 {name=MNA W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {MNA: input inverter pull-down, 5 V: off
below 0.5 V of SN at ff 125 C (thin one
leaked about 9 uA)} 660 -450 0 0 0.16 0.16 {}
N 540 -1010 540 -1100 {lab=VCC}
N 540 -980 550 -980 {lab=VCC}
N 550 -980 550 -1100 {lab=VCC}
N 540 -390 540 -300 {lab=VSS}
N 540 -420 550 -420 {lab=VSS}
N 550 -420 550 -300 {lab=VSS}
N 500 -980 480 -980 {lab=SN}
N 480 -980 480 -420 {lab=SN}
N 480 -420 500 -420 {lab=SN}
N 60 -820 480 -820 {lab=SN}
N 540 -950 540 -450 {lab=A}
N 540 -820 880 -820 {lab=A}
C {lab_wire.sym} 760 -820 0 0 {name=l2 sig_type=std_logic lab=A}
C {sky130_fd_pr/nfet_01v8.sym} 900 -760 0 1 {name=MT1N W=0.42 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -760 2 1 {name=MT1P W=0.84 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -760 0 1 {name=l3 lab=CKB}
C {lab_pin.sym} 1020 -760 0 0 {name=l4 lab=SAE}
T {MT1N: master input gate:
on while SAE low; L = 0.15: at 0.5 its
charge at the SAE edge lifted A to 2.19 V (ff)} 890 -685 0 0 0.16 0.16 {}
T {MT1P: master input gate,
PMOS half} 890 -645 0 0 0.16 0.16 {}
N 880 -790 880 -820 {lab=A}
N 880 -820 1060 -820 {lab=A}
N 1060 -820 1060 -790 {lab=A}
N 880 -730 880 -700 {lab=M}
N 880 -700 1060 -700 {lab=M}
N 1060 -700 1060 -730 {lab=M}
N 880 -760 870 -760 {lab=VSS}
N 870 -760 870 -300 {lab=VSS}
N 1060 -760 1070 -760 {lab=VCC}
N 1070 -760 1070 -1100 {lab=VCC}
N 1060 -700 1200 -700 {lab=M}
C {lab_wire.sym} 1160 -700 0 0 {name=l5 sig_type=std_logic lab=M}
C {sky130_fd_pr/pfet_01v8.sym} 1240 -980 0 0 {name=MPM W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
T {MPM: master inverter} 1380 -995 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1240 -420 0 0 {name=MNM W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MNM: master inverter} 1380 -435 0 0 0.16 0.16 {}
N 1260 -1010 1260 -1100 {lab=VCC}
N 1260 -980 1270 -980 {lab=VCC}
N 1270 -980 1270 -1100 {lab=VCC}
N 1260 -390 1260 -300 {lab=VSS}
N 1260 -420 1270 -420 {lab=VSS}
N 1270 -420 1270 -300 {lab=VSS}
N 1220 -980 1200 -980 {lab=M}
N 1200 -980 1200 -420 {lab=M}
N 1200 -420 1220 -420 {lab=M}
N 1260 -950 1260 -450 {lab=MB}
N 1260 -820 1900 -820 {lab=MB}
C {lab_wire.sym} 1700 -820 0 0 {name=l6 sig_type=std_logic lab=MB}
C {sky130_fd_pr/pfet_01v8.sym} 1520 -600 2 0 {name=MT2P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_01v8.sym} 1660 -600 0 0 {name=MT2N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1540 -600 0 1 {name=l7 lab=CKB}
C {lab_pin.sym} 1640 -600 0 0 {name=l8 lab=SAE}
T {MT2N: master feedback gate:
closes while SAE high (hold)} 1510 -525 0 0 0.16 0.16 {}
T {MT2P: master feedback gate,
PMOS half} 1510 -490 0 0 0.16 0.16 {}
N 1500 -630 1500 -660 {lab=MF}
N 1500 -660 1680 -660 {lab=MF}
N 1680 -660 1680 -630 {lab=MF}
N 1500 -570 1500 -540 {lab=M}
N 1500 -540 1680 -540 {lab=M}
N 1680 -540 1680 -570 {lab=M}
N 1500 -600 1490 -600 {lab=VCC}
N 1490 -600 1490 -1100 {lab=VCC}
N 1680 -600 1690 -600 {lab=VSS}
N 1690 -600 1690 -300 {lab=VSS}
N 1500 -540 1200 -540 {lab=M}
N 1840 -660 1680 -660 {lab=MF}
C {lab_wire.sym} 1780 -660 0 0 {name=l9 sig_type=std_logic lab=MF}
C {sky130_fd_pr/pfet_01v8.sym} 1860 -980 0 1 {name=MPF W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
T {MPF: master feedback inverter} 1920 -995 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 1860 -420 0 1 {name=MNF W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MNF: master feedback inverter} 1920 -435 0 0 0.16 0.16 {}
N 1840 -1010 1840 -1100 {lab=VCC}
N 1840 -980 1830 -980 {lab=VCC}
N 1830 -980 1830 -1100 {lab=VCC}
N 1840 -390 1840 -300 {lab=VSS}
N 1840 -420 1830 -420 {lab=VSS}
N 1830 -420 1830 -300 {lab=VSS}
N 1880 -980 1900 -980 {lab=MB}
N 1900 -980 1900 -420 {lab=MB}
N 1900 -420 1880 -420 {lab=MB}
N 1840 -950 1840 -450 {lab=MF}
N 1900 -820 2080 -820 {lab=MB}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -760 0 1 {name=MT3N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -760 2 1 {name=MT3P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2120 -760 0 1 {name=l10 lab=SAE}
C {lab_pin.sym} 2220 -760 0 0 {name=l11 lab=CKB}
T {MT3N: slave input gate:
on while SAE high} 2090 -685 0 0 0.16 0.16 {}
T {MT3P: slave input gate,
PMOS half} 2090 -645 0 0 0.16 0.16 {}
N 2080 -790 2080 -820 {lab=MB}
N 2080 -820 2260 -820 {lab=MB}
N 2260 -820 2260 -790 {lab=MB}
N 2080 -730 2080 -700 {lab=S}
N 2080 -700 2260 -700 {lab=S}
N 2260 -700 2260 -730 {lab=S}
N 2080 -760 2070 -760 {lab=VSS}
N 2070 -760 2070 -300 {lab=VSS}
N 2260 -760 2270 -760 {lab=VCC}
N 2270 -760 2270 -1100 {lab=VCC}
N 2260 -700 2380 -700 {lab=S}
C {lab_wire.sym} 2340 -700 0 0 {name=l12 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 2420 -980 0 0 {name=MPS W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
T {MPS: slave inverter} 2560 -995 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2420 -420 0 0 {name=MNS W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MNS: slave inverter} 2560 -435 0 0 0.16 0.16 {}
N 2440 -1010 2440 -1100 {lab=VCC}
N 2440 -980 2450 -980 {lab=VCC}
N 2450 -980 2450 -1100 {lab=VCC}
N 2440 -390 2440 -300 {lab=VSS}
N 2440 -420 2450 -420 {lab=VSS}
N 2450 -420 2450 -300 {lab=VSS}
N 2400 -980 2380 -980 {lab=S}
N 2380 -980 2380 -420 {lab=S}
N 2380 -420 2400 -420 {lab=S}
N 2440 -950 2440 -450 {lab=SB}
N 2440 -820 2660 -820 {lab=SB}
C {lab_wire.sym} 2600 -820 0 0 {name=l13 sig_type=std_logic lab=SB}
N 2380 -540 3280 -540 {lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 2700 -980 0 0 {name=MPG W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
T {MPG: slave feedback inverter} 2840 -995 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -420 0 0 {name=MNG W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MNG: slave feedback inverter} 2840 -435 0 0 0.16 0.16 {}
N 2720 -1010 2720 -1100 {lab=VCC}
N 2720 -980 2730 -980 {lab=VCC}
N 2730 -980 2730 -1100 {lab=VCC}
N 2720 -390 2720 -300 {lab=VSS}
N 2720 -420 2730 -420 {lab=VSS}
N 2730 -420 2730 -300 {lab=VSS}
N 2680 -980 2660 -980 {lab=SB}
N 2660 -980 2660 -420 {lab=SB}
N 2660 -420 2680 -420 {lab=SB}
N 2720 -950 2720 -450 {lab=SF}
N 2720 -820 2980 -820 {lab=SF}
C {lab_wire.sym} 2900 -820 0 0 {name=l14 sig_type=std_logic lab=SF}
C {sky130_fd_pr/nfet_01v8.sym} 3000 -760 0 1 {name=MT4N W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_01v8.sym} 3140 -760 2 1 {name=MT4P W=0.84 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {lab_pin.sym} 3020 -760 0 1 {name=l15 lab=CKB}
C {lab_pin.sym} 3120 -760 0 0 {name=l16 lab=SAE}
T {MT4N: slave feedback gate:
closes while SAE low (hold)} 2990 -685 0 0 0.16 0.16 {}
T {MT4P: slave feedback gate,
PMOS half} 2990 -645 0 0 0.16 0.16 {}
N 2980 -790 2980 -820 {lab=SF}
N 2980 -820 3160 -820 {lab=SF}
N 3160 -820 3160 -790 {lab=SF}
N 2980 -730 2980 -700 {lab=S}
N 2980 -700 3160 -700 {lab=S}
N 3160 -700 3160 -730 {lab=S}
N 2980 -760 2970 -760 {lab=VSS}
N 2970 -760 2970 -300 {lab=VSS}
N 3160 -760 3170 -760 {lab=VCC}
N 3170 -760 3170 -1100 {lab=VCC}
N 3160 -700 3280 -700 {lab=S}
C {sky130_fd_pr/pfet_01v8.sym} 3320 -980 0 0 {name=MPQ W=1.68 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nrd=0.172619 nrs=0.172619 sa=0 sb=0 sd=0}
T {MPQ: output inverter, 2x to drive the
sequencer input and wiring} 3460 -1005 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 -420 0 0 {name=MNQ W=0.84 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
T {MNQ: output inverter, 2x} 3460 -435 0 0 0.16 0.16 {}
N 3340 -1010 3340 -1100 {lab=VCC}
N 3340 -980 3350 -980 {lab=VCC}
N 3350 -980 3350 -1100 {lab=VCC}
N 3340 -390 3340 -300 {lab=VSS}
N 3340 -420 3350 -420 {lab=VSS}
N 3350 -420 3350 -300 {lab=VSS}
N 3300 -980 3280 -980 {lab=S}
N 3280 -980 3280 -420 {lab=S}
N 3280 -420 3300 -420 {lab=S}
N 3340 -950 3340 -450 {lab=Q}
N 3340 -700 3600 -700 {lab=Q}
