# runpadswitch: datasheet

A 32-bit one-time-programmable trim macro for a power-management chip, SKY130 with 5 V devices (g5v0d10v5).
The chip's VPP pin is both the programming supply and an ordinary input; the pad switch makes that safe, and the
read path loads the 32 bits at wake-up. Limits are the specification's ("runpadswitch: specification", section 1).

**How each figure is marked.** *extracted*: the whole macro in ngspice with the pad-switch core as its extracted
layout (capacitance) and every other block on its schematic, the sequencer as RTL through d_cosim, or as its
routed gate-level netlist on the kit's cells where its current counts (`pd`, `active`, `idle`, `seq`); *schematic*: the
same with the core on its schematic too; *model*: the real-number SystemVerilog model (model/rpsw_model.sv) with
the corner's parameters from its block decks; *core*: the drawn core alone, extracted; *pad switch alone*: the pad
switch with its core extracted and a bench load on VOTP in place of the read path and the array, the load named with
each table. Every figure names its run:

- **C4**: CI's whole run (`bash .ci/run`, which runs `signoff run` on each configuration) on a fresh clone of the
  tree committed as 344404c, 2026-12-24 06:16 UTC onwards (reports in the clone's build/signoff/, not committed).
  Worst of the five corners tt, ss, ff, sf, fs unless a corner is named. The corners: tt (VDD 3.3 V, VCC 1.8 V,
  27 C), ss (3.0 V, 1.62 V, -40 C), ff (3.6 V, 1.98 V, 125 C), sf (fast NMOS, slow PMOS; 3.0 V, 1.98 V, 125 C), fs
  (slow NMOS, fast PMOS; 3.6 V, 1.62 V, -40 C). Every core-domain input of the macro comes through the kit's buf_2
  (RC12); `pd`, `active`, `idle` and `seqpd` hold the routed sequencer on the kit's cells. The drawn core's own
  run is the same CI run's `signoff run signoff/padsw_core.toml` (SIGNOFF PASS).
- **FL2**, **SL1**, **H2**: the sequencer's flow run, the SAE load and the sense latch's hold against the routed
  skew, named in docs/flow.md and docs/review.md.
- **M3**: `make mismatch` (`column_mc`, the read column on its schematic, 30 fixed seeds at ss and at ff),
  2026-12-24 04:46 UTC on 009d0e5, recorded in runs/mismatch.txt.
- **PS1**: `make pd-settle` (DR14's check of pd's settling), 2026-12-24 01:48 UTC on 654b728, recorded in
  runs/pd_settle.txt.
- **B1**, **E3**, **Q2**, **Q3**, **K2**, **V1**: the clamp's on-time and VPP rise without VDD (`esd_ontime`,
  `ramp_novdd`), the ESD sweep, the power-sequencing records, the keeper's record benches and `wake_vdd` by hand,
  named in docs/review.md.

## Pinout and supplies

| pin | domain | direction | function |
|---|---|---|---|
| VPP | pad, 0 to 5.4 V | supply / input | programming supply at 1.5 x VDD; an ordinary input otherwise; ESD-protected by the clamp |
| VDD | 3.0 to 3.6 V | supply | bias, sense front end, program drivers, pull-up to the OTP rail |
| VCC | 1.62 to 1.98 V | supply | sense latches, sequencer, level-shifter inputs |
| VSS | 0 V | ground | |
| VOTP | VDD or VPP | output (rail) | the OTP array's rail |
| WL[3:0] | H: the higher of VPP and VDD, and up to a junction drop under VDD while VPP is within a PMOS threshold of it | output | word lines, one-hot, one byte each |
| BL[7:0] | VDD | inout | bit lines: sensed in a read, pulled low to program, held at VDD when not selected in program mode |
| CLK | VCC | input | 20 MHz clock of the sequencer |
| RST_N | VCC | input | asynchronous reset, low; let the clock run one period while it is low (see "Sequencer") |
| PD | VCC | input | power-down, high, at once and without the clock; a read starts whenever PD is low and the data are not valid |
| PROG | VCC | input | program-mode request (with PD high); its fall ends program mode at once |
| PA[1:0], PDIN[7:0], PWE | VCC | input | byte, bits and pulse to program; sampled on CLK rising |
| TRIM[31:0] | VCC | output | the trim word, bit 8k+i = cell (WLk, BLi); held through power-down |
| READY | VCC | output | TRIM valid; cleared half a cycle before PROG_EN rises |

