* readpath: bias + level shifters + sense column (hand-written level above the leaf cells).
* BIAS_EN, WLEN0..3, SAE, PGM0..7, PROG_EN are VCC-domain inputs from the sequencer; Q0..Q7 go back to it at VCC
* levels.
* BIAS_EN is shifted to VDD (BEN_D) and enables both the bias and every sense amplifier (SA_EN = BEN_D);
* WLENk is shifted to H and drives word line WLk; PGMk is shifted to VDD and drives program driver k; PROG_EN is
* shifted to VDD, and its complement PMB enables the program inhibit of every bit line (RC1).
* KEEP_D / KEEP_H (from the supply keeper) force the VDD- and H-domain shifter outputs low (DR6).
* IREF is the 5 uA mirror gate line from the bias to the 16 reference sinks of the column.
.subckt readpath VDD VCC VSS H KEEP_H KEEP_D BIAS_EN WLEN0 WLEN1 WLEN2 WLEN3 SAE PROG_EN
+ PGM0 PGM1 PGM2 PGM3 PGM4 PGM5 PGM6 PGM7
+ WL0 WL1 WL2 WL3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
xbias VDD VCC VSS BEN_D IREF bias
xlsb BIAS_EN VCC VDD VSS BEN_D BEN_DB KEEP_D lvlshift
xlsw0 WLEN0 VCC H VSS WL0 WLB0 KEEP_H lvlshift
xlsw1 WLEN1 VCC H VSS WL1 WLB1 KEEP_H lvlshift
xlsw2 WLEN2 VCC H VSS WL2 WLB2 KEEP_H lvlshift
xlsw3 WLEN3 VCC H VSS WL3 WLB3 KEEP_H lvlshift
xlsp0 PGM0 VCC VDD VSS PGD0 PGDB0 KEEP_D lvlshift
xlsp1 PGM1 VCC VDD VSS PGD1 PGDB1 KEEP_D lvlshift
xlsp2 PGM2 VCC VDD VSS PGD2 PGDB2 KEEP_D lvlshift
xlsp3 PGM3 VCC VDD VSS PGD3 PGDB3 KEEP_D lvlshift
xlsp4 PGM4 VCC VDD VSS PGD4 PGDB4 KEEP_D lvlshift
xlsp5 PGM5 VCC VDD VSS PGD5 PGDB5 KEEP_D lvlshift
xlsp6 PGM6 VCC VDD VSS PGD6 PGDB6 KEEP_D lvlshift
xlsp7 PGM7 VCC VDD VSS PGD7 PGDB7 KEEP_D lvlshift
* program mode to VDD: KEEP_D forces PMD low, so PMB is high (inhibit off) without VCC
xlsm PROG_EN VCC VDD VSS PMD PMB KEEP_D lvlshift
xcol VDD VCC VSS IREF BEN_D SAE PMB BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7
+ PGD0 PGD1 PGD2 PGD3 PGD4 PGD5 PGD6 PGD7
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 readcol
.ends readpath
