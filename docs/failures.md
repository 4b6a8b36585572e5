# Design failures

One short note for each design failure met, with its cause and its fix. Figures name the bench or deck and the
corner that gave them; "run folder" decks were block-level decks used while designing and are not kept.

## Pad switch (first cut, 2026-12-22)

- **Pass pair too resistive.** Program drop 422 mV at tt (block deck, VPP = 1.5 x VDD, 3.2 mA). Cause: the
  schematic gave each pass PMOS nrd/nrs per finger (0.29 / (W/nf)) instead of the kit's 0.29 / W, adding about
  65 ohm of source and drain resistance. Fix: nrd = nrs = 0.29 / W. After: 105 mV at tt (`prog`).
- **Pull-up too small.** I/O rail 43 mV from VDD at tt with P10 at 40 um (block `io` deck). Cause: 200 uA
  through a narrow P10. Fix: P10 160/0.5. After: 11 to 17 mV over the five corners (`io`).
- **Pass pair on during ESD start-up.** vrail 0.89 V and C1 - VPP = -2.0 V at ff (`esd`, 1 kV). Cause: the supply
  keeper's latch powered up in its "good" state, KEEP_H stayed low for 11 ns, the H-domain program request
  floated at 1.2 to 1.9 V and pulled C1 down, so P1 conducted. Fix: a 70 fF capacitor from H to KEEP_H (CKH) and
  the PKO/PKS pair, so KEEP_H rises with H when VDD is absent. After: 0.45 V and -0.82 V at ff.
- **Keeper fooled at low VDD.** With VDD at 0.7 to 1.1 V and H at 5.4 V, half-working VDD-domain logic pulled the
  keeper's latch to "good". Fix: the latch pull-down needs two series devices gated from VDD (NC3, NC4). After:
  the VDD threshold is 1.86 to 2.76 V over corners.
- **Keeper current.** 0.6 to 1.2 uA, against 0.5 uA. Cause: short series loads of the ratioed detectors. Fix:
  eight 0.42/20 PMOS in series. After: 0.14 to 0.43 uA.
- **Keeper VCC threshold over-shifted.** A thin diode added to lift the VCC trip to 1.2 V gave 1.69 V at ss, which
  would hold the pass pair off at nominal VCC. Reverted; the trip stays at 0.88 to 1.25 V (open, see the review
  table, DR6).
- **Entry dead time too short.** 0.3 ns between P10 off and P1 on (block deck, tt). Fix: P11A from 4 to 12 um,
  N8B from 10 to 3 um. After: 0.94 to 1.49 ns at entry and 4.0 to 9.4 ns at exit over the five corners.
- **G1 capacitor to H dropped.** A 1.8 pF capacitor from G1 to H kept G1 within |Vtp| of H through the first 2 ns
  of an ESD edge, but 2 ns I/O edges then drew 257 uA through the clamp. Removed; the first-2-ns lag stays open
  (DR7 in the review table).
- **Clamp release read wrongly.** "Gate below 0.8 V" reported 645 to 712 ns at the hot corners although the
  detector never lets go: G1 follows H and the pad, and falls only once the pad itself is clamped below 0.8 V. The
  `esd` bench prints both the detector release (G1 more than 0.5 V under the pad) and the gate-below-threshold time.
- **A .meas with par() and a .save list** printed "no such vector". Fix: the pad benches compute every figure in
  .control.

## Read path (first cut, 2026-12-22)

- **Bias spread too wide.** 3.3 to 11.3 uA from ss to ff (bias deck, run folder). Cause: the PMOS mirror's output
  conductance between VDD 3.0 and 3.6 V, on top of temperature and the resistor corners. Fix: core PMOS L = 4 and
  a retuned resistor. After: 3.40 to 7.33 uA (`column_mc`, ss to ff).
- **Bias oscillated.** A deeper weak-inversion core (NMOS 200/2) relaxation-oscillated against its start-up, 1.5 to
  13 uA at tt. Fix: back to NMOS 50/1.
- **Start-up kick overshoot.** The reference hit 55 uA at 30 ns and was still settling at the first strobe (read
  3.5 uA at 145 ns against 2.72 uA final, ss). Fix: smaller core PMOS (4/4) and a 5 uA core with a 1:1 output.
  After: within +5 % (ss) and +2.5 % (ff) at 150 ns.
- **Input cascode starved the cell.** With its bias at exactly two Vgs at 5 uA, the clamp cascode capped the cell
  current near 5 uA; a 10 uA cell pushed BL to VOTP - 0.5 V: 16 bit errors at ss (`column_mc`). Fix: input
  cascode four times wider, the lower stack diode at a quarter width. After: 0 errors.
- **SN too slow.** An output cascode of W = 32 left a blank SN at 0.66 V at the strobe: 10 bit errors at ss. Fix:
  W = 8. After: 0 errors.
- **Half the cascode-bias current** (to meet the 25 uA budget) starved the input cascode in seed 5 at ss: 8 bit
  errors. Reverted; the current budget stays open (see the review table).
- **Marginal bit at ff.** With the reference still 8 % high at the first strobe, seed 1 at ff left one SN at
  0.94 V against a 0.99 V threshold (46 ns). Fix: the kick change above and a smaller PMOS load pair (8/1 to 4/1).
  After: 0.52 V and 29 ns.
- **Latch crowbar current.** A thin-oxide input inverter in the latch drew about 36 uA in all from VCC at ff,
  since a programmed SN sits near 0.3 V. Fix: 5 V input devices. After: VCC current 158 to 122.5 uA (ff).
