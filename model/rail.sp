model/rail: the drawn pad-switch core's rail in read, power-down and program mode, and its well (block deck)
* padsw_core (signoff gives its extracted netlist) with the clamp gate G1 low (clamp off, P2 on), keepers
* internal, an ideal load from VOTP.
*   0..5 us    power-down and read: VPP = VDD, PROG_EN low, 200 uA from 1 us: the pull-up P10 from VDD
*   5..27 us   VPP down to 0, then 0 to 5.4 V in 20 us (200 uA): the well selector's dead zone around VDD
*   28..36 us  program: VPP to 1.5 x VDD, PROG_EN high at 30 us, 3.2 mA from 31 us: the pass pair P1-P2 from VPP
* Figures:
*   r_pu_ohm    (VDD - VOTP) / 200 uA at 4.9 us        h_drop_v  VDD - H there (VPP = VDD: middle of the zone)
*   dz_hi_v     VPP - VDD from where H stays within 50 mV of VPP on the rising sweep (the zone's half-width;
*               under VDD the sweep does not show the zone's edge: H floats there and the ramp couples it up)
*   r_pass_ohm  (VPP - VOTP) / 3.2 mA at 35.9 us       drop_prog_mv  VPP - VOTP there
.include corner.inc
.param vprg = {1.5 * vdd}
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vss vss 0 0
vg1 g1 0 0
vpe prog_en 0 pwl(0 0 30u 0 30.01u {vcc})
vvpp vpp 0 pwl(0 {vdd} 5u {vdd} 6u 0 7u 0 27u 5.4 28u {vprg})
iload votp 0 pwl(0 0 1u 0 1.01u 200u 29.8u 200u 29.9u 0 31u 0 31.1u 3.2m)
xcore vpp vdd vcc vss votp h g1 prog_en keep_h keep_d vdd_ok padsw_core
.tran 5n 36u 0 20n
.save v(vpp) v(vdd) v(votp) v(h)
.control
set num_threads=1
run
let vd = v(vdd)[0]
let big = 1
meas tran vo1 find v(votp) at=4.9u
meas tran h1 find v(h) at=4.9u
meas tran vo3 find v(votp) at=35.9u
meas tran vp3 find v(vpp) at=35.9u
let sw = (time gt 7e-6) * (time lt 27e-6)
let off = sw * (v(vpp) gt vd) * (abs(v(vpp) - v(h)) gt 0.05)
let thi = vecmax(time * off)
if thi le 7e-6
  echo "ERROR: H never left VPP above VDD on the sweep"
  quit 1
end
if thi ge 26.9e-6
  echo "ERROR: H never came back to VPP on the sweep"
  quit 1
end
meas tran vphi find v(vpp) at=$&thi
let o1 = (vd - vo1) / 200e-6
let o2 = vd - h1
let o4 = vphi - vd
let o5 = (vp3 - vo3) / 3.2e-3
let o6 = (vp3 - vo3) * 1e3
echo "r_pu_ohm = $&o1"
echo "h_drop_v = $&o2"
echo "dz_hi_v = $&o4"
echo "r_pass_ohm = $&o5"
echo "drop_prog_mv = $&o6"
.endc
.end
