seq: power sequencing of the pad switch and the read path, VDD VCC VPP raised and lowered in one order
* Record bench of `make seq` (DR6), run at ss and ff by records/runpadswitch.toml; never judged by the sign-off.
* The pad switch (clamp, well selector, keeper, pass pair, pull-up) and the read path (bias, level shifters,
* column) with the OTP array bench model, preset 0xA55A0FF0, and the sequencer as its routed gate-level netlist on
* the kit's cell SPICE (DR11; second review, case 5), held in reset: every core-domain input of the macro
* (PROG_EN, BIAS_EN, WLEN0..3, SAE, PGM0..7) comes from the sequencer's own output cells, so without VCC they
* are left as the real sequencer leaves them, and the keeper alone must hold the pass pair, word lines and bias
* off.
* Parameters: order 0..5 picks the order of the three supplies (0: VDD VCC VPP, 1: VDD VPP VCC, 2: VCC VDD VPP,
* 3: VCC VPP VDD, 4: VPP VDD VCC, 5: VPP VCC VDD); they rise one after another in that order, each in tramp
* with tramp between them, stay up for 3 tramp, and fall in the same order. VPP goes to 5.4 V.
* Figures: false_programs (cells whose state changed), votp_max_v (highest rail) and votp_over_vdd_v (that less
* the corner's VDD: VPP on the rail would show as volts here), rail_over_vdd_max_v (largest VOTP - VDD at one
* instant: also the rail capacitance holding its charge while VDD falls first), wl_max_v (highest word line at any
* time), wl_max_vcc_low_v (highest word line while VCC is under 0.8 V), i_clamp_max_ua (peak drain current of the
* clamp N1: a VPP rise in 1 us with VDD absent is an ESD edge to the detector, and an ideal source then feeds it).
.param order=0 tramp=1u
.param posd={order == 0 ? 0 : order == 1 ? 0 : order == 2 ? 1 : order == 3 ? 2 : order == 4 ? 1 : 2}
.param posc={order == 0 ? 1 : order == 1 ? 2 : order == 2 ? 0 : order == 3 ? 0 : order == 4 ? 2 : 1}
.param posp={order == 0 ? 2 : order == 1 ? 1 : order == 2 ? 2 : order == 3 ? 1 : order == 4 ? 0 : 0}
* rise of supply at position n: starts at tramp * (1 + 2 n); fall: starts at tramp * (10 + 2 n)
.param td_up={tramp*(1 + 2*posd)} tc_up={tramp*(1 + 2*posc)} tp_up={tramp*(1 + 2*posp)}
.param td_dn={tramp*(10 + 2*posd)} tc_dn={tramp*(10 + 2*posc)} tp_dn={tramp*(10 + 2*posp)}
.param tstop={tramp*17}
.param P0=240 P1=15 P2=90 P3=165
.include $ROOT/netlist/padswitch.spice
.include $ROOT/netlist/readcol.spice
.include $ROOT/netlist/readpath.spice
.include $ROOT/benches/otp_array.spice
.include $ROOT/build/flow/rpsw_seq_gl.spice

vvdd vdd 0 pwl(0 0 {td_up} 0 {td_up + tramp} {vdd} {td_dn} {vdd} {td_dn + tramp} 0)
vvcc vcc 0 pwl(0 0 {tc_up} 0 {tc_up + tramp} {vcc} {tc_dn} {vcc} {tc_dn + tramp} 0)
vvpp vpp 0 pwl(0 0 {tp_up} 0 {tp_up + tramp} 5.4 {tp_dn} 5.4 {tp_dn + tramp} 0)
vss vss 0 0

* The sequencer: its routed gate-level netlist on the kit's cells (build/flow/rpsw_seq_gl.spice), on VCC. The
* chip holds it in reset while VCC comes up (RST_N follows VCC once VCC has been up for one tramp, and falls
* with it), PD high, PROG low, no clock: without VCC its outputs are left as the real cells leave them.
brst rst_n 0 v = (time > {tc_up + 2*tramp} && time < {tc_dn}) ? v(vcc) : 0
bpd pd 0 v = v(vcc)
xseq vcc vss 0 rst_n pd vdd_ok 0 0 0 0 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7
+ bias_en wlen0 wlen1 wlen2 wlen3 sae pgm0 pgm1 pgm2 pgm3 pgm4 pgm5 pgm6 pgm7 prog_en ready
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ rpsw_seq

xpad vpp vdd vcc vss votp h g1 prog_en keep_h keep_d vdd_ok padswitch
xrp vdd vcc vss h keep_h keep_d bias_en wlen0 wlen1 wlen2 wlen3 sae prog_en
+ pgm0 pgm1 pgm2 pgm3 pgm4 pgm5 pgm6 pgm7
+ wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ q0 q1 q2 q3 q4 q5 q6 q7 readpath
xarr votp vdd vss wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 fp otp_array
+ P0={P0} P1={P1} P2={P2} P3={P3} T0={P0} T1={P1} T2={P2} T3={P3} ILO=1u

* KLU and Gear integration: with the trapezoidal rule a falling KEEP_H taken in large steps gave word-line peaks
* that moved with the step (0.21 to 1.66 V at ff for one case as the step went from 0.5 to 5 ns), not with the
* circuit; with Gear and the shifter's holding NH they stay put up to a 20 ns step (a design deck of the shifter).
.options klu method=gear
.tran {tramp/1000} {tstop} 0 {tramp/50}
.save v(vdd) v(vcc) v(vpp) v(votp) v(fp) v(wl0) v(wl1) v(wl2) v(wl3)
+ @m.xpad.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xpad.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xpad.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
run
let ovr = vecmax(v(votp) - v(vdd))
let vomax = vecmax(v(votp))
let wl = v(wl0)
let wl = wl * (wl ge v(wl1)) + v(wl1) * (wl lt v(wl1))
let wl = wl * (wl ge v(wl2)) + v(wl2) * (wl lt v(wl2))
let wl = wl * (wl ge v(wl3)) + v(wl3) * (wl lt v(wl3))
let wlmax = vecmax(wl)
let wllow = vecmax(wl * (v(vcc) lt 0.8))
let icl = (@m.xpad.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xpad.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xpad.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e6
let iclmax = vecmax(icl)
let fpend = v(fp)[length(v(fp)) - 1]
let fprog = floor(fpend + 0.5)
echo "false_programs = $&fprog"
echo "rail_over_vdd_max_v = $&ovr"
echo "votp_max_v = $&vomax"
let vover = vomax - vecmax(v(vdd))
echo "votp_over_vdd_v = $&vover"
echo "wl_max_v = $&wlmax"
echo "wl_max_vcc_low_v = $&wllow"
echo "i_clamp_max_ua = $&iclmax"
.endc
.end
