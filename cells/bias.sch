v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: weak/moderate-inversion beta multiplier on VDD with start-up kick and enable (5 V devices throughout).} 0 -1520 0 0 0.25 0.25 {}
T {IREF carries the GATE LINE of a 5 uA NMOS mirror: MN3 (W=16 L=2) is diode-connected at 5 uA; each sense} 0 -1490 0 0 0.25 0.25 {}
T {amplifier hangs its own W=16 L=2 reference sink (MNR) and a W=8 L=1 cascode-bias sink (MNB) on IREF.} 0 -1460 0 0 0.25 0.25 {}
T {Core: MN2 = 4 x MN1 over R1 (res_high_po_1p41, L = 47 um): 5 uA per branch at tt; MP3 = MP2 gives 5 uA into MN3.} 0 -1430 0 0 0.25 0.25 {}
T {The core runs at the full 5 uA (not 2.5 uA with a 2x output): twice the gm on NG halves the settling tail.} 0 -1400 0 0 0.25 0.25 {}
T {The kick overshoots (up to about 10x for a few ns) and the reference settles from above: in the column it reaches 90%} 0 -1370 0 0 0.25 0.25 {}
T {16..27 ns after BIAS_EN and stays within +-10% of its final value from 110..160 ns. Settled: 3.40 uA (ss) .. 7.33 uA (ff).} 0 -1340 0 0 0.25 0.25 {}
T {EN is VDD-domain (from a level shifter), active high. EN low: PG to VDD, NG and IREF to VSS, start-up off;} 0 -1310 0 0 0.25 0.25 {}
T {off current (VDD) 0.02 nA at ss -40 C, 4 nA at ss 125 C, 11 nA at ff 125 C, 17 nA at sf 125 C.} 0 -1280 0 0 0.25 0.25 {}
T {Start-up: X is pulled up weakly (MSP) while enabled; MS1 then pulls PG low (kick) until IREF is high enough} 0 -1250 0 0 0.25 0.25 {}
T {for MSD to pull X back down. VCC is not used in this cut (kept for the fixed port list).} 0 -1220 0 0 0.25 0.25 {}
C {iopin.sym} 60 -1100 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 -1160 0 1 {name=p2 lab=VCC}
C {iopin.sym} 60 -400 0 1 {name=p3 lab=VSS}
C {ipin.sym} 60 -750 0 0 {name=p4 lab=EN}
C {opin.sym} 3200 -840 0 0 {name=p5 lab=IREF}
T {VCC: not used in this cut} 80 -1170 0 0 0.16 0.16 {}
N 60 -1100 3000 -1100 {lab=VDD}
N 60 -400 3000 -400 {lab=VSS}
T {EN inverter} 110 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 160 -800 0 0 {name=MPI W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {MPI: EN inverter on VDD, minimum 5 V
size, only drives switch gates} 300 -830 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 -700 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {MNI: EN inverter pull-down,
minimum 5 V size} 300 -715 0 0 0.16 0.16 {}
N 60 -750 120 -750 {lab=EN}
N 120 -800 120 -700 {lab=EN}
N 120 -800 140 -800 {lab=EN}
N 120 -700 140 -700 {lab=EN}
N 180 -830 180 -1100 {lab=VDD}
N 180 -800 190 -800 {lab=VDD}
N 190 -800 190 -1100 {lab=VDD}
N 180 -770 180 -730 {lab=ENB}
N 180 -670 180 -400 {lab=VSS}
N 180 -700 190 -700 {lab=VSS}
N 190 -700 190 -400 {lab=VSS}
N 180 -750 500 -750 {lab=ENB}
C {lab_wire.sym} 460 -750 0 0 {name=l5 sig_type=std_logic lab=ENB}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 520 -750 0 0 {name=MNE W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
T {MNE: off-switch: EN low
holds NG at VSS} 655 -775 0 0 0.16 0.16 {}
N 540 -780 540 -800 {lab=NG}
N 540 -800 980 -800 {lab=NG}
N 540 -720 540 -400 {lab=VSS}
N 540 -750 550 -750 {lab=VSS}
N 550 -750 550 -400 {lab=VSS}
T {core: MP1/MN1 and MP2/MN2/R1, mirrors face each other} 1020 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -1000 0 1 {name=MP1 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {MP1: core mirror: L=4 keeps the
lambda error low (Vds differs by
1.3..2.7 V); only 16 um2 so PG
settles in tens of ns} 680 -1045 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 -640 0 1 {name=MN1 W=50 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=14.5 as=14.5 pd=100.58 ps=100.58 nrd=0.0058 nrs=0.0058 sa=0 sb=0 sd=0}
T {MN1: core unit device, W/L=50:
5 uA in moderate inversion
(bigger devices settled slower,
same spread)} 680 -670 0 0 0.16 0.16 {}
N 980 -1030 980 -1100 {lab=VDD}
N 980 -1000 970 -1000 {lab=VDD}
N 970 -1000 970 -1100 {lab=VDD}
N 980 -970 980 -670 {lab=NG}
N 980 -700 1060 -700 {lab=NG}
N 1060 -700 1060 -640 {lab=NG}
N 1020 -640 1380 -640 {lab=NG}
C {lab_wire.sym} 1200 -640 0 0 {name=l6 sig_type=std_logic lab=NG}
N 980 -610 980 -400 {lab=VSS}
N 980 -640 970 -640 {lab=VSS}
N 970 -640 970 -400 {lab=VSS}
N 1020 -1000 1380 -1000 {lab=PG}
C {lab_wire.sym} 1200 -1000 0 0 {name=l7 sig_type=std_logic lab=PG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -1000 0 0 {name=MP2 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {MP2: core mirror diode, equal to MP1} 1540 -1010 0 0 0.16 0.16 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 -640 0 0 {name=MN2 W=200 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=58 as=58 pd=400.58 ps=400.58 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0}
T {MN2: K=4 times MN1:
dVgs = n.UT.ln4 across R1} 1540 -660 0 0 0.16 0.16 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 1420 -520 0 1 {name=R1 L=47 model=res_high_po_1p41 spiceprefix=X mult=1}
T {R1: sets the current, 11.1 kohm at tt:
1.41 um, a width the kit characterises
and Magic draws; L = 47 gives the old
1 x 33 um value (221 ohm head + 325 ohm
x 47.25 / 1.409 by the kit's formula)} 1040 -590 0 0 0.16 0.16 {}
N 1420 -1030 1420 -1100 {lab=VDD}
N 1420 -1000 1430 -1000 {lab=VDD}
N 1430 -1000 1430 -1100 {lab=VDD}
N 1420 -970 1420 -670 {lab=PG}
N 1420 -940 1340 -940 {lab=PG}
N 1340 -940 1340 -1000 {lab=PG}
N 1420 -610 1420 -550 {lab=NR}
C {lab_wire.sym} 1420 -580 0 0 {name=l8 sig_type=std_logic lab=NR}
N 1420 -490 1420 -400 {lab=VSS}
N 1420 -640 1430 -640 {lab=VSS}
N 1430 -640 1430 -580 {lab=VSS}
N 1430 -580 1460 -580 {lab=VSS}
N 1460 -580 1460 -400 {lab=VSS}
N 1440 -520 1460 -520 {lab=VSS}
N 1420 -900 2660 -900 {lab=PG}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 -1000 0 0 {name=MPE W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 1780 -1000 0 0 {name=l1 lab=EN}
T {MPE: off-switch: EN low
holds PG at VDD (PMOS
mirrors off)} 1935 -1035 0 0 0.16 0.16 {}
N 1820 -1030 1820 -1100 {lab=VDD}
N 1820 -1000 1830 -1000 {lab=VDD}
N 1830 -1000 1830 -1100 {lab=VDD}
N 1820 -970 1820 -900 {lab=PG}
T {start-up} 1960 -960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2020 -820 0 1 {name=MS1 W=2 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0}
T {MS1: start-up kick: pulls PG low
while X is high} 1740 -860 0 0 0.16 0.16 {}
N 2000 -850 2000 -900 {lab=PG}
N 2000 -790 2000 -400 {lab=VSS}
N 2000 -820 1990 -820 {lab=VSS}
N 1990 -820 1990 -400 {lab=VSS}
N 2040 -820 2180 -820 {lab=X}
C {lab_wire.sym} 2120 -820 0 0 {name=l9 sig_type=std_logic lab=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2160 -1000 0 0 {name=MSP W=0.5 L=20 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 -1000 0 0 {name=l2 lab=ENB}
T {MSP: weak pull-up of X when enabled
(long L: about 1 uA at most)} 2295 -1030 0 0 0.16 0.16 {}
N 2180 -1030 2180 -1100 {lab=VDD}
N 2180 -1000 2190 -1000 {lab=VDD}
N 2190 -1000 2190 -1100 {lab=VDD}
N 2180 -970 2180 -730 {lab=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2160 -700 0 0 {name=MSX W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2140 -700 0 0 {name=l3 lab=ENB}
T {MSX: holds X low when disabled} 2200 -650 0 0 0.16 0.16 {}
N 2180 -670 2180 -400 {lab=VSS}
N 2180 -700 2190 -700 {lab=VSS}
N 2190 -700 2190 -400 {lab=VSS}
N 2180 -750 2550 -750 {lab=X}
N 2550 -750 2550 -730 {lab=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2570 -700 0 1 {name=MSD W=8 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
T {MSD: releases the kick once IREF
carries current (same W/L as MN3)} 2570 -660 0 0 0.16 0.16 {}
N 2550 -670 2550 -400 {lab=VSS}
N 2550 -700 2540 -700 {lab=VSS}
N 2540 -700 2540 -400 {lab=VSS}
N 2590 -700 2680 -700 {lab=IREF}
N 2660 -900 2660 -1000 {lab=PG}
N 2660 -1000 2700 -1000 {lab=PG}
T {output mirror} 2690 -1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2720 -1000 0 0 {name=MP3 W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
T {MP3: output: equal to MP2, 5 uA
into the IREF diode} 2855 -1030 0 0 0.16 0.16 {}
N 2740 -1030 2740 -1100 {lab=VDD}
N 2740 -1000 2750 -1000 {lab=VDD}
N 2750 -1000 2750 -1100 {lab=VDD}
N 2740 -970 2740 -730 {lab=IREF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2720 -700 0 0 {name=MN3 W=16 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0}
T {MN3: IREF diode, same W and L
(16/2) as each reference sink
MNR: L=2 keeps the Vds error
small} 2760 -650 0 0 0.16 0.16 {}
N 2740 -780 2680 -780 {lab=IREF}
N 2680 -780 2680 -700 {lab=IREF}
N 2680 -700 2700 -700 {lab=IREF}
N 2740 -670 2740 -400 {lab=VSS}
N 2740 -700 2750 -700 {lab=VSS}
N 2750 -700 2750 -400 {lab=VSS}
N 2740 -840 3200 -840 {lab=IREF}
N 2980 -840 2980 -730 {lab=IREF}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2960 -700 0 0 {name=MNE2 W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {lab_pin.sym} 2940 -700 0 0 {name=l4 lab=ENB}
T {MNE2: off-switch: EN low holds
IREF at VSS, every sink off} 3000 -650 0 0 0.16 0.16 {}
N 2980 -670 2980 -400 {lab=VSS}
N 2980 -700 2990 -700 {lab=VSS}
N 2990 -700 2990 -400 {lab=VSS}
