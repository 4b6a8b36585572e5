chk_senselatch_hold_col: how long after SAE rises the sense nodes stay put in the read column (sense latch hold)
* Record bench (make seq's configuration, records/runpadswitch.toml). The read column (readpath + the OTP array
* bench model, pattern 0xA55A0FF0, VOTP = VDD, H = 5.4 V, as column_mc) at the sequencer's read order: at each
* strobe edge WLEN[k] falls and WLEN[k+1] rises on the same clock edge as SAE (rtl/rpsw_seq.sv, R_WL); BIAS_EN
* stays high through the read, so a sense node SN moves after a strobe only once the old word line has fallen
* and the next one has risen (or, after byte 3, once WL3 has fallen).
* SAE is driven as in the macro: the routed sequencer's output cell at the SAE port is a sky130_fd_sc_hd__buf_2
* (build/flow/results/.../6_final.v, output34), here fed from an ideal source with 0.3 ns edges, loaded by the
* eight latches of the column and 20 fF of wire. Its input edge is 0.8 ns after the WLEN edges: OpenSTA on the
* routed design (flow/rpsw_seq.sdc, 5 % derate) has SAE rising 1.13 ns after WLEN falls at the slow Liberty corner
* and 0.34 ns at the fast one; the bench prints the skew it got (sae_wlen_skew_ns), which should be at least that.
* Figures (over the four strobes and every bit whose SN changes after its strobe, both directions):
*   sae_wlen_skew_ns   SAE crossing VCC/2 (rising) after WLEN[k] crossing VCC/2 (falling), smallest of the four
*   sae_slew_ps        10-90 % rise time of SAE at the latches, largest of the four
*   sn_depart_min_ns   earliest time after SAE crosses VCC/2 at which an SN that changes has left its strobe-time
*                      level by 10 % of VCC
*   sn_cross_min_ns    earliest time after SAE crosses VCC/2 at which an SN that changes crosses VCC/2
*   a_cross_min_ns     the same for the latch's input-inverter output A (what the master's input gate passes)
*   sn_slew_min_ns     fastest 30-70 % (of VCC) transition of a changing SN after a strobe (30-70, not 10-90:
*                      a programmed SN sits above 10 % of VCC at some corners)
*   changes            number of SN transitions timed (both directions: 8 + 4 + 8 + 4 = 24 for this pattern)
*   bit_errors         wrong Q bits 20 ns after each strobe
.param hv = 5.4
.param tsk = 0.8n
.param P0=240 P1=15 P2=90 P3=165
.include $ROOT/netlist/readcol.spice
.include $ROOT/netlist/readpath.spice
.include $ROOT/benches/otp_array.spice

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvh h 0 {hv}
vss vss 0 0
vsotp vdd votp 0
vkh keep_h 0 0
vkd keep_d 0 0

* Sequencer stimuli (VCC domain): clock edges at 100 + 50k ns
vben bias_en 0 pwl(0 0 0.2n {vcc})
vwl0 wlen0 0 pwl(0 0 100n 0 100.2n {vcc} 150n {vcc} 150.2n 0)
vwl1 wlen1 0 pwl(0 0 150n 0 150.2n {vcc} 200n {vcc} 200.2n 0)
vwl2 wlen2 0 pwl(0 0 200n 0 200.2n {vcc} 250n {vcc} 250.2n 0)
vwl3 wlen3 0 pwl(0 0 250n 0 250.2n {vcc} 300n {vcc} 300.2n 0)
* SAE: ideal source into the sequencer's output cell, rising {tsk} after each strobe edge, high half a cycle
vsaei saei 0 pwl(0 0 {150n+tsk} 0 {150.3n+tsk} {vcc} {175n+tsk} {vcc} {175.3n+tsk} 0
+ {200n+tsk} 0 {200.3n+tsk} {vcc} {225n+tsk} {vcc} {225.3n+tsk} 0
+ {250n+tsk} 0 {250.3n+tsk} {vcc} {275n+tsk} {vcc} {275.3n+tsk} 0
+ {300n+tsk} 0 {300.3n+tsk} {vcc} {325n+tsk} {vcc} {325.3n+tsk} 0)
xsaebuf saei vss vss vcc vcc sae sky130_fd_sc_hd__buf_2
* wire of the SAE line along the column
csaew sae 0 20f
vpgm pgm 0 0
* Q: each drives one sequencer input with its wire (flow/rpsw_seq.sdc: 20 fF an output)
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f

xrp vdd vcc vss h keep_h keep_d bias_en wlen0 wlen1 wlen2 wlen3 sae pgm
+ pgm pgm pgm pgm pgm pgm pgm pgm
+ wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ q0 q1 q2 q3 q4 q5 q6 q7 readpath
xarr votp vdd vss wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 fp otp_array
+ P0={P0} P1={P1} P2={P2} P3={P3} T0={P0} T1={P1} T2={P2} T3={P3}

