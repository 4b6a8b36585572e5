`timescale 1ns/1ps
// rpsw_model: real-number model of the analog side of runpadswitch (pad switch, bias, OTP array, sense column).
//
// Logic ports are the sequencer's (rtl/rpsw_seq.sv), core domain. Supplies and the extra rail load are real
// input ports (Icarus 13 takes real ports); VOTP, H and IREF are real output ports. Readable variables: SN[0:7]
// (sense nodes, V), VCAS (V), I_RAIL, I_CLAMP (A), cells (the array, bit 8k+i = cell (WLk, BLi), 1 = programmed;
// the bench may write it to preset the array), cells_target (the state the bench expects) and false_programs
// (cells whose state differs from cells_target, a partly programmed cell counting as differing, as in
// benches/otp_array.spice).
//
// Every corner-dependent number is read at time 0 from the file named by the plusarg +params=FILE, one
// "name value" a line in SI units (a line that starts with # is a comment), written by model/run.sh from block
// decks at that corner (model/*.sp). A missing name stops the run. The array's own numbers (10 uA, 1 uA, 400 uA,
// 4 V, 1 us) are those of the bench model, not of a corner.
//
// The model integrates in fixed steps of DT_NS. Equations, each where it is used below:
//   H      = max(VPP, VDD) - h_drop * max(0, 1 - |VPP - VDD| / dz)        well selector and its dead zone
//   VOTP   = VDD - I_RAIL * r_pu                (read, power-down: P10)
//          = VPP - I_RAIL * r_pass              (program: P1-P2)
//   I_CLAMP = i_cl54 * exp((VPP - 5.4) / v_cl)                             N1 leakage, VDD powered
//   IREF   = 0 before t_on, then min(i_pk, i_fin + (i_pk - i_fin)/2 * exp(-(t - t_half)/tau_b))
//   I_up   = g0 IREF / (1 + (g0 IREF / i_cl)^3)^(1/3)                      reference into SN, VCC ceiling
//   dVCAS/dt = min(s_cas, (V_t - VCAS)/tau_cd) IREF/i_fin                 cascode bias: MPC's slew, then
//            V_t = vcas + m_cas ln(IREF/i_fin), at most vcas3                settling on the diode stack
//   Q_ch   = c_ch max(0, VCAS - v_on)                                      MC1's channel charge
//   dI_m/dt = (g_cell I_cell + dQ_ch/dt - I_m) (I_m + i_m0) / k_m          cell mirror: the diode MN1's node,
//            k_m = n UT C_d1 (its gm = I / n UT, weak inversion), i_m0 its idle current
//   dSN/dt = (I_up - I_m) / c_sn, SN within 0..VCC                         MPL up, MC2 down, on SN's load
//   Q[k]   = SN[k] < v_th, taken at SAE rising                             master-slave latch, Q = 1 programmed
module rpsw_model (
    input  logic       PD,        // power-down (the analog side has no PD pin: it only names the mode here)
    input  logic       BIAS_EN,   // bias and sense amplifiers on
    input  logic       SAE,       // sense-latch strobe, rising edge
    input  logic       PROG_EN,   // program mode: pass pair on, pull-up off
    input  logic [3:0] WLEN,      // word-line enables (one-hot)
    input  logic [7:0] PGM,       // program drivers (bit-line pull-downs) in program mode
    output logic [7:0] Q,         // sense latches, 1 = programmed cell
    input  real        VDD, VCC, VPP,   // supplies, V
    input  real        I_LOAD,          // rail load besides the array, A
    output real        VOTP,            // OTP rail, V
    output real        H,               // well rail, V
    output real        IREF             // bias output current, A
);
    localparam real DT_NS = 0.1;               // integration step, ns
    localparam real DT    = DT_NS * 1e-9;      // the same in s
    // the array's bench model (benches/otp_array.spice; architecture section 1)
    localparam real I_PROG  = 10e-6;           // programmed cell, word line high
    localparam real I_BLANK = 1e-6;            // blank cell, word line high
    localparam real I_PGM   = 400e-6;          // a cell while it is being programmed
    localparam real V_PGM   = 4.0;             // programming needs WL >= 4 V and VOTP - BL >= 4 V ...
    localparam real T_PGM   = 1e-6;            // ... for 1 us

    // ---------------------------------------------------------------- parameters of the corner
    real i_fin, i_pk, t_on, t_half, tau_b;                 // bias start-up (model/bias.sp)
    real iup1, iup3, g_cell, tau_m, i_m0, vcas_f, vcas3, q_dump, q_up, q_dn, s_cas, tau_cd,
         c_sn, v_th;   // sense (model/sense.sp)
    real t_wl_on, t_wl_off;                                // word-line shifter (model/wlshift.sp)
    real r_pu, r_pass, h_drop, dz;                         // pad-switch core (model/rail.sp)
    real i_cl54, i_cl44;                                   // clamp (model/clamp.sp)
    // derived
    real g0, i_cl, m_cas, c_ch, v_on, k_m, v_cl;

    task automatic read_params;
        string  fn;
        integer fd, r, n;
        reg [8*24-1:0] name;
        string  line;
        real    v;
        if (!$value$plusargs("params=%s", fn)) $fatal(1, "rpsw_model: no +params=FILE");
        fd = $fopen(fn, "r");
        if (fd == 0) $fatal(1, "rpsw_model: cannot open %0s", fn);
        n = 0;
        while (!$feof(fd)) begin
            line = "";
            r = $fgets(line, fd);
            if (line.len() > 0 && line[0] != 8'h23)     // a "#" line is a comment
                r = $sscanf(line, "%s %f", name, v);
            else
                r = 0;
            if (r == 2) begin
                n = n + 1;
                case (name)
                    "i_fin":    i_fin    = v;  "i_pk":   i_pk   = v;  "t_on":  t_on  = v;
                    "t_half":   t_half   = v;  "tau_b":  tau_b  = v;
                    "iup1":     iup1     = v;  "iup3":   iup3   = v;  "g_cell": g_cell = v;
                    "tau_m":    tau_m    = v;  "i_m0":   i_m0   = v;  "vcas":   vcas_f = v;  "vcas3": vcas3 = v;
                    "q_dump":   q_dump   = v;  "q_up":   q_up   = v;  "q_dn":  q_dn  = v;
                    "s_cas":    s_cas    = v;  "tau_cd": tau_cd = v;  "c_sn":  c_sn  = v;
                    "v_th":     v_th     = v;
                    "t_wl_on":  t_wl_on  = v;  "t_wl_off": t_wl_off = v;
                    "r_pu":     r_pu     = v;  "r_pass": r_pass = v;  "h_drop": h_drop = v;
                    "dz":       dz       = v;
                    "i_cl54":   i_cl54   = v;  "i_cl44": i_cl44 = v;
                    default: $fatal(1, "rpsw_model: unknown parameter %0s", name);
                endcase
            end
        end
        $fclose(fd);
        if (n != 27) $fatal(1, "rpsw_model: %0d of 27 parameters in %0s", n, fn);
    endtask

    // ---------------------------------------------------------------- state
    real    SN [0:7];                // sense nodes, V
    real    IM [0:7];                // cell current at the mirror's output (MN2), A
    real    VCAS, QCH, QCH_PREV;     // cascode bias (V), MC1's channel charge (C)
    real    I_RAIL, I_CLAMP;         // rail current (load and cells), clamp leakage, A
    real    s [0:31];                // cell state 0 (blank) .. 1 (programmed)
    logic [31:0] cells, cells_seen, cells_target;
    integer false_programs;
    logic [3:0] WL;                  // word lines, after the shifter's delay
    real    t_en;                    // time BIAS_EN rose, ns

    initial begin
        read_params;
        // reference mirror MNR-MPR-MPL: small-current gain g0 and VCC-side ceiling i_cl, from the two sense-deck
        // points (i_fin, iup1) and (3 i_fin, iup3) of I_up = g0 I / (1 + (g0 I / i_cl)^3)^(1/3), which reads
        // (I / I_up)^3 = g0^-3 + I^3 i_cl^-3: a straight line in I^3
        begin : ceiling
            real y1, y3, w, u;
            y1 = (i_fin / iup1) ** 3;
            y3 = (3.0 * i_fin / iup3) ** 3;
            w  = (y3 - y1) / (26.0 * i_fin ** 3);
            u  = y1 - w * i_fin ** 3;
            if (u <= 0) $fatal(1, "rpsw_model: reference mirror points give no gain");
            g0   = u ** (-1.0 / 3.0);
            i_cl = (w > 0) ? w ** (-1.0 / 3.0) : 1.0;   // no ceiling seen: 1 A stands for none
        end
        m_cas = (vcas3 - vcas_f) / $ln(3.0);           // VCAS per e-fold of IREF (two stacked diodes)
        // MC1's channel (MC1 works as a switch, BL = D1): the charge that VCAS's steps move through the mirror,
        // per volt (q_up, q_dn at the operating point), and the VCAS where the channel forms, so that the whole
        // dump of the enable (q_dump, from VCAS = 0) comes out
        c_ch = 0.5 * (q_up - q_dn) / (vcas3 - vcas_f);
        if (c_ch <= 0) $fatal(1, "rpsw_model: no channel charge measured");
        v_on = vcas_f - q_dump / c_ch;
        if (v_on < 0) v_on = 0;
        // cell mirror: a 10 uA cell step from the idle current i_m0 is a logistic rise, I_m = I_in / (1 + (I_in /
        // i_m0 - 1) exp(-I_in t / k_m)); its 63.2 % time tau_m (model/sense.sp) gives k_m
        begin : mirror
            real iin;
            iin = g_cell * I_PROG;
            if (i_m0 <= 0 || i_m0 >= iin) $fatal(1, "rpsw_model: no idle current of the cell mirror");
            k_m = tau_m * iin / $ln((iin / i_m0 - 1.0) * (0.632 / 0.368));
        end
        if (i_cl54 <= 0 || i_cl44 <= 0 || i_cl54 <= i_cl44)
            $fatal(1, "rpsw_model: clamp leakage points give no slope");
        v_cl  = 1.0 / $ln(i_cl54 / i_cl44);            // V per e-fold of the clamp leakage
        $display("rpsw_model: g0 %g, i_cl %g A, m_cas %g V, c_ch %g F, v_on %g V, k_m %g C, v_cl %g V",
                 g0, i_cl, m_cas, c_ch, v_on, k_m, v_cl);
        for (int k = 0; k < 8; k++) begin SN[k] = 0.0; IM[k] = 0.0; end
        for (int c = 0; c < 32; c++) s[c] = 0.0;
        cells = '0; cells_seen = '0; cells_target = '0; false_programs = 0;
        VCAS = 0.0; QCH = 0.0; QCH_PREV = 0.0; IREF = 0.0; Q = '0; WL = '0; t_en = 0.0;
    end

    // ---------------------------------------------------------------- word-line shifters: WLEN delayed
    for (genvar k = 0; k < 4; k++) begin : g_wl
        always @(posedge WLEN[k]) WL[k] <= #(t_wl_on * 1e9) 1'b1;
        always @(negedge WLEN[k]) WL[k] <= #(t_wl_off * 1e9) 1'b0;
    end

    always @(posedge BIAS_EN) t_en = $realtime;

    // ---------------------------------------------------------------- sense latches
    always @(posedge SAE)
        for (int k = 0; k < 8; k++) Q[k] <= (SN[k] < v_th);   // SN low = cell above the reference = programmed

    // ---------------------------------------------------------------- the analog side, one step
    // Every DT_NS while anything moves. At rest (bias off, no program mode, no word line, the array as last
    // seen) every output is a function of the inputs alone, so the model waits for an input to change and takes
    // its next step DT_NS after it.
    always begin : step
        real te, gi, vt, adv, dvc, icell, ibl, vbl;
        integer nfp;
        if (!BIAS_EN && !PROG_EN && WL == 4'd0 && WLEN == 4'd0 && cells === cells_seen)
            @(BIAS_EN or PROG_EN or WLEN or PGM or cells or VDD or VCC or VPP or I_LOAD);
        #(DT_NS);
        // the bench preset the array
        if (cells !== cells_seen)
            for (int c = 0; c < 32; c++) s[c] = cells[c] ? 1.0 : 0.0;

        // well selector: H = max(VPP, VDD), a junction drop under it in the dead zone |VPP - VDD| < dz
        adv = (VPP > VDD) ? VPP - VDD : VDD - VPP;
        H   = ((VPP > VDD) ? VPP : VDD) - ((adv < dz) ? h_drop * (1.0 - adv / dz) : 0.0);

        // bias: off with BIAS_EN low; after it rises (t_on holds the BIAS_EN shifter and the start-up's delay),
        // nothing, then the start-up kick at its peak, then the beta multiplier settling from above with tau_b
        if (!BIAS_EN) IREF = 0.0;
        else begin
            te = ($realtime - t_en) * 1e-9;
            if (te < t_on) IREF = 0.0;
            else begin
                IREF = i_fin + 0.5 * (i_pk - i_fin) * $exp(-(te - t_half) / tau_b);
                if (IREF > i_pk) IREF = i_pk;
            end
        end

        // cascode bias: MPC (a copy of IREF) slews the gates on VCAS up, then VCAS settles on the diode stack
        // MD1/MD2 at V_t (e-fold of IREF per m_cas; above 3 i_fin it stays at the measured vcas3, MPC's headroom
        // under VDD), from above and below alike, with tau_cd at i_fin and faster as IREF is larger.
        // MC1's channel charge follows VCAS, and its change flows through the cell mirror like cell current: the
        // dump as VCAS comes up, a deficit as VCAS settles down.
        if (IREF <= 0.0) VCAS = 0.0;
        else begin
            vt = vcas_f + m_cas * $ln(IREF / i_fin);
            if (vt > vcas3) vt = vcas3;
            dvc = (vt - VCAS) / tau_cd;
            if (dvc > s_cas) dvc = s_cas;
            VCAS = VCAS + dvc * IREF / i_fin * DT;
        end
        QCH_PREV = QCH;
        QCH = (VCAS > v_on) ? c_ch * (VCAS - v_on) : 0.0;

        // reference current into each SN through MNR-MPR-MPL, limited by MPR's headroom on VCC
        gi = g0 * IREF;
        gi = gi / (1.0 + (gi / i_cl) ** 3) ** (1.0 / 3.0);

        I_RAIL = I_LOAD;
        for (int i = 0; i < 8; i++) begin
            icell = 0.0;                      // read current of the cell on the raised word line into BLi
            vbl = (PROG_EN && PGM[i]) ? 0.0 : VDD;   // program mode: driven low or held at VDD (inhibit)
            for (int k = 0; k < 4; k++) begin
                int c;
                c = 8 * k + i;
                if (WL[k] && H >= 0.5 * VDD) begin
                    if (PROG_EN && H >= V_PGM && VOTP - vbl >= V_PGM) begin
                        // programming: 400 uA from the rail, the state rises at 1 per us and never falls
                        I_RAIL = I_RAIL + I_PGM;
                        s[c] = s[c] + DT / T_PGM;
                        if (s[c] > 1.0) s[c] = 1.0;
                    end else begin
                        ibl = I_BLANK + (I_PROG - I_BLANK) * s[c];
                        I_RAIL = I_RAIL + ibl;
                        icell = icell + ibl;
                    end
                end
            end
            if (!BIAS_EN) begin
                SN[i] = 0.0; IM[i] = 0.0;     // power-down: MNS holds SN low, the mirror is off
            end else begin
                // cell mirror: MC1 passes the cell current once its channel is there; the diode node of MN1
                // answers faster the more current it carries (gm = I / n UT), MN2 copies it onto SN
                begin
                    real r;
                    r = (IM[i] + i_m0) * DT / k_m;
                    if (r > 1.0) r = 1.0;
                    IM[i] = IM[i] + (g_cell * icell + (QCH - QCH_PREV) / DT - IM[i]) * r;
                    if (IM[i] < 0.0) IM[i] = 0.0;
                end
                SN[i] = SN[i] + (gi - IM[i]) * DT / c_sn;
                if (SN[i] < 0.0) SN[i] = 0.0;
                if (SN[i] > VCC) SN[i] = VCC;
            end
        end

        // OTP rail: P10 from VDD in read and power-down, the pass pair from VPP in program mode
        VOTP = PROG_EN ? VPP - I_RAIL * r_pass : VDD - I_RAIL * r_pu;
        // clamp N1, off: its leakage from VPP
        I_CLAMP = (VPP > 0.0) ? i_cl54 * $exp((VPP - 5.4) / v_cl) : 0.0;

        // the array as the bench reads it
        nfp = 0;
        for (int c = 0; c < 32; c++) begin
            cells[c] = (s[c] >= 0.5);
            if ((s[c] > 0.1 && s[c] < 0.9) || cells[c] != cells_target[c]) nfp = nfp + 1;
        end
        cells_seen = cells;
        false_programs = nfp;
    end
endmodule
