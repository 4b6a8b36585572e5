* otp_array: OTP array BENCH MODEL of runpadswitch (behavioural; not product, never drawn).
* 4 word lines x 8 bit lines = 32 cells; cell (WLk, BLi) is bit i of byte k, bit 8k+i of TRIM.
* Ports: VOTP  OTP rail (VDD when reading, VPP when programming)
*        VDD   read threshold reference (a word line is high at 0.5 x VDD)
*        VSS   ground of the capacitances and of FP
*        WL0..WL3, BL0..BL7
*        FP    output: its voltage is the number of cells whose state differs from the target T
*              (a cell between 0.1 and 0.9 counts as differing); the benches print it as false_programs.
* Params: P0..P3  preset bytes (0..255), 1 = programmed;  T0..T3  bytes the bench expects at the end.
*         ILO     read current of a blank cell on the odd bit lines BL1, BL3, BL5, BL7 (default 1 uA, as on the
*                 even ones): a bench sets it to a blank cell's low end (for example 10 nA), so that one run has
*                 blank cells at both ends of their range (the program inhibit, RC1).
*
* Each cell (otp_cell):
*   read      I(VOTP -> BL) = on(WL - VDD/2) * on(VOTP - BL - 0.5) * (iblank + (10 uA - iblank) * s)
*             s = state, 0 blank, 1 programmed: 10 uA programmed, iblank (1 uA unless set) blank, zero with WL low
*   program   p = on(WL - 4) * on(VOTP - BL - 4); while p = 1 the cell draws 400 uA (VOTP -> BL) in place
*             of its read current, and a blank cell's state rises at 1 per us, so 1 us programs it and a
*             shorter pulse leaves it partial; the state never falls.
*   on(x)     = (1 + tanh(x / 10 mV)) / 2: smooth for the solver, 1% to 99% within 53 mV
*   state     1 pF integrator charged at 1 uA x p: 1 V/us; 1 Tohm to VSS gives it a DC path (tau 1 s).
*             A preset cell is programmed from the start and stays so.
* Loads: 5 fF on each bit line, 2 fF on each word line.

.subckt otp_cell VOTP VDD VSS WL BL FP params: preset=0 target=0 iblank=1u
* read and program conditions (0 or 1, smooth)
bwl  won  VSS v = 0.5*(1 + tanh((v(WL,VSS) - 0.5*v(VDD,VSS))/0.01))
bvrd dron VSS v = 0.5*(1 + tanh((v(VOTP,BL) - 0.5)/0.01))
bpg  pon  VSS v = 0.25*(1 + tanh((v(WL,VSS) - 4)/0.01))*(1 + tanh((v(VOTP,BL) - 4)/0.01))
* state: integrates the program condition of a blank cell, stops at 1
cst  acc  VSS 1p
rst  acc  VSS 1e12
bst  VSS  acc i = (1 - {preset})*1u*v(pon)*0.5*(1 + tanh((1.0 - v(acc,VSS))/0.002))
bs   s    VSS v = {preset} + (1 - {preset})*max(0, min(1, v(acc,VSS)))
* cell current from VOTP into BL
bcell VOTP BL i = v(won)*v(dron)*(({iblank} + (10u - {iblank})*v(s))*(1 - v(pon)) + 400u*v(pon))
* FP: 1 A into the 1 ohm of FP for a cell that differs from its target (partial counts)
bfp  VSS  FP i = 0.25*(1 + tanh((v(s) - 0.1)/0.005))*(1 + tanh((0.9 - v(s))/0.005))
+              + 0.5*(1 + tanh((v(s) - 0.9)/0.005))*(1 - {target})
+              + 0.5*(1 + tanh((0.1 - v(s))/0.005))*{target}
.ends otp_cell

