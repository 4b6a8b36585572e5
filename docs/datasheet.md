# runpadswitch: datasheet

A 32-bit one-time-programmable trim macro for a power-management chip, SKY130 with 5 V devices (g5v0d10v5).
The chip's VPP pin is both the programming supply and an ordinary input; the pad switch makes that safe, and the
read path loads the 32 bits at wake-up. Limits are the specification's ("runpadswitch: specification", section 1).

**How each figure is marked.** *extracted*: the whole macro in ngspice with the pad-switch core as its extracted
layout (capacitance) and every other block on its schematic, the sequencer as RTL through d_cosim, or as its
routed gate-level netlist on the kit's cells where its current counts (`pd`, `active`, `seq`); *schematic*: the
same with the core on its schematic too; *model*: the real-number SystemVerilog model (model/rpsw_model.sv) with
the corner's parameters from its block decks; *core*: the drawn core alone, extracted. Every figure names its run:

- **S6**: `signoff run signoff/runpadswitch.toml` on the tree committed as 5068756, 2026-12-23 06:59 UTC onwards
  (report in build/signoff/runpadswitch/, not committed). Worst of the five corners tt, ss, ff, sf, fs unless a
  corner is named. The corners: tt (VDD 3.3 V, VCC 1.8 V, 27 C), ss (3.0 V, 1.62 V, -40 C), ff (3.6 V, 1.98 V,
  125 C), sf (fast NMOS, slow PMOS; 3.0 V, 1.98 V, 125 C), fs (slow NMOS, fast PMOS; 3.6 V, 1.62 V, -40 C).
- **G0**: `signoff sim signoff/runpadswitch.toml pd --corner ff` and `active --corner tt`, one at a time, 2026-12-23
  about 06:20 to 06:50 UTC, on the tree that became 5068756 but with the second flow run's routed netlist (before
  the clock ran in reset; decap cells in): the only runs of `pd` and `active` with the routed sequencer that
  finished. S6, S6b (the same two benches on f9ddd61's tree, stopped after 33 minutes) and CI ran out of time on
  them (signoff/pending).
- **W7**: `signoff sim signoff/runpadswitch.toml wake` at the five corners on f9ddd61's tree (the sense latch's
  master input gate at L = 0.15; see docs/failures.md), for the thin-oxide span.
- **P2**: `signoff run signoff/padsw_core.toml`, 2026-12-23 07:38 UTC, on f9ddd61's tree (the drawn core alone).
- **S4**: the schematic sign-off run, 2026-12-23 01:15 UTC, a1bd993.
- **C1**: CI's `signoff run signoff/runpadswitch.toml` on a fresh clone of 2650c43 (the clamp's first stage ratioed and
  R1 of the bias at a characterised width, 7b3f1bc), 2026-12-23 15:05 to 16:20 UTC, SIGNOFF OPEN (37 of 41 rows met; pd and active past their time): the ESD rows. The wake-up time and the thin-oxide
  span read the same as in W7 at every corner (397.44 ns; 2.090 V at ff). Other rows are quoted from S6, before that
  change; B1 found the bias change moves the reference current and the sense margins by under 0.3 % and 0.2 points.
- **B1**: the clamp's on-time and VPP rise without VDD (`esd_ontime`, `ramp_novdd`, record benches) on 7b3f1bc's
  tree, named in docs/review.md.
- **E3**, **Q2**, **FL1**: the ESD and power-sequencing records and the flow run, named in docs/review.md and
  docs/flow.md.

## Pinout and supplies

| pin | domain | direction | function |
|---|---|---|---|
| VPP | pad, 0 to 5.4 V | supply / input | programming supply at 1.5 x VDD; an ordinary input otherwise; ESD-protected by the clamp |
| VDD | 3.0 to 3.6 V | supply | bias, sense front end, program drivers, pull-up to the OTP rail |
| VCC | 1.62 to 1.98 V | supply | sense latches, sequencer, level-shifter inputs |
| VSS | 0 V | ground | |
| VOTP | VDD or VPP | output (rail) | the OTP array's rail |
| WL[3:0] | H (max of VPP, VDD) | output | word lines, one-hot, one byte each |
| BL[7:0] | VDD | inout | bit lines: sensed in a read, pulled low to program, held at VDD when not selected in program mode |
| CLK | VCC | input | 20 MHz clock of the sequencer |
| RST_N | VCC | input | asynchronous reset, low; the clock must run while it is low |
| PD | VCC | input | power-down, high; a read starts whenever PD is low and the data are not valid |
| PROG | VCC | input | program-mode request (with PD high) |
| PA[1:0], PDIN[7:0], PWE | VCC | input | byte, bits and pulse to program; sampled on CLK rising |
| TRIM[31:0] | VCC | output | the trim word, bit 8k+i = cell (WLk, BLi); held through power-down |
| READY | VCC | output | TRIM valid; cleared as program mode begins |

