column_mc: read column (readpath + OTP array bench model) at the sequencer's timing, shortest bias time; trip currents
* Pattern 0xA55A0FF0 (bytes 0..3 = F0 0F 5A A5): a 0 and a 1 on every bit line. VOTP = VDD, H = 5.4 V (VPP at
* its highest input level: the word-line shifters then switch 5.4 V from the core supply; second review of the
* plan, case 6; param hv), keepers off, no programming.
* Timing (20 MHz, 50 ns clock): BIAS_EN rises at 0; WLENk is high for one cycle from 100 + 50k ns; SAE rises at
* the end of each word line's cycle (150 + 50k ns), high for half a cycle; Q is compared 25 ns after each SAE edge.
* Figures:
*   bit_errors      wrong bits over the 4 bytes
*   margin_min_pct  smallest |Iref - Icell| / 10 uA (the programmed cell current), in percent, at the strobe
*                   (1 ns before SAE rises); Iref = drain current of the sense amplifier's own reference sink,
*                   Icell = bit-line current into the sense amplifier; negative when Icell is on the wrong side.
*                   It holds the bias, its settling and the reference-sink mismatch, not the MN1/MN2 and MPR/MPL
*                   mirror mismatch, which shows in sn_high_min_v, sn_low_max_v, t_wl_sn_max_ns and bit_errors.
*   sn_high_min_v   lowest SN of a blank cell at the strobe (must be >= 0.8 vcc)
*   sn_low_max_v    highest SN of a programmed cell at the strobe
*   t_wl_sn_max_ns  slowest word-line rise (0.5 H) to the last time SN was on the wrong side of vcc/2 before the
*                   strobe (0 where SN was already right)
*   bias_90_ns      BIAS_EN rise to the first time the reference current of sense amplifier 0 reaches 90% of its
*                   value at 330 ns (DR2's figure; the kick overshoots, see bias_settle_ns)
*   bias_settle_ns  BIAS_EN rise to the time after which that current stays within +-10% of its value at 330 ns
*   iref_ua         reference current of sense amplifier 0 at 330 ns
*   iref_strobe_dev_pct  largest |Iref - Iref(330 ns)| / Iref(330 ns) of sense amplifier 0 at the four strobes, in
*                   percent: bias_settle_ns also counts the reference's dip as each byte's sense nodes resolve (SN
*                   through MPL's Cgd into PR and MNR's Cgd into the IREF line, a few ns after the word line), which
*                   the strobe no longer sees
*   false_programs  cells whose state changed (array model)
* Trip current of each sense amplifier (RC3), after the read: from 350 ns every word line is low and a test current
* into each bit line ramps from 0 to 12 uA in 1 us and back in 1 us. The amplifier trips where the latch's input
* inverter (its output A = not SN) crosses VCC/2: Itrip is the mean of the current at the rising and at the
* falling crossing (the two lag the static trip point by about the same amount, and their difference is printed).
* It holds every mismatch of the path: bias, reference sink, load mirror, cell mirror, cascodes and the latch's
* threshold.
*   itrip_min_ua, itrip_max_ua   smallest and largest trip current of the eight amplifiers
*   trip_margin_pct  smallest min(Itrip - 1 uA, 10 uA - Itrip) / 10 uA of the eight, in percent
*   trip0_margin_pct the same for amplifier 0 alone: one draw of one amplifier a seed, for the spread row
*   trip_lag_max_ua  largest difference of the rising and falling crossings (quasi-static check)
.param hv = 5.4
.param P0=240 P1=15 P2=90 P3=165
.include $ROOT/netlist/readcol.spice
.include $ROOT/netlist/readpath.spice
.include $ROOT/benches/otp_array.spice

vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvh h 0 {hv}
vss vss 0 0
* VOTP = VDD through a 0 V source (rail current into the array)
vsotp vdd votp 0
vkh keep_h 0 0
vkd keep_d 0 0

* Sequencer stimuli (VCC domain)
vben bias_en 0 pwl(0 0 0.2n {vcc})
vwl0 wlen0 0 pwl(0 0 100n 0 100.2n {vcc} 150n {vcc} 150.2n 0)
vwl1 wlen1 0 pwl(0 0 150n 0 150.2n {vcc} 200n {vcc} 200.2n 0)
vwl2 wlen2 0 pwl(0 0 200n 0 200.2n {vcc} 250n {vcc} 250.2n 0)
vwl3 wlen3 0 pwl(0 0 250n 0 250.2n {vcc} 300n {vcc} 300.2n 0)
vsae sae 0 pwl(0 0 150n 0 150.2n {vcc} 175n {vcc} 175.2n 0 200n 0 200.2n {vcc} 225n {vcc} 225.2n 0
+ 250n 0 250.2n {vcc} 275n {vcc} 275.2n 0 300n 0 300.2n {vcc} 325n {vcc} 325.2n 0)
vpgm pgm 0 0
* Test currents into the bit lines for the trip search (see the header): 0 until 350 ns, 12 uA at 1350 ns, 0 at 2350 ns.
it0 vdd bla0 pwl(0 0 350n 0 1350n 12u 2350n 0)
it1 vdd bla1 pwl(0 0 350n 0 1350n 12u 2350n 0)
it2 vdd bla2 pwl(0 0 350n 0 1350n 12u 2350n 0)
it3 vdd bla3 pwl(0 0 350n 0 1350n 12u 2350n 0)
it4 vdd bla4 pwl(0 0 350n 0 1350n 12u 2350n 0)
it5 vdd bla5 pwl(0 0 350n 0 1350n 12u 2350n 0)
it6 vdd bla6 pwl(0 0 350n 0 1350n 12u 2350n 0)
it7 vdd bla7 pwl(0 0 350n 0 1350n 12u 2350n 0)

xrp vdd vcc vss h keep_h keep_d bias_en wlen0 wlen1 wlen2 wlen3 sae pgm
+ pgm pgm pgm pgm pgm pgm pgm pgm
+ wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ q0 q1 q2 q3 q4 q5 q6 q7 readpath

* 0 V sources read each bit-line current (from the array into the sense amplifier)
vb0 bla0 bl0 0
vb1 bla1 bl1 0
vb2 bla2 bl2 0
vb3 bla3 bl3 0
vb4 bla4 bl4 0
vb5 bla5 bl5 0
vb6 bla6 bl6 0
vb7 bla7 bl7 0
xarr votp vdd vss wl0 wl1 wl2 wl3 bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 fp otp_array
+ P0={P0} P1={P1} P2={P2} P3={P3} T0={P0} T1={P1} T2={P2} T3={P3}

.tran 0.1n 2400n 0 0.5n
.save v(vdd) v(vcc) v(fp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(wl0) v(wl1) v(wl2) v(wl3) v(h)
+ v(xrp.xcol.sn0) v(xrp.xcol.sn1) v(xrp.xcol.sn2) v(xrp.xcol.sn3)
+ v(xrp.xcol.sn4) v(xrp.xcol.sn5) v(xrp.xcol.sn6) v(xrp.xcol.sn7)
+ v(xrp.xcol.xsl0.a) v(xrp.xcol.xsl1.a) v(xrp.xcol.xsl2.a) v(xrp.xcol.xsl3.a)
+ v(xrp.xcol.xsl4.a) v(xrp.xcol.xsl5.a) v(xrp.xcol.xsl6.a) v(xrp.xcol.xsl7.a)
+ i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7)
+ @m.xrp.xcol.xsa0.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xrp.xcol.xsa1.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xrp.xcol.xsa2.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xrp.xcol.xsa3.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xrp.xcol.xsa4.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xrp.xcol.xsa5.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xrp.xcol.xsa6.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xrp.xcol.xsa7.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
run
let vth = v(vcc)[0] / 2
let vdd0 = v(vdd)[0]
let hth = v(h)[0] / 2
let errs = 0
let mmin = 1000
let snhmin = 100
let snlmax = -100
let twsmax = 0
* reference current of sense amplifier 0 and the bias 90% time
let ir0 = @m.xrp.xcol.xsa0.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir1 = @m.xrp.xcol.xsa1.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir2 = @m.xrp.xcol.xsa2.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir3 = @m.xrp.xcol.xsa3.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir4 = @m.xrp.xcol.xsa4.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir5 = @m.xrp.xcol.xsa5.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir6 = @m.xrp.xcol.xsa6.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir7 = @m.xrp.xcol.xsa7.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran irfin find ir0 at=330n
let ir90 = 0.9 * irfin
let tb90 = 0
meas tran tb90 when ir0=ir90 rise=1
let bias90 = tb90 * 1e9
let outside = abs(ir0 - irfin) gt (0.1 * irfin)
let tsh = vecmax(time * outside * (time le 330e-9))
let biasset = tsh * 1e9
let irua = irfin * 1e6
let irsdev = 0
let w = 0
while w lt 4
  let tstr = 150e-9 + 50e-9 * w
  let tchk = tstr + 25e-9
  let tpre = tstr - 1e-9
  meas tran irs find ir0 at=$&tpre
  let dv = 100 * abs(irs - irfin) / irfin
  if dv gt irsdev
    let irsdev = dv
  end
  let twl0 = tstr - 50e-9
  let twl = 0
  meas tran twl when v(wl$&w)=$&hth rise=1 from=$&twl0
  if w = 0
    let pat = 240
  end
  if w = 1
    let pat = 15
  end
  if w = 2
    let pat = 90
  end
  if w = 3
    let pat = 165
  end
  let k = 0
  while k lt 8
    let want = floor(pat / 2^k) - 2 * floor(pat / 2^(k + 1))
    meas tran qv find v(q$&k) at=$&tchk
    let got = qv gt vth
    if got ne want
      let errs = errs + 1
    end
    meas tran snv find v(xrp.xcol.sn$&k) at=$&tpre
    meas tran icell find i(vb$&k) at=$&tpre
    meas tran iref find ir$&k at=$&tpre
    let mg = 100 * abs(iref - icell) / 10e-6
    if want = 1
      if snv gt snlmax
        let snlmax = snv
      end
      if icell lt iref
        let mg = -mg
      end
    else
      if snv lt snhmin
        let snhmin = snv
      end
      if icell gt iref
        let mg = -mg
      end
    end
    if mg lt mmin
      let mmin = mg
    end
    * last time within [WL rise, strobe] that SN was on the wrong side of vcc/2 (no measure that can fail)
    let win = (time ge twl) * (time le tpre)
    if want = 1
      let wrong = v(xrp.xcol.sn$&k) gt vth
    else
      let wrong = v(xrp.xcol.sn$&k) lt vth
    end
    let tx = vecmax(time * wrong * win)
    if tx gt twl
      let dt = (tx - twl) * 1e9
      if dt gt twsmax
        let twsmax = dt
      end
    end
    let k = k + 1
  end
  let w = w + 1
end
echo "bit_errors = $&errs"
echo "margin_min_pct = $&mmin"
echo "sn_high_min_v = $&snhmin"
echo "sn_low_max_v = $&snlmax"
echo "t_wl_sn_max_ns = $&twsmax"
echo "bias_90_ns = $&bias90"
echo "bias_settle_ns = $&biasset"
echo "iref_ua = $&irua"
echo "iref_strobe_dev_pct = $&irsdev"
meas tran fpend find v(fp) at=339n
let fprog = floor(fpend + 0.5)
echo "false_programs = $&fprog"
* Trip currents: first time A is above VCC/2 on the rising ramp, last time on the falling one (no measure that
* can fail: an amplifier that never trips gives a crossing at the ramp's end, and so a negative margin).
let a0 = v(xrp.xcol.xsl0.a)
let a1 = v(xrp.xcol.xsl1.a)
let a2 = v(xrp.xcol.xsl2.a)
let a3 = v(xrp.xcol.xsl3.a)
let a4 = v(xrp.xcol.xsl4.a)
let a5 = v(xrp.xcol.xsl5.a)
let a6 = v(xrp.xcol.xsl6.a)
let a7 = v(xrp.xcol.xsl7.a)
let tmin = 1000
let tmx = -1000
let tlag = 0
let k = 0
while k lt 8
  let hi = a$&k gt vth
  let up = hi * (time ge 350e-9) * (time le 1350e-9)
  let dn = hi * (time ge 1350e-9) * (time le 2350e-9)
  let tu = vecmin(time * up + 1350e-9 * (1 - up))
  let td = vecmax(time * dn + 1350e-9 * (1 - dn))
  let iu = 12 * (tu - 350e-9) / 1e-6
  let id = 12 * (2350e-9 - td) / 1e-6
  let it = (iu + id) / 2
  let mk = 10 * (it - 1)
  if (10 - it) lt (it - 1)
    let mk = 10 * (10 - it)
  end
  if k = 0
    let m0 = mk
    let mtr = mk
  end
  if mk lt mtr
    let mtr = mk
  end
  if it lt tmin
    let tmin = it
  end
  if it gt tmx
    let tmx = it
  end
  if abs(iu - id) gt tlag
    let tlag = abs(iu - id)
  end
  let k = k + 1
end
echo "itrip_min_ua = $&tmin"
echo "itrip_max_ua = $&tmx"
echo "trip_margin_pct = $&mtr"
echo "trip0_margin_pct = $&m0"
echo "trip_lag_max_ua = $&tlag"
.endc
.end
