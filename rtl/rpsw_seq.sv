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
//   the high phase after that edge   bytes 0..2: the staging latches of byte k are open (their load pulse is
//                         the clock gated by WLEN[k]) and close as SAE falls, half a cycle after the strobe
//   the low phase after the strobe of byte 3   the TRIM latches are open and take the staging bytes and byte 3
//                         straight from Q, which the sense latches hold until their next strobe
//   edge after byte 3     the TRIM latches close, READY rises, BUSY falls: READY comes after TRIM has settled
// Storage is lean where leakage counts in power-down (RC7): the staging bytes and TRIM are latches loaded by
// gated-clock pulses, not flops with recirculating multiplexers, and byte 3 is held once, by the sense latches.
// With BIAS_WAIT = 1 READY rises at e8: at most 400 ns after PD falls at 20 MHz, at any PD phase.
// A synchronised PD high aborts a read: no new WLEN or strobe (a strobe under way has finished by then),
// no copy, BUSY falls. TRIM and READY hold, and TRIM is only ever written whole (DR4): its latches open
// together for one low phase, with every input settled.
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
// Reset: RST_N clears every flop and the TRIM latches asynchronously (synchronisers to the power-down state).
// No separate reset synchroniser is needed: right after release every flop but the input synchronisers' first
// stages has its D input equal to its reset value, so a release close to a clock edge cannot upset the state.
// The staging latches have no reset: they are never seen outside, and every read loads all three bytes before
// its copy.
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
    localparam int WW = (BIAS_WAIT < 2) ? 1 : $clog2(BIAS_WAIT + 1);
    localparam int PCMAX = (ENTRY_CYC > EXIT_CYC) ? ENTRY_CYC : EXIT_CYC;
    localparam int PW = (PCMAX < 2) ? 1 : $clog2(PCMAX + 1);
    logic [WW-1:0] wcnt;              // BIAS_WAIT count, preloaded while idle
    typedef enum logic [1:0] {P_OFF = 2'd0, P_ENTRY = 2'd1, P_ON = 2'd2, P_EXIT = 2'd3} pstate_t;
    pstate_t    pstate;
    logic [PW-1:0] pcnt;              // entry and exit count
    logic       rd_block;             // read path held off: program entry, program, exit hold
    logic       valid;                // TRIM holds a complete read of the current pattern
    logic       sae_t;                // strobe toggle, rising edge of the clock
    logic       sae_f;                // follower of sae_t, falling edge: SAE = sae_t ^ sae_f
    logic [23:0] stg;                 // staging latches, bytes 0..2 (byte 3 stays in the sense latches)
    logic       gtrim;                // load pulse of TRIM

    localparam logic [WW-1:0] WAIT0 = WW'(BIAS_WAIT);
    localparam logic [PW-1:0] PONE  = PW'(1);

    assign READY   = valid;
    assign SAE     = sae_t ^ sae_f;   // one input changes at a time: no hazard
    assign BIAS_EN = (~PD & ~rd_block) | busy;

    // Run request of the clock gate: raw PD low or PROG high release it at once; every register that is
    // not at its power-down value keeps it running until it is. It also runs while RST_N is low, so that the
    // clock gate of the TRIM latches, whose latch takes its enable only while the clock is high, starts closed:
    // with the clock stopped from power-up it would hold whatever it powered up with.
    assign cg_en = ~RST_N | ~PD | PROG | ~pd_s1 | ~pd_s | pg_s1 | prog_s | busy | rd_block | PROG_EN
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

    // ---------------------------------------------------------------- main state, rising edge
    always_ff @(posedge gclk or negedge RST_N) begin
        if (!RST_N) begin
            busy     <= 1'b0;
            rstate   <= R_WAIT;
            wcnt     <= WAIT0;
            pstate   <= P_OFF;
            pcnt     <= '0;
            rd_block <= 1'b0;
            PROG_EN  <= 1'b0;
            valid    <= 1'b0;
            sae_t    <= 1'b0;
            WLEN     <= 4'd0;
            PGM      <= 8'd0;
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
                        end else if (wcnt <= WW'(1)) begin
                            WLEN   <= 4'b0001;
                            rstate <= R_WL;
                        end else begin
                            wcnt <= wcnt - WW'(1);
                        end
                    end
                    R_WL: begin
                        if (pd_s) begin                    // abort: the last strobe has finished
                            WLEN   <= 4'd0;
                            busy   <= 1'b0;
                            rstate <= R_WAIT;
                        end else begin
                            sae_t <= ~sae_t;               // strobe the byte on the word line now high
                            if (WLEN[3]) begin
                                WLEN   <= 4'd0;
                                rstate <= R_COPY;
                            end else begin
                                WLEN <= WLEN << 1;
                            end
                        end
                    end
                    default: begin                         // R_COPY: TRIM was open in the low phase
                        valid  <= 1'b1;                    // whole word, PD or not
                        busy   <= 1'b0;
                        rstate <= R_WAIT;
                    end
                endcase
            end

            // ---- program mode
            case (pstate)
                P_OFF: begin
                    pcnt <= '0;
                    if (entry_ok) begin
                        pstate   <= P_ENTRY;
                        pcnt     <= PONE;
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
                        pcnt <= pcnt + PONE;
                    end
                end
                P_ON: begin
                    if (!(pd_s & prog_s)) begin
                        PROG_EN <= 1'b0;
                        WLEN    <= 4'd0;
                        PGM     <= 8'd0;
                        pstate  <= P_EXIT;
                        pcnt    <= PONE;
                    end else if (PROG_EN) begin
                        WLEN <= PWE ? onehot4(PA) : 4'd0;
                        PGM  <= PWE ? PDIN : 8'd0;
                    end
                end
                default: begin                             // P_EXIT: read path held off
                    if (32'(pcnt) >= EXIT_CYC) begin
                        pstate   <= P_OFF;
                        rd_block <= 1'b0;
                        pcnt     <= '0;
                    end else begin
                        pcnt <= pcnt + PONE;
                    end
                end
            endcase
        end
    end

    // ---------------------------------------------------------------- strobe follower, falling edge
    always_ff @(negedge gclk or negedge RST_N) begin
        if (!RST_N) sae_f <= 1'b0;
        else        sae_f <= sae_t;                         // SAE falls
    end

    // ---------------------------------------------------------------- staging and TRIM latches
    // Byte k's latches open in the high phase after the edge that strobes it: the clock gated by WLEN[k],
    // which is high in the low phase before that edge, and only during a read; they close at the falling edge,
    // half a cycle before Q moves again. TRIM's open in the low phase of R_COPY, the inverted clock gated by
    // R_COPY (which the gate's latch takes while the clock is high), and close at the edge that raises READY.
    for (genvar k = 0; k < 3; k++) begin : g_stg
        logic       g;                // load pulse
        logic [7:0] b;                // the byte
        rpsw_cg u_cgs (.CLK(gclk), .EN(WLEN[k] & busy), .GCLK(g));
        always_latch begin
            if (g) b = Q;
        end
        assign stg[8*k +: 8] = b;
    end
    rpsw_cg u_cgt (.CLK(~gclk), .EN(busy & (rstate == R_COPY)), .GCLK(gtrim));
`ifdef SYNTHESIS
    // The kit's latch with reset: the flow's latch map knows only plain latches, and would clear TRIM through
    // an AND gate on every input and an open latch (more cells, more leakage in power-down).
    for (genvar i = 0; i < 32; i++) begin : g_trim
        sky130_fd_sc_hd__dlrtp_1 u_l (.D((i < 24) ? stg[i] : Q[i - 24]), .GATE(gtrim), .RESET_B(RST_N),
                                      .Q(TRIM[i]));
    end
`else
    always_latch begin
        if (!RST_N)     TRIM = 32'd0;
        else if (gtrim) TRIM = {Q, stg};
    end
`endif
endmodule
