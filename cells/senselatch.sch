v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {senselatch: positive-edge master-slave latch on VCC, static, no static current, every device in 5 V oxide (g5v0d10v5).} 0 -1480 0 0 0.25 0.25 {}
T {Captures SN at the rising edge of SAE and holds Q until the next rising edge. Q = NOT SN: SN low (programmed cell) gives Q = 1,} 0 -1450 0 0 0.25 0.25 {}
T {SN high (blank cell) Q = 0. Master (clocked inverters, clocks inside the stack) transparent while SAE is low; slave (clocks at the rails) while SAE is high.} 0 -1420 0 0 0.25 0.25 {}
T {Only Q meets a thin device (the sequencer's input). Every node but Q may pass VCC or VSS on its own switching. Clock charge into M balanced: the input and} 0 -1390 0 0 0.25 0.25 {}
T {feedback clocked inverters are alike, so SAE and CKB reach M through equal overlaps; no clock device touches S. Q's Miller kick from SB is cancelled by MKP/MKN from S.} 0 -1360 0 0 0.25 0.25 {}
T {L = 0.5 (5 V minimum) throughout; W = 0.42 NMOS, 0.84 PMOS (about equal edges at 5 V mobility) unless noted.} 0 -1330 0 0 0.25 0.25 {}
C {iopin.sym} 60 -1100 0 1 {name=p1 lab=VCC}
C {iopin.sym} 60 -300 0 1 {name=p2 lab=VSS}
C {ipin.sym} 60 -820 0 0 {name=p3 lab=SN}
C {ipin.sym} 60 -540 0 0 {name=p4 lab=SAE}
C {opin.sym} 3600 -700 0 0 {name=p5 lab=Q}
N 60 -1100 3560 -1100 {lab=VCC}
N 60 -300 3560 -300 {lab=VSS}
T {SAE inverter} 130 -1140 0 0 0.2 0.2 {}
T {input inverter} 440 -1140 0 0 0.2 0.2 {}
T {master input: clocked inverter} 760 -1140 0 0 0.2 0.2 {}
T {master inverter} 1040 -1140 0 0 0.2 0.2 {}
T {master feedback: clocked inverter} 1260 -1140 0 0 0.2 0.2 {}
T {slave input: clocked inverter} 1660 -1140 0 0 0.2 0.2 {}
T {slave inverter} 2040 -1140 0 0 0.2 0.2 {}
T {slave feedback: clocked inverter} 2260 -1140 0 0 0.2 0.2 {}
T {output inverter} 2720 -1140 0 0 0.2 0.2 {}
T {Miller cancel} 3040 -1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -980 0 0 {name=MPC W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {MPC: SAE inverter pull-up, 1/0.5: CKB
rises within about 0.2 ns of SAE falling
at ff (charge into M balanced in time)} 250 -1070 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 -420 0 0 {name=MNC W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MNC: SAE inverter pull-down,
minimum: SAE's load} 250 -380 0 0 0.16 0.16 {}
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
(ff) draws no crossbar current; unchanged:
SN's load and the trip (A = VCC/2)} 560 -1070 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -420 0 0 {name=MNA W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {MNA: input inverter pull-down, 5 V: off
below 0.5 V of SN at ff 125 C (thin one
leaked about 9 uA); unchanged} 560 -380 0 0 0.16 0.16 {}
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
N 540 -700 800 -700 {lab=A}
C {lab_wire.sym} 700 -700 0 0 {name=l2 sig_type=std_logic lab=A}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -980 0 0 {name=MP1 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 900 -860 0 0 {name=MP1C W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -540 0 0 {name=MN1C W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 900 -420 0 0 {name=MN1 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MP1, MN1: data (A); A
drives gates only, so no
clock charge reaches A} 940 -1070 0 0 0.16 0.16 {}
T {MP1C (SAE), MN1C (CKB):
clocks next to M, sized as
MP2C, MN2C: their overlap
charges into M cancel} 940 -660 0 0 0.16 0.16 {}
N 920 -1010 920 -1100 {lab=VCC}
N 920 -950 920 -890 {lab=X1P}
N 920 -830 920 -570 {lab=M}
N 920 -510 920 -450 {lab=X1N}
N 920 -390 920 -300 {lab=VSS}
N 920 -980 930 -980 {lab=VCC}
N 920 -860 930 -860 {lab=VCC}
N 930 -860 930 -1100 {lab=VCC}
N 920 -540 930 -540 {lab=VSS}
N 920 -420 930 -420 {lab=VSS}
N 930 -540 930 -300 {lab=VSS}
N 880 -980 800 -980 {lab=A}
N 800 -980 800 -420 {lab=A}
N 800 -420 880 -420 {lab=A}
N 880 -860 860 -860 {lab=SAE}
C {lab_pin.sym} 860 -860 0 0 {name=l3 lab=SAE}
N 880 -540 860 -540 {lab=CKB}
C {lab_pin.sym} 860 -540 0 0 {name=l4 lab=CKB}
N 920 -700 1060 -700 {lab=M}
C {lab_wire.sym} 1010 -700 0 0 {name=l5 sig_type=std_logic lab=M}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -980 0 0 {name=MPM W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 -420 0 0 {name=MNM W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MPM, MNM: master inverter} 1140 -1070 0 0 0.16 0.16 {}
N 1120 -1010 1120 -1100 {lab=VCC}
N 1120 -980 1130 -980 {lab=VCC}
N 1130 -980 1130 -1100 {lab=VCC}
N 1120 -390 1120 -300 {lab=VSS}
N 1120 -420 1130 -420 {lab=VSS}
N 1130 -420 1130 -300 {lab=VSS}
N 1080 -980 1060 -980 {lab=M}
N 1060 -980 1060 -420 {lab=M}
N 1060 -420 1080 -420 {lab=M}
N 1120 -950 1120 -450 {lab=MB}
N 1120 -820 1300 -820 {lab=MB}
C {lab_wire.sym} 1220 -820 0 0 {name=l6 sig_type=std_logic lab=MB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -980 0 0 {name=MP2 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -860 0 0 {name=MP2C W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -540 0 0 {name=MN2C W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -420 0 0 {name=MN2 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MP2, MN2: data (MB): hold M
while SAE is high; clocked,
so no ratio against MP1/MN1} 1440 -1070 0 0 0.16 0.16 {}
T {MP2C (CKB), MN2C (SAE):
the mirror of MP1C, MN1C} 1440 -660 0 0 0.16 0.16 {}
N 1420 -1010 1420 -1100 {lab=VCC}
N 1420 -950 1420 -890 {lab=X2P}
N 1420 -830 1420 -570 {lab=M}
N 1420 -510 1420 -450 {lab=X2N}
N 1420 -390 1420 -300 {lab=VSS}
N 1420 -980 1430 -980 {lab=VCC}
N 1420 -860 1430 -860 {lab=VCC}
N 1430 -860 1430 -1100 {lab=VCC}
N 1420 -540 1430 -540 {lab=VSS}
N 1420 -420 1430 -420 {lab=VSS}
N 1430 -540 1430 -300 {lab=VSS}
N 1380 -980 1300 -980 {lab=MB}
N 1300 -980 1300 -420 {lab=MB}
N 1300 -420 1380 -420 {lab=MB}
N 1380 -860 1360 -860 {lab=CKB}
C {lab_pin.sym} 1360 -860 0 0 {name=l7 lab=CKB}
N 1380 -540 1360 -540 {lab=SAE}
C {lab_pin.sym} 1360 -540 0 0 {name=l8 lab=SAE}
N 1420 -700 1480 -700 {lab=M}
C {lab_pin.sym} 1480 -700 0 1 {name=l9 lab=M}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -980 0 0 {name=MP3C W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -860 0 0 {name=MP3 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -540 0 0 {name=MN3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 -420 0 0 {name=MN3C W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MP3C (CKB), MN3C (SAE):
clocks at the rails: their
charge stays off S, whose
glitch MKP/MKN would pass to Q} 1840 -1070 0 0 0.16 0.16 {}
T {MP3, MN3: data (M), so
S = NOT SN and SB leads
nothing: S moves first} 1840 -660 0 0 0.16 0.16 {}
N 1820 -1010 1820 -1100 {lab=VCC}
N 1820 -950 1820 -890 {lab=X3P}
N 1820 -830 1820 -570 {lab=S}
N 1820 -510 1820 -450 {lab=X3N}
N 1820 -390 1820 -300 {lab=VSS}
N 1820 -980 1830 -980 {lab=VCC}
N 1820 -860 1830 -860 {lab=VCC}
N 1830 -860 1830 -1100 {lab=VCC}
N 1820 -540 1830 -540 {lab=VSS}
N 1820 -420 1830 -420 {lab=VSS}
N 1830 -540 1830 -300 {lab=VSS}
N 1780 -860 1700 -860 {lab=M}
N 1700 -860 1700 -540 {lab=M}
N 1700 -540 1780 -540 {lab=M}
N 1640 -700 1700 -700 {lab=M}
C {lab_pin.sym} 1640 -700 0 0 {name=l10 lab=M}
N 1780 -980 1760 -980 {lab=CKB}
C {lab_pin.sym} 1760 -980 0 0 {name=l11 lab=CKB}
N 1780 -420 1760 -420 {lab=SAE}
C {lab_pin.sym} 1760 -420 0 0 {name=l12 lab=SAE}
N 1820 -700 2060 -700 {lab=S}
C {lab_wire.sym} 1960 -700 0 0 {name=l13 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 -980 0 0 {name=MPS W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 -420 0 0 {name=MNS W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MPS, MNS: slave inverter; short,
so SB follows S closely (the
cancellation needs them together)} 2140 -1070 0 0 0.16 0.16 {}
N 2120 -1010 2120 -1100 {lab=VCC}
N 2120 -980 2130 -980 {lab=VCC}
N 2130 -980 2130 -1100 {lab=VCC}
N 2120 -390 2120 -300 {lab=VSS}
N 2120 -420 2130 -420 {lab=VSS}
N 2130 -420 2130 -300 {lab=VSS}
N 2080 -980 2060 -980 {lab=S}
N 2060 -980 2060 -420 {lab=S}
N 2060 -420 2080 -420 {lab=S}
N 2120 -950 2120 -450 {lab=SB}
N 2120 -820 2300 -820 {lab=SB}
C {lab_wire.sym} 2220 -820 0 0 {name=l14 sig_type=std_logic lab=SB}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -980 0 0 {name=MP4C W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 -860 0 0 {name=MP4 W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -540 0 0 {name=MN4 W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 -420 0 0 {name=MN4C W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MP4C (SAE), MN4C (CKB):
clocks at the rails, as
MP3C, MN3C} 2440 -1070 0 0 0.16 0.16 {}
T {MP4, MN4: data (SB): hold S
while SAE is low (Q holds until
the next rising edge)} 2440 -660 0 0 0.16 0.16 {}
N 2420 -1010 2420 -1100 {lab=VCC}
N 2420 -950 2420 -890 {lab=X4P}
N 2420 -830 2420 -570 {lab=S}
N 2420 -510 2420 -450 {lab=X4N}
N 2420 -390 2420 -300 {lab=VSS}
N 2420 -980 2430 -980 {lab=VCC}
N 2420 -860 2430 -860 {lab=VCC}
N 2430 -860 2430 -1100 {lab=VCC}
N 2420 -540 2430 -540 {lab=VSS}
N 2420 -420 2430 -420 {lab=VSS}
N 2430 -540 2430 -300 {lab=VSS}
N 2380 -860 2300 -860 {lab=SB}
N 2300 -860 2300 -540 {lab=SB}
N 2300 -540 2380 -540 {lab=SB}
N 2380 -980 2360 -980 {lab=SAE}
C {lab_pin.sym} 2360 -980 0 0 {name=l15 lab=SAE}
N 2380 -420 2360 -420 {lab=CKB}
C {lab_pin.sym} 2360 -420 0 0 {name=l16 lab=CKB}
N 2420 -700 2480 -700 {lab=S}
C {lab_pin.sym} 2480 -700 0 1 {name=l17 lab=S}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 -980 0 0 {name=MPQ W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {MPQ: output pull-up, 1/0.5: Q into a
kit cell input and wire (15 to 20 fF)
within 5 ns at ss; no wider: its gate
charge is what kicks Q past VCC} 2840 -1070 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 -420 0 0 {name=MNQ W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MNQ: output pull-down,
minimum (edges about equal)} 2840 -380 0 0 0.16 0.16 {}
N 2820 -1010 2820 -1100 {lab=VCC}
N 2820 -980 2830 -980 {lab=VCC}
N 2830 -980 2830 -1100 {lab=VCC}
N 2820 -390 2820 -300 {lab=VSS}
N 2820 -420 2830 -420 {lab=VSS}
N 2830 -420 2830 -300 {lab=VSS}
N 2780 -980 2760 -980 {lab=SB}
N 2760 -980 2760 -420 {lab=SB}
N 2760 -420 2780 -420 {lab=SB}
N 2700 -700 2760 -700 {lab=SB}
C {lab_pin.sym} 2700 -700 0 0 {name=l18 lab=SB}
N 2820 -950 2820 -450 {lab=Q}
N 2820 -700 3600 -700 {lab=Q}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3100 -860 0 0 {name=MKP W=0.84 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.345238 nrs=0.345238 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3100 -540 0 0 {name=MKN W=0.42 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
T {MKP, MKN: MOS capacitors from S to Q
(source and drain on Q). S moves against
SB, so their charge cancels the gate charge
of MPQ/MNQ that SB pushes into Q; at rest
S = Q, no channel. 0.84 and 0.42: Q 4 mV
over VCC at ff, 43 mV without them} 3140 -1070 0 0 0.16 0.16 {}
N 3120 -890 3120 -930 {lab=Q}
C {lab_pin.sym} 3120 -930 0 0 {name=l19 lab=Q}
N 3120 -830 3120 -700 {lab=Q}
N 3120 -700 3120 -570 {lab=Q}
N 3120 -510 3120 -470 {lab=Q}
C {lab_pin.sym} 3120 -470 0 0 {name=l20 lab=Q}
N 3120 -860 3160 -860 {lab=VCC}
N 3160 -860 3160 -1100 {lab=VCC}
N 3120 -540 3160 -540 {lab=VSS}
N 3160 -540 3160 -300 {lab=VSS}
N 3080 -860 3060 -860 {lab=S}
C {lab_pin.sym} 3060 -860 0 0 {name=l21 lab=S}
N 3080 -540 3060 -540 {lab=S}
C {lab_pin.sym} 3060 -540 0 0 {name=l22 lab=S}
C {lab_wire.sym} 920 -920 3 0 {name=l30 sig_type=std_logic lab=X1P}
C {lab_wire.sym} 920 -480 3 0 {name=l31 sig_type=std_logic lab=X1N}
C {lab_wire.sym} 1420 -920 3 0 {name=l32 sig_type=std_logic lab=X2P}
C {lab_wire.sym} 1420 -480 3 0 {name=l33 sig_type=std_logic lab=X2N}
C {lab_wire.sym} 1820 -920 3 0 {name=l34 sig_type=std_logic lab=X3P}
C {lab_wire.sym} 1820 -480 3 0 {name=l35 sig_type=std_logic lab=X3N}
C {lab_wire.sym} 2420 -920 3 0 {name=l36 sig_type=std_logic lab=X4P}
C {lab_wire.sym} 2420 -480 3 0 {name=l37 sig_type=std_logic lab=X4N}
