# flow/conb_padding.tcl: sourced by the flow before each legalisation (flow/config.mk). sky130hd's conb_1 (the tie
# cell) beside some cells breaks the kit's npc.2 rule, which the router does not check: one site of room on each
# side of every conb_1 ('signoff help closing', sky130hd). Per-master padding outlasts the -global padding that
# the flow's steps set next. Today's sequencer has no tie cell; the RTL being rewritten may have.
set_placement_padding -masters {sky130_fd_sc_hd__conb_1} -left 1 -right 1