- **A failed measure voided every sample.** A `meas ... cross=last` that found nothing made the tool void all 30
  runs of `column_mc`. Fix: figures from vector expressions (vecmax) in .control.

## Whole macro (first cut, 2026-12-22)

- **OTP rail lifted by a 2 ns VPP edge during a read.** `io_read` edge_rail_dev_mv = 100.05 mV at sf (limit 100),
  bits still right. Cause: on a 0 to 5.4 V edge in 2 ns, H follows VPP only through the well selector and the
  junctions, so for a moment VPP stands more than |Vtp| above C1 = H and P1 conducts into a rail that had almost
  no capacitance of its own (the bench array carries none on VOTP). Fix: a rail decoupling capacitor CR (2 x
  30x30 um MIM, about 4 pF, VOTP to VSS) in the pull-up cell. After: 67.1 mV at sf, 54.3 mV at ss (`io_read`);
  the ESD rail fell too (0.31 to 0.17 V at sf, `esd` 1 kV).

- **Thin-oxide load overstressed when the column starts (open).** `wake` thin_vmax_v = 2.16 V at ff, 2.12 V at
  sf, 2.00 V at tt, against the 1.98 V that the architecture allows a thin-oxide device. Cause, read from a
  transient of the `wake` deck at ff: SN is held at VSS by MNS while the column is off; when EN rises, ENB's 3.6 V
  fall couples about -0.08 V into SN through MNS, and 23 ns later the load's gate PR falls by 0.85 V as the bias
  kick arrives and couples SN down to -0.15 V through MPL. The load MPL then has VCC - SN = 2.13 V across it for a
  few nanoseconds. Not fixed yet: candidates are a charge-cancelling half-size dummy on SN, a hold device driven
  from the core domain, or more SN capacitance; each costs sensing time and needs the corners again.

## Sequencer and bench models (first cut, 2026-12-22)

- **Array preset ignored.** Every cell of the bench model read as programmed (8 x 10 uA for a byte 0xA5). Cause:
  numparam pasted `{1 - preset}` without brackets into a larger expression. Fix: `(1 - {preset})`. After: 10 uA
  and 1 uA as expected (model test deck, tt).
- **Strobe raced the word line in a co-simulation check.** 26 bit errors. Cause: a word-line RC of 2.5 kohm on
  2 fF (5 ps, not 5 ns) in the check deck. Fix: 2.5 Mohm. After: 0 errors (tt).
- **`>` inside `let` is output redirection in ngspice.** `let got = bit > vth` wrote a file named vth and counted
  every 1 bit as an error: `wake` printed bit_errors = 64 at tt on correct data. Fix: `gt` (and `lt`) in every
  bench. After: bit_errors = 0 (`wake`, tt).
- **Logic bench false failure.** PROG_EN reported 376 ns after the read path went off, because the bench read its
  1 ns monitor before it had updated. Fix: wait 1 ns before the check. After: 100 ns (two cycles).

## Corners and mismatch (review of the first cut, 2026-12-23)

Figures below come from `signoff sim` runs on 2026-12-23 between 00:30 and 01:10 UTC, on the working tree that
became b44343e, one bench at one corner (30 seeds where a note says so); their folders were not kept.

- **Unselected cells unprotected in program mode (RC1).** The review found that a blank cell beside a programmed
  one keeps nearly 4 V across it. Cause: nothing drove the bit lines that were not being programmed. Fix: the
  program inhibit in progdrv (MPH1, MPH2), enabled by PMB from a new PROG_EN shifter. After: unsel_vmax_v =
  1.80 V at ff, VPP - VDD (`prog`); with the inhibit driven from the wrong phase (the planted fault) the figure
  is 5.45 V at ff.
- **The stress figure first counted reads.** `prog` printed unsel_vmax_v = 2.76 V at tt. Cause: a read with VPP
  high raises the word line to H = VPP, and the sense clamp holds BL near 0.5 V; that is a read, not an unselected
  cell in program mode. Fix: the figure counts only while PROG_EN is high. After: 1.65 V at tt.
- **Thin oxide still overstressed after the load went to 5 V (RC2, attempt 1).** Load pair MPR/MPL in 5 V oxide
  (8/1): wake.thin_vmax_v = 2.149 V at ff. Cause, read from a transient at ff: the latch's input node A, driven by
  the small 5 V inverter, rose to 2.04 V when SAE's edge switched the master gate (charge injection) and fell to
  -0.105 V when MNS pulled SN from 1.98 V to 0 in 0.2 ns at the end of a read (Miller kick); each level shifter's
  INB reached 2.003 V on its own input edge. Attempt 2 (input inverter 4/0.5 and 2/0.5, MNS 0.42/2): 2.045 V at
  ff (A 2.016 to -0.025 V, INB up to 2.005 V); the larger inverter loads SN, so only the weak MNS was kept
  (sign-off run S4: 2.084 V at ff, 2.087 V at sf, 1.925 V at tt). Attempt 3 (the latch's input transmission gate
  replaced by a clocked inverter, so that A drives gates only, and each shifter's input inverter in 5 V oxide, so
  that INB meets no thin device), `wake` at sf: A stayed within -0.027 to 1.987 V, but the clocked inverter's inner
  node reached 2.22 V and the master node M 2.07 V, nodes that only thin devices touch (clock coupling and charge
  sharing); not kept. Cause common to the three: at ff and sf VCC is 1.98 V, the thin devices' own limit, and
  every node that switching thin CMOS drives overshoots its rail by tens of millivolts on a fast edge. The row
  stays open (signoff/pending, wake_thin_oxide).