## Read mode (PD low)

| figure | limit | value | mark, run |
|---|---|---|---|
| wake-up, PD falling to READY with 32 bits latched and correct, 20 MHz, worst PD phase, VPP 0 and 5.4 V | <= 500 ns | 422.6 ns (ss); 422.5 ns at ff | extracted, C4 |
| bits wrong after wake-up | 0 | 0 | extracted, C4 |
| read column, 30 mismatch seeds at ss: bits wrong | 0 | 0 | schematic (the column holds no part of the core), C4 |
| largest voltage across a thin-oxide device, four wakes (benches/thin.inc: the sequencer's pins against VCC and VSS; the macro's own cells hold no thin device) | <= 1.98 V | 1.983 V (ff), 1.983 V (sf): missed by Q's own edge, open after four attempts; 1.802 V (tt), 1.630 V (ss), 1.624 V (fs); the same within 1 mV through program mode (`prog`, `writeread`) | extracted, C4 |
| stretch: wake-up | <= 250 ns | 422.6 ns: missed (BIAS_WAIT, one byte a cycle and the copy set it; see "Sequencer") | extracted, C4 |
| OTP rail in read, 200 uA load | | VDD less 8 mV (3.292 V at tt) | model, C4 (model bench) |
| 2 ns VPP edges during a read: rail from VDD | <= 100 mV (project row) | 82.9 mV (sf) | extracted, C4 |
| 2 ns VPP edges during a read: bits wrong | 0 | 0 | extracted, C4 |
| without mismatch: smallest sense margin at a strobe / smallest trip margin of the sense amplifiers (share of the 10 uA cell) | >= 20 % (DR13) | 21.1 % / 21.1 % (ss) | schematic (the read column), C4 |
| 30 mismatch seeds at ss: smallest trip margin / smallest sense margin at a strobe | >= 20 % (DR13) | 14.7 % / 18.9 % (ss, M3): DR13's 20 % is missed, open (signoff/pending, sense_margin_mismatch) | schematic (the read column), M3 |
| sense amplifiers' trip margin, sigma over mean, 30 seeds | <= 1/4.5 | 0.126 (ss), 0.107 (ff) | schematic, C4 |
| bias enable to slowest sense node resolved: model against transistors | <= 15 % | 9.4 % (ss); 0.7 to 4.4 % elsewhere | model, C4 |

## Awake and idle (PD low, TRIM valid, VPP at VDD, clock running)

Once READY is high the bias, the sense amplifiers, the word lines and the sequencer's registers are off (RC8):

| figure | limit | value | mark, run |
|---|---|---|---|
| current of all supplies, sum of magnitudes | <= 10 uA (project row: the power-down limit) | 1.913 uA (ff); 0.508 uA (tt), 1.246 uA (ss), 1.646 uA (sf), 0.747 uA (fs) | extracted, sequencer routed on the kit's cells, C4 |
| of it, the sequencer from VCC | | 0.774 uA (ff), 0.990 uA (ss), 0.140 uA (tt) | same |
| TRIM and READY at the end of the idle window: bits wrong / cells changed | 0 / 0 | 0 / 0 | same |

## Power-down (PD high, VPP held at VDD, clock running)

