# runpadswitch

runpadswitch is a 32-bit one-time-programmable (OTP) trim macro for a power-management chip in SKY130, built on
the kit's 5 V devices (g5v0d10v5) wherever a node can see more than 1.98 V. The chip's VPP pin is both the
programming supply and an ordinary input, so the package needs no extra pad. A pad switch makes that safe: a
well selector, an ESD clamp with an RC power-up detector, level shifters, a series pass pair to the OTP rail and
a VDD pull-up. A read path (a bias, eight current-mode sense amplifiers with latches, and a sequencer) loads the
32 bits at wake-up: the main figure is the time from power-down release until all 32 bits are latched and
correct, at most 500 ns.

Supplies: VDD 3.0 to 3.6 V; VPP 0 to 5.4 V as an input, 1.5 x VDD to program; core supply VCC 1.62 to 1.98 V
for the latches and the sequencer; -40 to 125 C.

## Block diagram

```
 VPP pad ──┬────────────────────────────── padswitch ───────────────────────────────┐
           │  esdclamp: N1 1500/0.5, RC detector on H, VDD-present hold ── G1 ──┐    │
           │  wellsel:  H = max(VPP, VDD) for every floating n-well             │    │
           │  supkeep:  KEEP_H, KEEP_D hold every enable off without VCC or VDD  │    │
           │  lvlshift: PROG_EN (VCC) → PH (H)                                   │    │
           │  pullup:   C1, C2 apart with dead time; P10 VDD → VOTP; rail cap    │    │
           └─ passpair: VPP ─ P1 (gate C1) ─ P2 (gate G1) ─────────────────────────┼──► VOTP
                                                                                    │
 readpath:  bias (weak-inversion beta multiplier) ── IREF 5 uA ──┐                  │
            lvlshift ×13: BIAS_EN → VDD, WLEN0..3 → H = WL0..3,   │      OTP array   │
                          PGM0..7 → VDD                           │   4 WL × 8 BL ◄─┘
            readcol: 8 × (senseamp BLk → SNk → senselatch → Qk; progdrv on BLk)
 rpsw_seq (SystemVerilog, VCC): CLK RST_N PD PROG PA PDIN PWE, Q0..7
            → BIAS_EN WLEN0..3 SAE PGM0..7 PROG_EN, TRIM[31:0] READY
```

Top cell `runpadswitch` (netlist/runpadswitch.spice): `VPP VDD VCC VSS VOTP WL[3:0] BL[7:0] CLK RST_N PD PROG
PA[1:0] PDIN[7:0] PWE TRIM[31:0] READY`. WL and BL go to the OTP array, which the benches supply as a bench
model (benches/otp_array.spice): each cell conducts 10 uA programmed or 1 uA blank when its word line is up.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells, one xschem schematic each, with the reason for each size beside the device |
| tools/schematics/ | the device lists that write the leaf schematics (the schematics are generated: edit the lists) |
| netlist/ | hand-written SPICE above the leaves: padsw_core, padswitch, readcol, readpath, runpadswitch, and the sequencer's co-simulation view (d_cosim with Icarus) |
| rtl/ | the sequencer rpsw_seq and its clock gate, synthesisable SystemVerilog |
| benches/ | plain ngspice decks, one for each row of the specification, and the OTP array bench model |
| tests/logic/ | the sequencer's self-checking bench and its reset test (Icarus) |
| signoff/ | the sign-off configuration, the locked limits (a copy, never edited) and the list of open items |
| docs/ | the project's review table (review.md) and the design failures met (failures.md) |

## Commands

- `make typ`: the whole macro at typical: wake and read, a pattern written and read back, program mode, I/O mode.
- `make test`: the sign-off, `signoff run` on each configuration in signoff/. This is the test command; CI
  (`.ci/run`) builds everything from source, runs it and prints signoff/pending.
- `make corners`, `make mismatch` (30 seeds of the read column at ss and ff, recorded in runs/), `make logic`.

The project needs **signoff**, the sign-off tool installed on this kind of machine (`signoff help`), besides
ngspice 45, xschem, Icarus Verilog and the sky130A kit under $PDK_ROOT. Only a run whose last line is
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints.

## Results
