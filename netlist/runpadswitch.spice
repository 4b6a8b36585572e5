* runpadswitch: the whole macro, 32-bit OTP trim with the shared-pad power switch.
* Hand-written level above the leaf cells. The benches include every level they use:
* netlist/padsw_core.spice, netlist/padswitch.spice, netlist/readcol.spice, netlist/readpath.spice,
* netlist/rpsw_seq_cosim.spice (the sequencer's RTL through d_cosim) and this file.
* WL and BL go to the OTP array, which the benches supply as the bench model otp_array.
.subckt runpadswitch VPP VDD VCC VSS VOTP WL0 WL1 WL2 WL3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 CLK RST_N PD PROG PA0 PA1
+ PDIN0 PDIN1 PDIN2 PDIN3 PDIN4 PDIN5 PDIN6 PDIN7 PWE
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31
+ READY
* Pad switch: well selector, clamp, supply keeper, pass pair and pull-up; H and G1 are made here.
xpad VPP VDD VCC VSS VOTP H G1 PROG_EN KEEP_H KEEP_D VDD_OK padswitch
* Read path: bias, level shifters (BIAS_EN and program enables to VDD, word lines to H) and the column.
xrp VDD VCC VSS H KEEP_H KEEP_D BIAS_EN WLEN0 WLEN1 WLEN2 WLEN3 SAE PROG_EN
+ PGM0 PGM1 PGM2 PGM3 PGM4 PGM5 PGM6 PGM7 WL0 WL1 WL2 WL3
+ BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 readpath
* Sequencer on VCC, through a zero-volt ammeter: the benches read its supply current apart (DR11).
vseq VCC VCC_SEQ 0
xseq VCC_SEQ VSS CLK RST_N PD VDD_OK PROG PA0 PA1 PDIN0 PDIN1 PDIN2 PDIN3 PDIN4 PDIN5 PDIN6 PDIN7 PWE
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 BIAS_EN WLEN0 WLEN1 WLEN2 WLEN3 SAE
+ PGM0 PGM1 PGM2 PGM3 PGM4 PGM5 PGM6 PGM7 PROG_EN READY
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6 TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15
+ TRIM16 TRIM17 TRIM18 TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30 TRIM31
+ rpsw_seq
.ends runpadswitch
