# Review table

The findings of the design review of the architecture (DR1 to DR15, "runpadswitch: design review of the
architecture") and the cases of its second review, each with the bench or test that shows it closed, or marked
open with the part of the work that will close it. Every figure names its run:

- **S3** (the third whole sign-off run of the first cut): `signoff run signoff/runpadswitch.toml`,
  2026-12-22 23:05 UTC, on commit e88981f (SIGNOFF OPEN; report in build/signoff/runpadswitch/, not committed).
  All five corners unless a row says otherwise; the `column_mc` figures are its 30 mismatch seeds at ss. Every
  figure is on the schematic: nothing is drawn or extracted yet.
- **E1**: `make esd-check` (the `esd` bench at the five corners through `signoff sim`), 2026-12-22 22:45 UTC, on
  the tree committed as 6815e4a; the pad switch and the `esd` deck are unchanged in e88981f.
- **M1**: `make mismatch` (`column_mc`, 30 seeds at ss and at ff), 2026-12-22 22:52 UTC on commit 6815e4a, whose
  read path is the same as S3's; recorded in runs/mismatch.txt.
- **F1**: block decks in the first cut's design folders (not kept in the project), 2026-12-22, five corners. These
  figures were read from those runs and have not been repeated by a project bench.

| # | finding | shown by | figures and run | status |
|---|---|---|---|---|
| DR1 | sense node must reach the core-supply latch | `wake` prints SN at the strobes, SN's highest value and the largest voltage across a thin-oxide device; `column_mc` prints SN at the strobes under mismatch | blank SN at the strobe >= 1.595 V, programmed SN <= 0.156 V, SN at most 1.994 V at ff (VCC 1.98 V) (S3, `wake`); under mismatch at ss a blank SN down to 1.217 V (S3, `column_mc`); thin-oxide devices up to 2.16 V at ff, 2.12 V at sf, 2.00 V at tt (S3, `wake` thin_vmax_v) | SN levels closed at the corners. Open: a blank SN of 1.217 V under mismatch at ss, under the 0.8 x VCC = 1.30 V budget, though it still read right (`sense_margin_mismatch`); SN dips to -0.15 V as the column starts, so the thin load sees more than 1.98 V (`thin_oxide_transient`) |
| DR2 | wake timeline undercounted | `wake`, four wakes at both extreme PD phases and VPP 0 and 5.4 V, prints the wake time, bias 90 % time and the slowest word-line-to-SN time | t_wake 397.4 ns at every corner; bias 90 % 18.9 to 34.2 ns; word line to SN 16.2 to 23.1 ns (S3) | closed |
| DR3 | program mode could not select a cell | `prog` programs 0xFF into byte 1 through the cell path; `writeread` programs 0xA55A0FF0 byte by byte and reads it back | drop 82.5 to 141.0 mV with 3.2 mA drawn, worst at sf; writeread bit errors 0 (S3) | closed |
| DR4 | TRIM torn by a re-read or PD mid-read | logic bench raises PD in every cycle 0 to 10 of a read, early and late in the cycle | TRIM always the whole old or the whole new word; 489 passed, 0 failed (S3, `logic`) | closed |
| DR5 | fast VPP edges fire the clamp, turn P1 on | `io` (pad switch, 2 ns edges both ways after the sweep); `io_read` (whole macro, 2 ns edges both ways during a read) | edge rail deviation 26.7 to 45.3 mV (`io`) and 29.1 to 67.1 mV (`io_read`), clamp current at most 5.6 uA, bits right, no false program (S3); G1 at most 0.11 V with VDD at 2.5 V on 2 ns edges (F1) | closed |
| DR6 | VCC absent leaves the shifters undefined | supply keeper (supkeep) and the KEEP input of every level shifter are built; the `seq` power-sequencing bench is not | keeper trips at VCC 0.88 to 1.25 V, not 1.2 V (F1) | open: `make seq` not built (pending `seq_power_sequencing`); keeper threshold open (`supkeep_vcc_threshold`) |
| DR7 | ESD: the OTP rail follows the pad before P2 turns off | `esd` prints min(C1 - VPP), max(VPP - G1) and the peak of VDD | rail at most 0.24 V at 1 kV and 0.33 V at 2 kV; C1 - VPP down to -1.09 V; VPP - G1 up to 5.30 V; VDD peak at most 0.12 V (E1) | rail limit closed; G1 lags the pad by more than \|Vtp\| in the first 2 ns (open, `esd_g1_lag`) |
| DR8 | program entry and exit race the read path | `prog` enters program mode with PD and PROG rising together in the middle of a read; logic bench checks the order | false programs 0 at every corner; charge back into VDD 0.34 to 0.73 pC at entry (S3); dead time 0.94 to 1.49 ns at entry, 4.0 to 9.4 ns at exit (F1); PROG_EN two cycles after the read path is off, read path off two cycles after PROG_EN falls (S3, `logic`) | closed. The exit charge (8.0 to 9.5 pC) is mostly the rail capacitance returning from VPP to VDD, not shoot-through |
| DR9 | a reset while PD is low loses the trims | logic bench resets in every cycle 0 to 11 of a read with PD low | READY and the right pattern within 400 ns each time (S3, `logic`) | closed |
| DR10 | detector RC corners misjudged | `make esd-sweep` (crossed RC and temperature) | not run | open: `esd_sweep` pending |
| DR11 | the sequencer's power-down current not counted | clock gate built in the sequencer (rpsw_cg), checked by the logic bench | the clock stops in idle power-down and runs during PROG and PROG_EN (S3, `logic`); `pd` and `active` count no sequencer current | open: gate-level sequencer current (`sequencer_supply_current`) and its planted fault (`fault_logic`) pending |
| DR12 | ESD clamp lets go while the source still holds tens of volts | `esd` runs 3 us, prints the detector's release time and the source voltage then | at 1 kV the detector does not release within 3 us at any corner (source at most 0.81 V at 3 us); at 2 kV ff it releases at 1160 ns with 1.6 V left (E1) | closed at the five corners; the crossed-RC sweep (DR10) is open |
| DR13 | untrimmed reference too close to the programmed cell | `wake` prints the smallest margin at every corner; `column_mc` under 30 seeds at ss (S3) and `make mismatch` at ss and ff (M1) | margin 24.7 to 39.7 % at the corners (S3, `wake`; row column_margin, at least 20 %, met at every corner by `column_mc`); 19.1 to 24.9 % in the 30 seeds at ss, 0 bit errors (S3, `column_mc`); 20.7 to 28.9 % in the 30 seeds at ff, 0 bit errors (M1) | open under mismatch: 19.1 % against 20 % in one seed at ss (`sense_margin_mismatch`) |
| DR14 | pd and active measured the wrong quantity | `pd` settles 6 us from a reset in power-down and averages the last 1 us; `pd` and `active` print each supply and the sum of magnitudes | pd 0.19 to 5.07 uA (ff: VDD 0.35, VCC 4.21, VPP 0.51 uA); active 250.2 uA at tt (VDD 175.4, VCC 74.7) (S3) | closed but for the check against a 1 ms run at ff, not run yet |
| DR15 | sf and fs meant the reverse | corners as the locked limits file sets them; `prog` worst at sf | drop 141.0 mV at sf, the largest (S3) | closed |

## Second review of the plan

Six cases, found by reading the plan and the specification. Each is kept as a row or a test of the project.

| case | what | outcome | shown by |
|---|---|---|---|
| 1 | entering power-down during the last byte could latch a byte read with the bias off and mark it valid | fixed: BIAS_EN = (not PD and not program) or BUSY, where the register BUSY stays high from the start of a read until its copy or abort is complete | logic bench, PD raised in every cycle of a read (S3, `logic`); `prog` enters PD in the middle of a read on transistors |
| 2 | after programming, the old trims stayed valid with READY high | fixed: the valid flag and READY clear when PROG_EN rises; TRIM holds | `writeread` now reads the blank array first, programs, and wakes without a reset: rows writeread_bits and writeread_ready_stale, 0 at every corner (S3) |
| 3 | the clock was gated in the state where program mode starts and ends | fixed: the clock stops only when PD (synchronised) is high, PROG and PROG_EN are low and every count has ended; PD falling or PROG rising releases it at once | logic bench clock-gating cases (S3, `logic`); rows prog_exit_rail and writeread_exit_rail: the rail is at VDD after program exit with PD still high, at most 0.005 mV off (S3) |
| 4 | programming could fail while every row passed | fixed: rows of the project's own configuration read writeread.bit_errors, false_programs in every macro bench, and the rail current while the drop is measured (prog_rail_current, at least 3.2 mA) | S3: 3.2 mA at every corner; the row caught a wrong measuring window while the bench was being written |
| 5 | the supply-current rows leave out the sequencer | still open: d_cosim draws no supply current | listed as `sequencer_supply_current` in signoff/pending |
| 6 | the wake bench missed the hardest PD phase and VPP level | fixed: `wake` runs both extreme PD phases at VPP 0 and 5.4 V; `column_mc` runs at the shortest bias time (first word line 100 ns after BIAS_EN) with H = 5.4 V; `io_read` checks the bits while VPP jumps | rows wake_time, wake_bits, column_mismatch_bits, column_bits, io_read_bits (S3) |
