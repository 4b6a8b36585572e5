`timescale 1ns/1ps
// tb_rpsw_seq: self-checking bench of the runpadswitch sequencer (Icarus, -g2012), on its RTL or on its routed
// gate-level netlist (tests/logic/run.sh).
// Its analog side is the macro's real-number model (model/rpsw_model.sv) with the typical corner's parameters
// (tests/cases/model_tt.params, made by the model bench): the bias starts on BIAS_EN, each word line follows its
// WLEN through the shifter's delay, each sense node slews with the difference of cell and reference current,
// the sense latches take the sense nodes at SAE rising and hold them until the next, the OTP rail follows the
// mode (pull-up or pass pair) and the array programs a cell only under the model's programming conditions. A
// strobe too early or a staging load of the wrong byte reads wrong bits and fails the pattern check.
// VDD 3.3 V, VCC 1.8 V; VPP 0 V (an input at rest), 1.5 VDD while PROG is high. VDD_OK (the keeper's VDD-good
// in the core domain) is high except in case 8, which drops it.
// Prints one line per failed check, then `N passed, N failed` and `bench_failures = N`.
`ifdef GL
`define GCLK dut.\u_cg.u_icg .GCLK        // the clock gate's output in the routed netlist
`else
`define GCLK dut.gclk
`endif
module tb_rpsw_seq;
    localparam real TCK   = 50.0;   // 20 MHz
    localparam real T_WAKE = 425.0; // target: PD falling to READY at the worst PD phase
`ifdef GL
    // The routed netlist has delays (0.1 ns a cell, the clock tree and the port buffers among them): outputs are
    // sampled 2 ns after the input or edge that moves them, and a pulse's width may differ by 1 ns from the
    // clock's half period; the wake target counts from PD at the pin to READY at the pin.
    localparam real TD = 2.0, TW = 1.0, TWK = 2.0;
`else
    localparam real TD = 0.1, TW = 0.01, TWK = 0.0;
