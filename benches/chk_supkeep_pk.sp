chk_supkeep_pk: the supply keeper in program mode, PK (gate VDD, source H) on into the KH pull-down
* Record bench of the finding find_supkeep_pk_current (records/runpadswitch.toml; never judged by the sign-off).
* In program mode H = VPP = 5.4 V and VDD = 3.0 V (or 2.7 V), so PK (0.42/20, gate VDD, source and well H) sees
* |Vgs| = H - VDD, well over |Vtp|, and feeds KH, which the latch's pull-down NC1-NC3-NC4 (GOOD, VDD, diode)
* holds low: a static current from H and a KH low level above VSS. KH drives the inverter PO1/NO1 (KHN), KHN
* the output PO2/NO2 (KEEP_H) and the series PMOS PKS of the PKO-PKS pull-up of KEEP_H: KEEP_H must stay low,
* under NK's threshold, in every shifter on H.
* Supplies come up as in use: VDD and VCC ramp 0 -> vddp, vccb in 10 us with VPP = VDD; VPP rises from VDD to
* vppp from 15 to 25 us; PROG_EN (the core's program enable, VCC domain) rises at 30 us; all held to 60 us, and
* the figures are the means over 50..60 us (static). The OTP rail carries 4 pF and no load, so the core's VPP
* current is its quiescent current in program mode.
* Run: signoff sim records/runpadswitch.toml chk_supkeep_pk --corner C --at vddp=3.0,2.7 (C = tt ss ff sf fs).
* DUTs:
*   xdut  the drawn pad-switch core (extracted in signoff runs): program mode as the macro has it
*   xk    the keeper's schematic (build/xschem/supkeep.spice, the same devices as the drawn one, which LVS
*         matches) on xdut's H, each supply through a 0 V ammeter, so its currents and its devices' currents can
*         be read; ikx (default 0) adds a current into its KH, to show how much more the pull-down takes before
*         KHN and KEEP_H move
*   xwl   a word-line shifter on xdut's H with KEEP = KEEP_H of xdut and IN high (a raised word line in program
*         mode): what the shifters see of KEEP_H
* Figures (static means; currents in uA, magnitudes; levels in V):
*   h_v, vdd_v             H and VDD
*   kh_low_v, kh_low_xk_v  KH of the drawn keeper (xdut) and of the schematic one (xk): the raised low level
*   khn_below_h_v          H - KHN (xk): PKS conducts once this passes |Vtp|
*   keep_h_v, keep_h_xk_v  KEEP_H of xdut and of xk (NK's gate in every H-domain shifter)
*   keep_d_v, good_v       KEEP_D (xdut) and GOOD (xk)
*   i_pk_ua                PK's drain current (xk)
*   i_no1_ua               NO1's drain current (xk): the KHN inverter's crowbar with KH above VSS
*   i_keep_h_ua, i_keep_vdd_ua, i_keep_vcc_ua, i_keep_ua   xk's current from H, VDD, VCC, and their sum
*   i_core_vpp_ua, i_core_vdd_ua, i_core_vcc_ua            the drawn core's quiescent current from each supply
*                          (from VPP less what xk and xwl draw from its H)
*   i_wl_h_ua, wl_below_h_v   xwl's current from H and H - WL (a raised word line at H: NK off)
*   c1_v, votp_below_vpp_v    C1 (pass pair gate, low in program mode) and VPP - VOTP
.param vddp=3.0 vppp=5.4 vccb=1.8 ikx=0

VDD vdds 0 pwl(0 0 10u {vddp})
VCC vccs 0 pwl(0 0 10u {vccb})
VPP vpps 0 pwl(0 0 10u {vddp} 15u {vddp} 25u {vppp})
VPE pe 0 pwl(0 0 30u 0 30.2u {vccb})
VG1 g1 0 0
VSS vss 0 0

* the drawn core, each supply through an ammeter
VIPP vpps vpp 0
VIDD vdds vdd 0
VICC vccs vcc 0
xdut vpp vdd vcc vss votp h g1 pe keep_h keep_d vdd_ok padsw_core
CL votp 0 4p

* the keeper's schematic on xdut's H
.include $ROOT/build/xschem/supkeep.spice
VIKH h hk 0
VIKD vdds vddk 0
VIKC vccs vcck 0
xk vcck vddk hk vss keep_h_xk keep_d_xk vdd_ok_xk supkeep
IKX 0 xk.kh {ikx}

* a raised word line in program mode
VIWL h hwl 0
xwl vccs vccs hwl vss wl wlb keep_h lvlshift
CWL wl 0 2f

.options klu method=gear
.tran 10n 60u 0 100n
.save v(h) v(vdd) v(vpp) v(votp) v(keep_h) v(keep_d) v(keep_h_xk) v(wl) v(xdut.c1) v(xdut.xkeep.kh)
+ v(xk.kh) v(xk.khn) v(xk.good) i(vipp) i(vidd) i(vicc) i(vikh) i(vikd) i(vikc) i(viwl)
+ @m.xk.xpk.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xk.xno1.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
set num_threads=1
run
meas tran h_v avg v(h) from=50u to=60u
meas tran vdd_v avg v(vdd) from=50u to=60u
meas tran kh_low_v avg v(xdut.xkeep.kh) from=50u to=60u
meas tran kh_low_xk_v avg v(xk.kh) from=50u to=60u
meas tran khn avg v(xk.khn) from=50u to=60u
let khn_below_h_v = h_v - khn
echo "khn_below_h_v = $&khn_below_h_v"
meas tran keep_h_v avg v(keep_h) from=50u to=60u
meas tran keep_h_xk_v avg v(keep_h_xk) from=50u to=60u
meas tran keep_d_v avg v(keep_d) from=50u to=60u
meas tran good_v avg v(xk.good) from=50u to=60u
meas tran ipk avg @m.xk.xpk.msky130_fd_pr__pfet_g5v0d10v5[id] from=50u to=60u
meas tran ino1 avg @m.xk.xno1.msky130_fd_pr__nfet_g5v0d10v5[id] from=50u to=60u
meas tran ikh avg i(vikh) from=50u to=60u
meas tran ikd avg i(vikd) from=50u to=60u
meas tran ikc avg i(vikc) from=50u to=60u
meas tran icp avg i(vipp) from=50u to=60u
meas tran icd avg i(vidd) from=50u to=60u
meas tran icc avg i(vicc) from=50u to=60u
meas tran iwl avg i(viwl) from=50u to=60u
meas tran wl avg v(wl) from=50u to=60u
meas tran c1_v avg v(xdut.c1) from=50u to=60u
meas tran votp avg v(votp) from=50u to=60u
meas tran vpp avg v(vpp) from=50u to=60u
let i_pk_ua = abs(ipk) * 1e6
let i_no1_ua = abs(ino1) * 1e6
let i_keep_h_ua = abs(ikh) * 1e6
let i_keep_vdd_ua = abs(ikd) * 1e6
let i_keep_vcc_ua = abs(ikc) * 1e6
let i_keep_ua = i_keep_h_ua + i_keep_vdd_ua + i_keep_vcc_ua
* xdut's VPP feeds xk and xwl through its H: their currents are taken out
let i_core_vpp_ua = abs(icp - ikh - iwl) * 1e6
let i_core_vdd_ua = abs(icd) * 1e6
let i_core_vcc_ua = abs(icc) * 1e6
let i_wl_h_ua = abs(iwl) * 1e6
let wl_below_h_v = h_v - wl
let votp_below_vpp_v = vpp - votp
echo "i_pk_ua = $&i_pk_ua"
echo "i_no1_ua = $&i_no1_ua"
echo "i_keep_h_ua = $&i_keep_h_ua"
echo "i_keep_vdd_ua = $&i_keep_vdd_ua"
echo "i_keep_vcc_ua = $&i_keep_vcc_ua"
echo "i_keep_ua = $&i_keep_ua"
echo "i_core_vpp_ua = $&i_core_vpp_ua"
echo "i_core_vdd_ua = $&i_core_vdd_ua"
echo "i_core_vcc_ua = $&i_core_vcc_ua"
echo "i_wl_h_ua = $&i_wl_h_ua"
echo "wl_below_h_v = $&wl_below_h_v"
echo "votp_below_vpp_v = $&votp_below_vpp_v"
.endc
.end
