# Review table

The findings of the design review of the architecture (DR1 to DR15, "runpadswitch: design review of the
architecture"), the cases of its second review, and the findings of the review of the first cut (RC1 to RC7, same
document, section "Review of the first cut") and of the review of the macro as built (RC8 to RC12, same document),
each with the bench or test that shows it closed, or marked open with the part of the work that will close it.
Every figure names its run:

- **S4** (the fourth whole sign-off run, after the review of the first cut): `signoff run
  signoff/runpadswitch.toml`, 2026-12-23 01:15 to 01:22 UTC, on commit a1bd993 (report in
  build/signoff/runpadswitch/, not committed). Verdict SIGNOFF FAIL, for one item only: the new row wake_thin_oxide,
  missed at ff and sf, was not yet in signoff/pending (it is now, with its figures); every other failing item was
  listed. All five corners unless a row says otherwise; `column_mc` rows with samples are its 30 seeds at ss (and
  at ff for column_trip_sigma). Every figure is on the schematic: nothing is drawn or extracted yet.
- **M2**: `make mismatch` (`column_mc`, 30 seeds at ss and at ff), 2026-12-23 01:38 UTC on a1bd993, recorded in
  runs/mismatch.txt.
- **E2**: `make esd-sweep` (16 plain ngspice runs of `esd`: 0.5, 1, 1.5, 2 kV; res high with cap low and res low
  with cap high; typical devices; -40 and 125 C), 2026-12-23 01:41 UTC on a1bd993, recorded in runs/esd_sweep.txt.
- **Q1**: `make seq` (`seq`: six supply orders up and down, 1 us and 1 ms ramps, ss and ff), 2026-12-23 01:43 UTC on 3ead7c5, recorded
  in runs/seq.txt.
- **S5**: `signoff run signoff/runpadswitch.toml`, 2026-12-23 03:32 to 03:41 UTC, on the tree committed as
  d4a44ac, with the pad-switch core extracted from its drawn layout (every other block on its schematic). Verdict
  SIGNOFF OPEN. Figures named S5 are extracted; those named S4 are schematic.
- **P1**: `signoff run signoff/padsw_core.toml` (the drawn core alone: DRC, LVS, extraction, its own row, the
  planted layout fault), 2026-12-23 03:45 UTC on d4a44ac. Verdict SIGNOFF PASS.