## Read mode (PD low)

| figure | limit | value | mark, run |
|---|---|---|---|
| wake-up, PD falling to READY with 32 bits latched and correct, 20 MHz, worst PD phase, VPP 0 and 5.4 V | <= 500 ns | 397.4 ns at every corner | extracted, S6 |
| bits wrong after wake-up | 0 | 0 | extracted, S6 |
| read column, 30 mismatch seeds at ss: bits wrong | 0 | 0 | schematic (the column holds no part of the core), S6 |
| largest voltage across a thin-oxide device, four wakes | <= 1.98 V | 2.090 V (ff), 2.089 V (sf): missed, open after three attempts; 1.917 V (tt), 1.829 V (ss), 1.777 V (fs) | extracted, W7 |
| stretch: wake-up | <= 250 ns | 397.4 ns: missed (BIAS_WAIT and one byte a cycle set it; see "Wake-up timing") | extracted, S6 |
| OTP rail in read, 200 uA load | | VDD less 8 mV (3.292 V at tt) | model, S6 (model bench) |
| 2 ns VPP edges during a read: rail from VDD | <= 100 mV (project row) | 82.8 mV (sf) | extracted, S6 |
| 2 ns VPP edges during a read: bits wrong | 0 | 0 | extracted, S6 |
| smallest sense margin at a strobe (share of the 10 uA cell) | >= 20 % (DR13) | 21.0 % (ss) | extracted, S6 |
| sense amplifiers' trip margin / sigma over mean, 30 seeds | >= 20 % / <= 1/4.5 | 21.2 % (ss) / 0.161 (ss), 0.147 (ff) | schematic, S6 |
| bias enable to slowest sense node resolved: model against transistors | <= 15 % | 9.3 % (ss); 0.7 to 5.9 % elsewhere | model, S6 |

## Power-down (PD high, VPP held at VDD, clock running)

| figure | limit | value | mark, run |
|---|---|---|---|
| current of all supplies, sum of magnitudes | <= 10 uA | 1.71 uA at ff (design run G0; not measured in S6, S6b or CI: see signoff/pending) | extracted, sequencer routed on the kit's cells, G0 |
| of it, the sequencer from VCC (clock gated) | (3.6 uA budget) | 0.82 uA at ff (G0) | same |
| OTP rail | | VDD less the pull-up's drop at the load (model: 3.292 V at tt, 200 uA); TRIM and READY hold | model, S6 |
| cells changed | 0 | 0 | extracted, S6 |

## Program mode (PROG and PD high; VPP = 1.5 x VDD)

| figure | limit | value | mark, run |
|---|---|---|---|
| VPP to rail drop, 3.2 mA drawn from the rail by programming cells | <= 250 mV | 132.3 mV (sf); 73.9 mV (fs) to 110.4 mV (ff) elsewhere | extracted, S6 |
| the drawn core alone at 3.2 mA (its own budget) | <= 180 mV | 132.4 mV (sf) | core, P2 |
| the same from the model's pass-pair resistance | | 132.4 mV (sf), 96.5 mV (tt) | model, S6 |
| largest VOTP - BL on an unselected cell with its word line at 4 V or more | <= 2.0 V (project row) | 1.80 V (ff, fs: VPP - VDD) | extracted, S6 |
| rail back at VDD after program mode, PD still high | <= 100 mV (project row) | 0.005 mV | extracted, S6 |
| pattern written into a blank array and read back without reset: bits wrong / READY stale | 0 / 0 | 0 / 0 | extracted, S6 |

## I/O mode (VPP an input)

| figure | limit | value | mark, run |
|---|---|---|---|
| VPP swept 0 to 5.4 V and back: rail from VDD | <= 100 mV | 16.0 mV (sf) | extracted, S6 |
| the same on 2 ns edges | | 55.4 mV (sf) | extracted, S6 |
| VPP ramp 0 to 5.4 V in 10 us, VDD on: clamp current | <= 100 uA | 1.59 uA (sf) | extracted, S6 |
| clamp leakage at VPP = 5.4 V | | 1.59 uA (sf), 0.75 uA (ff), 2.2 nA (tt) | model, S6 |

