chk_lvlshift_keep: a level shifter with KEEP and IN high together, VCC up and VDD swept 0 -> 3.6 -> 0 V
* Record bench of the finding find_lvlshift_keep_contention (records/runpadswitch.toml; never judged by the
* sign-off). The sequencer runs on VCC alone and reads nothing of VDD, so with VCC up it drives BIAS_EN high
* whenever PD is low, WLEN[k] one-hot through each read (WLEN[PA] through each PWE pulse in program mode), PGM
* through each PWE pulse and PROG_EN through program mode, whatever VDD is. With VDD under the keeper's VDD
* threshold KEEP_H (H domain) and KEEP_D (VDD domain) are then high while those inputs are high: NK pulls OUT
* against P8, and P7 pulls OUTB against N4.
* VCC is held at vccb (1.8 V); VDD rises 0 -> 3.6 V in tr and falls back in tr (quasi-static: 9 mV/us at the
* default tr, so C dV/dt of the nodes is picoamperes). VPP is VDD itself (vppm = 0, read mode with VPP = VDD;
* H as the well selector makes it, in its dead zone up to a junction drop under VDD) or 5.4 V (vppm = 1: VPP an
* input at its maximum, H = 5.4 V less the well selector's drop).
* Run: signoff sim records/runpadswitch.toml chk_lvlshift_keep --corner C --at vppm=0,1 (C = tt ss ff sf fs).
* DUTs (each supply pin of a shifter through its own 0 V ammeter):
*   xdut  the drawn pad-switch core (extracted in signoff runs) with PROG_EN = VCC: its own shifter xls, PROG_EN
*         to PH on H, KEEP_H from its keeper; xref, a second core with PROG_EN = 0, gives the baseline, so the
*         difference of their VPP + VDD currents is the contention of xls
*   xwl   a word-line shifter as in readpath (VHI = H of xdut, KEEP = KEEP_H), IN = VCC; xwl0 the same, IN = 0
*   xbd   a VDD-domain shifter as in readpath (BIAS_EN, PGMk, PROG_EN to VDD: VHI = VDD, KEEP = KEEP_D),
*         IN = VCC; xbd0 the same, IN = 0
* Figures (up: VDD rising; dn: VDD falling; "while KEEP_H is high" = KEEP_H above 90 % of H, or KEEP_D above
* 90 % of VDD for the VDD-domain shifter, on either ramp, with VDD at least 0.1 V under the keeper's release
* (rising) or set point (falling), so the switching edges are left out: static figures; currents are magnitudes
* in uA, levels in V):
*   vdd_keeph_rel_up_v, vdd_keeph_set_dn_v   the highest VDD with KEEP_H above H/2 on the rising and on the
*                           falling ramp: its release and set points (0: never asserted; 9.9: never released)
*   vdd_keepd_rel_up_v, vdd_keepd_set_dn_v   the same for KEEP_D against VDD/2
*   i_wl_h_keep_max_ua      largest current from H into xwl (IN high) while KEEP_H is high, either way
*   i_wl0_h_keep_max_ua     the same for xwl0 (IN low): leakage baseline
*   i_wl_h_at_vdd1_ua, i_wl_h_at_vdd15_ua, i_wl_h_at_vdd2_ua   xwl's current from H at VDD 1.0, 1.5, 2.0 V (up,
*                           VDD within 5 mV of the point)
*   i_wl_vcc_keep_max_ua    largest current from VCC into xwl while KEEP_H is high
*   wl_keep_max_v, wlb_keep_max_v   highest OUT (WL) and OUTB (WLB) of xwl while KEEP_H is high
*   wlb_keep_min_v          lowest OUTB of xwl while KEEP_H is high and H > 1 V (99: H never above 1 V then)
*   wl_hi_min_v             lowest WL - H once VDD >= 3.0 V (the shifter back to normal: WL at H)
*   h_at_vdd1_v, h_at_vdd2_v   H at VDD 1.0 and 2.0 V (up)
*   i_xls_keep_max_ua       largest (VPP + VDD current of xdut) - (that of xref) - (that of xwl, xwl0, which
*                           xdut's H feeds) while KEEP_H is high: the core's own shifter; i_xls_at_vdd2_ua at 2.0 V
*   ph_keep_max_v, c1_keep_min_v   highest PH and lowest C1 - H of xdut while KEEP_H is high (C1 at H: pass
*                           pair off, as far as the pull-up is concerned)
*   i_bd_vdd_keep_max_ua    largest current from VDD into xbd (IN high) while KEEP_D is high
*   i_bd0_vdd_keep_max_ua   the same for xbd0 (IN low)
*   bd_keep_max_v, bdb_keep_max_v  highest OUT and OUTB of xbd while KEEP_D is high
*   bd_below_rel_max_v      highest OUT of xbd on the way up at VDD under KEEP_D's release less 50 mV
*   i_vpp_prog_keep_max_ua  largest VPP current of xdut (its shifter and xwl's: program mode with one word line
*                           raised, PROG_EN and WLEN[PA] high through a PWE pulse) while KEEP_H is high
.param vppm=1 vccb=1.8 tr=400u

VCC vcc 0 {vccb}
VDD vdd 0 pwl(0 0 10u 0 {10u + tr} 3.6 {10u + 2*tr} 0 {20u + 2*tr} 0)
BPP vpps 0 v = {vppm} * 5.4 + (1 - {vppm}) * v(vdd)
VSS vss 0 0
VPE pe 0 {vccb}
VPE0 pe0 0 0
VG1 g1 0 0

* the drawn core with PROG_EN high, and a reference core with PROG_EN low; each supply through an ammeter
VIPP vpps vpp1 0
VIDD vdd vdd1 0
xdut vpp1 vdd1 vcc vss votp h g1 pe keep_h keep_d vdd_ok padsw_core
VIPP0 vpps vpp0 0
VIDD0 vdd vdd0 0
xref vpp0 vdd0 vcc vss votp0 h0 g1 pe0 keep_h0 keep_d0 vdd_ok0 padsw_core
CL votp 0 4p
CL0 votp0 0 4p

* word-line shifters on H of xdut (as xlsw0..3 in readpath), IN high and IN low
VIWL h hwl 0
VCWL vcc vccwl 0
xwl vcc vccwl hwl vss wl wlb keep_h lvlshift
VIWL0 h hwl0 0
xwl0 vss vcc hwl0 vss wl0 wlb0 keep_h lvlshift
CWL wl 0 2f
* VDD-domain shifters (as xlsb, xlsp0..7, xlsm in readpath), IN high and IN low
VIBD vdd vddbd 0
xbd vcc vcc vddbd vss bd bdb keep_d lvlshift
VIBD0 vdd vddbd0 0
xbd0 vss vcc vddbd0 vss bd0 bdb0 keep_d lvlshift

* Gear: the trapezoidal rule rang by a few mV in the static window and read 0.6 uA (word-line shifter) and 17 uA
* (core shifter) where Gear reads 8 nA.
.options klu method=gear
.tran 20n {20u + 2*tr} 0 {tr/2000}
.save v(vdd) v(vpps) v(h) v(keep_h) v(keep_d) v(wl) v(wlb) v(wl0) v(bd) v(bdb) v(xdut.ph) v(xdut.c1) v(vpp1)
+ i(vipp) i(vidd) i(vipp0) i(vidd0) i(viwl) i(viwl0) i(vcwl) i(vibd) i(vibd0)

.control
set num_threads=1
run
let vd = v(vdd)
let hh = v(h)
let top = vecmax(vd)


* up: from the start to VDD's peak; dn: after it
let tt0 = time * (vd ge top - 1e-6)
let ttop = vecmax(tt0)
let up = time le ttop
let dn = time gt ttop
* keep asserted: KEEP_H above half of H (KEEP_D above half of VDD); the VDD where it changes is the highest VDD
* with keep asserted on each ramp (9.9: never released)
let kh5 = v(keep_h) gt 0.5 * hh
let kd5 = v(keep_d) gt 0.5 * vd
let rel_up = 9.9
let set_dn = 9.9
if vecmax(vd * kh5 * up) lt top - 0.01
  let rel_up = vecmax(vd * kh5 * up)
end
if vecmax(vd * kh5 * dn) lt top - 0.01
  let set_dn = vecmax(vd * kh5 * dn)
end
let drel_up = 9.9
let dset_dn = 9.9
if vecmax(vd * kd5 * up) lt top - 0.01
  let drel_up = vecmax(vd * kd5 * up)
end
if vecmax(vd * kd5 * dn) lt top - 0.01
  let dset_dn = vecmax(vd * kd5 * dn)
end
echo "vdd_keeph_rel_up_v = $&rel_up"
echo "vdd_keeph_set_dn_v = $&set_dn"
echo "vdd_keepd_rel_up_v = $&drel_up"
echo "vdd_keepd_set_dn_v = $&dset_dn"
* static window: keep firmly asserted (90 % of its rail) and VDD at least 0.1 V (11 us at the default tr) from
* the release or set point, so no switching edge is in it
let kh = (v(keep_h) gt 0.9 * hh) * ((up * (vd lt rel_up - 0.1)) + (dn * (vd lt set_dn - 0.1)))
let kd = (v(keep_d) gt 0.9 * vd) * ((up * (vd lt drel_up - 0.1)) + (dn * (vd lt dset_dn - 0.1)))
* spot points on the way up: VDD within 5 mV of 1.0, 1.5 and 2.0 V
let at1 = up * (abs(vd - 1.0) lt 0.005)
let at15 = up * (abs(vd - 1.5) lt 0.005)
let at2 = up * (abs(vd - 2.0) lt 0.005)
let h1 = vecmax(hh * at1)
let h2 = vecmax(hh * at2)
echo "h_at_vdd1_v = $&h1"
echo "h_at_vdd2_v = $&h2"
* word-line shifter: current from H (the VPP pin's, with VPP above VDD) and from VCC, levels
let iwl = abs(i(viwl)) * 1e6
let iwl0 = abs(i(viwl0)) * 1e6
let icwl = abs(i(vcwl)) * 1e6
let a = vecmax(iwl * kh)
let b = vecmax(iwl0 * kh)
let c = vecmax(icwl * kh)
echo "i_wl_h_keep_max_ua = $&a"
echo "i_wl0_h_keep_max_ua = $&b"
echo "i_wl_vcc_keep_max_ua = $&c"
let i1 = vecmax(iwl * at1)
let i15 = vecmax(iwl * at15)
let i2 = vecmax(iwl * at2)
echo "i_wl_h_at_vdd1_ua = $&i1"
echo "i_wl_h_at_vdd15_ua = $&i15"
echo "i_wl_h_at_vdd2_ua = $&i2"
let d = vecmax(v(wl) * kh)
let e = vecmax(v(wlb) * kh)
let hi1 = kh * (hh gt 1)
let f = vecmin(v(wlb) * hi1 + 99 * (1 - hi1))
echo "wl_keep_max_v = $&d"
echo "wlb_keep_max_v = $&e"
echo "wlb_keep_min_v = $&f"
let on3 = vd ge 3.0
let g = vecmin((v(wl) - hh) * on3 + 99 * (1 - on3))
echo "wl_hi_min_v = $&g"
* the core's own shifter xls: xdut (PROG_EN high) less xref (PROG_EN low), less the word-line shifters that
* xdut's H feeds
let icore = (i(vipp) + i(vidd) - i(vipp0) - i(vidd0) - i(viwl) - i(viwl0)) * 1e6
let j = vecmax(icore * kh)
let j2 = vecmax(icore * at2)
echo "i_xls_keep_max_ua = $&j"
echo "i_xls_at_vdd2_ua = $&j2"
let k = vecmax(v(xdut.ph) * kh)
let l = vecmin((v(xdut.c1) - hh) * kh + 99 * (1 - kh))
echo "ph_keep_max_v = $&k"
echo "c1_keep_min_v = $&l"
* the VPP pin with the core in program mode and one word line raised (PROG_EN and WLEN[PA] high through a PWE
* pulse): xdut's VPP current while KEEP_H is high
let ivpp = abs(i(vipp)) * 1e6
let m = vecmax(ivpp * kh)
echo "i_vpp_prog_keep_max_ua = $&m"
* VDD-domain shifter
let ibd = abs(i(vibd)) * 1e6
let ibd0 = abs(i(vibd0)) * 1e6
let n = vecmax(ibd * kd)
let o = vecmax(ibd0 * kd)
let p = vecmax(v(bd) * kd)
let q = vecmax(v(bdb) * kd)
echo "i_bd_vdd_keep_max_ua = $&n"
echo "i_bd0_vdd_keep_max_ua = $&o"
echo "bd_keep_max_v = $&p"
echo "bdb_keep_max_v = $&q"
* VDD-domain OUT on the way up at VDD under KEEP_D's release less 50 mV (KEEP_D meant high there)
let blw = up * (vd lt drel_up - 0.05)
let r = vecmax(v(bd) * blw)
echo "bd_below_rel_max_v = $&r"
* the sweep for reading by hand, in the run folder: VDD, H, KEEP_H, KEEP_D, WL, WLB, xwl's current from H (uA),
* PH, xbd's OUT and its current from VDD (uA)
let iwlu = iwl
let ibdu = ibd
let phv = v(xdut.ph)
wrdata chk_lvlshift_keep.txt v(vdd) v(h) v(keep_h) v(keep_d) v(wl) v(wlb) iwlu phv v(bd) ibdu
.endc
.end
