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
            lvlshift ×14: BIAS_EN → VDD, WLEN0..3 → H = WL0..3,   │      OTP array   │
                          PGM0..7, PROG_EN → VDD                  │   4 WL × 8 BL ◄─┘
            readcol: 8 × (senseamp BLk → SNk → senselatch → Qk; progdrv and inhibit on BLk)
 rpsw_seq (SystemVerilog, VCC): CLK RST_N PD PROG PA PDIN PWE, Q0..7
            → BIAS_EN WLEN0..3 SAE PGM0..7 PROG_EN, TRIM[31:0] READY
```

Top cell `runpadswitch` (netlist/runpadswitch.spice): `VPP VDD VCC VSS VOTP WL[3:0] BL[7:0] CLK RST_N PD PROG
PA[1:0] PDIN[7:0] PWE TRIM[31:0] READY`. WL and BL go to the OTP array, which the benches supply as a bench
model (benches/otp_array.spice): each cell conducts 10 uA programmed or 1 uA blank when its word line is up.

## Layout of the repository

| folder | what |
|---|---|
| cells/ | leaf cells, one drawn xschem schematic each (the source), with the reason for each size beside the device |
| netlist/ | hand-written SPICE above the leaves: padsw_core, padswitch, readcol, readpath, runpadswitch, and the sequencer's co-simulation view (d_cosim with Icarus) |
| rtl/ | the sequencer rpsw_seq and its clock gate, synthesisable SystemVerilog |
| benches/ | plain ngspice decks, one for each row of the specification, the power-sequencing record bench (seq), and the OTP array bench model |
| records/ | the configuration of the records that CI does not run (make seq) and the ESD sweep's deck writer (make esd-sweep) |
| runs/ | the committed records: mismatch.txt, seq.txt, esd_sweep.txt, each naming its command, date and commit |
| tests/faults/ | the planted faults, patches that the sign-off applies to a copy |
| tests/logic/ | the sequencer's self-checking bench and its reset test (Icarus) |
| signoff/ | the sign-off configuration, the locked limits (a copy, never edited) and the list of open items |
| docs/ | the project's review table (review.md) and the design failures met (failures.md) |

## Commands

- `make typ`: the whole macro at typical: wake and read, a pattern written and read back, program mode, I/O mode.
- `make test`: the sign-off, `signoff run` on each configuration in signoff/. This is the test command; CI
  (`.ci/run`) builds everything from source, runs it and prints signoff/pending.
- `make corners`, `make mismatch` (30 seeds of the read column at ss and ff, recorded in runs/), `make logic`.
- `make seq` (power sequencing: six supply orders up and down, 1 us and 1 ms ramps, ss and ff) and `make esd-sweep`
  (0.5 to 2 kV, crossed resistor and capacitor corners, -40 and 125 C): records in runs/, outside CI.

The project needs **signoff**, the sign-off tool installed on this kind of machine (`signoff help`), besides
ngspice 45, xschem, Icarus Verilog and the sky130A kit under $PDK_ROOT. Only a run whose last line is
**SIGNOFF PASS** is signed off; SIGNOFF OPEN means that everything that failed is on the list of open items,
signoff/pending, which CI prints.

## Results

Every figure below is on the schematic (nothing is drawn or extracted yet), from the sign-off run **S4**:
`signoff run signoff/runpadswitch.toml` on 2026-12-23 01:15 to 01:22 UTC, commit a1bd993. Its verdict was SIGNOFF
FAIL for one item only, the project's new row wake_thin_oxide, which was not in signoff/pending yet; it now is,
with its figures, so the same tree gives SIGNOFF OPEN (CI prints the verdict). Mismatch figures are from **M2**
(`make mismatch`, 01:38 UTC, a1bd993). "Worst" is the worst of the five corners tt, ss, ff, sf, fs.

| row of the specification | limit | worst (corner) | run |
|---|---|---|---|
| wake-up to 32 bits latched and correct, 20 MHz | <= 500 ns | 397.4 ns (all corners) | S4 |
| bits wrong after wake-up | 0 | 0 | S4 |
| read column, 30 mismatch seeds at ss: bits wrong | 0 | 0 (smallest reference margin 18.5 %, trip margin 14.7 %) | S4, M2 |
| program mode, 3.2 mA from the rail: VPP-to-rail drop | <= 250 mV | 141.0 mV (sf) | S4 |
| I/O mode, VPP swept 0 to 5.4 V: rail from VDD | <= 100 mV | 16.6 mV (sf) | S4 |
| ESD 1 kV, VDD floating: pad | <= 9 V | 6.23 V (fs) | S4 |
| ESD 1 kV, VDD floating: OTP rail | <= 1.0 V | 0.24 V (ff) | S4 |
| VPP ramp 0 to 5.4 V in 10 us, VDD on: clamp current | <= 100 uA | 1.59 uA (sf) | S4 |
| power-down current, VPP = VDD | <= 10 uA | 5.55 uA (ff), sequencer not counted | S4 |
| active read current, typical | <= 400 uA | 241.4 uA (tt), sequencer not counted | S4 |
| stretch: wake-up within 250 ns | <= 250 ns | 397.4 ns: missed | S4 |
| stretch: ESD 2 kV pad / rail | <= 9 V / 1.0 V | 6.81 V (ff) / 0.33 V (ff) | S4 |
| model against transistors, sense settling | <= 15 % | not built | - |
| sequencer bench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | S4 |
| sequencer OpenROAD flow (DRC, antennas, slack at slow and fast) | as the specification | not built | - |

The project's own rows were met at every corner in S4, but one: a pattern written into a blank array and read back
without a reset (0 wrong bits, READY cleared by program mode), 3.2 mA drawn while the program drop is measured, the
rail back at VDD after program mode (at most 0.005 mV off), no cell changed by any bench, 2 ns VPP edges during a
read (0 wrong bits, rail at most 67.1 mV from VDD at sf), an unselected cell in program mode at most 1.80 V from
its bit line (the program inhibit; limit 2.0 V), every sense amplifier's trip point at least 21.2 % of the cell
current from the nearer cell level, and 4.5 sigma of that trip point inside the cell levels at ss and ff (sigma /
mean 0.161 and 0.147). The one missed: the largest voltage across a thin-oxide device, 2.084 V at ff and 2.087 V
at sf against 1.98 V (1.925 V at tt), open after three recorded attempts (signoff/pending, docs/failures.md).
The planted fault (the program inhibit driven from the wrong phase) is caught. The records: power sequencing
(runs/seq.txt: no cell programmed in 24 cases), the ESD sweep (runs/esd_sweep.txt: pad at most 6.96 V, rail at
most 0.31 V), mismatch (runs/mismatch.txt). What is open stands in signoff/pending, and each finding of the design
reviews is in docs/review.md with its run.