.tran 0.02n 340n 0 0.1n
.save v(vcc) v(sae) v(wlen0) v(wlen1) v(wlen2) v(wlen3) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(xrp.xcol.sn0) v(xrp.xcol.sn1) v(xrp.xcol.sn2) v(xrp.xcol.sn3)
+ v(xrp.xcol.sn4) v(xrp.xcol.sn5) v(xrp.xcol.sn6) v(xrp.xcol.sn7)
+ v(xrp.xcol.xsl0.a) v(xrp.xcol.xsl1.a) v(xrp.xcol.xsl2.a) v(xrp.xcol.xsl3.a)
+ v(xrp.xcol.xsl4.a) v(xrp.xcol.xsl5.a) v(xrp.xcol.xsl6.a) v(xrp.xcol.xsl7.a)

.control
run
let vc = v(vcc)[0]
let vth = vc / 2
let big = 1
let skmin = 1e9
let slmax = 0
let depmin = 1e9
let crmin = 1e9
let acrmin = 1e9
let snslmin = 1e9
let nch = 0
let errs = 0
let w = 0
while w lt 4
  let tedge = 150e-9 + 50e-9 * w
  let tend = tedge + 45e-9
* every figure from vector expressions, so that no measure can fail
  let win = (time ge tedge) * (time le tend)
  let sup = v(sae) gt vth
  let tsae = vecmin(time * win * sup + big * (1 - win * sup))
  let wlo = v(wlen$&w) lt vth
  let twl = vecmin(time * win * wlo + big * (1 - win * wlo))
  let sk = (tsae - twl) * 1e9
  if sk lt skmin
    let skmin = sk
  end
  let s10 = v(sae) gt (0.1 * vc)
  let s90 = v(sae) gt (0.9 * vc)
  let t10 = vecmin(time * win * s10 + big * (1 - win * s10))
  let t90 = vecmin(time * win * s90 + big * (1 - win * s90))
  let sl = (t90 - t10) * 1e12
  if sl gt slmax
    let slmax = sl
  end
  let wa = (time ge tsae) * (time le tend)
  if w = 0
    let pat = 240
    let nxt = 15
  end
  if w = 1
    let pat = 15
    let nxt = 90
  end
  if w = 2
    let pat = 90
    let nxt = 165
  end
  if w = 3
    let pat = 165
    let nxt = 0
  end
  let k = 0
  while k lt 8
    let want = floor(pat / 2^k) - 2 * floor(pat / 2^(k + 1))
    let wnext = floor(nxt / 2^k) - 2 * floor(nxt / 2^(k + 1))
    let tq = tsae + 20e-9
    meas tran qv find v(q$&k) at=$&tq
    let got = qv gt vth
    if got ne want
      let errs = errs + 1
    end
    if want ne wnext
      let nch = nch + 1
      let sn = v(xrp.xcol.sn$&k)
      set kk = "$&k"
      let aa = v(xrp.xcol.xsl$kk[0].a)
      meas tran sn0 find v(xrp.xcol.sn$&k) at=$&tsae
      if want = 1
* programmed now, blank next: SN rises, A falls
        let dep = sn gt (sn0 + 0.1 * vc)
        let cr = sn gt vth
        let acr = aa lt vth
        let l10 = sn gt (0.3 * vc)
        let l90 = sn gt (0.7 * vc)
      else
        let dep = sn lt (sn0 - 0.1 * vc)
        let cr = sn lt vth
        let acr = aa gt vth
        let l10 = sn lt (0.7 * vc)
        let l90 = sn lt (0.3 * vc)
      end
      let tdep = (vecmin(time * wa * dep + big * (1 - wa * dep)) - tsae) * 1e9
      let tcr = (vecmin(time * wa * cr + big * (1 - wa * cr)) - tsae) * 1e9
      let tacr = (vecmin(time * wa * acr + big * (1 - wa * acr)) - tsae) * 1e9
      let ssl = (vecmin(time * wa * l90 + big * (1 - wa * l90)) - vecmin(time * wa * l10 + big * (1 - wa * l10))) * 1e9
      echo "strobe $&w bit $&k: SN at strobe $&sn0 V, departs $&tdep ns, crosses VCC/2 $&tcr ns, A crosses $&tacr ns, 30-70 $&ssl ns"
      if tdep lt depmin
        let depmin = tdep
      end
      if tcr lt crmin
        let crmin = tcr
      end
      if tacr lt acrmin
        let acrmin = tacr
      end
      if ssl lt snslmin
        let snslmin = ssl
      end
    end
    let k = k + 1
  end
  let w = w + 1
end
echo "sae_wlen_skew_ns = $&skmin"
echo "sae_slew_ps = $&slmax"
echo "sn_depart_min_ns = $&depmin"
echo "sn_cross_min_ns = $&crmin"
echo "a_cross_min_ns = $&acrmin"
echo "sn_slew_min_ns = $&snslmin"
echo "changes = $&nch"
echo "bit_errors = $&errs"
.endc
.end
