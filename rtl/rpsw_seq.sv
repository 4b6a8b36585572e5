`timescale 1ns/1ps
// rpsw_seq: wake-up, read and program sequencer of the runpadswitch OTP trim macro (core domain, VCC).
//
// Read ("runpadswitch: architecture", section 2, and its review findings DR2, DR4, DR9). A read starts whenever PD is low and the data are not
// valid (after reset too). BIAS_EN = (~PD & ~RD_BLOCK) | BUSY: the bias starts as PD falls, while PD is
// being synchronised, and BUSY holds it until the read's copy or abort is complete, so no strobe sees a dead
// bias. RD_BLOCK (program entry, program, exit hold) is the only thing that keeps the bias off with PD low.
//   e1  first synchroniser flop takes PD low
//   e2  BUSY rises (BIAS_WAIT starts); BUSY is the only flop that samples the first synchroniser flop on a
//       start, in parallel with the second flop, so a late resolution costs at most an abort and a restart
//   e2 + BIAS_WAIT        WLEN[0] rises
//   each next edge        WLEN[k] falls, SAE rises (strobe of byte k), WLEN[k+1] rises
//   the falling edge      SAE falls, Q goes into byte k of the staging register (half a cycle after SAE)
//   edge after byte 3     staging is copied into TRIM, READY rises, BUSY falls
// With BIAS_WAIT = 1 READY rises at e8: at most 400 ns after PD falls at 20 MHz, at any PD phase.
// A synchronised PD high aborts a read: no new WLEN or strobe (a strobe under way has finished by then),
// no copy, BUSY falls. TRIM and READY hold, and TRIM is only ever written whole (DR4).
//
// Program (DR3, DR8). PROG_EN rises two cycles after the read path (BIAS_EN, WLEN, SAE) is off, with PD and
// PROG high (synchronised); it falls when either falls (2 to 3 edges after PROG, through its synchroniser),
// and the read path stays off two cycles after it.
// When PROG_EN rises the valid flag and READY are cleared (TRIM holds), so the next wake reads the newly
// programmed pattern. While PROG_EN is high, PWE raises WLEN[PA] and PGM = PDIN (registered); PA, PDIN and
// PWE are synchronous inputs, sampled on the rising edge of CLK.
//
// Clock gating (DR11): the internal clock stops only when PD is high and PROG low (raw and synchronised),
// PROG_EN is low and every read, abort, entry or exit count has ended; PD falling or PROG rising releases it
// through the latch of rpsw_cg at once, so the first rising edge after them is not lost.
//
// Reset: RST_N clears every flop asynchronously (synchronisers to the power-down state). No separate reset
// synchroniser is needed: right after release every flop but the input synchronisers' first stages has its
// D input equal to its reset value, so a release close to a clock edge cannot upset the state.
module rpsw_seq #(
    parameter int BIAS_WAIT = 1,   // cycles from BUSY rising to WLEN[0] (>= 1): bias settling (DR2)
    parameter int ENTRY_CYC = 2,   // cycles with the read path off before PROG_EN rises (DR8)
    parameter int EXIT_CYC  = 2    // cycles the read path stays off after PROG_EN falls (DR8)
) (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        PD,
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
    // ---------------------------------------------------------------- clock gate
    logic gclk, cg_en;

    // ---------------------------------------------------------------- state
    logic       pd_s1, pd_s;          // PD synchroniser (resets to power-down)
    logic       pg_s1, prog_s;        // PROG synchroniser
    logic       busy;                 // a read is under way (BIAS_WAIT included)
    typedef enum logic [1:0] {R_WAIT = 2'd0, R_WL = 2'd1, R_COPY = 2'd2} rstate_t;
    rstate_t    rstate;               // meaningful only while busy; held at R_WAIT otherwise
    logic [7:0] wcnt;                 // BIAS_WAIT count, preloaded while idle
    typedef enum logic [1:0] {P_OFF = 2'd0, P_ENTRY = 2'd1, P_ON = 2'd2, P_EXIT = 2'd3} pstate_t;
    pstate_t    pstate;
    logic [2:0] pcnt;                 // entry and exit count
    logic       rd_block;             // read path held off: program entry, program, exit hold
    logic       valid;                // TRIM holds a complete read of the current pattern
    logic       sae_t;                // strobe toggle, rising edge of the clock
    logic       sae_f;                // follower of sae_t, falling edge: SAE = sae_t ^ sae_f
    logic [1:0] sbyte;                // byte being strobed
    logic [31:0] stg;                 // staging register (falling edge)

    localparam logic [7:0] WAIT0 = 8'(BIAS_WAIT);

    assign READY   = valid;
    assign SAE     = sae_t ^ sae_f;   // one input changes at a time: no hazard
    assign BIAS_EN = (~PD & ~rd_block) | busy;

    // Run request of the clock gate: raw PD low or PROG high release it at once; every register that is
    // not at its power-down value keeps it running until it is.
    assign cg_en = ~PD | PROG | ~pd_s1 | ~pd_s | pg_s1 | prog_s | busy | rd_block | PROG_EN
                   | (pstate != P_OFF) | (sae_t != sae_f) | (|WLEN) | (|PGM);

    rpsw_cg u_cg (.CLK(CLK), .EN(cg_en), .GCLK(gclk));

    // ---------------------------------------------------------------- synchronisers
    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            pd_s1  <= 1'b1;
            pd_s   <= 1'b1;
            pg_s1  <= 1'b0;
            prog_s <= 1'b0;
        end else begin
            pd_s1  <= PD;
            pd_s   <= pd_s1;
            pg_s1  <= PROG;
            prog_s <= pg_s1;
        end
    end

    // ---------------------------------------------------------------- decoded conditions
    // Read may start: PD low at the first synchroniser flop, data not valid, no program activity.
    wire start_rd = ~pd_s1 & ~valid & ~rd_block & ~PROG_EN & (pstate == P_OFF);
    // Read path off and PD, PROG high: program entry may count.
    wire entry_ok = pd_s1 & pd_s & prog_s & ~busy & (WLEN == 4'd0) & (sae_t == sae_f);

    function automatic logic [3:0] onehot4(input logic [1:0] k);
        onehot4 = 4'b0001 << k;
    endfunction

    function automatic logic [1:0] enc4(input logic [3:1] w);   // one-hot to index (bit 0 is index 0)
        enc4 = w[3] ? 2'd3 : w[2] ? 2'd2 : w[1] ? 2'd1 : 2'd0;
    endfunction

    // ---------------------------------------------------------------- main state, rising edge
    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            busy     <= 1'b0;
            rstate   <= R_WAIT;
            wcnt     <= WAIT0;
            pstate   <= P_OFF;
            pcnt     <= 3'd0;
            rd_block <= 1'b0;
            PROG_EN  <= 1'b0;
            valid    <= 1'b0;
            sae_t    <= 1'b0;
            sbyte    <= 2'd0;
            WLEN     <= 4'd0;
            PGM      <= 8'd0;
            TRIM     <= 32'd0;
        end else begin
            // ---- read
            if (!busy) begin
                rstate <= R_WAIT;
                wcnt   <= WAIT0;
                if (start_rd) busy <= 1'b1;         // only BUSY changes on a start
            end else begin
                case (rstate)
                    R_WAIT: begin
                        if (pd_s) begin                    // abort during BIAS_WAIT
                            busy <= 1'b0;
                        end else if (wcnt <= 8'd1) begin
                            WLEN   <= 4'b0001;
                            rstate <= R_WL;
                        end else begin
                            wcnt <= wcnt - 8'd1;
                        end
                    end
                    R_WL: begin
                        if (pd_s) begin                    // abort: the last strobe has finished
                            WLEN   <= 4'd0;
                            busy   <= 1'b0;
                            rstate <= R_WAIT;
                        end else begin
                            sae_t <= ~sae_t;               // strobe the byte on the word line now high
                            sbyte <= enc4(WLEN[3:1]);
                            if (WLEN[3]) begin
                                WLEN   <= 4'd0;
                                rstate <= R_COPY;
                            end else begin
                                WLEN <= WLEN << 1;
                            end
                        end
                    end
                    default: begin                         // R_COPY: byte 3 staged at the falling edge
                        TRIM   <= stg;                     // whole word, PD or not
                        valid  <= 1'b1;
                        busy   <= 1'b0;
                        rstate <= R_WAIT;
                    end
                endcase
            end

            // ---- program mode
            case (pstate)
                P_OFF: begin
                    pcnt <= 3'd0;
                    if (entry_ok) begin
                        pstate   <= P_ENTRY;
                        pcnt     <= 3'd1;
                        rd_block <= 1'b1;
                    end
                end
                P_ENTRY: begin
                    if (!entry_ok) begin                   // PD or PROG gone: never entered
                        pstate   <= P_OFF;
                        rd_block <= 1'b0;
                    end else if (32'(pcnt) >= ENTRY_CYC - 1) begin
                        pstate  <= P_ON;
                        PROG_EN <= 1'b1;
                        valid   <= 1'b0;                   // next wake reads the new pattern
                    end else begin
                        pcnt <= pcnt + 3'd1;
                    end
                end
                P_ON: begin
                    if (!(pd_s & prog_s)) begin
                        PROG_EN <= 1'b0;
                        WLEN    <= 4'd0;
                        PGM     <= 8'd0;
                        pstate  <= P_EXIT;
                        pcnt    <= 3'd1;
                    end else if (PROG_EN) begin
                        WLEN <= PWE ? onehot4(PA) : 4'd0;
                        PGM  <= PWE ? PDIN : 8'd0;
                    end
                end
                default: begin                             // P_EXIT: read path held off
                    if (32'(pcnt) >= EXIT_CYC) begin
                        pstate   <= P_OFF;
                        rd_block <= 1'b0;
                        pcnt     <= 3'd0;
                    end else begin
                        pcnt <= pcnt + 3'd1;
                    end
                end
            endcase
        end
    end

    // ---------------------------------------------------------------- staging, falling edge
    always_ff @(negedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            sae_f <= 1'b0;
            stg   <= 32'd0;
        end else begin
            if (sae_t != sae_f) stg[8*sbyte +: 8] <= Q;    // SAE high: the latch output is settled
            sae_f <= sae_t;                                 // SAE falls
        end
    end
endmodule
