# rpsw_seq through the OpenROAD flow (sky130hd)

The sequencer (rtl/rpsw_seq.sv, rtl/rpsw_cg.sv) goes through OpenROAD-flow-scripts' stock flow on sky130hd, from
the RTL to a routed, filled design and its GDS, by one script. Everything it writes lies under build/flow/.

| command | what | time (2 cores) |
|---|---|---|
| `make flow` (in `make build`) | flow/run.sh: `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, then the final netlist with power pins and its SPICE (flow/gl_spice.py) | 2.5 min (the flow's steps 118 s, routing 54 s of it) |
| `bash flow/figures.sh` (the sign-off's `flow` bench) | reads the routed result: DRC and antenna counts, derate, slack at slow and fast | 2 s |
| `make gl-check` | the routed netlist as transistors in ngspice, typical: reset, wake at 20 MHz (flow/gl_check.sp) | 5 to 6 min |
| `make flow-png` | docs/rpsw_seq_layout.png from the flow's GDS | 5 s |

## Settings (flow/config.mk)

- Die 100 x 100 um (the architecture's budget), core a row inside it: 94.8 x 95.2 um, 54 % used after placement.
- Corners: CORNERS = slow fast. The kit has no Liberty at 1.62 V, 1.98 V or 125 C. Slow is
  ss_n40C_1v60 (20 mV under VCC's minimum): at 1.6 V the cells are slower cold than hot, median delay 6.7 %
  longer at -40 C than at 100 C. Fast is ff_n40C_1v95 (30 mV under VCC's maximum, the kit's highest): at 1.95 V
  cold is the fast end, median delay 2.8 % shorter than at 100 C. Some cells go the other way (up to 17 % slower
  hot at ss, 29 % faster hot at ff, mostly clock inverters), so the result is also timed by hand at ss_100C_1v60
  and ff_100C_1v95 (below).
- HOLD_SLACK_MARGIN 0.1 ns, OR_SEED 1 (the detailed router's seed, the flow's only random choice).
- Clock tree of clkbuf_4 and clkbuf_8 without dummy loads (CTS_ARGS); port buffers buf_2; fill with decap cells
  where three sites or more are free, fill cells elsewhere; one site of room beside every tie cell conb_1 before
  each legalisation (npc.2; flow/conb_padding.tcl). Two runs in different folders gave the same databases.

## Constraints (flow/rpsw_seq.sdc)

Ports only, no internal name. CLK 50 ns, uncertainty 0.25 ns setup and 0.05 ns hold. PA, PDIN, PWE: synchronous,
20 ns late at most, right at the edge at the earliest. Q: 0.5 to 15 ns after the rising edge (sampled at the
falling edge). RST_N, PD, PROG: asynchronous, bounded only (5 ns from the pin to any register, latch or output,
clock tree left out) and without hold. Outputs: valid within 10 ns of whichever clock edge launches them (a
path delay from the clock, tree included; SAE falls from a falling-edge register). Drive buf_2, loads 20 fF (SAE
50 fF). Derate 5 % early and late on cells and nets, in the SDC too, so the flow repairs against it.

## Figures (run of 2026-12-23, today's RTL)

| figure | value |
|---|---|
| drc_violations (5_route_drc.rpt, agrees with the router's log) | 0 |
| antenna_violations (check_antennas on 6_final.odb) | 0 |
| derate_pct (measured: worst paths with and without derate) | 5.00 |
| setup_slack_slow_ns / hold_slack_slow_ns (ss_n40C_1v60, max RC) | 0.0000 / 0.7177 |
| setup_slack_fast_ns / hold_slack_fast_ns (ff_n40C_1v95, min RC) | 0.0000 / 0.1796 |
| by hand: ss_100C_1v60 max RC, setup / hold | 0.0000 / 0.6911 |
| by hand: ff_100C_1v95 min RC, setup / hold | 0.0000 / 0.1920 |
| KLayout DRC of the filled GDS (the flow's deck, `make drc` in build/flow, by hand) | 0 |

The setup slack of 0 is the clock gate's latch borrowing time: its enable includes registers of the falling edge,
which switch after the latch has opened, and OpenSTA gives a borrowing latch's D exactly 0. The borrowed time is
checked at the gate (21.6 ns of slack at slow); the worst setup slack anywhere else is 3.64 ns at slow and
4.59 ns at fast (the 5 ns bound of RST_N to the resets), which flow/sta.tcl prints into
build/flow/figures/sta_slow.log and sta_fast.log. With the kit's integrated clock gate (below) there is no latch
left to borrow and the figure is 3.49 ns.

Cells with devices: 779, of which 327 decap cells; 104 flip-flops (dfrtp_1 67, dfrtn_1 33, dfstp_1 4), one
latch (dlxtn_1, the clock gate), 222 logic cells (mux2_2 64, nand2_1 41, o21ai_0 16, nor2_1 15 and 46 other
kinds), 19 clkbuf_8 in the tree, 69 buf_2 at the ports, 5 other buffers, 32 dlygate4sd3_1 for hold; and 296
fill and tap cells. Leakage from Liberty at ff, 100 C, 1.95 V: 6.9 uW (3.5 uA).

## Routed netlist in ngspice (make gl-check)

build/flow/rpsw_seq_gl.spice holds `.subckt rpsw_seq` with the ports of netlist/rpsw_seq_cosim.spice, so it can
replace the co-simulation view in any bench. The check at tt, 1.8 V, 27 C, Q tied to 0xA5, PD released 1 ns
after a rising edge:

| figure | value |
|---|---|
| outputs in power-down after reset (BIAS_EN, WLEN0, SAE, READY) | below 0.1 uV |
| BIAS_EN after PD falls | 0.49 ns |
| WLEN0, 1, 2, 3 after PD falls | 150.1, 200.1, 250.1, 300.1 ns |
| READY after PD falls | 400.1 ns (limit 500) |
| TRIM | 0xA5A5A5A5 (0 bits wrong) |
| VCC current with PD high, clock running | 7.8 uA (the free-running clock buffers, see failures.md) |
| run time: transient / whole run | 225 s / 379 s (the kit's .lib whole: 243 s / 1,238 s, same figures to every digit) |

ngspice's set-up copies every size bin of a FET for each transistor, and grows with the square of their number:
flow/gl_kit.py therefore hands the deck a run-time copy of the kit's FET models without the bins that no
transistor of the netlist can select (20 of 96 kept). GL_KIT=full uses the kit's .lib section whole.

## The kit's clock gate

rpsw_cg mapped onto sky130_fd_sc_hd__dlclkp_1 by an `ifdef SYNTHESIS` instance (tried in a copy, not committed
here; Icarus keeps the latch and AND gate) goes through the same scripts unchanged: 0 DRC, 0 antennas, setup
3.49 / 4.56 ns and hold 0.69 / 0.13 ns at slow / fast, and CLK then drives that one cell alone. A copy that also
held TRIM in 32 reset latches (dlxtp) opened by a second gate passed too (setup 2.92 / 4.39 ns, hold
0.66 / 0.17 ns), and so did one with a constant output and so a tie cell (0 DRC from the router and from KLayout).