- **5 V load pair slowed the read (bit errors under mismatch).** With MPR/MPL 8/1 in 5 V oxide, `column_mc` at ss
  over 30 seeds gave 2 bit errors (seed 5); with 16/4 and MN1/MN2 16/2, 7 bit errors in 11 seeds; with 8/2 and
  12/3, 2 errors each. Cause, read from seed 5: a blank bit after a programmed one rose too slowly, because the
  bit line of the 10 uA cell had floated up to 2.2 V (the input cascode MC1, with its source at 1.0 V, could not
  pass 10 uA at its VCAS of 2.29 V under body effect) and discharged through the amplifier as extra cell current
  for 15 ns; larger mirrors added capacitance to SN and D1. Fix: MD2 0.5/2 (VCAS up 0.3 V: BL stays at 0.9 to
  1.04 V), MN1/MN2 back to 8/1, MPR/MPL 4/4 (the least drain on SN). After: 0 bit errors in 30 seeds at ss and
  at ff; with 8/2 the ff run had 1 bit error (seed 4).
- **A seed reproduced by hand gave another draw.** ngspice run on a copied sample deck read 0 bit errors where
  the sign-off's run of the same deck gave 2. Cause: the sign-off's .spiceinit sets ngbehavior=hsa, which changes
  how the kit's mismatch parameters are drawn. Fix: copy its .spiceinit beside any deck rerun by hand;
  records/esd_sweep.sh writes the same settings.
- **An ESD sweep run hung.** The plain ngspice deck of 2 kV, res low, cap high, 125 C stalled at 9.15 ns for
  16 minutes. Cause: the deck ran without the sign-off's settings (ngbehavior=hsa among them). Fix: the sweep
  writes them into its .spiceinit, and each run has a 20-minute limit that fails the record. After: it ends in
  under a minute.

## Layout of padsw_core (2026-12-23)

- **A device drawn at nf times its width.** The first placement of the pass pair gave P1 as 20 fingers of
  340 um. Cause: Magic's device generator takes w as the width of one finger, where the schematic's W is the
  device's total. Fix: layout/padsw_core.tcl's `dev` takes the finger width (P1: 17 um x 20); every block was then
  held to its leaf by LVS.
- **Wells reached VSS only through the substrate.** The first full core matched in netgen, but the sign-off's LVS
  found two devices whose source net met VSS only through the substrate: the pull-up's VSS lane lacked its via to
  the VSS track, and the keeper's second p-tap (under its H-domain NMOS) had no metal to the VSS pin; Magic's
  extraction merges every p-tap into the substrate node, so netgen could not see it. Fix: the via, and a met3 line
  from that tap to the VSS lane.
- **Slivers of the 5 V marker.** KLayout's DRC gave 20 hvi.2a errors (marker spacing under 0.7 um) in the keeper,
  where Magic's DRC gave none. Cause: Magic derives the marker (hvi) cell by cell, so neighbouring device cells
  left notches 0.025 to 0.22 um deep between their markers. Fix: the script flattens the core before writing the
  GDS, so the marker is derived over the whole core at once.
- **First top-level assembly: two rules of Magic's DRC.** A via2 array of the top cell overlapped the pass
  group's own via2 on the VOTP strip (contacts may not partly overlap between cells), and the shifter's met3
  stubs came within 1.34 um of the holding capacitor's plate (capm.11). Fix: the VOTP joint moved to a part of the
  strip with no via, and the lanes under the shifter moved up 0.5 um.

## Real-number model (first cut, 2026-12-23)

Figures are `model.settle_error_pct` (`signoff sim ... model`), the stimulus of model/column.sp.

- **Right figure from wrong waveforms.** The first equations (cascode charge `q_dump / VCAS x dVCAS/dt` taken
  straight off SN, a linear mirror lag of 4.85 ns) gave 3.8 % at tt, but the model's SN sat at 0 while the
  transistors' SN rose to VCC on the bias kick, and the programmed node started its fall from VCC instead of
  1.45 V and fell faster: two errors cancelling. Cause: the charge that VCAS pulls through MC1 enters at MC1's
  source and reaches SN only through the cell mirror, and only once MC1's channel forms (MC1 works as a switch,
  BL = D1); averaged over 0..VCAS it was 45 fF a volt, 86 fF at the operating point. Fix: MC1's channel charge
  from VCAS steps at the operating point (sense deck, phases C and D) with its onset set by the whole dump, fed
  through the mirror.
- **Cell current late at SN.** With a linear lag the programmed node began to fall 10 ns after the word line, the
  transistors' after 2 ns: the mirror already carried the dump's tail, and a diode node answers faster the more
  current it carries. Fix: dI/dt = (I_in - I)(I + i_m0)/k_m (gm = I / n UT), k_m from the 10 uA step.
