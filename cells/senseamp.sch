v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {senseamp: current-mode sense amplifier, one bit line. Cell current (from VOTP into BL) through the clamp} 60 -1640 0 0 0.25 0.25 {}
T {cascode MC1 into the diode MN1, mirrored 1:1 by MN2 under cascode MC2 onto SN; the 5 uA reference (IREF gate} 60 -1610 0 0 0.25 0.25 {}
T {line, sink MNR) is mirrored by MPR/MPL into SN from VCC. SN = 0..VCC by construction (DR1). Every device on SN and PR is a 5 V one (RC2).} 60 -1580 0 0 0.25 0.25 {}
T {SN LOW = cell current above 5 uA = PROGRAMMED (bit 1); SN HIGH = blank (bit 0). The latch inverts (Q = 1 programmed).} 60 -1550 0 0 0.25 0.25 {}
T {VCAS = Vgs(MD1) + Vgs(MD2) (one reference current) biases both cascodes. BL sits about 0.9..1.04 V at ss (one mismatch seed)} 60 -1520 0 0 0.25 0.25 {}
T {(lower for 10 uA, higher for 1 uA): VOTP - BL >= 1.8 V where the cell needs 0.5 V.} 60 -1490 0 0 0.25 0.25 {}
T {EN (VDD domain) low: VCAS to VSS (MC1 off, BL isolated up to 5.4 V on a 5 V drain), SN held low. With EN low a bit line} 60 -1460 0 0 0.25 0.25 {}
T {at 5.4 V draws <= 23 nA (sf 125 C) into the column (sense amplifier and program driver together).} 60 -1430 0 0 0.25 0.25 {}
T {Current beside the cell: four reference currents (sink, load, cascode-bias diode, VCAS stack): 20 uA at 5 uA, 29 uA at 7.3 uA (ff).} 60 -1400 0 0 0.25 0.25 {}
T {MPI: EN inverter on VDD, minimum
5 V size, drives two switch gates} 440 -1110 0 0 0.2 0.2 {}
T {MNI: EN inverter pull-down} 440 -870 0 0 0.2 0.2 {}
T {MPB: cascode-bias
diode on VDD} 920 -1040 0 0 0.2 0.2 {}
T {MNB: cascode-bias sink: about
one reference (accuracy not
needed); half of it starved
MC1 at ss (failure note)} 955 -625 0 0 0.2 0.2 {}
T {MPC: mirrors the cascode-bias
current into the VCAS stack} 1340 -1150 0 0 0.2 0.2 {}
T {MD1: upper stack diode:
one Vgs like MC1} 1340 -960 0 0 0.2 0.2 {}
T {MD2: lower stack diode, 0.5/2:
lifts VCAS about 0.3 V over a
2/1 one, so MC1 passes a 10 uA
cell at ss under body effect and
BL never floats up between bytes
(failure note)} 1340 -720 0 0 0.2 0.2 {}
T {MNV: EN low: VCAS to VSS,
both cascodes off, BL isolated} 1780 -830 0 0 0.2 0.2 {}
T {MC1: BL clamp and input cascode, 4 x MD1: passes up to
about 20 uA at Vgs(MD1, 5 uA) so a 10 uA cell is never
limited; 5 V drain takes 5.4 V in program mode} 1670 -985 0 0 0.2 0.2 {}
T {MN1: input diode of the 1:1
cell-current mirror (8 um2); 32 um2
slowed the blank read after a
programmed one (failure note)} 1780 -700 0 0 0.2 0.2 {}
T {MPL: load: copies the reference 1:1 into SN,
matched to MPR; 5 V oxide as MPR (RC2); 16 um2
for matching (RC3) on a 4 um drain, the least
capacitance on SN (8/2 failed a bit at ff)} 2460 -1040 0 0 0.2 0.2 {}
T {MC2: output cascode, W=8 like MD1:
D2 near VM, about D1 at the 5 uA
trip point; W=32 made SN + D2 too
slow (failure note)} 2540 -880 0 0 0.2 0.2 {}
T {MN2: mirror output,
matched to MN1} 2540 -620 0 0 0.2 0.2 {}
T {MPR: reference diode on VCC, 5 V oxide (SN
and PR leave 0..VCC as the column starts,
RC2); 4/4, matched to MPL: PR about 0.2 V
at VCC 1.62 V, ss, -40 C, MNR still in
saturation (weak inversion)} 2940 -1110 0 0 0.2 0.2 {}
T {MNR: reference sink: same W and L as
the bias diode MN3, mirrors 5 uA; L=2
for low Vds sensitivity (PR sits about
0.3..1 V over corners)} 2940 -700 0 0 0.2 0.2 {}
T {MNS: EN low: SN held low (defined
input for the latch); weak 0.42/2 so
SN falls in ns, not 0.2 ns, and kicks
no thin node out of 0..VCC (RC2)} 3440 -830 0 0 0.2 0.2 {}
N 60 -1300 2400 -1300 {lab=VCC}
N 2400 -1300 2800 -1300 {lab=VCC}
N 60 -1180 300 -1180 {lab=VDD}
N 300 -1180 820 -1180 {lab=VDD}
N 820 -1180 1200 -1180 {lab=VDD}
N 60 -480 300 -480 {lab=VSS}
N 300 -480 820 -480 {lab=VSS}
N 820 -480 1200 -480 {lab=VSS}
N 1200 -480 1320 -480 {lab=VSS}
N 1320 -480 1640 -480 {lab=VSS}
N 1640 -480 2000 -480 {lab=VSS}
N 2000 -480 2120 -480 {lab=VSS}
N 2120 -480 2400 -480 {lab=VSS}
N 2400 -480 2520 -480 {lab=VSS}
N 2520 -480 2800 -480 {lab=VSS}
N 2800 -480 3300 -480 {lab=VSS}
N 300 -1180 300 -1120 {lab=VDD}
N 300 -1120 300 -1090 {lab=VDD}
N 300 -1060 420 -1060 {lab=VDD}
N 420 -1060 420 -1120 {lab=VDD}
N 420 -1120 300 -1120 {lab=VDD}
N 300 -810 300 -780 {lab=VSS}
N 300 -780 300 -480 {lab=VSS}
N 300 -840 420 -840 {lab=VSS}
N 420 -840 420 -780 {lab=VSS}
N 420 -780 300 -780 {lab=VSS}
N 300 -1030 300 -950 {lab=ENB}
N 300 -950 300 -870 {lab=ENB}
N 300 -950 480 -950 {lab=ENB}
N 60 -950 240 -950 {lab=EN}
N 240 -950 240 -1060 {lab=EN}
N 240 -1060 260 -1060 {lab=EN}
N 240 -950 240 -840 {lab=EN}
N 240 -840 260 -840 {lab=EN}
N 820 -1180 820 -1120 {lab=VDD}
N 820 -1120 820 -1090 {lab=VDD}
N 820 -1060 700 -1060 {lab=VDD}
N 700 -1060 700 -1120 {lab=VDD}
N 700 -1120 820 -1120 {lab=VDD}
N 860 -1060 900 -1060 {lab=PB}
N 900 -1060 1160 -1060 {lab=PB}
N 900 -1060 900 -1000 {lab=PB}
N 900 -1000 820 -1000 {lab=PB}
N 820 -1030 820 -1000 {lab=PB}
N 820 -1000 820 -800 {lab=PB}
N 820 -800 820 -670 {lab=PB}
N 60 -640 780 -640 {lab=IREF}
N 820 -610 820 -580 {lab=VSS}
N 820 -580 820 -480 {lab=VSS}
N 820 -640 940 -640 {lab=VSS}
N 940 -640 940 -580 {lab=VSS}
N 940 -580 820 -580 {lab=VSS}
N 1200 -1180 1200 -1120 {lab=VDD}
N 1200 -1120 1200 -1090 {lab=VDD}
N 1200 -1060 1320 -1060 {lab=VDD}
N 1320 -1060 1320 -1120 {lab=VDD}
N 1320 -1120 1200 -1120 {lab=VDD}
N 1200 -1030 1200 -1000 {lab=VCAS}
N 1200 -1000 1200 -920 {lab=VCAS}
N 1200 -920 1200 -870 {lab=VCAS}
N 1160 -840 1140 -840 {lab=VCAS}
N 1140 -840 1140 -920 {lab=VCAS}
N 1140 -920 1200 -920 {lab=VCAS}
N 1200 -840 1320 -840 {lab=VSS}
N 1320 -840 1320 -640 {lab=VSS}
N 1200 -810 1200 -760 {lab=VM}
N 1200 -760 1200 -720 {lab=VM}
N 1200 -720 1200 -670 {lab=VM}
N 1160 -640 1140 -640 {lab=VM}
N 1140 -640 1140 -720 {lab=VM}
N 1140 -720 1200 -720 {lab=VM}
N 1200 -640 1320 -640 {lab=VSS}
N 1320 -640 1320 -480 {lab=VSS}
N 1200 -610 1200 -480 {lab=VSS}
N 1200 -1000 1640 -1000 {lab=VCAS}
N 1640 -1000 1900 -1000 {lab=VCAS}
N 1900 -1000 2260 -1000 {lab=VCAS}
N 2260 -1000 2260 -840 {lab=VCAS}
N 1640 -1000 1640 -870 {lab=VCAS}
N 1540 -840 1600 -840 {lab=ENB}
N 1640 -840 1760 -840 {lab=VSS}
N 1760 -840 1760 -780 {lab=VSS}
N 1760 -780 1640 -780 {lab=VSS}
N 1640 -810 1640 -780 {lab=VSS}
N 1640 -780 1640 -480 {lab=VSS}
N 60 -1240 2120 -1240 {lab=BL}
N 2120 -1240 2120 -870 {lab=BL}
N 2120 -840 2000 -840 {lab=VSS}
N 2000 -840 2000 -640 {lab=VSS}
N 2120 -810 2120 -760 {lab=D1}
N 2120 -760 2120 -720 {lab=D1}
N 2120 -720 2120 -670 {lab=D1}
N 2160 -640 2200 -640 {lab=D1}
N 2200 -640 2360 -640 {lab=D1}
N 2200 -640 2200 -720 {lab=D1}
N 2200 -720 2120 -720 {lab=D1}
N 2120 -640 2000 -640 {lab=VSS}
N 2000 -640 2000 -480 {lab=VSS}
N 2120 -610 2120 -480 {lab=VSS}
N 2160 -840 2260 -840 {lab=VCAS}
N 2260 -840 2360 -840 {lab=VCAS}
N 2400 -840 2520 -840 {lab=VSS}
N 2520 -840 2520 -640 {lab=VSS}
N 2400 -810 2400 -740 {lab=D2}
N 2400 -740 2400 -670 {lab=D2}
N 2400 -640 2520 -640 {lab=VSS}
N 2520 -640 2520 -480 {lab=VSS}
N 2400 -610 2400 -480 {lab=VSS}
N 2400 -1300 2400 -1120 {lab=VCC}
N 2400 -1120 2400 -1090 {lab=VCC}
N 2400 -1060 2280 -1060 {lab=VCC}
N 2280 -1060 2280 -1120 {lab=VCC}
N 2280 -1120 2400 -1120 {lab=VCC}
N 2400 -1030 2400 -900 {lab=SN}
N 2400 -900 2400 -870 {lab=SN}
N 2440 -1060 2740 -1060 {lab=PR}
N 2740 -1060 2760 -1060 {lab=PR}
N 2740 -1060 2740 -1000 {lab=PR}
N 2740 -1000 2800 -1000 {lab=PR}
N 2800 -1300 2800 -1120 {lab=VCC}
N 2800 -1120 2800 -1090 {lab=VCC}
N 2800 -1060 2920 -1060 {lab=VCC}
N 2920 -1060 2920 -1120 {lab=VCC}
N 2920 -1120 2800 -1120 {lab=VCC}
N 2800 -1030 2800 -1000 {lab=PR}
N 2800 -1000 2800 -780 {lab=PR}
N 2800 -780 2800 -670 {lab=PR}
N 2700 -640 2760 -640 {lab=IREF}
N 2800 -640 2920 -640 {lab=VSS}
N 2920 -640 2920 -580 {lab=VSS}
N 2920 -580 2800 -580 {lab=VSS}
N 2800 -610 2800 -580 {lab=VSS}
N 2800 -580 2800 -480 {lab=VSS}
N 2400 -900 3300 -900 {lab=SN}
N 3300 -900 3300 -870 {lab=SN}
N 3300 -900 3560 -900 {lab=SN}
N 3200 -840 3260 -840 {lab=ENB}
N 3300 -840 3420 -840 {lab=VSS}
N 3420 -840 3420 -780 {lab=VSS}
N 3420 -780 3300 -780 {lab=VSS}
N 3300 -810 3300 -780 {lab=VSS}
N 3300 -780 3300 -480 {lab=VSS}
C {iopin.sym} 60 -1180 0 1 {name=p1 lab=VDD}
C {iopin.sym} 60 -1300 0 1 {name=p2 lab=VCC}
C {iopin.sym} 60 -480 0 1 {name=p3 lab=VSS}
C {iopin.sym} 60 -1240 0 1 {name=p4 lab=BL}
C {ipin.sym} 60 -640 0 0 {name=p5 lab=IREF}
C {ipin.sym} 60 -950 0 0 {name=p6 lab=EN}
C {opin.sym} 3560 -900 0 0 {name=p7 lab=SN}
C {lab_pin.sym} 480 -950 0 1 {name=l1 lab=ENB}
C {lab_pin.sym} 1540 -840 0 0 {name=l2 lab=ENB}
C {lab_pin.sym} 3200 -840 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 2700 -640 0 0 {name=l4 lab=IREF}
C {lab_wire.sym} 820 -800 0 0 {name=l5 lab=PB}
C {lab_wire.sym} 1900 -1000 0 0 {name=l6 lab=VCAS}
C {lab_wire.sym} 1200 -760 0 0 {name=l7 lab=VM}
C {lab_wire.sym} 2120 -760 0 0 {name=l8 lab=D1}
C {lab_wire.sym} 2400 -740 0 0 {name=l9 lab=D2}
C {lab_wire.sym} 2800 -780 0 0 {name=l10 lab=PR}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 280 -1060 0 0 {name=MPI W=1 L=0.5 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 280 -840 0 0 {name=MNI W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2780 -640 0 0 {name=MNR W=16 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0.018125 nrs=0.018125 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 -1060 0 0 {name=MPR W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2420 -1060 0 1 {name=MPL W=4 L=4 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 -640 0 0 {name=MNB W=8 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 840 -1060 0 1 {name=MPB W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1180 -1060 0 0 {name=MPC W=8 L=2 nf=1 mult=1 model=pfet_g5v0d10v5 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 -840 0 0 {name=MD1 W=8 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1180 -640 0 0 {name=MD2 W=0.5 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1620 -840 0 0 {name=MNV W=1 L=0.5 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2140 -840 0 1 {name=MC1 W=32 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=9.28 as=9.28 pd=64.58 ps=64.58 nrd=0.0090625 nrs=0.0090625 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2140 -640 0 1 {name=MN1 W=8 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 -640 0 0 {name=MN2 W=8 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2380 -840 0 0 {name=MC2 W=8 L=1 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3280 -840 0 0 {name=MNS W=0.42 L=2 nf=1 mult=1 model=nfet_g5v0d10v5 spiceprefix=X
ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.690476 nrs=0.690476 sa=0 sb=0 sd=0}