- **E3**: `make esd-sweep` as E2, with the extracted core, 2026-12-23 03:54 UTC on d4a44ac, recorded in
  runs/esd_sweep.txt (E2's record is replaced).
- **Q2**: `make seq` as Q1, with the extracted core, 2026-12-23 04:04 UTC on d4a44ac, recorded in runs/seq.txt
  (Q1's record is replaced).
- **S6**: `signoff run signoff/runpadswitch.toml`, 2026-12-23 06:59 to 07:37 UTC, on 5068756 (the lean sequencer,
  the model, the flow, the routed sequencer in `pd` and `active`). Verdict SIGNOFF FAIL: `pd` and `active` ran out
  of their 30 minutes (the routed sequencer's set-up in ngspice, six such decks at once), and the planted model
  fault made the model bench stop at fs instead of printing a figure; both are mended in f9ddd61 (60 minutes; an
  unresolved node counts at the window's end). Every other row as listed below.
- **G0**: `signoff sim signoff/runpadswitch.toml pd --corner ff` and `active --corner tt`, one at a time, about
  06:20 to 06:50 UTC, on the tree that became 5068756 with the second flow run's routed netlist (decap cells in,
  before the clock ran in reset): pd at ff 1.71 uA (VDD 0.36, VCC 0.84, VPP 0.51; the sequencer 0.82 uA), active
  at tt 266.1 uA (the sequencer 24.8 uA); 14.5 and 3 minutes. **S6b**: the same two benches at every corner on
  f9ddd61's tree, six at once, stopped unfinished after 33 minutes.
- **W7**: `signoff sim signoff/runpadswitch.toml wake` at the five corners, 2026-12-23 07:33 UTC, on f9ddd61's tree
  (the sense latch's master input gate back at L = 0.15).
- **P2**: `signoff run signoff/padsw_core.toml`, 2026-12-23 07:38 UTC, on f9ddd61's tree: SIGNOFF PASS (core drop
  73.9 to 132.4 mV, worst at sf, as P1).
- **FL1**: the flow run of `make build` on 5068756 (docs/flow.md).
- **H1**: `signoff sim records/runpadswitch.toml chk_senselatch_hold` and `chk_senselatch_hold_col`, one corner at a
  time at the five corners, 2026-12-23, on 294efcc's tree (find_senselatch_hold; schematic: neither bench holds
  the drawn core).
- **K1**: `signoff sim records/runpadswitch.toml chk_lvlshift_keep --at vppm=0,1` and `chk_supkeep_pk --at vddp=3.0,2.7`,
  one corner at a time at the five corners, 2026-12-23 before 13:00 UTC, on 98b81d4's tree with the two record
  benches of 3e50156 (the drawn core extracted).
- **B1**: `signoff sim records/runpadswitch.toml esd_ontime` (five corners, each at -40, 27 and 125 C, and the
  records' crossed corners sf_rclow and fs_rchigh) and `ramp_novdd`, and `signoff sim signoff/runpadswitch.toml`
  esd, ramp, io (five corners), io_read (tt), wake (five corners), model (tt), column_mc (ss, 5 seeds), before and
  after the clamp's and the bias's change, 2026-12-23 12:30 to 13:05 UTC; the clamp's figures are in
  runs/esd_ontime.txt (7b3f1bc).
- **T1**: the `active` deck of `signoff sim signoff/runpadswitch.toml active --corner tt` (98b81d4's tree) run in
  ngspice by hand with its analysis stopped every 25 ns (`rusage`), once more with every node saved to 322 ns,
  once with Gear integration, and the routed sequencer alone for 600 ns with the same clock, 2026-12-23 12:10
  to 14:30 UTC: the profile quoted in signoff/pending for pd and active.
- **S7**: `signoff run signoff/runpadswitch.toml`, 2026-12-24 00:33 to 00:52 UTC, on 2ff0e83 (the sequencer of
  5574d1a, the power decks without KLU). Verdict SIGNOFF FAIL: the new row seq_pd_current lacked the reason its deck
  needs (no VDD in it), so the clock-gate fault could not be judged, and `pd` at fs read 3.13 uA from a latch that
  the operating point had left at its balance point (docs/failures.md). Both mended in 9fb2084.
- **S8**: `signoff run signoff/runpadswitch.toml`, 2026-12-24 00:59 to 01:28 UTC, on 9fb2084. Verdict SIGNOFF OPEN:
  44 of 45 rows met, the one left (wake_thin_oxide) on signoff/pending; 4 of 4 planted faults caught. 29.0 minutes
  on 8 cores (spec 17.0, faults 12.0), 168 CPU minutes. Every figure with the pad-switch core extracted and the
  core-domain inputs through the kit's buffer (RC12).
- **P3**: `signoff run signoff/padsw_core.toml`, 2026-12-24 00:28 UTC, on 2ff0e83: SIGNOFF PASS, 11.5 s.
- **T2**: the decks of `signoff sim signoff/runpadswitch.toml pd`, `active`, `idle` and `seqpd` at tt (on 2ff0e83's
  tree, before the windows were cut to 10 periods), run by hand in their run folders with the sign-off's .spiceinit
  and ngspice's `rusage all`, the time vector counted by phase; `seqpd` at ss and tt with Gear, with the
  trapezoidal rule at a 1 ns largest step, and its operating point with every device's current (`show m : id`),
  2026-12-23 23:40 to 2026-12-24 00:20 UTC: the profile below and in docs/failures.md.
- **T3**: each of `pd`, `idle`, `seqpd` (five corners) and `active` (tt) on the final decks through `signoff sim`,
  four at a time on 8 cores, CPU time by /usr/bin/time, 2026-12-24 01:31 UTC onwards: the CPU minutes below.
- **C2**: CI (`bash .ci/run`) on a fresh clone of 1b1cf49 with an empty HOME, 2026-12-24 01:55 to 02:19 UTC: exit 0,
  padsw_core SIGNOFF PASS, runpadswitch SIGNOFF OPEN (44 of 45 rows, 4 of 4 faults); times below.
- **K2**: the record benches chk_lvlshift_keep (`--at vppm=0,1`) and chk_supkeep_pk (`--at vddp=3.0,2.7`) at the
  five corners, 2026-12-24 04:37 to 04:55 UTC, on the tree committed next as 009d0e5 (the drawn core extracted; run
  folders build/k2, not committed). **SL2**: chk_sae_load at ss and ff, 04:20 UTC, the same tree.
- **X1**: `signoff sim signoff/runpadswitch.toml wake`, `prog` and `writeread` at ff and `wake` at sf, 2026-12-24
  04:30 UTC, on the tree committed next as 009d0e5, before the co-simulation wrapper's load on VDD_OK (371cfb1), which
  none of them moves (VDD_OK stays high in them).
- **V1**: `signoff sim signoff/runpadswitch.toml wake_vdd --at tramp=1e-6,1e-3` at the five corners, 2026-12-24
  05:12 to 05:19 UTC, on the tree committed next as c3602c7 (build/v1, not committed).
- **R1**: `column_mc` samples 1 and 22 at ss (CI's seeds), their decks from a sign-off run on be59d25's tree rerun
  by hand with the IREF line and amplifier 0's PR saved, 2026-12-24 03:00 UTC.
- **FL3**: the flow run of `make build`, 2026-12-24 04:23 UTC, on the tree committed as 009d0e5 (docs/flow.md).
- **M3**: `make mismatch`, 2026-12-24 04:46 UTC on 009d0e5, recorded in runs/mismatch.txt (M2's record is
  replaced). **Q3**: `make seq SEQ_TRAMPS=1e-6` (the twelve 1 us cases), 2026-12-24 06:04 to 06:17 UTC on 73941be, recorded in
  runs/seq.txt (Q2's record is replaced).
- **C3**: CI (`bash .ci/run`) on a fresh clone of 59be286 with an empty HOME, 2026-12-24 05:32 to 06:12 UTC, with
  runs of mine beside it for part of the time: exit 2, padsw_core SIGNOFF PASS, runpadswitch SIGNOFF FAIL (pd at
  sf 52.0 uA, and the thin-oxide row's out_of_reach list, which takes record files); 40.3 minutes, 247 CPU
  minutes. **C4**: the same on 344404c, 06:16 to 06:51 UTC (below): exit 0. **C5**: the same on fc48b8b, 19:03 to
  20:18 UTC (below): exit 0.
- **FL2**: `make flow` on 58dd855's tree, 2026-12-23 23:57 UTC (docs/flow.md). **SL1**: `signoff sim
  records/runpadswitch.toml chk_sae_load` at the five corners, 2026-12-23 23:30 UTC (SAE's load). **H2**: `signoff
  sim records/runpadswitch.toml chk_senselatch_hold_col --at tsk=-0.25e-9` at the five corners, 2026-12-24 00:15
  UTC, 5574d1a's sequencer (the routed WLEN-to-SAE skew). **PS1**: `make pd-settle`, 2026-12-24 01:48 UTC on
  654b728, recorded in runs/pd_settle.txt.
- **S3, E1, M1** (first cut, 2026-12-22, on e88981f and 6815e4a): the runs the figures of the first cut came from;
  kept below only where a row was not run again.
- **F1**: block decks in the first cut's design folders (not kept in the project), 2026-12-22, five corners. These
  figures were read from those runs and have not been repeated by a project bench.

| # | finding | shown by | figures and run | status |
|---|---|---|---|---|
| DR1 | sense node must reach the core-supply latch | `wake` prints SN at the strobes, SN's highest value and the largest voltage across a thin-oxide device; `column_mc` prints SN at the strobes under mismatch | blank SN at the strobe >= 1.510 V, programmed SN <= 0.288 V, SN at most 2.008 V at sf (VCC 1.98 V) (S4, `wake`); under mismatch a blank SN down to 1.227 V at ss and a programmed SN up to 0.912 V at ff, every bit right (M2); thin-oxide span 1.925 V at tt, 2.084 V at ff, 2.087 V at sf (S4, wake_thin_oxide) | SN levels closed at the corners and under mismatch (bits right). Open: the thin-oxide rule at ff and sf (`runpadswitch:spec:wake_thin_oxide`, see RC2) |
| DR2 | wake timeline undercounted | `wake`, four wakes at both extreme PD phases and VPP 0 and 5.4 V, prints the wake time, bias 90 % time and the slowest word-line-to-SN time | t_wake 397.4 ns at every corner; bias 90 % 18.9 to 34.1 ns; word line to SN 18.1 to 28.8 ns (S4) | closed |
| DR3 | program mode could not select a cell | `prog` programs 0xFF into byte 1 and 0x5A into byte 2 through the cell path; `writeread` programs 0xA55A0FF0 byte by byte and reads it back | drop 82.5 to 141.0 mV with 3.2 mA drawn, worst at sf; writeread bit errors 0 (S4) | closed |
| DR4 | TRIM torn by a re-read or PD mid-read | logic bench raises PD in every cycle 0 to 10 of a read, early and late in the cycle, with the clock running on or stopped low for 2 us, around the real-number model, on the RTL and on the routed netlist; the copy is decided once, at the falling edge after byte 3's strobe, TRIM's latches take the four staging bytes in the next high phase and READY rises as they close | TRIM always the whole old or the whole new word, READY only beside the new one; 0 failures in 991 checks on the RTL and on the routed netlist (S8, `logic`) | closed |
| DR5 | fast VPP edges fire the clamp, turn P1 on | `io` (pad switch, 2 ns edges both ways after the sweep); `io_read` (whole macro, 2 ns edges both ways during a read) | edge rail deviation 26.7 to 45.2 mV (`io`) and 29.1 to 67.1 mV (`io_read`), clamp current at most 5.6 uA, bits right, no false program (S4); G1 at most 0.11 V with VDD at 2.5 V on 2 ns edges (F1) | closed |
| DR6 | VCC absent leaves the shifters undefined | supply keeper (supkeep) and the KEEP input of every level shifter; `make seq`: pad switch, read path and array, the routed sequencer held in reset, six supply orders up and down, ss and ff; since the rework also VDD_OK into the sequencer and `wake_vdd` | with 1 us ramps no cell programmed, the highest word line while VCC is under 0.8 V 0.171 V (ss) and 0.081 V (ff) (Q3; 0.96 and 1.25 V in Q2); the keeper's VDD threshold asserts at every corner (K2); a wake with PD low while VDD ramps reads right at every corner, 1 us and 1 ms (V1); the 1 ms cases of `seq` are not run again (Q2 read at most 0.24 V with them, before the rework) | 1 us word lines closed; open: the 1 ms record (`seq_1ms_slow`) and the release under 2.5 V at 125 C (`keeper_release_hot`) |
| DR7 | ESD: the OTP rail follows the pad before P2 turns off | `esd` prints min(C1 - VPP), max(VPP - G1) and the peak of VDD | rail at most 0.24 V at 1 kV and 0.33 V at 2 kV; C1 - VPP down to -1.02 V; VPP - G1 up to 5.17 V at 1 kV and 5.30 V at 2 kV; VDD peak at most 0.10 V at 1 kV (S4); rail at most 0.31 V over the crossed RC sweep (E2) | rail limit closed; G1 lags the pad by more than \|Vtp\| in the first nanoseconds (open, `esd_g1_lag`) |
| DR8 | program entry and exit race the read path | `prog` enters program mode with PD and PROG rising together in the middle of a read; logic bench checks the order | false programs 0 at every corner; charge back into VDD 0.19 to 0.51 pC at entry (S4); dead time 0.94 to 1.49 ns at entry, 4.0 to 9.4 ns at exit (F1); PROG_EN two cycles after the read path is off, read path off two cycles after PROG_EN falls (S4, `logic`) | closed. The exit charge (8.2 to 9.5 pC, S4) is mostly the rail capacitance returning from VPP to VDD, not shoot-through |
| DR9 | a reset while PD is low loses the trims | logic bench resets in every cycle 0 to 11 of a read with PD low | READY and the right pattern within 400 ns each time, RTL and routed netlist (S6, `logic`) | closed |
| DR10 | detector RC corners misjudged | `make esd-sweep`: 0.5, 1, 1.5, 2 kV, res high with cap low and res low with cap high, -40 and 125 C | pad at most 6.96 V and rail at most 0.31 V (2 kV, 125 C); the detector holds through the 3 us run in all 16 cases (source at most 0.63 V at 3 us) (E2) | closed. The sweep (typical devices) was made before the detector's first stage was ratioed and is not run again; the on-time with VPP held, at the five corners and at the records' crossed corners sf_rclow and fs_rchigh, is 2.22 to 3.83 us with N2A 0.42/8, against 598 to 1415 ns with N2A 1/0.5, whose trip followed its threshold (B1, runs/esd_ontime.txt) |
| DR11 | the sequencer's power-down current was not counted | clock gate in the sequencer (rpsw_cg, the kit's dlclkp in synthesis, so CLK drives that cell alone); `pd`, `active` and `idle` run the routed netlist on the kit's cell SPICE and print its VCC current apart (i_seq_ua); `seqpd` runs it alone in power-down with the clock running, against the 3.6 uA budget (row seq_pd_current); planted fault clock_gate_removed (the registers on CLK straight, the flow run again) | the sequencer in pd 0.139 (tt) to 0.989 uA (ss), 0.765 uA at ff; alone 0.127 to 0.991 uA (S8); the fault reads 13.7 to 22.7 uA and fails seq_pd_current at every corner (S8, faults) | closed |
| DR12 | ESD clamp lets go while the source still holds tens of volts | `esd` runs 3 us, prints the detector's release time and the source voltage then | at 1 kV the detector does not release within 3 us at any corner; at 2 kV ff it releases at 1160 ns with 1.6 V left (S4); no release within 3 us in the crossed sweep (E2); a 1 us VPP rise without VDD fires the clamp, a 1 ms one does not (Q1); with the ratioed first stage the detector holds the whole 3 us at 1 and 2 kV at every corner, and a rise of 50 us or slower without VDD leaves the clamp off at the five corners, 70 us at 125 C with res and cap high (B1, `ramp_novdd`) | closed |
| DR13 | untrimmed reference too close to the programmed cell | `wake` prints the smallest margin at every corner; `column_mc` prints the reference margin and, since RC3, each amplifier's trip margin, at every corner and under 30 seeds at ss and ff | reference margin 21.0 to 38.6 % at the corners (S4, `wake`); trip margin 21.2 to 40.8 % at the corners (S4, column_trip_margin); under 30 seeds: reference margin down to 18.9 % (ss) and 22.1 % (ff), trip margin down to 14.7 % (ss) and 21.1 % (ff), 0 bit errors, sigma / mean of one amplifier's trip margin 0.126 (ss) and 0.107 (ff) against 1 / 4.5 (M3, the all-5 V latch; M2 before it: 18.5 and 21.9 %, 14.7 and 16.7 %, 0.161 and 0.147) | bits and the 4.5-sigma spread closed; open: 20 % under mismatch (`sense_margin_mismatch`) |
| DR14 | pd and active measured the wrong quantity | `pd` settles 5 us from a reset in power-down with the clock held, then averages 10 whole periods with it running; `pd`, `active`, `idle` print each supply and the sum of magnitudes; the settling checked once against 1 ms at ff (make pd-settle) | pd 1.650 uA at ff (VDD 0.356, VCC 0.781, VPP 0.513 uA); active 263.5 uA at tt (VDD 166.6, VCC 96.8 uA) (S8); pd at ff 1.650 uA after 5 us and 1.648 uA after 1 ms, both with 10-period windows (PS1) | closed |
| DR15 | sf and fs meant the reverse | corners as the locked limits file sets them; `prog` worst at sf | drop 141.0 mV at sf, the largest (S4) | closed |

## Second review of the plan

Six cases, found by reading the plan and the specification. Each is kept as a row or a test of the project.

| case | what | outcome | shown by |
|---|---|---|---|
| 1 | entering power-down during the last byte could latch a byte read with the bias off and mark it valid | fixed: BIAS_EN = (not PD and not program) or BUSY, where the register BUSY stays high from the start of a read until its copy or abort is complete | logic bench, PD raised in every cycle of a read (S4, `logic`); `prog` enters PD in the middle of a read on transistors |
| 2 | after programming, the old trims stayed valid with READY high | fixed: the valid flag and READY clear when PROG_EN rises; TRIM holds | `writeread` now reads the blank array first, programs, and wakes without a reset: rows writeread_bits and writeread_ready_stale, 0 at every corner (S4) |
| 3 | the clock was gated in the state where program mode starts and ends | fixed: the clock stops only when PD (synchronised) is high, PROG and PROG_EN are low and every count has ended; PD falling or PROG rising releases it at once | logic bench clock-gating cases (S4, `logic`); rows prog_exit_rail and writeread_exit_rail: the rail is at VDD after program exit with PD still high, at most 0.005 mV off (S4) |
| 4 | programming could fail while every row passed | fixed: rows of the project's own configuration read writeread.bit_errors, false_programs in every macro bench, and the rail current while the drop is measured (prog_rail_current, at least 3.2 mA) | S4: 3.2 mA at every corner; the row caught a wrong measuring window while the bench was being written |
| 5 | the supply-current rows leave out the sequencer | fixed: `pd`, `active` and the record bench `seq` run the sequencer's routed gate-level netlist on the kit's cell SPICE at the bench's corner; d_cosim stays where only function counts | rows pd_current and active_current with the sequencer's current in them (G0) |
| 6 | the wake bench missed the hardest PD phase and VPP level | fixed: `wake` runs both extreme PD phases at VPP 0 and 5.4 V; `column_mc` runs at the shortest bias time (first word line 100 ns after BIAS_EN) with H = 5.4 V; `io_read` checks the bits while VPP jumps | rows wake_time, wake_bits, column_mismatch_bits, column_bits, io_read_bits (S4) |

## Review of the first cut

Seven findings (RC1 to RC7), found by reading the first cut's netlists, device lists, benches and RTL, with short
runs on copies. Each is kept as a row, a record or an open item of the project.

| # | finding | fix | shown by | figures and run | status |
|---|---|---|---|---|---|
| RC1 | unselected bit lines float in program mode: a blank cell beside a programmed one keeps nearly 4 V | program inhibit in progdrv: MPH1 (gate PMB, program mode, from a new PROG_EN shifter to VDD) over MPH2 (gate EN) holds every bit line not being programmed at VDD | `prog` (0xFF into byte 1, then 0x5A into byte 2) and `writeread` print the largest VOTP - BL on an unselected cell while its word line is at 4 V or more in program mode, with blank cells at 10 nA on the odd bit lines and 1 uA on the even ones; rows prog_unselected_stress and writeread_unselected_stress (at most 2.0 V); planted fault inhibit_wrong_phase | 1.50 to 1.80 V at every corner, that is VPP - VDD, for the 10 nA and the 1 uA cells alike (S4); the planted fault fails prog_unselected_stress (S4, faults; 5.45 V at ff in a design run, docs/failures.md) | closed |
| RC2 | a thin-oxide device sees 2.16 V at every wake at ff | SN's and PR's devices in 5 V oxide (load pair MPR/MPL 4/4); the SN hold MNS weak (0.42/2); in the fourth attempt every core-supply device of the macro's own cells in 5 V oxide (the sense latch, a master-slave latch with balanced clock charge; the shifters' input inverters); the four attempts in docs/failures.md | rows wake_thin_oxide, prog_thin_oxide and writeread_thin_oxide (benches/thin.inc, RC10) | before the fourth: 2.091 V at ff and 2.088 V at sf (S8); after it 1.983 V at ff and sf (X1; C3 below), what is left being the latch's Q at the sequencer's input, 3.2 mV over VCC on its own edge | open at ff and sf after four attempts: at those corners VCC is the rule's 1.98 V, and every node that a CMOS stage drives overshoots its rail by its own edge |
| RC3 | the sense margin under mismatch left out the comparator | `column_mc` finds each amplifier's trip current (a test current into BL, 0 to 12 uA and back in 1 us each way, the mean of the two crossings of the latch's input inverter) | rows column_trip_margin (at least 20 % at every corner) and column_trip_sigma (sigma / mean of amplifier 0's trip margin over 30 seeds at ss and ff, at most 1 / 4.5); `make mismatch` | trip margin 21.2 to 40.8 % at the corners; sigma / mean 0.161 at ss and 0.147 at ff, so the mean lies 6.2 and 6.8 sigma from the nearer cell level; the smallest trip margin in 240 amplifiers 14.7 % at ss (S4, M2). A run with a 4 us ramp moved the trip current at tt by 0.04 uA (design run, not kept) | closed; 20 % under mismatch stays open with DR13 |
| RC4 | leaf schematics were written from device lists | each leaf redrawn in xschem with wires, signal flow left to right, supplies at the top, VSS at the bottom, reasons beside the devices; tools/schematics and its CI check removed | reading; each redrawn cell's netlist compared with the grid schematic's (ports, devices, terminals, sizes) | 0 differences in all ten cells (the eight unchanged cells against e012b7b's; senseamp and progdrv against netlists of their new device lists, senseamp once more at its final sizes) | closed |
| RC5 | the ESD rows could not be judged as locked | the locked rows carry their reason; make esd-check and its CI step removed | `signoff run` judges esd_pad, esd_rail and the 2 kV stretch rows | pad 5.26 to 6.23 V and rail 0.13 to 0.24 V at 1 kV; 6.81 V and 0.33 V at 2 kV (S4) | closed |
| RC6 | three budgets of the plan were infeasible | architecture, section 5: corrections 1 to 3 | correction 1 (well selector): `io` sweeps through the zone where the pair is off and `io_read` reads there on 2 ns edges; correction 2 (keeper window 0.8 to 1.5 V): keeper trip 0.88 to 1.25 V (F1) and `make seq`; correction 3 (per-block currents): the `pd` and `active` totals | rail 7.8 to 16.6 mV from VDD over the sweep, 67.1 mV at most on the edges, bits right (S4); keeper inside the window (F1, not repeated by a project bench); pd at most 5.55 uA, active 241.4 uA at tt (S4) | the pending rows wellsel_tracking, supkeep_vcc_threshold, bias_off_current and sense_amp_current are removed: each figure now holds against its corrected budget |
| RC7 | power-down at ff 125 C is at risk once the sequencer counts | lean logic (staging bytes and TRIM as latches loaded by gated clocks, the kit's clock gate; 198 cells out of synthesis against 305); the core-domain analog leakage cut (the sense latches' thin devices at L = 0.5: they drew 6.08 of the 6.96 uA at ff) | `pd` with the routed sequencer on the kit's cells, every corner | pd at most 1.650 uA (ff), of which the sequencer 0.765 uA (S8), against 6.96 uA without the sequencer before (S5); the Liberty estimate of the first cut's sequencer was 2.6 uA at 100 C | closed |

Found while the leaf schematics were drawn (notes on cells that the drawing left unchanged), each settled by a run
since:
- the level shifter's contention when KEEP and IN are high together (`find_lvlshift_keep_contention`; K1): real.
  With VCC up, an input high and VDD under the keeper's release, a shifter on H drew 316 to 454 uA from H at VPP
  5.4 V, its outputs held low. Fixed (below, "The keeper and the shifters reworked"): 16.6 nA at most (K2).
- the keeper's PK conducting whenever H exceeds VDD + |Vtp| (`find_supkeep_pk_current`; K1): real, 0.77 to 1.62 uA
  in program mode against the 0.5 uA budget. Fixed: 0.14 to 0.32 uA (K2).
- found by the same run: KEEP_D never asserted at ff and sf, 125 C (`find_supkeep_keepd_hot`). Fixed: KEEP_D
  asserts at every corner (K2); its release at 125 C stays under DR6's 2.5 V (`keeper_release_hot`, open).
- the clamp's on-time following the NMOS threshold (`find_esdclamp_ontime_vth`; B1): real, fixed. With N2A 1/0.5
  the on-time with VPP held at 5.5 V was 598 ns (sf, res and cap low, 125 C) to 1415 ns (fs, res and cap high, -40 C), its
  shortest under the architecture's 0.8 us; N2A is now 0.42/8, ratioed against P3A, so the first stage trips at 2.44 to 2.72 V and the on-time is
  2.22 to 3.83 us. The detector holds the whole 3 us of `esd` at 1 and 2 kV at every corner; ramp and io
  unchanged; the fastest VPP rise without VDD that leaves the clamp off moved from 30 to 50 us (70 us at 125 C with res
  and cap high).
- the bias resistor's width outside the kit's characterised set (`find_bias_r1_width`; B1): fixed. R1 is
  res_high_po_1p41, L = 47 um, the same 11.1 kohm; the reference and the margins move by under 0.3 % and 0.2 points.
- the sense latch's hold at the SAE edge (`find_senselatch_hold`; H1): not a problem, below.

Two notes were only text and are mended in the sheets: the pull-up's C1 load (about 2.5 pF, not 2) and its rail
capacitor (about 3.6 pF, not 4).

The sense latch's hold at SAE's rising edge (`find_senselatch_hold`; H1). CKB is SAE through one local inverter, so
the master's NMOS input gate stays on for that delay after SAE rises. One latch with SAE from the sequencer's own
output cell (kit buf_2, eight latches and 20 fF on the line: 0.61 to 1.04 ns 10-90 %), bisection of a 0.1 ns SN
edge: the hold time is -91 to -37 ps over the five corners (SN rising; -30 to +34 ps with a 10 % clock-to-Q
push-out limit, +34 ps at ss), -676 to -163 ps for SN falling; setup 229 to 797 ps; A, the master's input, may
cross VCC/2 from 132 ps after SAE at the latest corner (ss). In the read column at the sequencer's order (WLEN[k]
falls and WLEN[k+1] rises on SAE's edge, SAE 1.22 to 1.51 ns after WLEN, more than the routed design's 1.13 ns at
the slow Liberty corner), a changing sense node leaves its level by 10 % of VCC 1.5 ns after SAE at the earliest
(ss), crosses VCC/2 6.5 ns after it and A 8.6 ns after it (ff) at the earliest: the latch has more than 1.4 ns of
hold margin, over 6 ns at the VCC/2 points; every bit right. Not a problem at these timings; no change to the latch. Checked
again on today's sequencer with SAE's load from the latches' netlist (88 fF in the constraints, SL1): the routed
design has SAE rising 0.49 ns after WLEN falls at the slow corner and 0.18 ns at the fast one (FL2); the read column
at that skew (0.18 to 0.51 ns at the latches) has a changing sense node leave its level 2.40 ns after SAE at the
earliest (ss), every bit right at every corner (H2).

## Layout of the pad-switch core

The core drawn as the architecture's layout of padsw_core asks (layout/padsw_core.tcl, one Magic Tcl script), checked
on its own (signoff/padsw_core.toml) and put in place of its schematic in every macro bench. The keeper, pull-up
and shifter blocks were drawn first as separate cuts, each held to its leaf by Magic's DRC and netgen before it was
placed; the pass group and the top cell were drawn here.

| # | item | how | shown by | figures and run | status |
|---|---|---|---|---|---|
| LY1 | pass pair and well selector in one H n-well at the VPP edge, double guard ring | P1, P2 (20 fingers of 17 um) and P5, P6 (4 of 15 um) in one n-well; an n+ ring to H inside it and an n+ spine between P1 and P2 (every p+ finger within 15 um of a tap), a p+ ring to VSS outside; their sources on a 6 um met3 VPP bus along the west edge | Magic DRC (latch-up rules LU.2 and LU.3 among them), KLayout DRC, LVS | 0 errors, LVS match (P1) | closed |
| LY2 | cross-coupled pairs mirror-symmetric in one orientation | P5/P6 about x 24.72 in the pass group; P7/P8 and N4/N5 in the shifter; PC1/PC2 (and NC1/NC2) in the keeper; the pull-up's NAND pair placed as a mirror image (its halves differ in size by design) | reading the script and the picture | the routing of each pair differs in small ways (two cross-coupling wires on different tracks), noted in the script's comments | closed |
| LY3 | program path wide enough for 3.2 mA at 125 C | met2 straps across the fingers: 3 x 2.6 um for VPP and for VOTP, 2 x 2.6 um for M; 6.5 um of met2 from the pass group to the pull-up's rail bus | core_prog_drop (the core alone at 3.2 mA) and prog_drop (the macro) | core 73.9 to 132.4 mV, worst at sf (P1); macro 132.3 mV at sf against 141.0 mV on the schematic (S5, S4) | closed |
| LY4 | wells and substrate tied inside, ports labelled at the edge | n-taps in every n-well, p-taps beside every NMOS row, each joined by metal to its net; the ten ports labelled on metal at the core's edge | the sign-off's LVS, which refuses a device that reaches its net only through a well or the substrate | two such devices in the first full core (docs/failures.md), mended; LVS match (P1) | closed |
| LY5 | every macro row on the extracted core | signoff/runpadswitch.toml lists padsw_core with its layout key (the leaves only it uses leave the list); benches no longer include its schematic | `signoff run` on every macro bench at every corner | every row met as on the schematic but wake_thin_oxide (2.087 V at sf, unchanged); larger with the extracted core: io_read's edge rail 82.8 mV (67.1 mV, S4), the ESD rail 0.32 V at 1 kV and 0.42 V at 2 kV (0.24 and 0.33 V), pd 6.96 uA at ff (5.55 uA) (S5) | closed; the pd rise was the sense latches' leakage, which follows the state they settle in (see below) |
| LY6 | a planted layout fault | tests/faults/pass_gate_on_c1.patch: P2's upper gate row joined to the C1 route above it | [[fault]] in signoff/padsw_core.toml, fails lvs | caught: C1 and G1 one net (P1) | closed |

One departure from the architecture's floorplan: the holding capacitor CH sits over the pull-up's VOTP bus and
C1's lead to its own top plate, not over the NAND pair's C1 wiring; over the logic it would have left a quarter of
the pull-up empty at the same size. CH's coupling of C1 to H is a device, so the place does not change it.

LY5's power-down rise: the 1.4 uA more at ff is all drawn from VCC. The core's only DC path from VCC, the PROG_EN
shifter's thin inverter, carries 0.2 nA there, and the core's outputs (KEEP_H, KEEP_D, H, PROG_EN) sit at the same
levels in both runs (read at 5.9 us from the extracted run of S5 and a `signoff sim --schematic` run of `pd` at ff on
the same tree, 5.55 uA). Zero-volt ammeters in every VCC branch (a scratch copy, pd at ff) then put the whole VCC
draw, 6.08 uA, in the eight sense latches (0.76 uA each), whose leakage follows the state they settle in; with their
thin devices at L = 0.5 the macro draws 0.89 uA at ff without the sequencer (docs/failures.md).

## The model, the logic and its flow

| # | item | how | shown by | figures and run | status |
|---|---|---|---|---|---|
| MD1 | a real-number model compared with the transistors on one main figure | model/rpsw_model.sv (rail by mode, bias start, each sense node slewing with cell less reference current on its capacitance, the latches, the array); its parameters from block decks at the corner (model/*.sp), none from the column | row model_settle (bias enable to the slowest sense node resolved, model against the transistor column, at most 15 %) | 9.3 % at ss, 0.7 to 5.9 % elsewhere (S8) | closed |
| MD2 | a planted circuit fault that moves a figure of the model | tests/faults/bias_en_unshifted.patch: the bias enabled from the core-domain BIAS_EN in place of its VDD-level copy, a net-name slip in the read path | [[fault]], fails model_settle | 15.2 to 89.4 % at the five corners, 89.4 % at ff (S8, faults) | caught (S8) |
| LG1 | the sequencer's bench runs around the model, on the RTL and the routed netlist | tests/logic/tb_rpsw_seq.sv instantiates rpsw_model with the typical corner's parameters; a read, a program (24-cycle pulses that program the model's cells) and each mode change go through its rail and sense equations; tests/logic/run.sh runs it and the reset test on the RTL and on the flow's 6_final.v with the kit's cell models | rows logic_bench, logic_reset, logic_bench_gl, logic_reset_gl | 0 failures in 991 checks and 0 unknown outputs in 860, on both (S8) | closed |
| LG2 | a planted sequencer fault | tests/faults/valid_kept_in_program.patch: the valid flag not cleared before PROG_EN rises | [[fault]], fails logic_bench | caught: 179 failures (S8) | closed |
| LG3 | the stock OpenROAD flow, routed without violation, no negative slack at slow and fast with a 5 % derate | flow/run.sh, flow/config.mk, flow/rpsw_seq.sdc; flow/figures.sh reads the routed result | rows flow_drc, flow_antenna, flow_derate, flow_setup_slow, flow_hold_slow, flow_setup_fast, flow_hold_fast | 0, 0, 5 %, 3.007 ns (no latch borrows), 0.554 ns, 4.385 ns, 0.173 ns; no slew, capacitance or fanout violator (S8, FL2) | closed |

## Review of the macro as built

Five findings (RC8 to RC12, "runpadswitch: design review of the architecture", section "Review of the macro as
built"), read on c05df6a with a clean-clone CI run of it.

| # | finding | fix | shown by | figures and run | status |
|---|---|---|---|---|---|
| RC8 | the read path stayed on after READY, and PD or PROG acted only through the clock | rtl/rpsw_seq.sv: BIAS_EN is PD low, TRIM not valid and no program activity; PD high clears the read engine at once (no clock edge); PROG_EN, PGM and the program word lines are gated by the raw PD and PROG; the copy is decided once, after the last strobe, so a read cut short is never marked valid; the clock gate runs only while a read, a synchroniser or program mode needs it (architecture, correction 6) | logic bench: PD raised in every cycle 0 to 10 of a read, early and late, the clock running on or stopped low for 2 us; PROG or PD dropped in every cycle 0 to 9 of program mode, early and late, the clock stopped for 2 us; the read path off and the clock gated with PD low and TRIM valid; on the RTL and the routed netlist. Rows idle_current, idle_bits, idle_false_programs (`idle`: PD low, TRIM valid, clock running, the routed sequencer on transistors, every corner) | outputs off within 10 ns, TRIM and READY held, the next wake right: 0 failures in 991 checks, RTL and routed (S8); PD or PROG to any read or program output at most 1.99 ns at the slow corner (FL2); idle current 0.381 (tt) to 1.678 uA (ff) against 141.8 uA at tt before, TRIM right and no cell changed (S8) | closed |
| RC9 | the power rows could not be judged in CI's time | KLU out of the power decks (it held the step at 0.3 ns); `pd`, `idle` and `seqpd` settle with the clock held and average 10 whole clock periods with it running; Gear in those three; minutes at most 30 for every bench | the profile T2 (below) and each deck's CPU time alone (T3); S8's time; CI's time on a clean clone | below | closed |
| RC10 | the thin-oxide figure came from the wake alone | one include, benches/thin.inc, in `wake`, `prog` and `writeread`: every terminal pair of every thin device over the same devices. With the fourth attempt of RC2 the macro's own cells hold none, so the figure is the span of each sequencer pin that the macro drives or loads (Q0..Q7, BIAS_EN, WLEN0..3, SAE, PGM0..7, PROG_EN) against VCC and VSS, the sequencer's cells being thin; Q carries the 20 fF of one sequencer input with its wire | rows wake_thin_oxide (the specification's), prog_thin_oxide and writeread_thin_oxide (the project's own), at most 1.98 V at every corner | ff: 1.983 V (wake), 1.982 V (prog), 1.983 V (writeread); sf: 1.983 V (wake) (X1); every corner in C3 | built; the three rows stand open at ff and sf with RC2 |
| RC11 | in two mismatch seeds the reference current is disturbed late in the read | none needed: read, then a figure added. Seeds 1 and 22 at ss rerun with the IREF line and amplifier 0's PR probed (R1): 2 to 4 ns after WLEN3 and SAE switch at 250 ns (byte 3, 0xA5 after 0x5A: every sense node flips), PR dips by 15.4 and 16.6 mV (SN's swing through MPL's Cgd) and the IREF line by 2.0 mV (through MNR's Cgd), so the reference falls to 0.903 of its final value at 254 ns; it is back within 1.2 % at byte 3's strobe (299 ns). bias_settle_ns counts that dip, which the strobes never see. `column_mc` now prints iref_strobe_dev_pct, the reference's largest deviation at the four strobes | `column_mc` (every run and every seed) | seeds 1 and 22: margin at the strobes 21.3 and 20.6 %, reference 0.9 % and 1.2 % off at byte 3's strobe (R1); iref_strobe_dev_pct over 30 seeds in M3 | closed |
| RC12 | clock and digital inputs came from ideal sources | benches/macro.inc drives CLK, RST_N, PD, PROG, PA, PDIN and PWE through the kit's buf_2 (the driving cell of the sequencer's constraints) on a supply of their own at VCC's level, so the figures hold the macro's current alone; `seqpd` does the same; every macro bench ran again | every row of S8 (`wake`, `prog`, `writeread`, `io_read`, `pd`, `active`, `idle`) | wake 422.6 ns (ss), 0 bits wrong; active 263.5 uA at tt (S8). `column_mc` and the model's column decks drive the sequencer's outputs (BIAS_EN, WLEN, SAE), not the macro's inputs, and still do so from sources with 0.2 ns edges; H1 and H2 ran SAE through buf_2 | closed for the macro's inputs |

## The keeper, the shifters and the sense latch reworked

The findings on the supply keeper and the level shifters (K1), DR6's word lines, RC2's fourth attempt, RC10, RC11
and the stale mismatch record, each with its fix and the run that shows it. A bench the work needed is new:
`wake_vdd`, a wake with PD low while VDD ramps up (VCC up, VPP at VDD, 1 us and 1 ms ramps), with four rows of the
project's own at every corner.

| item | fix | shown by | figures and run | status |
|---|---|---|---|---|
| KEEP_D never asserted at ff and sf, 125 C (`find_supkeep_keepd_hot`) | VDD threshold from a stack of PMOS and NMOS diodes (PD1, PD2, NBD1, NBD2, 0.42/20) at the PB chain's current, mirrored by NB against it | chk_lvlshift_keep (record) | KEEP_D released at 2.51 (tt), 2.88 (ss), 2.01 (ff), 2.06 (sf), 2.83 V (fs) on a rising VDD and set at 2.36, 2.75, 1.85, 1.84, 2.73 V on a falling one, 9 mV/us (K2) | closed; the release under DR6's 2.5 V at 125 C stays open (`keeper_release_hot`) |
| PK over the keeper's 0.5 uA in program mode (`find_supkeep_pk_current`) | PMOS diode PKD in PK's source | chk_supkeep_pk (record) | the keeper 0.14 to 0.32 uA, KEEP_H at most 2.3 uV (K2), against 0.77 to 1.62 uA (K1) | closed |
| NK against P8 with KEEP and IN high (`find_lvlshift_keep_contention`) | NS in series with N4, gated by KB = not KEEP, so P7 holds OUTB and P8 stays off; NH holds OUT; NK 2/0.5, P7 0.42/0.5; the input inverter in 5 V devices (RC2) | chk_lvlshift_keep (record) | from H at most 16.6 nA (word-line shifter), from VDD at most 5.9 nA (VDD-domain shifter), at every corner with VPP at VDD and at 5.4 V (K2), against 316 to 454 uA (K1); the core's shifter up to 3.97 uA at VDD 1.0 V with VPP at VDD (K2) | closed for the 13 read-path shifters; the core's shifter at low VDD open (`lvlshift_core_keep_current`) |
| a wake with PD low while VDD ramps up | VDD_OK from the keeper (GOOD and KEEP_H released, a Schmitt NAND of 5 V gates on VCC) into the sequencer, which holds and clears its read while it is low; CVB (50 fF, VDD to VB) so that a fast rise reads as VDD low | `wake_vdd`: rows wake_vdd_ready_bad_bits, wake_vdd_bits, wake_vdd_ready, wake_vdd_false_programs at 1 us and 1 ms, every corner; logic bench case 8 | 0 bits wrong, READY up 428 ns after VDD_OK, no cell changed, at every corner and both ramps; VDD_OK rose at 2.49 (tt), 2.87 (ss), 1.99 (ff), 2.02 (sf), 2.82 V (fs) on the 1 ms ramp and at the end of the 1 us ramp (V1); logic bench 1123 checks, 0 failures, RTL and routed (C4) | closed |
| word lines above 0.3 V while VCC is absent, VPP first in 1 us (`dr6_wordline_vcc_absent`) | cause read from the transient: OUT lifted through P7's gate and NK's Cgd as H left the well selector's dead zone, and the trapezoidal rule at tramp/50 in `seq`; smaller P7 and NK, NH; `seq` with Gear | `make seq`, the routed sequencer held in reset: the twelve 1 us cases (six orders, ss and ff) | highest word line while VCC is under 0.8 V 0.171 V (ss) and 0.081 V (ff), 0.046 V at ff in order 4 (1.53 V before); no cell programmed; the rail at most 3.0018 V (ss) and 3.6023 V (ff) (Q3) | closed for the 1 us ramps; the 1 ms cases run too slowly since the rework and are not in Q3 (`seq_1ms_slow`) |
| thin oxide, fourth attempt (RC2, RC10) | the macro's own core-supply cells in 5 V devices; benches/thin.inc in `wake`, `prog`, `writeread` | rows wake_thin_oxide, prog_thin_oxide, writeread_thin_oxide | 1.983 V at ff and sf (X1), what is left being Q's own edge at the sequencer's input | open at ff and sf (RC2) |
| the mismatch record made before the sense latch changed (`mismatch_record_stale`) | `make mismatch` on the final latch | runs/mismatch.txt (M3) | ss: 0 bits, reference margin 18.9 to 22.2 %, trip margin 14.7 to 21.1 %, sigma / mean 0.126; ff: 0 bits, 22.1 to 27.4 %, 21.1 to 29.5 %, 0.107; the reference at the strobes within 6.1 % (ss) and 3.8 % (ff) of its final value (M3) | closed; DR13's 20 % under mismatch stays open (`sense_margin_mismatch`) |
| SAE's load | the all-5 V latch loads SAE less | chk_sae_load (record) | 43.3 fF at ff, 36.8 fF at ss (SL2); the constraints take 64 fF (FL3) | closed |

Found on the way and open (signoff/pending): VDD_OK and KEEP_D stay as for VDD up on a fast VDD fall until VDD is
down to 0.2 to 0.7 V (`vdd_ok_fast_fall`, design decks of the keeper); the shifter's OUT reaches 5.60 V with VHI
at 5.4 V through N5's Cgd (`lvlshift_out_overshoot`, design deck).

Where the power decks' time goes (T2, tt, before the windows were cut from 20 to 10 periods; ngspice's own counts):

| deck | set-up | points | points a nanosecond, by phase | CPU a point | Newton iterations a point |
|---|---|---|---|---|---|
| `pd` (Gear) | 18 s | 972 | reset 0.6; clock held 0.055; clock running 0.65 | 0.16 s | 3.6 |
| `idle` (Gear) | 19 s | 1,999 | before PD 1.03; read 1.81; clock held 0.057; clock running 0.65 | 0.20 s | 5.0 |
| `active` (trapezoidal) | 18 s | 1,367 | before PD 1.65; read 1.85; after READY 1.41 | 0.18 s | 4.4 |
| `seqpd` (Gear) | 15 s | 792 | clock held 0.084; clock running 0.67 | 0.14 s | 4.0 |

Load takes about half of each point's time, LU factoring a quarter, the solve a tenth. A clock edge costs about 17
points whatever the logic does, so the running clock sets the cost: the decks run it only for the reset, the read
and a window of 10 whole periods.

CPU minutes of each power deck alone at its corner (T3: the final decks through `signoff sim`, four at a time on 8
cores; user and system time):

| deck | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| `pd` | 2.0 | 2.3 | 1.9 | 2.2 | 1.9 |
| `idle` | 6.3 | 6.2 | 6.0 | 5.2 | 6.9 |
| `active` | 4.2 | | | | |
| `seqpd` | 1.2 | 1.3 | 1.3 | 1.4 | 1.4 |

The figures of T3 agree with S8's 20-period windows: pd 1.650 uA at ff, idle 1.679 uA at ff, seqpd 0.990 uA at ss.
Every deck is under 15 CPU minutes. S8 took 29.0 minutes on 8 cores and 168 CPU minutes in all (spec 17.0
minutes, faults 12.0), before the windows were cut.

CI's whole run, **C2**: `bash .ci/run` on a fresh clone of 1b1cf49 beside a link to the shared folder, with an
empty HOME, 8 cores, 2026-12-24 01:54:48 to 02:19:09 UTC: exit 0, 24.3 minutes wall and 149 CPU minutes (user and
system, by /usr/bin/time over the whole run). The flow took 72 s; padsw_core SIGNOFF PASS; runpadswitch SIGNOFF
OPEN, 44 of 45 rows met (spec 15.0 minutes), 4 of 4 planted faults caught (8.0 minutes), the one row left
(wake_thin_oxide) on signoff/pending. No 2-core machine was run: 149 CPU minutes on two cores is about 75 minutes
if both stay busy, inside CI's 120; that is an estimate, not a measurement.

CI's whole run after the keeper, shifter and latch rework, **C4**: `bash .ci/run` on a fresh clone of 344404c
beside a link to the shared folder, with an empty HOME, 8 cores, 2026-12-24 06:16:27 to 06:51:12 UTC, nothing else
of mine running after its first minute: exit 0, 34.7 minutes wall and 231 CPU minutes (user and system, by
/usr/bin/time over the whole run). padsw_core SIGNOFF PASS; runpadswitch SIGNOFF OPEN, 48 of 51 rows met (spec
24.1 minutes), the three thin-oxide rows on signoff/pending, 4 of 4 planted faults caught (8.8 minutes). Against
C2 the run grew by 82 CPU minutes: `wake_vdd` (ten runs, each a short deck run, the keeper alone on the ramp and a
2 us wake) and the slower decks of the larger 5 V latch and shifters. No 2-core machine was run: 231 CPU minutes on
two cores is about 116 minutes if both stay busy, under CI's 120 but with little room; that is an estimate, and it
stands open (`ci_two_core_time`).

CI's whole run on the tree of the datasheet's correction, **C5**: `bash .ci/run` on a fresh clone of fc48b8b beside
a link to the shared folder, with an empty HOME, 8 cores, 2026-12-24 19:02:50 to 20:17:45 UTC, nothing else of mine
running: exit 0, 74.6 minutes wall and 484 CPU minutes (user and system, by /usr/bin/time over the whole run).
padsw_core SIGNOFF PASS; runpadswitch SIGNOFF OPEN, 48 of 51 rows met (spec 49.8 minutes), the three thin-oxide rows
on signoff/pending, 4 of 4 planted faults caught (21.0 minutes). Since C4 the simulated files changed in comments
only, and each of the 51 rows' worst figures, read from the report, is C4's to the digits the datasheet and the
README give; the same work took 2.1 times C4's CPU time on this machine. Where that time went (the machine or the
decks) was not measured. At 484 CPU minutes a 2-core machine would need about 242 minutes, over CI's 120, and 74.6
minutes on 8 cores is over the 45 the project keeps to (`ci_two_core_time`).