- **ss at 17 %.** The model resolved the blank node 13 ns early: VCAS rose too early and too high and fell too early
  with IREF, so the dump ended early and a deficit sped the recovery. Cause: the logarithmic VCAS law extrapolated
  past MPC's headroom under VDD = 3.0 V, and the stack settles VCAS with about 20 ns at the final current, not with
  its own small-signal time constant. Fix: V_t held at the 3 x IREF point, settling with tau_cd x i_fin / IREF
  (from the sense deck's step down), the slew from its fastest rise. After: 9.3 % at ss, 0.7 to 6.4 % elsewhere.
- **Read one cycle after BIAS_EN fails at ff** (model and transistors alike, 4 bits, the programmed bits of byte
  0). Cause: at 100 ns the bias is still settling from its kick and the reference is 0.87 of the 10 uA cell
  current, so a programmed sense node has not fallen by the strobe. Not a fault of rtl/rpsw_seq.sv, which raises
  the first word line two to three cycles after BIAS_EN; a sequencer that waits one cycle would fail.

## Sequencer through the OpenROAD flow (first cut, 2026-12-23)

- **Hold repair ran out of buffers.** The first run stopped in CTS (RSZ-0060, max buffer count) after 109 hold
  buffers for 87 end points. Cause: one 0.25 ns clock uncertainty for setup and hold, so every register whose Q
  feeds its own enable mux (hold slack 0.02 to 0.08 ns) needed a buffer to reach the 0.1 ns margin. Hold
  compares one edge with itself, so jitter does not count there. Fix: uncertainty 0.25 ns for setup, 0.05 ns
  for hold; 32 hold buffers remain, on the program and sense inputs that change right at the edge.
- **Async bound minus the output budget.** PD to BIAS_EN showed -36 ns. Cause: the 5 ns set_max_delay from the
  asynchronous inputs reached the outputs, and OpenSTA subtracts the port's output delay (40 ns) from a path
  delay. Fix: outputs carry an output delay of 0 and their budget is a path delay of its own.
- **SAE's falling edge checked against the rising edge.** SAE falls from a falling-edge register; with an output
  delay of 40 ns (valid 10 ns after the rising edge) it showed -19 ns. An output delay counts from one edge only.
  Fix: the output budget is set_max_delay 10 ns from the clock (its tree included) to every output, which counts
  from whichever edge launches the path.
- **Timing without the wires.** The first flow/sta.tcl extracted the routed wires (extract_parasitics) and timed
  at once: report_parasitic_annotation then found all 479 drivers unannotated, since OpenRCX keeps its result in
  the database and OpenSTA reads parasitics only from SPEF (as the flow's own final report does). Hold at fast
  read 0.17 ns without the wires, 0.18 ns with them. Fix: write_spef and read_spef in the script, and it stops
  unless every driver is annotated.
- **A derate measured on two different paths.** derate_pct read 0.64 % at ss 100 C: the worst hold path with the
  derate and without it ended at different registers. Fix: the no-derate arrival is taken through the same start
  and end points.
- **Sequencer as transistors slow to set up in ngspice.** The routed netlist (about 5,000 transistors with the
  first cut's RTL) had not reached 90 ns of its transient after 17 minutes, at 5.6 GB (a check at tt). Cause:
  every FET of the kit is a subcircuit that holds its 48 size bins, ngspice copies them all for each transistor,
  and its set-up grows faster than the number of cards (1,000 transistors 22 s, 2,000 transistors 85 s). A
  run-time copy of the kit's model file without the unused bins made it 5 minutes, but the sign-off loads the
  kit's models itself, so the project does not use it: `pd` at ff takes 14.5 minutes (sparse solver replaced by
  KLU and a 20 ns largest step, which halved the analysis), `active` at tt 3 minutes.
- **pd and active past their time with the final routed netlist (closed below, "Power rows in bounded time").**
  On 5068756's and later trees `pd` and
  `active` ran out of 30, then 60 minutes (S6, CI on 4500ed9). Profile (T1, the active deck at tt alone, by hand):
  4.5 minutes of set-up for the 4,082 transistors of the routed sequencer (hold buffers 568 and port buffers 414 of
  them), 16,423 nodes with BSIM4's body network, about 0.16 s a time point against 0.04 s for the routed sequencer
  alone; up to PD's fall 2.2 points a nanosecond, from the read's start 20 to 30 (a 30 ps median step from 305 to
  322 ns, the logic static and no saved node ringing); Gear integration took more points, not fewer. The deck had
  run 50 CPU minutes unfinished. Cause not found yet; what is left to try: the netlist without port buffers and with
  fewer hold buffers, and the analog node that sets the step during the read (device charges are not saved).
- **Free-running clock buffers in power-down.** With today's clock gate (a latch and an AND gate), the tree
  builder balanced the latch's clock pin against the gated registers and put nine clkbuf_8 on the free-running
  CLK; at tt, 27 C, 20 MHz they draw 7.8 uA from VCC with PD high, over the architecture's 3.6 uA budget for the
  sequencer in power-down and most of the 10 uA limit of the whole macro. Fix: rpsw_cg takes the kit's
  integrated gate (sky130_fd_sc_hd__dlclkp) in synthesis, so CLK drives that one cell and nothing else.

## Power-down leakage and the lean sequencer (2026-12-23)

Runs are `signoff sim signoff/runpadswitch.toml BENCH --corner C`, each on the tree named.

- **Sense latches leaked the whole core-domain current.** pd at ff was 6.96 uA with the core extracted (S5), 6.09
  uA of it from VCC, and RC7 expected the sequencer to add 2.6 to 5 uA. Zero-volt ammeters in every VCC branch (a
  scratch copy of the netlists, pd at ff) put 6.08 uA in the eight sense latches, 0.76 uA each; the shifters drew
  0.2 nA each, the core 0.2 nA. Cause: 22 thin devices a latch at L = 0.15, subthreshold and DIBL leakage at
  125 C and VCC 1.98 V. The 1.4 uA by which the extracted run exceeded the schematic one (pd_vcc_extracted_rise)
  is the same latches: their leakage follows the state they settle in. Tried first, every latch device in 5 V
  oxide: pd at ff 0.91 uA, but column_mc with 30 seeds read one bit wrong at ss (seed 16, MNA W = 1) or at ff
  (seed 17, a programmed SN of 0.88 V read high, MNA W = 2): 5 V inverters on VCC 1.62 V have Vtn + |Vtp| above
  VCC, so a weak sense node meets no sharp threshold. Fix (fbe3cf7): the thin devices kept, at L = 0.5: pd at
  ff 0.89 uA, 0 bit errors at ss and at ff over 30 seeds, trip sigma/mean 0.161 (ss) and 0.147 (ff).
- **The longer master gate lifted A.** With every thin latch device at L = 0.5, the thin-oxide span of `wake` rose
  from 2.087 to 2.186 V at ff (S6): the master input gate MT1 injects more charge into A when SAE switches it.
  Fix (f9ddd61): MT1 back at L = 0.15; a transmission gate leaks only with a voltage across it, which it has not
  in power-down (pd at ff 0.887 uA without the sequencer, as before), and the span is 2.090 V at ff (W7).
- **The logic bench's column model held Q for half a cycle only.** With the staging bytes and TRIM as latches
  and byte 3 taken straight from the sense latches at the copy, the bench's old column model (Q unknown 1 ns
  after SAE fell) read byte 3 as unknown: 176 failures. The sense latch holds Q until its next strobe (its
  schematic); the bench now runs around the real-number model, whose latch does the same.
- **READY raced TRIM.** On the routed netlist the copy pulse opened TRIM on the same edge that raised READY
  (both at 1075.1 ns in Icarus, 0.1 ns a cell), so READY could come before TRIM settled. Fix: TRIM's latches
  open in the low phase of the copy cycle (the inverted clock, gated) and close on the edge that raises READY.
- **TRIM went unknown after reset on the routed netlist.** The gate of that inverted clock takes its enable only
  while the clock is high; with the clock stopped from reset (PD high) it held its power-up state, and the
  reset test found 32 unknown TRIM bits (tb_reset, routed netlist). The RTL hid it: an unknown gate does not
  open an RTL latch. Fix: the sequencer's clock also runs while RST_N is low, so every clock gate starts closed.
- **A flow that cannot meet the first SDC.** TRIM's outputs missed a 10 ns output bound by 7.3 ns at the slow
  corner while the copy took the sense latches' Q through open latches (the input's 15 ns bound plus the latch);
  with TRIM opened in the low phase the path starts at the falling edge and the setup slack is met.

