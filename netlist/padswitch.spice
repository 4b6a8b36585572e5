* padswitch: padsw_core + esdclamp. Same ports as padsw_core; G1 is the clamp gate (an output of the clamp,
* brought out so benches can watch it; it also turns P2 off while the clamp fires, DR7).
.subckt padswitch VPP VDD VCC VSS VOTP H G1 PROG_EN KEEP_H KEEP_D VDD_OK
xcore VPP VDD VCC VSS VOTP H G1 PROG_EN KEEP_H KEEP_D VDD_OK padsw_core
xclamp VPP H VDD VSS G1 esdclamp
.ends padswitch