## ESD (VDD and VCC floating, 100 pF through 1.5 kohm into VPP, 10 ns rise)

| figure | limit | value | mark, run |
|---|---|---|---|
| 1 kV (0.67 A): pad | <= 9 V | 6.03 V (fs) | extracted, C1 |
| 1 kV: OTP rail | <= 1.0 V | 0.31 V (ff) | extracted, C1 |
| stretch: 2 kV (1.33 A): pad / rail | <= 9 V / 1.0 V | 6.90 V (sf) / 0.41 V (ff): met; the detector holds the whole 3 us at every corner | extracted, C1 |
| crossed resistor and capacitor corners, 0.5 to 2 kV, -40 and 125 C: pad / rail | | at most 6.95 V / 0.40 V; detector holds through 3 us in all 16 cases (before the detector's first stage was ratioed in 7b3f1bc; not run again) | extracted, E3 |

An estimate without snapback (the specification's). A VPP rise without VDD of 50 us or slower leaves the clamp off at
the five corners, 70 us at 125 C with resistors and capacitors high; faster rises fire it, as an ESD event does (DR12;
`ramp_novdd`, schematic clamp, B1). With VPP held at 5.5 V after a 10 ns edge the clamp stays on 2.22 to 3.83 us
(`esd_ontime`, B1).

## Power-up (supplies in any order)

| figure | value | mark, run |
|---|---|---|
| cells programmed in six supply orders, 1 us and 1 ms ramps, ss and ff | 0 in 24 cases | extracted, Q2 (the sequencer's outputs as stand-in buffers) |
| word lines while VCC is absent, 1 ms ramps | at most 0.24 V | extracted, Q2 |
| word lines while VCC is absent, VPP first in 1 us | up to 0.96 V (ss), 1.25 V (ff); 1.53 V at ff with the routed sequencer held in reset (one case, order 4) | extracted, Q2; the one case by hand on 5068756's tree |

The keeper holds the pass pair, word lines and bias off while VCC or VDD is missing; DR6 asks word lines under
0.3 V while VCC is absent, which the fast (1 us) VPP-first order misses (signoff/pending, dr6_wordline_vcc_absent).

## Wake-up timing

PD falls; BIAS_EN follows at once (asynchronously, through its level shifter), while PD is synchronised in two
flops. One BIAS_WAIT cycle later WL0 rises; each next edge strobes the byte on the raised word line (SAE, half a
cycle) and raises the next; the byte enters its staging latches in that high phase; in the low phase after byte
3's strobe TRIM's latches take all four bytes, and READY rises at the next edge. At the worst PD phase (just after
a rising edge) that is eight edges: 397.4 ns at 20 MHz at every corner (S6). The bias reaches 90 % of its final
current 18.9 to 34.1 ns after BIAS_EN and a sense node resolves 18.1 to 28.8 ns after its word line (S6).

![wake-up](wake_timing.png)

## Currents

| figure | limit | value | mark, run |
|---|---|---|---|
| active read, mean of all supplies from PD falling to READY, every cell programmed | <= 400 uA at tt | 266.1 uA (tt) | extracted, sequencer routed, G0 |
| of it, the sequencer | (30 uA budget) | 24.8 uA (tt) | same |
| power-down | <= 10 uA | 1.71 uA at ff (design run G0; not measured in S6, S6b or CI: see signoff/pending) | as above |

## Curves

Generated by docs/plots.py (`make plots`) from S6 (wake-up, I/O, ESD, at tt) and P2 (program drop, every corner);
each PNG names its run folder, its run, the tree it was drawn on and the run's date. The program-drop curve is the
drawn core alone (its own budget of 180 mV drawn too); the whole macro adds nothing measurable at 3.2 mA (132.3 mV
at sf in S6 against 132.4 mV for the core).

![program drop against load current](prog_drop.png)

![I/O sweep](io_sweep.png)

![ESD pad and rail](esd_pad_rail.png)

## Layout

The pad-switch core, 149.4 x 100 um (layout/padsw_core.tcl, picture by layout/png.py), and the routed sequencer,
100 x 100 um (flow/run.sh, picture by layout/png.py --routed). The ESD clamp and the read path are not drawn yet.

![pad-switch core](padsw_core_layout.png) ![sequencer](rpsw_seq_layout.png)