## Power rows in bounded time and the read path off after READY (2026-12-24)

Runs are `signoff sim signoff/runpadswitch.toml BENCH --corner C` on the tree named, or the runs named in
docs/review.md.

- **KLU held the step small.** `pd` and `active` ran past 60 minutes (CI on c05df6a). Cause: with `.options klu`
  the whole macro with the routed sequencer took 517 time points for 150 ns with the clock held (microvolt
  point-to-point ringing on sequencer nodes), against 42 with ngspice's default sparse solver, which takes large
  steps there. Fix: KLU out of `pd` and `active` (2ff0e83). With the default solver, `pd` at
  tt takes 175 s (18 s of set-up, 972 points, 0.16 s a point, 3.6 Newton iterations a point) and `active` at tt
  257 s (run T2).
- **pd spent its points on a clock that does nothing.** With the 20 MHz clock running for the whole 6 us, `pd`
  took 34 points a clock period though the sequencer's own clock is gated in power-down: only the input buffer
  and the clock gate's clock pin see CLK. Fix: the macro settles with the clock held low (0.055 points a
  nanosecond at the 20 ns largest step), and the clock runs for the 11 periods at the end that hold a 10-period
  window (0.65 points a nanosecond; the 20-period window of T2 read the same within 0.1 % in T3). `idle` and
  `seqpd` do the same. A 1 ms settling at ff gives the same figure within 0.2 % (1.648 against 1.650 uA;
  runs/pd_settle.txt, PS1, DR14).
- **The trapezoidal rule undercounted the clock edges' charge.** `seqpd` at ss read 0.898 uA with ngspice's
  default trapezoidal integration and its 20 ns largest step, 0.991 uA with Gear and 0.992 uA with the
  trapezoidal rule at a 1 ns largest step (0.127, 0.140 and 0.137 uA at tt); the node that drives RST_N rang
  point to point by 40 mV between edges. Fix: Gear in `pd`, `idle` and `seqpd`, whose figure is a mean of small
  currents over a window (it also took fewer points: 792 against 804 for `seqpd` at tt). `active` keeps the
  trapezoidal rule: Gear moved it by 0.5 % (262.2 against 263.5 uA at tt) and took 16 % longer (T2).
- **A latch left metastable by the operating point.** With Gear, `pd` at fs read 3.13 uA, 2.71 uA of it the
  sequencer, static from 1 us on (S7), against 0.11 uA with the trapezoidal rule. Cause: the reset ran with the
  clock held, so the staging bytes' clock gates (on the inverted clock, transparent only while it is high) kept
  the operating point's state, which can sit at a latch's balance point; the trapezoidal rule's ringing kicked it
  off, Gear's damping left it there, drawing crowbar current. In silicon such a latch resolves at once and draws
  nothing; the outputs do not depend on it. Fix: `pd` and `seqpd` reset over the clock's first high phase (the
  clock runs while RST_N is low, which opens every gate's latch), as `idle` already did; the datasheet asks for
  one clock period in reset.
