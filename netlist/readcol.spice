* readcol: one column of eight sense channels (hand-written level above the leaf cells).
* Each channel k: senseamp (bit line BLk against the 5 uA reference on the IREF gate line, SN in the VCC domain),
* senselatch (captures SNk at the rising edge of SAE, Qk = 1 for a programmed cell) and progdrv (pulls BLk low
* when PGDk is high in program mode, and holds BLk at VDD while PMB is low and PGDk low: the program inhibit, RC1).
* VDD: sense front end; VCC: core supply (reference/load mirror, latches); IREF: gate line from the bias cell;
* SA_EN: VDD-domain sense enable (low isolates every bit line); SAE: VCC-domain strobe; PGDk: VDD-domain
* program enables; PMB: VDD-domain program mode, active low (enables the inhibit); Qk: VCC-level read data.
.subckt readcol VDD VCC VSS IREF SA_EN SAE PMB BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7
+ PGD0 PGD1 PGD2 PGD3 PGD4 PGD5 PGD6 PGD7
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
xsa0 VDD VCC VSS BL0 IREF SA_EN SN0 senseamp
xsl0 VCC VSS SN0 SAE Q0 senselatch
xpd0 BL0 PGD0 PMB VDD VSS progdrv
xsa1 VDD VCC VSS BL1 IREF SA_EN SN1 senseamp
xsl1 VCC VSS SN1 SAE Q1 senselatch
xpd1 BL1 PGD1 PMB VDD VSS progdrv
xsa2 VDD VCC VSS BL2 IREF SA_EN SN2 senseamp
xsl2 VCC VSS SN2 SAE Q2 senselatch
xpd2 BL2 PGD2 PMB VDD VSS progdrv
xsa3 VDD VCC VSS BL3 IREF SA_EN SN3 senseamp
xsl3 VCC VSS SN3 SAE Q3 senselatch
xpd3 BL3 PGD3 PMB VDD VSS progdrv
xsa4 VDD VCC VSS BL4 IREF SA_EN SN4 senseamp
xsl4 VCC VSS SN4 SAE Q4 senselatch
xpd4 BL4 PGD4 PMB VDD VSS progdrv
xsa5 VDD VCC VSS BL5 IREF SA_EN SN5 senseamp
xsl5 VCC VSS SN5 SAE Q5 senselatch
xpd5 BL5 PGD5 PMB VDD VSS progdrv
xsa6 VDD VCC VSS BL6 IREF SA_EN SN6 senseamp
xsl6 VCC VSS SN6 SAE Q6 senselatch
xpd6 BL6 PGD6 PMB VDD VSS progdrv
xsa7 VDD VCC VSS BL7 IREF SA_EN SN7 senseamp
xsl7 VCC VSS SN7 SAE Q7 senselatch
xpd7 BL7 PGD7 PMB VDD VSS progdrv
.ends readcol
