`timescale 1ns/1ps
// tb_reset: Icarus reset test of the runpadswitch sequencer.
// Every trial starts with every input unknown (x), the clock included, asserts RST_N, settles the inputs
// to random defined values (fixed seed), checks every output bit during reset, releases reset and runs
// 40 cycles of random defined inputs, checking every output bit after each edge; then power-down
// (PD high, PROG low) must bring the read and program outputs back to their off state.
// Prints `reset_unknown_outputs = N`: the number of output bits found unknown (x or z) after reset.
module tb_reset;
    localparam real TCK = 50.0;

    logic        CLK, RST_N, PD, VDD_OK, PROG, PWE;
    logic [1:0]  PA;
    logic [7:0]  PDIN, Q;
    wire         BIAS_EN, SAE, PROG_EN, READY;
    wire  [3:0]  WLEN;
    wire  [7:0]  PGM;
    wire  [31:0] TRIM;

    rpsw_seq dut (.CLK, .RST_N, .PD, .VDD_OK, .PROG, .PA, .PDIN, .PWE, .Q,
                  .BIAS_EN, .WLEN, .SAE, .PGM, .PROG_EN, .TRIM, .READY);

    // all outputs as one vector: 1 + 4 + 1 + 8 + 1 + 32 + 1 = 48 bits
    wire [47:0] outs = {BIAS_EN, WLEN, SAE, PGM, PROG_EN, TRIM, READY};
    logic [47:0] ever_unknown = '0;
    int n_checks = 0, n_fail = 0, seed = 7031;
    bit clk_run = 0;

    always begin
        #(TCK/2);
        if (clk_run) CLK = (CLK === 1'b1) ? 1'b0 : 1'b1;
    end

    task automatic check_known(input string where);
        logic [47:0] u;
        n_checks++;
        for (int i = 0; i < 48; i++) u[i] = (outs[i] === 1'bx) || (outs[i] === 1'bz);
        if (u != '0) begin
            n_fail++;
            if (n_fail <= 5) $display("UNKNOWN at %0.1f ns (%s): outputs %b", $realtime, where, outs);
        end
        ever_unknown |= u;
    endtask

    task automatic random_inputs(input bit with_pd);
        if (with_pd) PD = 1'($urandom(seed));
        if (with_pd) VDD_OK = (($urandom(seed) % 4) != 0);   // mostly up
        PROG = (($urandom(seed) % 8) == 0);      // mostly low, sometimes a program request
        PWE  = 1'($urandom(seed));
        PA   = 2'($urandom(seed));
        PDIN = 8'($urandom(seed));
        Q    = 8'($urandom(seed));
    endtask

    initial begin
        CLK = 1'bx; RST_N = 1'bx; PD = 1'bx; VDD_OK = 1'bx; PROG = 1'bx; PWE = 1'bx;
        PA = 2'bx; PDIN = 8'bx; Q = 8'bx;
        for (int trial = 0; trial < 20; trial++) begin
            // everything unknown again, then reset
            if (trial > 0) begin
                clk_run = 0;
                CLK = 1'bx; PD = 1'bx; VDD_OK = 1'bx; PROG = 1'bx; PWE = 1'bx; PA = 2'bx; PDIN = 8'bx; Q = 8'bx;
            end
            #7;  RST_N = 1'b0;
            #13;
            // inputs settle to defined values; the clock starts
            CLK = 1'b0;
            random_inputs(1'b1);
            clk_run = 1;
            repeat (3) @(posedge CLK);
            #3; check_known("in reset");
            // release at a random phase, then random defined inputs for 40 cycles
            #($urandom(seed) % 45);
            RST_N = 1'b1;
            for (int c = 0; c < 40; c++) begin
                @(negedge CLK);
                random_inputs(c % 8 == 0);
                @(posedge CLK); #3;
                check_known($sformatf("trial %0d cycle %0d", trial, c));
            end
            // power-down: every read and program output off, the rest known
            @(negedge CLK); PD = 1'b1; PROG = 1'b0; PWE = 1'b0;
            repeat (8) @(posedge CLK);
            #3; check_known("power-down");
            n_checks++;
            if (!(BIAS_EN === 1'b0 && WLEN === 4'd0 && SAE === 1'b0 && PGM === 8'd0 && PROG_EN === 1'b0)) begin
                n_fail++;
                $display("FAIL at %0.1f ns: power-down outputs not off: %b", $realtime, outs);
            end
            RST_N = 1'b0;
        end
        $display("%0d passed, %0d failed", n_checks - n_fail, n_fail);
        $display("reset_unknown_outputs = %0d", $countones(ever_unknown));
        $finish;
    end
endmodule