.subckt otp_array VOTP VDD VSS WL0 WL1 WL2 WL3 BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 FP
+ params: P0=0 P1=0 P2=0 P3=0 T0=0 T1=0 T2=0 T3=0 ILO=1u
* bit i of a byte B: floor(B/2^i) - 2*floor(B/2^(i+1))
* byte 0: word line WL0
xc00 VOTP VDD VSS WL0 BL0 FP otp_cell preset={floor(P0/1) - 2*floor(P0/2)} target={floor(T0/1) - 2*floor(T0/2)}
xc01 VOTP VDD VSS WL0 BL1 FP otp_cell preset={floor(P0/2) - 2*floor(P0/4)} target={floor(T0/2) - 2*floor(T0/4)} iblank={ILO}
xc02 VOTP VDD VSS WL0 BL2 FP otp_cell preset={floor(P0/4) - 2*floor(P0/8)} target={floor(T0/4) - 2*floor(T0/8)}
xc03 VOTP VDD VSS WL0 BL3 FP otp_cell preset={floor(P0/8) - 2*floor(P0/16)} target={floor(T0/8) - 2*floor(T0/16)} iblank={ILO}
xc04 VOTP VDD VSS WL0 BL4 FP otp_cell preset={floor(P0/16) - 2*floor(P0/32)} target={floor(T0/16) - 2*floor(T0/32)}
xc05 VOTP VDD VSS WL0 BL5 FP otp_cell preset={floor(P0/32) - 2*floor(P0/64)} target={floor(T0/32) - 2*floor(T0/64)} iblank={ILO}
xc06 VOTP VDD VSS WL0 BL6 FP otp_cell preset={floor(P0/64) - 2*floor(P0/128)} target={floor(T0/64) - 2*floor(T0/128)}
xc07 VOTP VDD VSS WL0 BL7 FP otp_cell preset={floor(P0/128) - 2*floor(P0/256)} target={floor(T0/128) - 2*floor(T0/256)} iblank={ILO}
* byte 1: word line WL1
xc10 VOTP VDD VSS WL1 BL0 FP otp_cell preset={floor(P1/1) - 2*floor(P1/2)} target={floor(T1/1) - 2*floor(T1/2)}
xc11 VOTP VDD VSS WL1 BL1 FP otp_cell preset={floor(P1/2) - 2*floor(P1/4)} target={floor(T1/2) - 2*floor(T1/4)} iblank={ILO}
xc12 VOTP VDD VSS WL1 BL2 FP otp_cell preset={floor(P1/4) - 2*floor(P1/8)} target={floor(T1/4) - 2*floor(T1/8)}
xc13 VOTP VDD VSS WL1 BL3 FP otp_cell preset={floor(P1/8) - 2*floor(P1/16)} target={floor(T1/8) - 2*floor(T1/16)} iblank={ILO}
xc14 VOTP VDD VSS WL1 BL4 FP otp_cell preset={floor(P1/16) - 2*floor(P1/32)} target={floor(T1/16) - 2*floor(T1/32)}
xc15 VOTP VDD VSS WL1 BL5 FP otp_cell preset={floor(P1/32) - 2*floor(P1/64)} target={floor(T1/32) - 2*floor(T1/64)} iblank={ILO}
xc16 VOTP VDD VSS WL1 BL6 FP otp_cell preset={floor(P1/64) - 2*floor(P1/128)} target={floor(T1/64) - 2*floor(T1/128)}
xc17 VOTP VDD VSS WL1 BL7 FP otp_cell preset={floor(P1/128) - 2*floor(P1/256)} target={floor(T1/128) - 2*floor(T1/256)} iblank={ILO}
* byte 2: word line WL2
xc20 VOTP VDD VSS WL2 BL0 FP otp_cell preset={floor(P2/1) - 2*floor(P2/2)} target={floor(T2/1) - 2*floor(T2/2)}
xc21 VOTP VDD VSS WL2 BL1 FP otp_cell preset={floor(P2/2) - 2*floor(P2/4)} target={floor(T2/2) - 2*floor(T2/4)} iblank={ILO}
xc22 VOTP VDD VSS WL2 BL2 FP otp_cell preset={floor(P2/4) - 2*floor(P2/8)} target={floor(T2/4) - 2*floor(T2/8)}
xc23 VOTP VDD VSS WL2 BL3 FP otp_cell preset={floor(P2/8) - 2*floor(P2/16)} target={floor(T2/8) - 2*floor(T2/16)} iblank={ILO}
xc24 VOTP VDD VSS WL2 BL4 FP otp_cell preset={floor(P2/16) - 2*floor(P2/32)} target={floor(T2/16) - 2*floor(T2/32)}
xc25 VOTP VDD VSS WL2 BL5 FP otp_cell preset={floor(P2/32) - 2*floor(P2/64)} target={floor(T2/32) - 2*floor(T2/64)} iblank={ILO}
xc26 VOTP VDD VSS WL2 BL6 FP otp_cell preset={floor(P2/64) - 2*floor(P2/128)} target={floor(T2/64) - 2*floor(T2/128)}
xc27 VOTP VDD VSS WL2 BL7 FP otp_cell preset={floor(P2/128) - 2*floor(P2/256)} target={floor(T2/128) - 2*floor(T2/256)} iblank={ILO}
* byte 3: word line WL3
xc30 VOTP VDD VSS WL3 BL0 FP otp_cell preset={floor(P3/1) - 2*floor(P3/2)} target={floor(T3/1) - 2*floor(T3/2)}
xc31 VOTP VDD VSS WL3 BL1 FP otp_cell preset={floor(P3/2) - 2*floor(P3/4)} target={floor(T3/2) - 2*floor(T3/4)} iblank={ILO}
xc32 VOTP VDD VSS WL3 BL2 FP otp_cell preset={floor(P3/4) - 2*floor(P3/8)} target={floor(T3/4) - 2*floor(T3/8)}
xc33 VOTP VDD VSS WL3 BL3 FP otp_cell preset={floor(P3/8) - 2*floor(P3/16)} target={floor(T3/8) - 2*floor(T3/16)} iblank={ILO}
xc34 VOTP VDD VSS WL3 BL4 FP otp_cell preset={floor(P3/16) - 2*floor(P3/32)} target={floor(T3/16) - 2*floor(T3/32)}
xc35 VOTP VDD VSS WL3 BL5 FP otp_cell preset={floor(P3/32) - 2*floor(P3/64)} target={floor(T3/32) - 2*floor(T3/64)} iblank={ILO}
xc36 VOTP VDD VSS WL3 BL6 FP otp_cell preset={floor(P3/64) - 2*floor(P3/128)} target={floor(T3/64) - 2*floor(T3/128)}
xc37 VOTP VDD VSS WL3 BL7 FP otp_cell preset={floor(P3/128) - 2*floor(P3/256)} target={floor(T3/128) - 2*floor(T3/256)} iblank={ILO}
* loads
cbl0 BL0 VSS 5f
cbl1 BL1 VSS 5f
cbl2 BL2 VSS 5f
cbl3 BL3 VSS 5f
cbl4 BL4 VSS 5f
cbl5 BL5 VSS 5f
cbl6 BL6 VSS 5f
cbl7 BL7 VSS 5f
cwl0 WL0 VSS 2f
cwl1 WL1 VSS 2f
cwl2 WL2 VSS 2f
cwl3 WL3 VSS 2f
* FP: one volt a differing cell
rfp FP VSS 1
.ends otp_array