- **TRIM through two open latches.** The first cut of the new copy (TRIM's latches open in the high phase after
  the copy is decided, the staging latches in the high phase after their strobe, byte 3 taken straight from Q)
  missed the 10 ns output bound by 7.5 ns at the slow corner (FL2): OpenSTA treats two positive latches of one
  clock as open together, so Q's 15 ns input delay ran through a staging latch and a TRIM latch to the pin. A
  false path cannot cut it, since the path is split at the latches. Fix: the staging latches open in the low
  phase after their strobe (the inverted clock gated by the next word line), when Q has settled, and byte 3 is
  staged too (s3), so TRIM takes staging latches alone and no two latches on a path open in the same phase:
  setup slack 3.0 ns at slow, 4.4 ns at fast (FL2).
- **A copy decided in two places.** With PD clearing the read engine at once, a copy whose TRIM latches had
  opened could finish without valid being set (TRIM new, READY low), since the gate of TRIM's load pulse and the
  valid flag sampled PD's effect separately. Fix: one flop, cpy, decides the copy at the falling edge after byte
  3's strobe; TRIM's gate takes cpy and valid rises from cpy as TRIM closes. READY comes half a cycle later than
  before: 422.6 ns at the worst PD phase against 397.4 ns (S7).
- **The bench's reset needed no clock edge at time 0 in Icarus.** The logic bench started with PD high and RST_N
  high, so the read engine's reset (RST_N and not PD) was low from time 0 and Icarus saw no edge: SAE was unknown
  until the first clock edge and the strobe monitor flagged it. Fix: the bench raises PD and drops RST_N together
  at 1 ns.
- **The sequencer's power-down current at ss is the hold buffers' leakage.** `seqpd` reads 0.99 uA at ss
  (-40 C, VCC 1.62 V) against 0.14 uA at tt and 0.11 uA at fs (S7). An operating point with every device's
  current (show m : id at ss) puts 18 nA in each of the 48 hold buffers (dlygate4sd3_1): its 0.42/0.5 hvt PMOS
  X1 with its gate at VCC and its drain at 0 V, in the kit's ss model. Not a fault (the sequencer's budget is 3.6
  uA and the row's limit 10 uA); the hold buffers are what the program and sense inputs' hold checks need at the
  fast corner.

## Findings in the leaf cells, made while the leaf schematics were drawn (2026-12-23)

Runs named here are listed in runs/esd_ontime.txt (the clamp) or were `signoff sim` runs of wake (five corners),
model (tt) and column_mc (ss, 5 seeds) on 98b81d4's tree before and after the bias change.

- **Clamp on-time set by the NMOS threshold** (find_esdclamp_ontime_vth). With VPP held at 5.5 V after a 10 ns
  edge (`esd_ontime`), the clamp let go after 598 ns (sf with res and cap low, 125 C) to 1415 ns (fs with res and
  cap high, -40 C), 675 ns at ff: under the 0.8 us of the architecture's clamp row. Cause: the first stage (P3A
  0.42/4 against N2A 1/0.5) tripped at G2 = Vth(N2A) + 0.26 to 0.29 V (0.87 to 1.31 V), so the on-time was about
  RC x Vtrip / H and followed the threshold. The HBM bench hid it: the pad and H sag with the source's current
  and the detector held (only ff at 2 kV let go, at 1146 ns with 1.7 V left on the source). Fix: N2A 0.42/8, a
  weak pull-down ratioed with P3A. The trip is now 2.44 to 2.72 V at every corner and temperature, whatever the
  threshold (0.58 to 1.04 V), and the on-time 2.22 us (sf, res and cap low, 125 C) to 3.83 us (ss at 125 C). The
  HBM bench holds the whole 3 us at every corner, 1 and 2 kV (pad at most 6.90 V at sf, 2 kV, from 6.77 V).
  `io` (also at VDD 2.5 V) and `ramp` read as before at the five corners; `io_read` at tt: 0 bit errors. The cost, VPP rising with VDD and VCC at 0 V (`ramp_novdd`): the fastest rise that leaves the clamp off
  went from 30 to 50 us at the five corners, and from 40 or 50 us to 70 us at ss and at fs with res and cap high,
  both at 125 C. The 1 ms ramps of `seq` stay off (at most 1.59 uA, leakage). A first try, P3A 4/0.5 against N2A
  1/0.5 (trip 2.75 to 2.89 V), was not kept. It let 84 uA through the clamp on io's 2 ns edges at fs with VDD at
  2.5 V (2e-6 uA before; DR5), because the VDD hold could not overpower the stronger P3A.
- **Bias resistor at a width the kit does not characterise** (find_bias_r1_width). R1 was res_high_po 1 x 33 um.
  The kit wraps the scalable res_high_po only at 0.35, 0.69, 1.41, 2.85 and 5.73 um
  (rescap/sky130_fd_pr__model__res.model.spice), and Magic's generator draws only those widths (wmin = wmax). Fix:
  res_high_po_1p41 with L = 47 um, the same 11.1 kohm by the kit's formula. The model is continuous in width, so
  the figures hardly moved. Settled reference (`wake`): 4.853 -> 4.851 uA at tt, 3.099 -> 3.093 uA at ss,
  7.193 -> 7.211 uA at ff. model_settle: 1.85 -> 1.74 % at tt. `column_mc` at ss, 5 seeds: margin 20.28..21.48
  -> 20.23..21.44 %, 0 bit errors.

## Supply keeper, level shifters, sense latch and the thin-oxide rule (2026-12-24)

