`timescale 1ns/1ps
// tb_model: the model bench's stimulus for rpsw_model (run by model/run.sh; Icarus, iverilog -g2012).
// Plusargs: +params=FILE (the corner's parameters), +vdd=V +vcc=V (the corner's supplies); +trace=FILE writes
// t - t0 (ns), IREF, VCAS, SN0 (blank) and SN1 (programmed) of the settle run every 0.1 ns.
// Prints one figure a line, "name = number"; a node that does not resolve stops the run with an error.
//   1. settle    the stimulus of model/column.sp: VPP = 5.4 V, byte 0 = 0x5A, BIAS_EN rises at t0, WLEN0 at
//                t0 + 50 ns. settle_model_ns: t0 to the last time any SN was on the wrong side of its level
//                (blank: 0.8 VCC, programmed: 0.2 VCC), within 300 ns; and the slowest of each kind.
//   2. read      pattern 0xA55A0FF0, 20 MHz, first word line one cycle after BIAS_EN (rtl/rpsw_seq.sv waits
//                two to three): BIAS_EN at an edge, WLEN[k] from the (k+1)th edge for one cycle, SAE at the next
//                edge for half a cycle; Q read 10 ns after SAE rises. model_bit_errors over the 32 bits, model_read_b0 .. b3 the bytes read (model/read.sp
//                reads the transistor column the same way).
//   3. rail      read (PD low, VPP = 0) and power-down (PD high, VPP = VDD) at 200 uA, program (PROG_EN,
//                VPP = 1.5 VDD) at 3.2 mA; the clamp leakage at VPP = 5.4 V; H at VPP = VDD.
//   4. program   byte 1 of a blank array programmed with 0xA5 by a 1.5 us pulse: the cells that end in
//                another state than the pattern (false_programs).
module tb_model;
    logic       PD = 1, BIAS_EN = 0, SAE = 0, PROG_EN = 0;
    logic [3:0] WLEN = '0;
    logic [7:0] PGM = '0;
    logic [7:0] Q;
    real VDD, VCC, VPP, I_LOAD, VOTP, H, IREF;

    rpsw_model dut (.PD(PD), .BIAS_EN(BIAS_EN), .SAE(SAE), .PROG_EN(PROG_EN), .WLEN(WLEN), .PGM(PGM), .Q(Q),
                    .VDD(VDD), .VCC(VCC), .VPP(VPP), .I_LOAD(I_LOAD), .VOTP(VOTP), .H(H), .IREF(IREF));

    localparam real TCK = 50.0;                 // 20 MHz
    real t0, tlast[0:7], tset, tblank, tprog;
    logic [31:0] pat, rd;
    logic [7:0]  byte0;
    integer errs, k, rbyte, ftr;
    string  trace;
    logic   checking = 0;

    // Q of the byte just strobed, 10 ns after SAE rises
    always @(posedge SAE) if (checking) begin
        #10;
        for (int i = 0; i < 8; i++) if (Q[i] !== pat[8 * rbyte + i]) errs = errs + 1;
        rd[8 * rbyte +: 8] = Q;
        rbyte = rbyte + 1;
    end

    initial begin
        if (!$value$plusargs("vdd=%f", VDD)) $fatal(1, "tb_model: no +vdd");
        if (!$value$plusargs("vcc=%f", VCC)) $fatal(1, "tb_model: no +vcc");
        VPP = 5.4; I_LOAD = 0.0;

        // ---- 1. settle: BIAS_EN at t0, WLEN0 one cycle later
        byte0 = 8'h5A;
        #1 dut.cells = {24'h0, byte0}; dut.cells_target = {24'h0, byte0};
        PD = 0;
        #99 t0 = $realtime;
        BIAS_EN = 1;
        for (k = 0; k < 8; k++) tlast[k] = t0;
        ftr = 0;
        if ($value$plusargs("trace=%s", trace)) ftr = $fopen(trace, "w");
        fork
            #(TCK) WLEN[0] = 1;
            repeat (3000) begin
                #0.1;
                for (k = 0; k < 8; k++)
                    if (byte0[k] ? (dut.SN[k] > 0.2 * VCC) : (dut.SN[k] < 0.8 * VCC)) tlast[k] = $realtime;
                if (ftr != 0) $fdisplay(ftr, "%0.1f %g %g %g %g", $realtime - t0, IREF, dut.VCAS, dut.SN[0], dut.SN[1]);
            end
        join
        tset = 0.0; tblank = 0.0; tprog = 0.0;
        for (k = 0; k < 8; k++) begin
            if (tlast[k] > $realtime - 1.0) $fatal(1, "tb_model: SN%0d did not resolve within 300 ns", k);
            if (tlast[k] - t0 > tset) tset = tlast[k] - t0;
            if (byte0[k] && tlast[k] - t0 > tprog) tprog = tlast[k] - t0;
            if (!byte0[k] && tlast[k] - t0 > tblank) tblank = tlast[k] - t0;
        end
        if (ftr != 0) $fclose(ftr);
        $display("settle_model_ns = %0.3f", tset);
        $display("settle_model_blank_ns = %0.3f", tblank);
        $display("settle_model_prog_ns = %0.3f", tprog);
        BIAS_EN = 0; WLEN = '0; PD = 1;

        // ---- 2. read 0xA55A0FF0, first word line one cycle after BIAS_EN
        pat = 32'hA55A0FF0;
        #200 dut.cells = pat; dut.cells_target = pat;
        #100 PD = 0;
        errs = 0; rbyte = 0; checking = 1;
        BIAS_EN = 1;
        #(TCK);                                 // first edge after BIAS_EN
        for (k = 0; k <= 4; k++) begin
            WLEN = (k < 4) ? 4'b0001 << k : 4'b0000;   // WLEN[k] for one cycle
            if (k > 0) SAE = 1;                 // the same edge strobes byte k - 1
            #(TCK / 2) SAE = 0;
            #(TCK / 2);
        end
        #20 checking = 0;
        $display("model_bit_errors = %0d", errs);
        for (k = 0; k < 4; k++) $display("model_read_b%0d = %0d", k, rd[8 * k +: 8]);
        BIAS_EN = 0; PD = 1;

        // ---- 3. rail by mode, clamp leakage
        #200 PD = 0; VPP = 0.0; I_LOAD = 200e-6;
        #100 $display("model_votp_read_v = %0.6f", VOTP);
        PD = 1; VPP = VDD;
        #100 $display("model_votp_pd_v = %0.6f", VOTP);
        $display("model_h_pd_v = %0.6f", H);
        I_LOAD = 0.0; VPP = 1.5 * VDD;
        #100 PROG_EN = 1; I_LOAD = 3.2e-3;
        #100 $display("model_votp_prog_v = %0.6f", VOTP);
        $display("model_drop_prog_mv = %0.4f", (VPP - VOTP) * 1e3);
        PROG_EN = 0; I_LOAD = 0.0; VPP = 5.4;
        #100 $display("model_iclamp_na = %0.6g", dut.I_CLAMP * 1e9);

        // ---- 4. program 0xA5 into byte 1 of a blank array
        VPP = 1.5 * VDD;
        dut.cells = '0; dut.cells_target = 32'h0000A500;
        #100 PROG_EN = 1;
        #100 PGM = 8'hA5; WLEN = 4'b0010;
        #1500 WLEN = '0; PGM = '0;
        #100 PROG_EN = 0; VPP = VDD;
        #100 $display("model_false_programs = %0d", dut.false_programs);
        $display("model_cells_hex = %08h", dut.cells);
        $finish;
    end
endmodule
