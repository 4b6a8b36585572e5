`timescale 1ns/1ps
// rpsw_cg: latch-based clock gate of the runpadswitch sequencer (DR11).
// The enable passes a latch that is transparent while CLK is low and holds while CLK is high, so GCLK
// (CLK AND the latched enable) can only start or stop on a whole high phase: no glitch, no runt pulse.
// An enable that rises while CLK is low (PD falling, PROG rising) lets the very next rising edge through,
// so the gate releases without a clock of its own. The sequencer uses it for its own clock and for the
// load pulses of its staging and TRIM latches. Synthesis takes the kit's integrated clock gate
// (sky130_fd_sc_hd__dlclkp_1, the same latch and AND); simulation of the RTL takes the behaviour below.
module rpsw_cg (
    input  logic CLK,   // free-running (or already gated) clock
    input  logic EN,    // run request; may change at any time
    output logic GCLK   // gated clock
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 u_icg (.CLK(CLK), .GATE(EN), .GCLK(GCLK));
`else
    logic en_l;

    always_latch begin
        if (!CLK) en_l = EN;
    end

    assign GCLK = CLK & en_l;
`endif
endmodule