`endif

    logic        CLK = 1'b0, RST_N = 1'b1, PD = 1'b0, PROG = 1'b0, PWE = 1'b0;
    logic        VDD_OK = 1'b1;
    logic [1:0]  PA = 2'd0;
    logic [7:0]  PDIN = 8'd0;
    logic [7:0]  Q;
    wire         BIAS_EN, SAE, PROG_EN, READY;
    wire  [3:0]  WLEN;
    wire  [7:0]  PGM;
    wire  [31:0] TRIM;

    rpsw_seq dut (.CLK, .RST_N, .PD, .VDD_OK, .PROG, .PA, .PDIN, .PWE, .Q,
                  .BIAS_EN, .WLEN, .SAE, .PGM, .PROG_EN, .TRIM, .READY);

    // Rising edges at 25, 75, 125 ... ns. clk_hold stops the clock low (after the high phase under way, as a
    // clock gate upstream would stop it); released, it goes on in the same phase.
    bit clk_hold = 1'b0;
    always begin
        #(TCK/2);
        if (!(clk_hold && CLK == 1'b0)) CLK = ~CLK;
    end

    // ------------------------------------------------------------ bookkeeping
    int n_pass = 0, n_fail = 0;
    task automatic check(input bit ok, input string what);
        if (ok) n_pass++;
        else begin
            n_fail++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // ------------------------------------------------------------ the analog side: the real-number model
    localparam real VDD_V = 3.3, VCC_V = 1.8;
    real VPP = 0.0, VOTP, H, IREF;
    logic [31:0] pat = 32'h0;         // the pattern the array holds (1 = programmed); written into the model
    rpsw_model mdl (.PD(PD), .BIAS_EN(BIAS_EN), .SAE(SAE), .PROG_EN(PROG_EN), .WLEN(WLEN), .PGM(PGM), .Q(Q),
                    .VDD(VDD_V), .VCC(VCC_V), .VPP(VPP), .I_LOAD(0.0), .VOTP(VOTP), .H(H), .IREF(IREF));
    // The bench sets the array's contents (a new chip, a pattern programmed elsewhere): the model takes them as
    // they are and as what it should still hold, so that a false program shows in mdl.false_programs.
    always @(pat) begin
        mdl.cells = pat;
        mdl.cells_target = pat;
    end
    // VPP is the programming supply while PROG is high, an input at 0 V otherwise
    always @(PROG) VPP = PROG ? 1.5 * VDD_V : 0.0;

    // ------------------------------------------------------------ monitors (sampled every ns, off the edges)
    // 0 WLEN more than one-hot         1 PGM without PROG_EN          2 bias, strobe or read WL during PROG_EN
    // 3 read WL or strobe without bias 4 PROG_EN < 2 cycles after read path off
    // 5 read path on < 2 cycles after PROG_EN fell                    6 SAE pulse not half a cycle
    // 7 gated-clock pulse not half a cycle                            8 TRIM torn (neither 0 nor the pattern)
    // 9 READY high with TRIM not the pattern     10 new read step after PD synchronised high
    localparam int NMON = 11;
    int mon[NMON];
    string mon_name[NMON] = '{"WLEN one-hot", "PGM only in program mode", "read path off in program mode",
                              "no strobe or read WL without bias", "PROG_EN >= 2 cycles after read path off",
                              "read path off >= 2 cycles after PROG_EN falls", "SAE pulse = half cycle",
                              "gated clock pulses whole", "TRIM whole old or whole new",
                              "READY only with the pattern in TRIM", "no new read step after PD high"};
    task automatic flag(input int k, input string what);
        if (mon[k] < 3) $display("MONITOR at %0.1f ns: %s", $realtime, what);
        mon[k]++;
    endtask

    real t_rp_on = -1e9, t_pe_fall = -1e9, t_pe_rise_delta = -1.0, t_pd_r = -1e9;
    always @(posedge PD) t_pd_r = $realtime;
    always @(negedge VDD_OK) t_pd_r = $realtime;   // VDD lost stops a read as PD high does
    logic prog_en_q = 1'b0;
    initial begin
        #0.5;
        forever begin
            logic rp;
            rp = BIAS_EN | SAE | ((|WLEN) & ~PROG_EN);
            if (RST_N) begin
                if ((WLEN & (WLEN - 4'd1)) != 4'd0) flag(0, $sformatf("WLEN = %b", WLEN));
                if (PGM != 8'd0 && !PROG_EN) flag(1, "PGM set without PROG_EN");
                if (PROG_EN && (BIAS_EN || SAE)) flag(2, "BIAS_EN or SAE during PROG_EN");
                if (!PROG_EN && ((|WLEN) || SAE) && !BIAS_EN && ($realtime - t_pd_r) > TD)
                    flag(3, "WLEN or SAE with BIAS_EN low");
                if (PROG_EN && !prog_en_q) begin
                    t_pe_rise_delta = $realtime - t_rp_on;
                    if (t_pe_rise_delta < 2*TCK - TW)
                        flag(4, $sformatf("PROG_EN %0.1f ns after read path off", t_pe_rise_delta));
                end
                if (!PROG_EN && prog_en_q) t_pe_fall = $realtime;
                if (rp && !PROG_EN && ($realtime - t_pe_fall) < 2*TCK - 1.01)
                    flag(5, $sformatf("read path on %0.1f ns after PROG_EN fell", $realtime - t_pe_fall));
                if (READY && TRIM !== pat) flag(9, $sformatf("READY with TRIM %h, pattern %h", TRIM, pat));
            end
            if (rp) t_rp_on = $realtime;
            prog_en_q = PROG_EN;
            #1;
        end
    end

    real t_sae_r = 0.0, t_gclk_r = 0.0;
    always @(posedge SAE) t_sae_r = $realtime;
    // A strobe cut short by PD rising (RC8) is no violation.
    always @(negedge SAE)
        if (RST_N && t_pd_r <= t_sae_r && ($realtime - t_sae_r < TCK/2 - TW || $realtime - t_sae_r > TCK/2 + TW))
            flag(6, $sformatf("SAE high %0.2f ns", $realtime - t_sae_r));
    int gcnt = 0;
    always @(posedge `GCLK) begin t_gclk_r = $realtime; gcnt++; end
    always @(negedge `GCLK)
        if ($realtime - t_gclk_r < TCK/2 - TW || $realtime - t_gclk_r > TCK/2 + TW)
            flag(7, $sformatf("gated clock high %0.2f ns", $realtime - t_gclk_r));
    // 10: no new read word line or strobe at an edge where PD was high two edges before (abort, DR4)
    logic [1:0] pd_at_edge = 2'b00;             // PD just before the last two rising edges
    always @(posedge CLK) begin : abort_monitor
        logic [3:0] w0;
        logic s0, abort_due;
        abort_due = pd_at_edge[1] && RST_N;     // PD high at edge k-2: the sequencer sees it now
        pd_at_edge = {pd_at_edge[0], PD};
        w0 = WLEN; s0 = SAE;
        #1;
        if (abort_due && !PROG_EN && (((WLEN & ~w0) != 4'd0) || (SAE && !s0)))
            flag(10, $sformatf("WLEN %b SAE %b raised after PD was synchronised high", WLEN, SAE));
    end
    always @(TRIM) begin
        #0;
        if (TRIM !== 32'd0 && TRIM !== pat) flag(8, $sformatf("TRIM = %h, pattern %h", TRIM, pat));
    end

    // ------------------------------------------------------------ helpers
    task automatic cycles(input int n);
        repeat (n) @(posedge CLK);
    endtask

    // Reset at a given offset after a rising edge, 3 cycles long, with PD as given.
    task automatic do_reset(input logic pd_level, input logic [31:0] newpat);
        @(posedge CLK); #7;
        PD = pd_level; PROG = 1'b0; PWE = 1'b0;
        RST_N = 1'b0;
        pat = newpat;                             // the array may hold anything across a reset
        #(TD);
        check(READY === 1'b0 && TRIM === 32'd0 && WLEN === 4'd0 && SAE === 1'b0 && PGM === 8'd0
              && PROG_EN === 1'b0, "reset clears the outputs at once");
        cycles(3); #11;
        RST_N = 1'b1;
    endtask

    // Wait for READY up to tmax ns; returns the time taken (or a large number).
    task automatic wait_ready(input real tmax, output real dt);
        real t0;
        t0 = $realtime;
        dt = 1e9;
        if (READY !== 1'b1)
            fork
                wait (READY === 1'b1);
                #(tmax);
            join_any
        disable fork;
        if (READY === 1'b1) dt = $realtime - t0;
    endtask

    task automatic wait_prog_en(input logic level, input real tmax, output bit ok);
        real t0;
        t0 = $realtime;
        if (PROG_EN !== level)
            fork
                wait (PROG_EN === level);
                #(tmax);
            join_any
        disable fork;
        ok = (PROG_EN === level);
    endtask

    // Awake with TRIM valid (RC8): read path off and the gated clock stopped, the clock running at CLK
    task automatic check_idle_awake(input string where);
        int g;
        cycles(3);
        g = gcnt; cycles(6);
        check(BIAS_EN === 1'b0 && WLEN === 4'd0 && SAE === 1'b0 && READY === 1'b1 && gcnt == g,
              {"PD low, TRIM valid: read path off and clock stopped, ", where});
    endtask

    // Outputs of an idle power-down (PROG low)
    task automatic check_pd_outputs(input string where);
        check(BIAS_EN === 1'b0 && WLEN === 4'd0 && SAE === 1'b0 && PGM === 8'd0 && PROG_EN === 1'b0
              && READY !== 1'bx && ^TRIM !== 1'bx, {"power-down outputs defined and off: ", where});
    endtask

    // Whole program-mode cycle with PD high: enter, write newpat (as the array would hold it), leave.
    task automatic prog_cycle(input logic [31:0] newpat);
        bit ok;
        @(negedge CLK); #3; PROG = 1'b1;
        wait_prog_en(1'b1, 10*TCK, ok);
        check(ok, "PROG_EN rises in a program cycle");
        check(READY === 1'b0, "READY cleared as PROG_EN rises");
        pat = newpat;
        cycles(3);
        @(negedge CLK); #2; PROG = 1'b0;
        wait_prog_en(1'b0, 10*TCK, ok);
        check(ok, "PROG_EN falls after PROG");
        cycles(4);
    endtask

    // ------------------------------------------------------------ test cases
    real dt, wmax;
    bit ok;
    int g0;
    int seed = 20261222;              // fixed seed
    logic [31:0] pA, pB, trim_before;
    logic [7:0] d;

    initial begin
        foreach (mon[k]) mon[k] = 0;
        #1; RST_N = 1'b0; PD = 1'b1;           // both edges at once: the resets see an edge, not a level at 0
        #29; RST_N = 1'b1;
        cycles(4);

        // ---- 1. wake at several PD phases (reset with PD high before each)
        $display("-- wake at PD phases");
        pat = 32'hA55A0FF0;
        wmax = 0.0;
        for (int ph = 0; ph < 11; ph++) begin
            real off;
            off = (ph == 0) ? 0.3 : (ph == 10) ? 49.7 : 5.0*ph;
            do_reset(1'b1, pat);
            cycles(4);
            check_pd_outputs("after reset with PD high");
            @(posedge CLK); #(off);
            PD = 1'b0;
            #(TD);
            check(BIAS_EN === 1'b1, "BIAS_EN follows PD low asynchronously");
            wait_ready(600.0, dt);
            if (dt > wmax) wmax = dt;
            check(dt <= T_WAKE + TWK, $sformatf("wake %0.1f ns <= %0.0f ns at PD %0.1f ns after a rising edge",
                                          dt, T_WAKE, off));
            check(TRIM === pat, $sformatf("pattern read: TRIM %h, expected %h", TRIM, pat));
            check_idle_awake("after the read");
        end
        $display("   worst wake time over PD phases: %0.1f ns", wmax);

        // ---- 2. patterns read back from the column model
        $display("-- patterns");
        for (int n = 0; n < 6; n++) begin
            case (n)
                0: pA = 32'hFFFFFFFF;
                1: pA = 32'h00000000;
                2: pA = 32'h0123ABCD;
                default: pA = $urandom(seed);
            endcase
            do_reset(1'b0, pA);                            // reset with PD already low: the read starts (DR9)
            wait_ready(600.0, dt);
            check(dt <= T_WAKE + TWK && TRIM === pat,
                  $sformatf("pattern %h read in %0.1f ns (TRIM %h)", pat, dt, TRIM));
            // PD high, then low again: data stay valid, no new read
            @(negedge CLK); PD = 1'b1;
            cycles(6);
            check_pd_outputs("PD high after a read");
            check(READY === 1'b1 && TRIM === pat, "TRIM and READY hold in power-down");
            g0 = gcnt; cycles(10);
            check(gcnt == g0, "clock gated in idle power-down (valid data)");
            @(negedge CLK); #4; PD = 1'b0;
            cycles(12);
            check(READY === 1'b1 && TRIM === pat && WLEN === 4'd0, "no re-read while the data are valid");
            check_idle_awake("after PD fell with the data valid");
        end

        // ---- 3. PD raised in every cycle of a read, early (high phase) and late (low phase) in the cycle, with
        //         the clock running on, or stopped low for 2 us right after (RC8): the read path is off within
        //         10 ns, TRIM and READY hold (whole old word, READY low) while the clock is stopped, TRIM is
        //         always the whole old or the whole new word with READY only beside the new one, and the next
        //         wake reads the new word
        $display("-- PD raised in every cycle of a read, clock running or stopped");
        pA = 32'hA55A0FF0; pB = 32'h3CC3F00F;
        for (int c = 0; c < 11; c++) begin
            for (int h = 0; h < 2; h++) begin
                for (int st = 0; st < 2; st++) begin
                    logic [31:0] tr0;
                    logic        rdy0;
                    do_reset(1'b0, pA);
                    wait_ready(600.0, dt);
                    check(TRIM === pA, "old word read");
                    @(negedge CLK); PD = 1'b1;
                    cycles(4);
                    prog_cycle(pB);                   // the array now holds the new word, READY is low
                    check(TRIM === pA && READY === 1'b0, "old word held, READY low after program mode");
                    @(posedge CLK); #5; PD = 1'b0;
                    cycles(c); #(h ? 40.0 : 10.0);
                    PD = 1'b1;
                    if (st) clk_hold = 1'b1;
                    #10;
                    check(BIAS_EN === 1'b0 && WLEN === 4'd0 && SAE === 1'b0 && PGM === 8'd0 && PROG_EN === 1'b0,
                          $sformatf("cycle %0d%s: read path off within 10 ns of PD high", c,
                                    st ? ", clock stopped" : ""));
                    if (st) begin
                        // the clock stops low: a high phase under way ends first, and with it a copy decided
                        // before PD rose
                        if (CLK) @(negedge CLK);
                        #1;
                        tr0 = TRIM; rdy0 = READY;
                        #1990;
                        check(BIAS_EN === 1'b0 && WLEN === 4'd0 && SAE === 1'b0 && TRIM === tr0 && READY === rdy0,
                              $sformatf("cycle %0d: read path off, TRIM %h and READY %b held while the clock is stopped",
                                        c, TRIM, READY));
                        clk_hold = 1'b0;
                    end
                    cycles(5);
                    check(TRIM === pA || TRIM === pB, $sformatf("cycle %0d: TRIM %h whole", c, TRIM));
                    check((TRIM === pB) == (READY === 1'b1),
                          $sformatf("cycle %0d: READY only with the new word", c));
                    check_pd_outputs($sformatf("after PD raised in cycle %0d", c));
                    g0 = gcnt; cycles(6);
                    check(gcnt == g0, "clock gated after the abort");
                    @(posedge CLK); #20; PD = 1'b0;
                    wait_ready(600.0, dt);
                    check(dt <= T_WAKE + TWK && TRIM === pB,
                          $sformatf("re-wake reads the new word in %0.1f ns", dt));
                    @(negedge CLK); PD = 1'b1;
                    cycles(4);
                end
            end
        end

        // ---- 4. reset mid-read with PD low (DR9)
        $display("-- reset mid-read with PD low");
        for (int c = 0; c < 12; c++) begin
            do_reset(1'b1, 32'h5AA5C33C);
            cycles(3);
            @(posedge CLK); #15; PD = 1'b0;
            cycles(c); #30;
            RST_N = 1'b0;
            #(TD);
            check(READY === 1'b0 && WLEN === 4'd0 && SAE === 1'b0, "reset drops READY, WLEN, SAE");
            #60; RST_N = 1'b1;
            wait_ready(600.0, dt);
            check(dt <= T_WAKE + TWK && TRIM === pat,
                  $sformatf("reset in cycle %0d: READY %0.1f ns after release, TRIM %h", c, dt, TRIM));
        end

        // ---- 5. program entry and exit order (DR8)
        $display("-- program entry and exit");
        do_reset(1'b1, 32'h0F0F1234);
        cycles(4);
        // a. PROG high while reading with PD low: no PROG_EN; PD raised mid-read: PROG_EN exactly 2 cycles
        //    after the read path is off
        @(posedge CLK); #5; PD = 1'b0;
        cycles(2); #5; PROG = 1'b1;
        cycles(2); #10;
        check(PROG_EN === 1'b0, "no PROG_EN with PD low");
        PD = 1'b1;                                    // abort of the read in progress
        wait_prog_en(1'b1, 20*TCK, ok);
        check(ok, "PROG_EN rises after PD high with PROG high");
        #1;                                           // let the sampling monitor see it
        check(t_pe_rise_delta > 2*TCK - TW && t_pe_rise_delta < 3*TCK + 1.01 + TW,
              $sformatf("PROG_EN %0.1f ns (2 to 3 cycles) after the read path is off", t_pe_rise_delta));
        check(READY === 1'b0, "READY low in program mode");
        // b. program-mode WLEN and PGM
        for (int k = 0; k < 4; k++) begin
            d = 8'($urandom(seed)) | 8'h01;
            @(negedge CLK); PA = 2'(k); PDIN = d; PWE = 1'b1;
            @(posedge CLK); #1;
            check(WLEN === (4'b0001 << k) && PGM === d, $sformatf("PWE: WLEN %b PGM %h for PA %0d PDIN %h",
                                                                   WLEN, PGM, k, d));
            check(VOTP >= VPP - 0.25 && VOTP <= VPP, $sformatf("program mode: rail %0.3f V within 250 mV under VPP %0.2f V",
                                                              VOTP, VPP));
            cycles(23); #1;                           // 24 cycles: 1.2 us, over the cells' 1 us
            check(WLEN === (4'b0001 << k) && PGM === d, "WLEN and PGM held for the whole pulse");
            check(BIAS_EN === 1'b0 && SAE === 1'b0, "read path off while programming");
            @(negedge CLK); PWE = 1'b0;
            @(posedge CLK); #1;
            check(WLEN === 4'd0 && PGM === 8'd0, "WLEN and PGM low after PWE");
            cycles(1); #1;
            check(mdl.cells === (pat | (32'(d) << 8*k)),
                  $sformatf("byte %0d programmed with %h through the model: array %h", k, d, mdl.cells));
            pat = mdl.cells;
        end
        // c. clock runs in program mode
        g0 = gcnt; cycles(10); #(TD);
        check(gcnt - g0 == 10, $sformatf("clock runs while PROG_EN (%0d edges in 10 cycles)", gcnt - g0));
        // d. PD falls in program mode (PROG still high): PROG_EN falls, read path off 2 cycles more, then
        //    the new pattern is read (READY low until latched)
        pat = 32'hC0FFEE11;
        @(negedge CLK); PDIN = 8'hFF; PA = 2'd2; PWE = 1'b1;  // a pulse under way as PD falls
        cycles(3);
        @(posedge CLK); #12; PD = 1'b0;
        wait_prog_en(1'b0, 10*TCK, ok);
        check(ok, "PROG_EN falls when PD falls");
        #(TD);
        check(WLEN === 4'd0 && PGM === 8'd0, "WLEN and PGM drop with PROG_EN");
        check(READY === 1'b0 && BIAS_EN === 1'b0, "READY and BIAS_EN low right after program exit");
        #20;
        check(VOTP > VDD_V - 0.1 && VOTP < VDD_V + 0.1,
              $sformatf("rail %0.3f V back within 100 mV of VDD after program exit", VOTP));
        PWE = 1'b0;
        wait_ready(800.0, dt);
        check(TRIM === pat, $sformatf("new pattern read after exit with PD low: %h", TRIM));
        @(negedge CLK); PROG = 1'b0; PD = 1'b1;
        cycles(8);
        check_pd_outputs("PD and PROG low after program mode");
        // e. PROG rising with PD high at idle: PROG_EN after sync plus 2 cycles; clock gate released by PROG
        g0 = gcnt; cycles(6);
        check(gcnt == g0, "clock gated before PROG");
        @(negedge CLK); #7; PROG = 1'b1;
        @(posedge CLK); #(TD);
        check(gcnt == g0 + 1, "PROG rising releases the clock at the next edge");
        wait_prog_en(1'b1, 10*TCK, ok);
        check(ok, "PROG_EN rises from idle power-down");
        #1;
        check(t_pe_rise_delta >= 2*TCK - TW, "PROG_EN at least 2 cycles after read path off");
        check(READY === 1'b0 && TRIM === pat, "READY cleared on PROG_EN, TRIM holds");
        pat = 32'h13572468;
        // f. PROG falls with PD high: exit, clock stops after the exit count; then PD low reads the new word
        @(negedge CLK); PROG = 1'b0;
        wait_prog_en(1'b0, 10*TCK, ok);
        check(ok, "PROG_EN falls when PROG falls");
        cycles(6);                                    // PROG's synchroniser, then the exit hold
        g0 = gcnt; cycles(10);
        check(gcnt == g0, "clock gated after program exit with PD high");
        check_pd_outputs("after program exit");
        @(posedge CLK); #33; PD = 1'b0;
        wait_ready(600.0, dt);
        check(dt <= T_WAKE + TWK && TRIM === pat, $sformatf("new pattern %h in %0.1f ns after exit", TRIM, dt));
        // g. PWE without program mode does nothing
        @(negedge CLK); PWE = 1'b1; PDIN = 8'hA5; PA = 2'd1;
        cycles(4); #1;
        check(WLEN === 4'd0 && PGM === 8'd0, "PWE ignored without PROG_EN (awake)");
        @(negedge CLK); PD = 1'b1;
        cycles(6); #1;
        check(WLEN === 4'd0 && PGM === 8'd0, "PWE ignored without PROG_EN (power-down)");
        PWE = 1'b0;
        // h. PROG pulse too short to enter, with PD high: no PROG_EN, clock stops again
        @(negedge CLK); PROG = 1'b1; cycles(1); @(negedge CLK); PROG = 1'b0;
        cycles(8);
        check(PROG_EN === 1'b0 && READY === 1'b1, "short PROG pulse: no program mode, READY kept");
        g0 = gcnt; cycles(6);
        check(gcnt == g0, "clock gated after a short PROG pulse");

        // ---- 6. clock gating: release by PD at every phase
        $display("-- clock gate release");
        for (int ph = 1; ph < 50; ph += 6) begin
            real tpd, tcr;
            do_reset(1'b1, pat);
            cycles(5);
            g0 = gcnt; cycles(4);
            check(gcnt == g0, "clock gated in idle power-down after reset");
            @(posedge CLK); #(ph * 1.0);
            PD = 1'b0; tpd = $realtime;
            @(posedge CLK); tcr = $realtime;
            #(TD);
            check(gcnt == g0 + 1, $sformatf("PD falling %0d ns after an edge: first edge not lost", ph));
            cycles(3); #(TD);
            check(gcnt == g0 + 4, $sformatf("clock runs while awake (%0d edges in 4 cycles)", gcnt - g0));
            wait_ready(600.0, dt);
            @(negedge CLK); PD = 1'b1;
            cycles(6);
        end

        // ---- 7. PROG or PD dropped in every cycle of program mode (synchronisers, entry, a pulse under way), early
        //         and late in the cycle, the clock stopped low for 2 us right after (RC8): PROG_EN, PGM, the
        //         word lines and the read path off within 10 ns and for the whole stop, no cell programmed,
        //         TRIM and READY held; the next wake reads the pattern
        $display("-- PROG or PD dropped in every cycle of program mode, clock stopped");
        for (int c = 0; c < 10; c++) begin
            for (int h = 0; h < 2; h++) begin
                for (int w = 0; w < 2; w++) begin
                    logic [31:0] tr0;
                    logic        rdy0;
                    do_reset(1'b0, 32'h6E1F0A93);
                    wait_ready(600.0, dt);
                    @(negedge CLK); PD = 1'b1;
                    cycles(3);
                    @(negedge CLK); #3;
                    // a pulse from the first cycle, on bits the array already holds, so that no cell moves
                    PROG = 1'b1; PA = 2'(c % 4); PDIN = 8'(pat >> (8 * (c % 4))); PWE = 1'b1;
                    cycles(c); #(h ? 40.0 : 10.0);
                    if (w) PD = 1'b0; else PROG = 1'b0;
                    clk_hold = 1'b1;
                    #10;
                    check(PROG_EN === 1'b0 && PGM === 8'd0 && WLEN === 4'd0 && BIAS_EN === 1'b0 && SAE === 1'b0,
                          $sformatf("program cycle %0d, %s dropped: program outputs off within 10 ns", c,
                                    w ? "PD" : "PROG"));
                    if (CLK) @(negedge CLK);
                    #1;
                    tr0 = TRIM; rdy0 = READY;
                    #1990;
                    check(PROG_EN === 1'b0 && PGM === 8'd0 && WLEN === 4'd0 && BIAS_EN === 1'b0
                          && TRIM === tr0 && READY === rdy0 && mdl.cells === pat,
                          $sformatf("program cycle %0d, %s dropped: outputs off, TRIM and READY held, no cell programmed while the clock is stopped",
                                    c, w ? "PD" : "PROG"));
                    clk_hold = 1'b0;
                    @(negedge CLK); PWE = 1'b0; PROG = 1'b0; PD = 1'b1;
                    cycles(10);
                    check_pd_outputs($sformatf("after program cycle %0d", c));
                    @(posedge CLK); #20; PD = 1'b0;
                    wait_ready(800.0, dt);
                    check(TRIM === pat && READY === 1'b1,
                          $sformatf("program cycle %0d: the next wake reads %h (TRIM %h)", c, pat, TRIM));
                    @(negedge CLK); PD = 1'b1;
                    cycles(4);
                end
            end
        end

        // ---- 8. VDD absent (VDD_OK low) with PD low: no read starts and READY stays low; VDD_OK rising starts
        //         the read; VDD_OK dropped in every cycle of a read, early and late in the cycle, stops the read
        //         path within 10 ns, and READY is only ever high beside the whole pattern
        $display("-- VDD_OK low with PD low, and dropped in every cycle of a read");
        pA = 32'h5AA5C33C;
        for (int c = 0; c < 11; c++) begin
            for (int h = 0; h < 2; h++) begin
                VDD_OK = 1'b0;
                do_reset(1'b0, pA);
                g0 = gcnt; cycles(10);
                check(BIAS_EN === 1'b0 && WLEN === 4'd0 && SAE === 1'b0 && READY === 1'b0 && gcnt == g0,
                      "VDD_OK low, PD low: no read, read path off, clock stopped");
                @(posedge CLK); #5; VDD_OK = 1'b1;
                #(TD);
                check(BIAS_EN === 1'b1, "BIAS_EN follows VDD_OK high");
                cycles(c); #(h ? 40.0 : 10.0);
                VDD_OK = 1'b0;
                #10;
                check(BIAS_EN === 1'b0 && WLEN === 4'd0 && SAE === 1'b0 && PGM === 8'd0 && PROG_EN === 1'b0,
                      $sformatf("cycle %0d: read path off within 10 ns of VDD_OK low", c));
                cycles(5);
                check((TRIM === pat) == (READY === 1'b1) && (TRIM === pat || TRIM === 32'd0),
                      $sformatf("cycle %0d: TRIM %h whole, READY %b only with the pattern", c, TRIM, READY));
                @(negedge CLK); #3; VDD_OK = 1'b1;
                wait_ready(600.0, dt);
                check(TRIM === pat && dt <= T_WAKE + TWK,
                      $sformatf("cycle %0d: VDD_OK back, pattern read in %0.1f ns (TRIM %h)", c, dt, TRIM));
            end
        end

        // ---- summary
        cycles(4);
        foreach (mon[k]) check(mon[k] == 0, $sformatf("monitor '%s': %0d violations", mon_name[k], mon[k]));
        check(mdl.false_programs == 0, $sformatf("model: %0d cells not in the state the bench wrote or programmed",
                                                 mdl.false_programs));
        $display("%0d passed, %0d failed", n_pass, n_fail);
        $display("bench_failures = %0d", n_fail);
        $display("t_wake_max_ns = %0.1f", wmax);
        $finish;
    end

    initial begin
        #2_000_000;
        $display("FAIL: bench timed out");
        $display("%0d passed, %0d failed", n_pass, n_fail + 1);
        $display("bench_failures = %0d", n_fail + 1);
        $finish;
    end
endmodule
