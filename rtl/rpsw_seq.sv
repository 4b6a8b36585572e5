`timescale 1ns/1ps
// rpsw_seq: wake-up, read and program sequencer of the runpadswitch OTP trim macro (core domain, VCC).
module rpsw_seq #(
    parameter int BIAS_WAIT = 1,   // cycles from BUSY rising to WLEN[0] (>= 1): bias settling (DR2)
    parameter int ENTRY_CYC = 2,   // cycles with the read path off before PROG_EN rises (DR8)
    parameter int EXIT_CYC  = 2    // cycles the read path stays off after PROG_EN falls (DR8)
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
    input  logic        VDD_OK,       // VDD above the keeper's release (the pad switch's supply keeper, VCC domain)
    input  logic        PROG,
    input  logic [1:0]  PA,
    input  logic [7:0]  PDIN,
    input  logic        PWE,
    input  logic [7:0]  Q,
    output logic        BIAS_EN,
    output logic [3:0]  WLEN,
    output logic        SAE,
    output logic [7:0]  PGM,
    output logic        PROG_EN,
    output logic [31:0] TRIM,
    output logic        READY
);
    logic gclk, cg_en;                // gated clock and its run request

    logic       pd_s1, pd_s;          // PD synchroniser: set at once by PD high, cleared by two edges
    logic       ok_s1;                // VDD_OK synchroniser: cleared at once by VDD_OK low, set by an edge
    logic       pg_s1, prog_s;        // PROG synchroniser
    // Read engine: cleared at once by PD high or VDD_OK low (rd_rst_n), so a read cut short stops without a
    // clock edge.
    logic       pd_rst_n, ok_rst_n, rd_rst_n;
    logic       busy;                 // a read is under way (BIAS_WAIT included)
    typedef enum logic [1:0] {R_WAIT = 2'd0, R_WL = 2'd1, R_COPY = 2'd2} rstate_t;
    rstate_t    rstate;               // meaningful only while busy; held at R_WAIT otherwise
    localparam int WW = (BIAS_WAIT < 2) ? 1 : $clog2(BIAS_WAIT + 1);
    localparam int PCMAX = (ENTRY_CYC > EXIT_CYC) ? ENTRY_CYC : EXIT_CYC;
    localparam int PW = (PCMAX < 2) ? 1 : $clog2(PCMAX + 1);
    logic [WW-1:0] wcnt;              // BIAS_WAIT count, preloaded while idle
    logic [3:0] rd_wl;                // read word lines, one-hot
    logic       sae_t;                // strobe toggle, rising edge
    logic       sae_f;                // follower of sae_t, falling edge: SAE = sae_t ^ sae_f
    logic       cpy;                  // the copy of this read into TRIM is decided (falling edge)
    logic       valid;                // TRIM holds a whole read of the current pattern (falling edge)
    // Program mode: registered, its outputs gated by the raw PD and PROG.
    typedef enum logic [1:0] {P_OFF = 2'd0, P_ENTRY = 2'd1, P_ON = 2'd2, P_EXIT = 2'd3} pstate_t;
    pstate_t    pstate;
    logic [PW-1:0] pcnt;              // entry and exit count
    wire        rd_block = (pstate != P_OFF);   // read path held off: program entry, program, exit hold
    logic       pe_q;                 // PROG_EN register
    logic [3:0] pg_wl;                // program word lines
    logic [7:0] pg_bits;              // program bit enables
    logic       pg_on;                // raw PD and PROG both high
    logic       s3;                   // byte 3 strobed at the last edge (PD leaves it: see the staging)
    logic [31:0] stg;                 // staging latches, bytes 0..3
    logic       gtrim;                // load pulse of TRIM

    localparam logic [WW-1:0] WAIT0 = WW'(BIAS_WAIT);
    localparam logic [PW-1:0] PONE  = PW'(1);

    assign pd_rst_n = RST_N & ~PD;
    assign ok_rst_n = RST_N & VDD_OK;
    assign rd_rst_n = pd_rst_n & VDD_OK;
    assign pg_on    = PD & PROG;
    assign PROG_EN  = pe_q & pg_on;
    assign PGM      = pg_bits & {8{PROG_EN}};
    assign WLEN     = rd_wl | (pg_wl & {4{PROG_EN}});
    assign SAE      = sae_t ^ sae_f;  // one input changes at a time: no hazard
    assign BIAS_EN  = ~PD & VDD_OK & ~valid & ~rd_block;
    assign READY    = valid;

    // Run request: a read wanted (VDD up) or under way, PD's or PROG's synchroniser not yet at its input,
    // program mode wanted, entered or leaving, and reset (so that every clock gate starts closed).
    assign cg_en = ~RST_N | (~PD & VDD_OK & (~valid | pd_s1 | pd_s)) | pg_on | (PROG ^ pg_s1) | (pg_s1 ^ prog_s)
                   | busy | cpy | rd_block;

    rpsw_cg u_cg (.CLK(CLK), .EN(cg_en), .GCLK(gclk));

    // ---------------------------------------------------------------- synchronisers
    always_ff @(posedge gclk or negedge pd_rst_n) begin
        if (!pd_rst_n) begin
            pd_s1 <= 1'b1;
            pd_s  <= 1'b1;
        end else begin
            pd_s1 <= 1'b0;
            pd_s  <= pd_s1;
        end
    end
    // VDD_OK meets busy (a second stage) before a read starts, as PD's first stage does.
    always_ff @(posedge gclk or negedge ok_rst_n) begin
        if (!ok_rst_n) ok_s1 <= 1'b0;
        else           ok_s1 <= 1'b1;
    end
    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            pg_s1  <= 1'b0;
            prog_s <= 1'b0;
        end else begin
            pg_s1  <= PROG;
            prog_s <= pg_s1;
        end
    end

    // ---------------------------------------------------------------- decoded conditions
    wire start_rd = ~pd_s1 & ok_s1 & ~valid & ~cpy & ~rd_block;
    wire entry_ok = pd_s1 & pd_s & prog_s & ~busy & ~cpy;
    // PROG_EN rises at the ENTRY_CYC-th edge after the entry edge: at least ENTRY_CYC whole cycles after the
    // read path went off, which PD high does at any phase.
    wire pe_rises = (pstate == P_ENTRY) & entry_ok & (32'(pcnt) >= ENTRY_CYC);

    function automatic logic [3:0] onehot4(input logic [1:0] k);
        onehot4 = 4'b0001 << k;
    endfunction

    // ---------------------------------------------------------------- read engine, rising edge
    always_ff @(posedge gclk or negedge rd_rst_n) begin
        if (!rd_rst_n) begin
            busy   <= 1'b0;
            rstate <= R_WAIT;
            wcnt   <= WAIT0;
            rd_wl  <= 4'd0;
            sae_t  <= 1'b0;
        end else if (!busy) begin
            rstate <= R_WAIT;
            wcnt   <= WAIT0;
            if (start_rd) busy <= 1'b1;           // only BUSY changes on a start
        end else begin
            case (rstate)
                R_WAIT: begin
                    if (wcnt <= WW'(1)) begin
                        rd_wl  <= 4'b0001;
                        rstate <= R_WL;
                    end else begin
                        wcnt <= wcnt - WW'(1);
                    end
                end
                R_WL: begin
                    sae_t <= ~sae_t;               // strobe the byte on the raised word line
                    if (rd_wl[3]) begin
                        rd_wl  <= 4'd0;
                        rstate <= R_COPY;
                    end else begin
                        rd_wl <= rd_wl << 1;
                    end
                end
                default: begin                     // R_COPY: the copy was decided at the falling edge
                    busy   <= 1'b0;
                    rstate <= R_WAIT;
                end
            endcase
        end
    end
    always_ff @(negedge gclk or negedge rd_rst_n) begin
        if (!rd_rst_n) sae_f <= 1'b0;
        else           sae_f <= sae_t;            // SAE falls
    end

    // ---------------------------------------------------------------- copy and valid, falling edge
    // The falling edge after byte 3's strobe decides the copy, once: TRIM's latches open in the next high
    // phase, and valid rises as they close. PD high before that edge cuts the read (no copy, nothing changes);
    // after it, the copy completes. valid clears half a cycle before PROG_EN rises.
    always_ff @(negedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            cpy   <= 1'b0;
            valid <= 1'b0;
        end else begin
            cpy   <= busy & (rstate == R_COPY);
            valid <= ~pe_rises & (valid | cpy);
        end
    end

    // Byte 3 has no next word line to open its staging: s3 does, and PD does not clear it, so that every copy
    // (decided at the falling edge after, with busy) follows a staging of byte 3.
    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) s3 <= 1'b0;
        else        s3 <= busy & rd_wl[3];
    end

    // ---------------------------------------------------------------- program mode, rising edge
    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            pstate   <= P_OFF;
            pcnt     <= '0;
            pe_q     <= 1'b0;
            pg_wl    <= 4'd0;
            pg_bits  <= 8'd0;
        end else begin
            case (pstate)
                P_OFF: begin
                    pcnt <= '0;
                    if (entry_ok) begin
                        pstate <= P_ENTRY;
                        pcnt   <= PONE;
                    end
                end
                P_ENTRY: begin
                    if (!entry_ok) begin           // PD or PROG gone: never entered
                        pstate <= P_OFF;
                    end else if (pe_rises) begin
                        pstate <= P_ON;
                        pe_q   <= 1'b1;
                    end else begin
                        pcnt <= pcnt + PONE;
                    end
                end
                P_ON: begin
                    if (!(pd_s & prog_s)) begin
                        pe_q    <= 1'b0;
                        pg_wl   <= 4'd0;
                        pg_bits <= 8'd0;
                        pstate  <= P_EXIT;
                        pcnt    <= PONE;
                    end else begin
                        pg_wl   <= PWE ? onehot4(PA) : 4'd0;
                        pg_bits <= PWE ? PDIN : 8'd0;
                    end
                end
                default: begin                     // P_EXIT: read path held off
                    if (32'(pcnt) >= EXIT_CYC) begin
                        pstate <= P_OFF;
                        pcnt   <= '0;
                    end else begin
                        pcnt <= pcnt + PONE;
                    end
                end
            endcase
        end
    end

    // ---------------------------------------------------------------- staging and TRIM latches
    // Byte k's latches are open in the low phase after the edge that strobes it, when Q has settled (the
    // inverted clock gated by the next read word line, or s3, high in the high phase before); TRIM's in the high
    // phase after the copy is decided (the clock gated by cpy). The two never open in the same phase, and TRIM
    // takes staging latches alone.
    wire [3:0] stg_en = {s3, rd_wl[3:1]};
    for (genvar k = 0; k < 4; k++) begin : g_stg
        logic       g;
        logic [7:0] b;
        rpsw_cg u_cgs (.CLK(~gclk), .EN(stg_en[k]), .GCLK(g));
        always_latch begin
            if (g) b = Q;
        end
        assign stg[8*k +: 8] = b;
    end
    rpsw_cg u_cgt (.CLK(gclk), .EN(cpy), .GCLK(gtrim));
`ifdef SYNTHESIS
    // The kit's latch with reset: the flow's latch map knows only plain latches.
    for (genvar i = 0; i < 32; i++) begin : g_trim
        sky130_fd_sc_hd__dlrtp_1 u_l (.D(stg[i]), .GATE(gtrim), .RESET_B(RST_N),
                                      .Q(TRIM[i]));
    end
`else
    always_latch begin
        if (!RST_N)     TRIM = 32'd0;
        else if (gtrim) TRIM = stg;
    end
`endif
endmodule