Runs named here: K1 (the record benches chk_lvlshift_keep and chk_supkeep_pk at five corners, on be59d25's tree)
and K2 (the same on the final tree, the core extracted; build/k2); V1 (`wake_vdd` through signoff sim at five
corners, 1 us and 1 ms ramps, final tree); X1 (`wake`, `prog`, `writeread` at ff and `wake` at sf through signoff
sim, final tree, the core extracted); SL2 (chk_sae_load at ss and ff); R1 (two `column_mc` samples at ss rerun by
hand with more probes, on be59d25's tree). "Design decks" are plain ngspice decks on the schematic netlists,
made while the cells were reworked and not kept.

- **KEEP_D never asserted hot** (find_supkeep_keepd_hot). With VCC up, NB (1/1, gate VDD) and its diode NBD
  out-leaked the weak PB chain at ff and sf (125 C), so VB never rose and the VDD-domain shifters (BIAS_EN, PGM,
  PROG_EN) followed their inputs at low VDD, up to 1.25 V (K1). Fix: the threshold is a stack of two PMOS diodes
  (PD1, PD2) over two NMOS diodes (NBD1, NBD2), all 0.42/20, at the PB chain's current, mirrored by NB (0.46/20)
  against the PB chain: |Vgs,p| + Vgs,n, so the sf and fs shifts cancel, and VB swings rail to rail. KEEP_D now
  asserts at every corner and releases at 2.51 (tt), 2.88 (ss), 2.01 (ff), 2.06 (sf) and 2.83 V (fs) on a rising
  VDD (K2). Left open: at 125 C the release is under DR6's 2.5 V (about -5 mV/K; a threshold with no reference
  cannot hold 2.5 to 3.0 V from -40 to 125 C; ZTC-biased stacks and VCC-referenced ones were tried in design decks
  and spread 1 V or more). The read at that VDD is right (V1, 1 ms ramp).
- **PK drew over the keeper's budget in program mode** (find_supkeep_pk_current): 0.77 to 1.62 uA for the keeper
  (K1). Cause: PK (0.42/20, gate VDD, source H) sees H - VDD = 2.4 V. Fix: a PMOS diode PKD (0.42/20) in PK's
  source. The keeper draws 0.14 to 0.32 uA in program mode, KEEP_H at most 2.3 uV (K2). At ss and fs with VDD at
  2.7 V the release (2.83 to 2.88 V) is above VDD, so KEEP_H holds program mode off there (VDD's minimum is 3.0 V).
- **The sequencer read with VDD absent.** A wake with PD low while VDD ramps (the new bench `wake_vdd`): the
  sequencer runs on VCC and read nothing of VDD, so it read the unpowered column at once and raised READY with
  TRIM = 0, 16 bits wrong (design runs at tt and ss, 1 us and 10 us ramps). Fix: the keeper's VDD_OK (its GOOD,
  brought into the core domain by 5 V gates) into the sequencer; VDD_OK low clears the read engine at once, as PD
  high does, and a read starts only after VDD_OK has met a clock edge (rtl/rpsw_seq.sv; the logic bench's case 8).
- **VDD good too early on a fast ramp.** With VDD_OK in, a 1 us VDD ramp still gave VDD_OK at VDD 0.92 V (ff) to
  1.22 V (ss) and READY with 12 to 16 bits wrong: the PB chain (nA) cannot lift VB as fast as VDD rises, and VB low
  reads as VDD good. Fix: CVB (MIM 5 x 5 um, VDD to VB), so VB follows a fast rise and KEEP_D holds until NB pulls
  VB down after the ramp. On the keeper alone (design decks) VDD_OK stays under 40 uV below VDD = 1.9 V on 1 us and
  1 ms ramps at nine process and temperature pairs. Found with it and left open: on a fast VDD fall CVB drags VB
  low too, so VDD_OK stays high down to VDD = 0.2 to 0.7 V (1 us fall; `vdd_ok_fast_fall`).
- **KEEP_H released after VDD_OK.** At ss on a 1 us ramp, KEEP_H was still at 2.08 V (the word lines held by NK)
  200 ns after VDD_OK rose, so the read saw no cell current: 16 bits wrong (design run). Fix: VDD_OK = GOOD and KHN
  (KEEP_H released), a NAND of 5 V gates on VCC (PV1, PV3, NV1, NV3). Then 0 bits wrong (design run, the macro on
  the 1 us ramp at ss, before the co-simulation's stops below).
- **The co-simulation stops where VDD_OK switches.** With the macro on the ramp, ngspice stopped with "time
  reversal in Icarus Shim VPI" at the instant VDD_OK crossed: on 1 ms ramps with the clock held and running, at
  steps of 20 to 500 ns (tt, ss, ff), and on 1 us ramps at every corner at 0.5 ns steps. Neither a Schmitt stage on
  VDD_OK (PF, NF: its edge is now clean however slowly VDD moves, which the product keeps), nor a 5 ns bridge delay,
  nor the route's 40 fF on VDD_OK in the co-simulation wrapper (kept: it is the wire), nor no delay inside d_cosim
  (that broke ordinary wakes) cured it in every case. Fix in the bench: the keeper's VDD_OK is found on the drawn
  core alone on each ramp (no co-simulation), and the macro reads with VDD held 10 mV above the VDD where it rose
  (at most the corner's vdd); benches/wake_vdd.sp says why that read is the ramp's.
- **Shifter contention under the keeper** (find_lvlshift_keep_contention). With VCC up, IN high and KEEP high, NK
  fought P8: 316 to 454 uA from H at VPP 5.4 V (K1). The fix first proposed (a PMOS gated by KEEP in series with
  P7's and P8's sources) was not used: it left OUTB floating or low while KEEP is high, which turns the program
  inhibit on through PMB. Fix: NS (10/0.5) in series with N4, gated by KB = not KEEP (PI, NI 0.42/1 on VHI), so N4
  lets go of OUTB, P7 holds it at VHI and P8 stays off; NK 2/0.5, P7 0.42/0.5; NH (1/0.5, gate OUTB) holds OUT low.
  The word-line shifter draws at most 16.6 nA from H and the VDD-domain shifter 5.9 nA from VDD with KEEP and IN
  high (K2). Left open: the core's PROG_EN shifter reads 3.97 uA (ss) and 2.73 uA (sf) in chk_lvlshift_keep with
  VPP at VDD, at VDD about 1.0 V on the falling ramp (H 1.01 V, under VCC), 0.74 uA at tt and under 0.12 uA
  elsewhere, and at most 0.017 uA with VPP at 5.4 V (`lvlshift_core_keep_current`).
- **Word lines lifted with VCC absent** (dr6_wordline_vcc_absent, 1.53 V at ff on a 1 us VPP-first rise). Read in
  a design deck (schematic core and one word-line shifter): P8 carried femtoamperes there. Two causes: while H
  leaves the well selector's dead zone (0.36 to 1.2 V in about 60 ns) OUT was lifted through P7's gate and NK's
  Cgd before KEEP_H or anything else pulled it down; and `seq` integrated a fast fall of KEEP_H with the
  trapezoidal rule and a largest step of tramp/50, so the peak moved with the step (0.21, 0.81, 1.66 V at 0.5, 1,
  5 ns). Fix: the smaller P7 and NK and the holding NH above (0.08 to 0.18 V at five corners in the design deck,
  1 us ramps); `seq` with Gear and tramp/100.
- **Thin oxide, fourth attempt** (wake_thin_oxide; architecture, correction 5). Every node of the sense latch
  overshoots its rails on its own edges: in `wake` at ff S reached 2.187 and -0.117 V, M 2.120 and -0.207 V, CKB
  2.168 V (design run on be59d25's tree), and the shifters' INB 2.005 V. A switching thin node cannot be held to
  zero overshoot, and the architecture asks 5 V devices wherever a node can see more than 1.98 V. Fix: the macro's
  own VCC-domain cells are 5 V devices: the sense latch a master-slave latch of g5v0d10v5 at L = 0.5 with both
  clocks' charge into M cancelled (the feedback stage the mirror of the input stage) and two MOS capacitors from S
  to Q cancelling the output inverter's kick; the shifters' input inverters 4/0.5 and 2/0.5. The figure
  (benches/thin.inc, in `wake`, `prog` and `writeread`) now takes the sequencer's pins against VCC and VSS, the
  only thin devices left: 1.983 V at ff and sf in all three (X1), from 2.091 V; what is left is Q's own edge at
  the sequencer's input (20 fF): 3.2 mV over VCC. Why it stays out of reach: at ff and sf VCC is the rule's 1.98
  V, and any node that a CMOS stage drives overshoots its rail by its own edge (the kit's buf_2 driving a
  shifter's input: +36 and -30 mV at ff, design deck; the coupling back from the shifter's 5 V side moved IN by
  at most 1.2 mV in the same deck). Not kept: an RC filter in Q (it only shrinks the excess).
- **The new latch samples early at ss.** Its window lies before SAE's edge: at ss the hold figures are -1397 and
  -459 ps and setup 1564 and 616 ps (chk_senselatch_hold, design run): safe for hold, and the 5 V PMOS (|Vtp| about
  1.0 V on VCC 1.62 V) make the master slow. Wider master PMOS would move it; not tried.
- **The shifter's OUT overshoots VHI.** When IN falls, OUT reaches 5.60 V with VHI at 5.4 V (5.555 V before),
  through N5's Cgd: for an instant 5.6 V between P7's gate and drain (design deck; `lvlshift_out_overshoot`).
- **SAE's load fell with the new latch.** 43.3 fF at ff and 36.8 fF at ss (SL2), against 67.9 fF: the
  constraints now take 64 fF (flow/rpsw_seq.sdc).
- **`seq`'s 1 ms cases slowed down.** After the rework, the 1 ms cases of `make seq` other than order 0 ran for
  over 20 CPU minutes each at ss (order 0: 3 minutes; the 1 us cases 2 to 4 minutes), with Gear or the trapezoidal
  rule, with or without KLU. For order 1 at ss, timed by hand: 49 s and 317 time points to 5.3 ms (VDD and VPP up,
  VCC at 0.5 V of its ramp), not done after 6 minutes to 5.8 ms (VCC at 1.3 V): ngspice crawls while VCC crosses
  the core's thresholds with VDD up. The cause is not read yet; the record (Q3) holds the 1 us cases only
  (`seq_1ms_slow`).
- **A label shorted GBC to VSS in the drawing.** The VDD_OK stage was drawn where one of the keeper's VSS wires
  runs down the sheet; GBC's label sat on that wire. xschem reported "Net shorted: VSS - GBC" and exited 10 but
  wrote its netlist anyway (with GBC named apart), and make took that file as up to date on every later run, so
  only a fresh clone failed (CI's first start, on c3602c7). Fix: the label moved off the wire; every
  cell now netlists with exit 0, and the netlist is the one that LVS and every run used.
- **pd read 52 uA at sf (CI run C3).** VCC drew 50.8 uA: in `pd` SAE never rises, so each new sense latch's slave
  (a bistable loop) keeps what the operating point gives it, and at sf that was its balance point, both inverters
  conducting. A chip leaves that point at once by noise. Fix in the bench: .nodeset starts each slave in one state;
  1.611 uA at sf by hand (C4 below).
