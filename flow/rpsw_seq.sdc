# rpsw_seq: timing constraints (ns, pF, as the sky130_fd_sc_hd Liberty). Read by the OpenROAD flow (flow/config.mk)
# and by flow/sta.tcl on the routed design. Only ports are named: no internal register or instance.
current_design rpsw_seq

# The bench's core clock: 20 MHz on CLK. Setup uncertainty 0.25 ns: the bench clock's cycle-to-cycle jitter and
# margin for the flow's estimate of the tree against the routed one. Hold compares one edge with itself, so no
# jitter: 0.05 ns of margin only.
set period 50.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Every input is driven by a core-domain cell of ordinary strength; the clock too.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Loads: an output drives one level-shifter input or one trim consumer of the chip, with its wire (20 fF). SAE
# drives the eight sense latches' SAE inputs along the column: 43.3 fF, the most of the five corners (ff; 36.8 fF
# at ss) by the record bench chk_sae_load (run SL2, the all-5 V latch), and 20 fF of wire (150 um of met1 across the read path at the
# kit's 25.78 aF/um2 and 40.57 aF/um a side to substrate, and one neighbour at minimum spacing, 44 aF/um).
set_load 0.020 [all_outputs]
set_load 0.064 [get_ports SAE]

# Synchronous program inputs (PA, PDIN, PWE): launched by the chip's core logic on the same CLK edge that samples
# them. They settle at most 20 ns after the edge (two fifths of the period), and may change right at the edge (a
# register beside the macro with no tree of its own: the worst case for hold).
set sync_in [get_ports {PA[*] PDIN[*] PWE}]
set_input_delay -clock clk -max 20.0 $sync_in
set_input_delay -clock clk -min 0.0 $sync_in

# Sense latch outputs Q: they update a few ns after SAE rises (SAE comes out of this block about a nanosecond
# after CLK rises, the latch resolves in at most 5 ns): at most 15 ns after the rising edge, never earlier than
# 0.5 ns after it. The staging register takes them at the falling edge, half a cycle later.
set_input_delay -clock clk -max 15.0 [get_ports {Q[*]}]
set_input_delay -clock clk -min 0.5 [get_ports {Q[*]}]

# Asynchronous inputs: RST_N (reset of every register), PD, VDD_OK and PROG (synchronised inside; PD and VDD_OK
# also gate BIAS_EN and the clock gate's request directly, and VDD_OK comes from the supply keeper, which follows
# VDD). They may change at any instant and have no clock relation: each path
# from them is only bounded, 5 ns from the pin to a register, a latch or an output (a tenth of the period; the
# bias starts as PD falls, DR2), with the clock's tree left out of the bound, and has no hold check.
set async_in [get_ports {RST_N PD VDD_OK PROG}]
set_input_delay -clock clk 0.0 $async_in
set seq_in [concat [all_registers -data_pins] [all_registers -async_pins]]
# exception: asynchronous inputs are bounded in delay only (no clock relation)
set_max_delay 5.0 -ignore_clock_latency -from $async_in -to [concat $seq_in [all_outputs]]
# exception: asynchronous inputs have no hold relation to CLK
set_false_path -hold -from $async_in

# Outputs go to the analog read path (BIAS_EN, WLEN, SAE, PGM, PROG_EN) and to the chip (TRIM, READY). Each is
# valid within 10 ns of the clock edge at CLK that launches it, rising or falling (SAE rises from a rising-edge
# register and falls from a falling-edge one; the latch after it resolves and the staging register takes Q at
# the falling edge; the word line's shifter, 8 ns, and the sense node, 30 ns, settle before the next rising edge
# strobes; the chip samples TRIM and READY at a later edge). An output delay is counted from one edge only, so
# the bound is a path delay from the clock (its tree included) to the pin. A receiver's hold need is taken as
# nothing after the edge.
# The output delay (0) only makes each output a clocked endpoint; the bound itself is the path delay.
set_output_delay -clock clk 0.0 [all_outputs]
# exception: the output budget, 10 ns from whichever clock edge launches the output
set_max_delay 10.0 -from [get_clocks clk] -to [all_outputs]

# On-chip variation: 5 % on every cell and net delay, late paths longer and early ones shorter, at each corner.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
