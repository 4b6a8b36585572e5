# rpsw_seq through the OpenROAD flow (sky130hd)

The sequencer (rtl/rpsw_seq.sv, rtl/rpsw_cg.sv) goes through OpenROAD-flow-scripts' stock flow on sky130hd, from
the RTL to a routed, filled design and its GDS, by one script. Everything it writes lies under build/flow/.

| command | what | time |
|---|---|---|
| `make flow` (in `make build`) | flow/run.sh: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, then the final netlist with power pins and its SPICE (flow/gl_spice.py, build/flow/rpsw_seq_gl.spice) | 74 s on 8 cores (FL2); 104 s on 3 cores (FL3) |
| `bash flow/figures.sh` (the sign-off's `flow` bench) | reads the routed result: DRC and antenna counts, derate, slack at slow and fast (flow/sta.tcl) | 2 s |
| `make flow-png` | docs/rpsw_seq_layout.png from the flow's GDS (layout/png.py --routed) | 5 s |

## Settings (flow/config.mk)

- Die 100 x 100 um (the architecture's budget), core a row inside it: 94.8 x 95.2 um.
- Corners: CORNERS = slow fast. The kit has no Liberty at 1.62 V, 1.98 V or 125 C. Slow is ss_n40C_1v60 (20 mV
  under VCC's minimum): at 1.6 V the cells are slower cold than hot, median delay 6.7 % longer at -40 C than at
  100 C. Fast is ff_n40C_1v95 (30 mV under VCC's maximum, the kit's highest): at 1.95 V cold is the fast end,
  median delay 2.8 % shorter than at 100 C (a comparison of the kit's tables, first cut).
- HOLD_SLACK_MARGIN 0.1 ns, OR_SEED 1 (the detailed router's seed, the flow's only random choice).
- Clock tree of clkbuf_4 and clkbuf_8 without dummy loads (CTS_ARGS); port buffers buf_2; fill with decap cells
  where three sites or more are free, fill cells elsewhere; one site of room beside every tie cell conb_1 before
  each legalisation (npc.2; flow/conb_padding.tcl).
- The clock gate rpsw_cg is the kit's integrated gate sky130_fd_sc_hd__dlclkp_1 in synthesis (an `ifdef SYNTHESIS`
  instance; Icarus keeps the latch and AND gate of the RTL), so CLK drives one cell and no buffer runs free in
  power-down. TRIM's latches are the kit's sky130_fd_sc_hd__dlrtp_1, instantiated under the same `ifdef`, since
  the flow's latch map knows only plain latches. The staging latches open in the low phase after their strobe and
  TRIM's in a high phase, so no path runs through two open latches.

## Constraints (flow/rpsw_seq.sdc)

Ports only, no internal name. CLK 50 ns, uncertainty 0.25 ns setup and 0.05 ns hold. PA, PDIN, PWE: synchronous,
20 ns late at most, right at the edge at the earliest. Q: 0.5 to 15 ns after the rising edge. RST_N, PD, VDD_OK, PROG:
asynchronous, bounded only (5 ns from the pin to any register, latch or output, clock tree left out) and without
hold. Outputs: valid within 10 ns of whichever clock edge launches them (a path delay from the clock, tree
included; SAE falls from a falling-edge register, TRIM opens on the rising edge after the copy is decided). Drive
buf_2, loads 20 fF; SAE 64 fF, the eight sense latches' SAE inputs (43.3 fF at ff, the most of the five corners, by
the record bench chk_sae_load on the all-5 V latch, run SL2; 67.9 fF with the latch before, SL1) and 20 fF of wire
across the read path. Derate 5 % early and late on cells
and nets, in the SDC too, so the flow repairs against it.

## Figures (flow run FL3: `make flow` in `make build` on the tree committed as 009d0e5, 2026-12-24 04:23 to 04:25 UTC, 3 cores)

FL3 is the flow with VDD_OK in the RTL and SAE's load at 64 fF. FL2 (58dd855, 2026-12-23 23:57 UTC) read 3.0065 /
0.5538 ns at slow and 4.3853 / 0.1729 ns at fast, 332 cells with devices.

| figure | value |
|---|---|
| drc_violations (5_route_drc.rpt, agrees with the router's log) | 0 |
| antenna_violations (check_antennas on 6_final.odb) | 0 |
| derate_pct (measured: worst paths with and without derate) | 5.00 |
| setup_slack_slow_ns / hold_slack_slow_ns (ss_n40C_1v60, max RC) | 3.1807 / 0.4523 |
| setup_slack_fast_ns / hold_slack_fast_ns (ff_n40C_1v95, min RC) | 4.4391 / 0.1920 |
| setup slack where no latch borrows, slow | 3.18 ns |
| PD, VDD_OK or PROG at the pin to a read or program output (the 5 ns bound), slow | at most 1.82 ns |
| max slew, capacitance and fanout violators (report_check_types), slow and fast | none |

The worst setup path at slow is the asynchronous inputs' 5 ns bound to BIAS_EN (1.82 ns; FL2's was an output's
10 ns bound from the clock, 4.74 ns). No latch borrows
any more: the staging latches open in the low phase after their strobe, when Q has settled, and TRIM's in the
high phase after the copy is decided. The copy pulse's tree to the 32 TRIM latches now meets the Liberty's slew
limit (two GATE pins were at 1.52 ns against 1.5 ns in FL1). flow/sta.tcl prints the paths into
build/flow/figures/sta_slow.log and sta_fast.log.

SAE against the word lines (OpenSTA on FL2's design, SPEF of each corner, 5 % derate): SAE rises 0.49 ns after
WLEN falls at the slow corner (3.50 against 3.01 ns from the clock, the earliest SAE and the latest WLEN) and
0.18 ns at the fast one. The read column with SAE through the kit's buf_2 into the eight latches and 20 fF of
wire, at that skew (chk_senselatch_hold_col --at tsk=-0.25e-9, run H2, every corner): SAE 0.18 to 0.51 ns after
WLEN at the latches, SAE's edge 0.67 to 1.08 ns, a changing sense node leaves its level by 10 % of VCC 2.40 ns
after SAE at the earliest (ss), every bit right; the latch needs at most 34 ps of hold (H1).

Cells (FL2): 1,010, of which 245 fill and tap cells (no devices) and 433 decap cells. The 332 others: 34 flip-flops
(dfrtp_1 28, dfstp_1 3, dfrtn_1 3), 64 latches (dlrtp_1 32 for TRIM, dlxtp_1 32 for the four staging bytes), 6
clock gates (dlclkp_1), 48 hold buffers (dlygate4sd3_1, on the program and sense inputs that may change right at
the edge), 69 port buffers (buf_2), 14 clkbuf_8 and 6 buf_4 in the trees, and 91 logic gates: 3,704 transistors.
Yosys's own count before the flow's buffers was 198 cells (build/flow/reports/.../synth_stat.txt). FL3 has 334
cells with devices.

## The routed netlist as transistors

build/flow/rpsw_seq_gl.spice holds `.subckt rpsw_seq` with the ports of netlist/rpsw_seq_cosim.spice, each cell
an instance of the kit's sky130_fd_sc_hd.spice (which the configuration includes), VPWR and VPB on VCC, VGND and
VNB on VSS; fill, tap and decap cells left out (flow/gl_spice.py gives the reason). The benches `pd`, `active` and
`idle` and the record bench `seq` run it at their corner, and `seqpd` runs it alone; the sequencer's own VCC
current is printed apart (i_seq_ua) through a zero-volt ammeter in netlist/runpadswitch.spice. With the
sign-off's .spiceinit a deck's set-up takes 15 to 19 s; the decks' CPU minutes are in docs/review.md (run T2 and
the sign-off run S8).
