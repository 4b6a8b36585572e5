# rpsw_seq through OpenROAD-flow-scripts on sky130hd (make flow; flow/run.sh runs it with WORK_HOME=build/flow).
# Read by $FLOW_HOME/Makefile as DESIGN_CONFIG; paths count from the project root, found from this file.
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)
LIBDIR       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = rpsw_seq
export PLATFORM    = sky130hd

# Every RTL file of the sequencer (the clock gate among them); slang elaborates SystemVerilog and defines
# SYNTHESIS, so rpsw_cg's `ifdef SYNTHESIS instance of sky130_fd_sc_hd__dlclkp is taken when it is there.
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/rpsw_seq.sdc

# Timing corners that bound VCC 1.62 to 1.98 V and -40 to 125 C as closely as the kit's Liberty allows (no file
# at 1.62 V, 1.98 V or 125 C): both at -40 C, the range's cold end.
#  slow: ss, 1.60 V (20 mV under VCC's minimum), -40 C. At 1.6 V the cells are slower cold than hot (median cell
#        delay 6.7 % longer at -40 C than at 100 C, the kit's hottest ss file), so -40 C is the slow end.
#  fast: ff, 1.95 V (30 mV under VCC's maximum, the kit's highest), -40 C. At 1.95 V cold is the faster end
#        (median cell delay 2.8 % shorter at -40 C than at 100 C).
# Some cells go the other way (up to 17 % slower hot at ss, 29 % faster hot at ff, clock inverters mostly):
# flow/figures.sh is also run against ss_100C_1v60 and ff_100C_1v95 by hand (report in docs/flow.md).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBDIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Die 100 x 100 um (the architecture's budget for the sequencer). Core a row height inside the die on every side:
# 206 sites of 0.46 um by 35 rows of 2.72 um, 9,020 um2, for about 4,400 um2 of synthesised cells (48 %) before
# the clock tree and hold buffers.
export DIE_AREA       = 0 0 100 100
export CORE_AREA      = 2.76 2.72 97.52 97.92
export PLACE_DENSITY  = 0.65

# Hold repaired to 0.1 ns above zero at both corners: margin for the flow's multi-corner session against the
# one-corner-at-a-time timing of flow/figures.sh and for the routed parasitics after the last repair.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.0

# The detailed router's seed (the flow's only random choice): fixed, so that two runs route alike.
export OR_SEED = 1

# Clock tree of clkbuf_4 and clkbuf_8 and no dummy loads: the defaults (clkbuf_16 alone, inverters hung on the
# leaves as balancing loads) leak and switch for a skew that a 50 ns period does not need (clock tree at ff 100 C:
# 0.49 against 0.77 uW of leakage and 80 against 125 uW of power with the smaller buffers alone). The rest as
# the stock flow's arguments.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8}

# Port buffers: an ordinary buffer at every input and output (the resizer's own pick was the slow delay buffer
# clkdlybuf4s15_1); the resizer sizes them afterwards, and hold repair adds what the inputs need.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# Filling after routing: decoupling capacitors wherever three sites or more are free (the sequencer switches
# beside the sense latches on the same VCC), fill cells in the rest. A decap cell leaks about 5 pW at ff 100 C.
export FILL_CELLS = sky130_fd_sc_hd__decap_12 sky130_fd_sc_hd__decap_8 sky130_fd_sc_hd__decap_6 \
                    sky130_fd_sc_hd__decap_4 sky130_fd_sc_hd__decap_3 \
                    sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1

# One site of room each side of the tie cell conb_1, before every legalisation (npc.2; flow/conb_padding.tcl).
export PRE_DETAIL_PLACE_TCL             = $(PROJECT_ROOT)/flow/conb_padding.tcl
export PRE_CTS_TCL                      = $(PROJECT_ROOT)/flow/conb_padding.tcl
export PRE_GLOBAL_ROUTE_TCL             = $(PROJECT_ROOT)/flow/conb_padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/conb_padding.tcl
