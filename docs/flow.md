# rpsw_seq through the OpenROAD flow (sky130hd)

The sequencer (rtl/rpsw_seq.sv, rtl/rpsw_cg.sv) goes through OpenROAD-flow-scripts' stock flow on sky130hd, from
the RTL to a routed, filled design and its GDS, by one script. Everything it writes lies under build/flow/.

| command | what | time |
|---|---|---|
| `make flow` (in `make build`) | flow/run.sh: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, then the final netlist with power pins and its SPICE (flow/gl_spice.py, build/flow/rpsw_seq_gl.spice) | 114 s on 6 cores |
| `bash flow/figures.sh` (the sign-off's `flow` bench) | reads the routed result: DRC and antenna counts, derate, slack at slow and fast (flow/sta.tcl) | 2 s |
| `make flow-png` | docs/rpsw_seq_layout.png from the flow's GDS (layout/png.py --routed) | 5 s |

## Settings (flow/config.mk)

- Die 100 x 100 um (the architecture's budget), core a row inside it: 94.8 x 95.2 um.
- Corners: CORNERS = slow fast. The kit has no Liberty at 1.62 V, 1.98 V or 125 C. Slow is ss_n40C_1v60 (20 mV
  under VCC's minimum): at 1.6 V the cells are slower cold than hot, median delay 6.7 % longer at -40 C than at
  100 C. Fast is ff_n40C_1v95 (30 mV under VCC's maximum, the kit's highest): at 1.95 V cold is the fast end,
  median delay 2.8 % shorter than at 100 C (the helper's comparison of the kit's tables, first cut).
- HOLD_SLACK_MARGIN 0.1 ns, OR_SEED 1 (the detailed router's seed, the flow's only random choice).
- Clock tree of clkbuf_4 and clkbuf_8 without dummy loads (CTS_ARGS); port buffers buf_2; fill with decap cells
  where three sites or more are free, fill cells elsewhere; one site of room beside every tie cell conb_1 before
  each legalisation (npc.2; flow/conb_padding.tcl).
- The clock gate rpsw_cg is the kit's integrated gate sky130_fd_sc_hd__dlclkp_1 in synthesis (an `ifdef SYNTHESIS`
  instance; Icarus keeps the latch and AND gate of the RTL), so CLK drives one cell and no buffer runs free in
  power-down. TRIM's latches are the kit's sky130_fd_sc_hd__dlrtp_1, instantiated under the same `ifdef`, since
  the flow's latch map knows only plain latches.

## Constraints (flow/rpsw_seq.sdc)

Ports only, no internal name. CLK 50 ns, uncertainty 0.25 ns setup and 0.05 ns hold. PA, PDIN, PWE: synchronous,
20 ns late at most, right at the edge at the earliest. Q: 0.5 to 15 ns after the rising edge. RST_N, PD, PROG:
asynchronous, bounded only (5 ns from the pin to any register, latch or output, clock tree left out) and without
hold. Outputs: valid within 10 ns of whichever clock edge launches them (a path delay from the clock, tree
included; SAE falls from a falling-edge register, TRIM opens on the falling edge). Drive buf_2, loads 20 fF (SAE
50 fF). Derate 5 % early and late on cells and nets, in the SDC too, so the flow repairs against it.

## Figures (flow run FL1: `make build` on the tree committed as 5068756, 2026-12-23, 6 cores)

| figure | value |
|---|---|
| drc_violations (5_route_drc.rpt, agrees with the router's log) | 0 |
| antenna_violations (check_antennas on 6_final.odb) | 0 |
| derate_pct (measured: worst paths with and without derate) | 5.00 |
| setup_slack_slow_ns / hold_slack_slow_ns (ss_n40C_1v60, max RC) | 0.0000 / 0.4720 |
| setup_slack_fast_ns / hold_slack_fast_ns (ff_n40C_1v95, min RC) | 0.0000 / 0.1794 |
| setup slack where no latch borrows, slow | 3.40 ns (RST_N to the asynchronous sets and resets) |

The setup slack of 0 is the staging latches borrowing time: Q may arrive 15 ns after the rising edge, while each
staging byte's latches are already open from that edge until the falling one, and OpenSTA gives a borrowing
latch's D exactly 0. The borrowed time is checked on the paths that leave the latches. flow/sta.tcl prints the
paths into build/flow/figures/sta_slow.log and sta_fast.log.

Not met and not judged by a row: the report's max-slew check finds two TRIM latch GATE pins at 1.52 ns against
the Liberty's 1.5 ns at slow (the copy pulse's tree to 32 latches); listed in signoff/pending.

Cells: 1,053, of which 253 fill and tap cells (no devices) and 439 decap cells. The 361 others: 29 flip-flops
(dfrtp_1 25, dfstp_1 3, dfrtn_1 1), 56 latches (dlrtp_1 32 for TRIM, dlxtp_1 24 for staging), 5 clock gates
(dlclkp_1), 71 hold buffers (dlygate4sd3_1, on the program and sense inputs that may change right at the edge),
69 port buffers (buf_2), 18 clkbuf_8 and 4 buf_4 in the trees, and 113 logic gates. Yosys's own count before the
flow's buffers was 205 cells (build/flow/reports/.../synth_stat.txt), against 305 for the first cut's flops with recirculating multiplexers (the design review's count).

## The routed netlist as transistors

build/flow/rpsw_seq_gl.spice holds `.subckt rpsw_seq` with the ports of netlist/rpsw_seq_cosim.spice, each cell
an instance of the kit's sky130_fd_sc_hd.spice (which the configuration includes), VPWR and VPB on VCC, VGND and
VNB on VSS, decap cells kept. The benches `pd` and `active` and the record bench `seq` run it at their corner; the
sequencer's own VCC current is printed apart (i_seq_ua) through a zero-volt ammeter in netlist/runpadswitch.spice.
ngspice's set-up copies every size bin of a kit FET for each transistor, so a deck with the routed netlist takes
minutes before its transient starts; `pd` at ff took 14.5 minutes in all, `active` at tt 3 minutes.