| figure | limit | value | mark, run |
|---|---|---|---|
| current of all supplies, sum of magnitudes | <= 10 uA | 1.877 uA (ff); 0.498 uA (tt), 1.239 uA (ss), 1.611 uA (sf), 0.739 uA (fs) | extracted, sequencer routed on the kit's cells, C4 |
| of it, the sequencer from VCC (clock gated) | | 0.777 uA (ff), 0.990 uA (ss), 0.140 uA (tt) | same |
| the sequencer alone, its clock running | <= 3.6 uA (the architecture's budget; project row) | 0.990 uA (ss), 0.773 uA (ff), 0.140 uA (tt) | sequencer routed on the kit's cells, C4 |
| the same figure after 1 ms of settling at ff, against 5 us | | 1.648 against 1.650 uA (before the rework) | extracted, PS1 |
| OTP rail | | VDD less the pull-up's drop at the load (model: 3.292 V at tt, 200 uA); TRIM and READY hold | model, C4 |
| cells changed | 0 | 0 | extracted, C4 |

At ss the sequencer's current is the leakage of its 48 hold buffers in the kit's ss model (18 nA each, docs/failures.md).

## Program mode (PROG and PD high; VPP = 1.5 x VDD)

| figure | limit | value | mark, run |
|---|---|---|---|
| VPP to rail drop, 3.2 mA drawn from the rail by programming cells | <= 250 mV | 132.3 mV (sf); 73.9 mV (fs) to 110.4 mV (ff) elsewhere | extracted, C4 |
| the drawn core alone at 3.2 mA (its own budget) | <= 180 mV | 132.4 mV (sf) | core, C4 |
| the same from the model's pass-pair resistance | | 132.4 mV (sf), 96.5 mV (tt) | model, C4 |
| largest VOTP - BL on an unselected cell with its word line at 4 V or more | <= 2.0 V (project row) | 1.80 V (ff, fs: VPP - VDD) | extracted, C4 |
| rail back at VDD after program mode, PD still high | <= 100 mV (project row) | 0.005 mV | extracted, C4 |
| pattern written into a blank array and read back without reset: bits wrong / READY stale | 0 / 0 | 0 / 0 | extracted, C4 |

## I/O mode (VPP an input)

The pad switch alone (core extracted) with an ideal VPP source and 4 pF on VOTP, and 200 uA where a row says so; the
macro's read path and array, which move the rail further on 2 ns edges, are not in these figures. The macro's own
rail on 2 ns VPP edges during a read is in "Read mode".

| figure | limit | value | mark, run |
|---|---|---|---|
| VPP swept 0 to 5.4 V and back, 200 uA on VOTP: rail from VDD | <= 100 mV | 16.0 mV (sf) | pad switch alone, C4 |
| the same on 2 ns edges, 200 uA on VOTP | | 55.4 mV (sf) | pad switch alone, C4 |
| VPP ramp 0 to 5.4 V in 10 us, VDD on: clamp current | <= 100 uA | 1.59 uA (sf) | pad switch alone, C4 |
| clamp leakage at VPP = 5.4 V | | 1.59 uA (sf), 0.75 uA (ff), 2.2 nA (tt) | model, C4 |

## ESD (VDD and VCC floating, 100 pF through 1.5 kohm into VPP, 10 ns rise)

The pad switch alone (core extracted), 4 pF on VOTP; the macro's read path and array, which raise the rail, are not
in these figures.

| figure | limit | value | mark, run |
|---|---|---|---|
| 1 kV (0.67 A): pad | <= 9 V | 6.01 V (ss) | pad switch alone, C4 |
| 1 kV: OTP rail | <= 1.0 V | 0.31 V (ff) | pad switch alone, C4 |
| stretch: 2 kV (1.33 A): pad / rail | <= 9 V / 1.0 V | 6.89 V (sf) / 0.41 V (ff): met; the detector holds the whole 3 us at every corner | pad switch alone, C4 |
| crossed resistor and capacitor corners, 0.5 to 2 kV, -40 and 125 C: pad / rail | | at most 6.95 V / 0.40 V; detector holds through 3 us in all 16 cases (before the detector's first stage was ratioed in 7b3f1bc; not run again) | pad switch alone, E3 |

An estimate without snapback (the specification's). A VPP rise without VDD of 50 us or slower leaves the clamp off at
the five corners, 70 us at 125 C with resistors and capacitors high; faster rises fire it, as an ESD event does (DR12;
`ramp_novdd`, schematic clamp, B1). With VPP held at 5.5 V after a 10 ns edge the clamp stays on 2.22 to 3.83 us
(`esd_ontime`, B1).

## Power-up (supplies in any order)

| figure | value | mark, run |
|---|---|---|
| a wake with PD low while VDD ramps up (VCC up, VPP at VDD), 1 us and 1 ms: TRIM bits unlike the array while READY is high, bits wrong once up, cells changed | 0, 0, 0 at every corner; READY 428 ns after VDD_OK | extracted, V1 |
| VDD where VDD_OK rises, 1 ms ramp | 2.49 V (tt), 2.87 V (ss), 1.99 V (ff), 2.02 V (sf), 2.82 V (fs) | core, V1 |
| cells programmed in six supply orders, 1 us ramps, ss and ff | 0 in 12 cases | extracted, Q3 |
| word lines while VCC is absent, six orders, 1 us ramps | at most 0.171 V (ss), 0.081 V (ff) | extracted, Q3 |
| the same with 1 ms ramps | not run again since the rework (signoff/pending, seq_1ms_slow); 0.24 V at most before it | extracted, Q2 |

The keeper holds the pass pair, word lines and bias off while VCC or VDD is missing, and its VDD_OK holds the
sequencer's read until VDD is up ("Sequencer: timing and modes"). DR6 asks the VDD-domain shifters held while VDD
is under 2.5 V; at 125 C the keeper lets go from 2.01 V (ff) and 2.06 V (sf) (K2; signoff/pending,
keeper_release_hot), and the read there is right (V1).

## Sequencer: timing and modes

The sequencer (rtl/rpsw_seq.sv, on VCC) runs from CLK, 20 MHz in every bench; e1, e2, ... are CLK's rising edges
after PD falls.

**Wake and read (DR2, DR4, DR9).** A read starts whenever PD is low and TRIM is not valid, after a reset too.
BIAS_EN is PD low, TRIM not valid and no program activity: it rises as PD falls, through its level shifter, while
PD is synchronised in two flops (set at once by PD high, cleared by two edges). e1: the first synchroniser flop
takes PD low; e2: BUSY rises; one BIAS_WAIT cycle later WL0 rises; each next edge strobes the byte on the raised
word line (SAE, half a cycle) and raises the next. A byte enters its staging latches in the low phase after its
strobe, when the sense latches' Q has settled. The falling edge after byte 3's strobe decides the copy, once:
TRIM's latches take the four staging bytes in the next high phase, and READY rises as they close, with BIAS_EN
falling. At the worst PD phase (just after a rising edge) READY comes 8.5 cycles after PD: 422.6 ns at 20 MHz, the
same within 0.2 ns at every corner (C4). The bias reaches 90 % of its final current 19.1 to 34.1 ns after BIAS_EN
and a sense node resolves 18.2 to 29.0 ns after its word line (C4).

**Awake with TRIM valid (RC8).** BIAS_EN, the word lines and SAE are off and the sequencer's clock gate is closed,
so the macro draws leakage only ("Awake and idle"). PD falling while TRIM is valid starts no read; two edges bring
PD's synchroniser round, then the gate closes again.

**PD rising** takes effect at once, with or without the clock: BIAS_EN, the word line and SAE fall with PD (at most
2.0 ns from PD at the pin to any read or program output at the slow Liberty corner, FL2), and the read engine is
cleared. A read cut before the falling edge that decides the copy is never marked valid: TRIM and READY keep their
last whole word. A copy decided at that edge completes in the next high phase. TRIM is always the whole old or the
whole new word, and READY is high only beside the new one (DR4).

**VDD absent (VDD_OK, DR6).** The sequencer runs on VCC alone; VDD reaches it as VDD_OK, the supply keeper's
VDD-good in the core domain (high once VCC is up, VDD is above the keeper's release and KEEP_H has let go of the
word lines; a Schmitt stage of 5 V gates, so its edge is clean however slowly VDD moves). VDD_OK low clears the
read engine at once, as PD high does, and keeps BIAS_EN low; a read starts only after VDD_OK has met a clock
edge. A wake with PD low while VDD ramps up therefore reads once VDD is up, and READY never stands beside a TRIM
that differs from the array (`wake_vdd`, "Power-up"). The keeper's release on a slow rise is 2.51 V (tt), 2.88 V
(ss), 2.01 V (ff), 2.06 V (sf), 2.83 V (fs) (K2); on a 1 us rise VDD_OK waits for the end of the ramp.

**Program mode (DR3, DR8).** With PD and PROG high (PROG synchronised in two flops), the sequencer enters program
mode. PROG_EN rises ENTRY_CYC = 2 whole cycles after the entry edge, so at least two cycles after the read path
went off, which PD high does at once. READY clears half a cycle before PROG_EN rises, and TRIM holds, so the next
wake reads the new pattern. While PROG_EN is high, PWE raises WLEN[PA] and PGM = PDIN, registered on CLK's rising
edge (PA, PDIN and PWE are synchronous inputs). PROG or PD falling ends program mode at once, without the clock:
PROG_EN, PGM and the program word line fall with the raw input. The sequencer then leaves program mode when the
clock runs (two edges of synchroniser), and the read path stays off for EXIT_CYC = 2 more cycles.

**What the clock must do in each mode change.** The clock gate (the kit's integrated clock gate, rtl/rpsw_cg.sv)
stops the sequencer's registers whenever nothing below needs them; CLK then drives that one cell.

| mode change | takes effect without the clock | needs the clock |
|---|---|---|
| PD falls, TRIM not valid (wake) | BIAS_EN rises | the read, until READY: 8.5 cycles at most; a clock stopped in a read holds the read where it is, bias and word line on |
| PD falls, TRIM valid | nothing | two edges for PD's synchroniser, then the gate closes |
| PD rises | read path off, the read cut short | a copy already decided: the next high phase |
| VDD_OK falls | read path off, the read cut short (as PD rising) | a copy already decided: the next high phase |
| VDD_OK rises, PD low, TRIM not valid | BIAS_EN rises | one edge for VDD_OK, then the read as on PD falling |
| PROG rises with PD high | nothing | two edges of synchroniser, the entry edge and two cycles until PROG_EN |
| PROG or PD falls in program mode | PROG_EN, PGM and the word line off | two edges of synchroniser and two cycles of exit hold before a read may start |
| RST_N low | every register and TRIM cleared | one clock period while RST_N is low, so that the staging latches' clock gates start closed; they are never seen outside, but a simulation that never runs the clock can leave them at a latch's balance point |

The logic bench (tests/logic) checks each of these on the RTL and the routed netlist: PD raised in every cycle of a
read, PROG or PD dropped in every cycle of program mode, each with the clock stopped low for 2 us, and VDD_OK low
with PD low and dropped in every cycle of a read: the read and program outputs off within 10 ns, TRIM and READY
held, READY only beside the whole pattern, and the next wake right (`logic`, C3).

![wake-up](wake_timing.png)

## Currents

| figure | limit | value | mark, run |
|---|---|---|---|
| active read, mean of all supplies from PD falling to READY, every cell programmed | <= 400 uA at tt | 262.5 uA (tt) | extracted, sequencer routed on the kit's cells, C4 |
| of it, the sequencer | (30 uA budget) | 26.5 uA (tt) | same |
| awake and idle, TRIM valid | <= 10 uA (project row) | 1.913 uA (ff) | same |
| power-down | <= 10 uA | 1.877 uA (ff) | same |

## Curves

Generated by docs/plots.py (`make plots`) from C4's two sign-off runs (wake-up, I/O, ESD at tt; program drop at
every corner); each PNG names its run folder, its run, the tree it was drawn on and the run's date. The
program-drop curve is the drawn core alone (its own budget of 180 mV drawn too); the whole macro adds nothing
measurable at 3.2 mA (132.3 mV at sf against 132.4 mV for the core, C4). The I/O and ESD curves are the pad switch
alone, as their tables.

![program drop against load current](prog_drop.png)

![I/O sweep](io_sweep.png)

![ESD pad and rail](esd_pad_rail.png)

## Layout

The pad-switch core, 149.4 x 100 um (layout/padsw_core.tcl, picture by layout/png.py), and the routed sequencer,
100 x 100 um (flow/run.sh, picture by layout/png.py --routed). The ESD clamp and the read path are not drawn yet.

![pad-switch core](padsw_core_layout.png) ![sequencer](rpsw_seq_layout.png)
