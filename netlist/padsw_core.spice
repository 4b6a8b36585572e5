* padsw_core: the drawn part of the pad switch (well selector, PROG_EN shifter, supply keeper, pass pair, pull-up).
* Ports: VPP pad; VDD; VCC core supply; VSS; VOTP the OTP rail; H = max(VPP, VDD) made here by wellsel;
* G1 clamp gate from esdclamp (input here: high turns P2 off); PROG_EN program enable (VCC domain, 1 = program);
* KEEP_H, KEEP_D supply-keeper outputs (H and VDD domain, high while VCC or VDD is absent) for the read path;
* VDD_OK the keeper's VDD-good in the core domain (high once VCC is up and VDD above the release) for the sequencer.
* Program mode (PROG_EN = 1): C2 high first (P10 off), then C1 low (P1 on): VOTP = VPP through P1, P2.
* Otherwise C1 high first (P1 off), then C2 low (P10 on): VOTP = VDD through P10.
.subckt padsw_core VPP VDD VCC VSS VOTP H G1 PROG_EN KEEP_H KEEP_D VDD_OK
* H = max(VPP, VDD) for every floating well
xwell VPP VDD H wellsel
* supply keeper: KEEP_H forces the shifter output PH low, so C1 stays high (P1 off) without VCC (DR6); VDD_OK
* holds the sequencer's read until VDD is up
xkeep VCC VDD H VSS KEEP_H KEEP_D VDD_OK supkeep
* PROG_EN to the H domain; PH high in program mode. PHB is unused (the pull-up makes its own complement).
xls PROG_EN VCC H VSS PH PHB KEEP_H lvlshift
* C1 (P1 gate) and C2 (P10 gate) made apart from PH by the pull-up's cross-coupled NAND pair (DR8)
xpu VDD VOTP H C1 C2 VSS PH pullup
xpass VPP VOTP H C1 G1 passpair
.ends padsw_core
