* esd_ontime: the clamp's on-time after a fast VPP edge that is then held (find_esdclamp_ontime_vth). VPP from an
* ideal source, 0 to 5.5 V in 10 ns, held for 8 us: H stays up, so the detector lets go by its RC and its first
* stage's trip point alone (in the esd bench the pad sags with the HBM current and the detector holds longer).
* VDD and VCC float as in esd (10 pF and 10 Mohm each), VOTP carries 4 pF, PROG_EN is tied low through 10 Mohm.
* Figures: t_on_ns, the first time after 20 ns that the clamp's drain current (N1A + N1B + N1C) falls under
* 1 mA (8000 if it never does); t_g1_vt_ns, the first time G1 falls under 0.8 V; vtrip_g2_v, G2 when the first
* stage's output X falls through H / 2 (the detector's trip point); h_at_trip_v, H then; vth_n2a_v, N2A's
* threshold from the model at 20 to 30 ns; i_clamp_peak_a, the largest clamp current.
.include $ROOT/netlist/padswitch.spice
VPP vpp 0 PWL(0 0 10n 5.5)
CVDD vdd 0 10p
RVDD vdd 0 10Meg
CVCC vcc 0 10p
RVCC vcc 0 10Meg
RPE pe 0 10Meg
xdut vpp vdd vcc 0 votp h g1 pe kh kd vok padswitch
CL votp 0 4p
.save v(vpp) v(h) v(g1) v(xdut.xclamp.g2) v(xdut.xclamp.x)
+ @m.xdut.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xclamp.xn2a.msky130_fd_pr__nfet_g5v0d10v5[vth]
.tran 2n 8u 0 10n
.control
set num_threads=1
run
let iclamp = @m.xdut.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]
let ipk = vecmax(iclamp)
echo "i_clamp_peak_a = $&ipk"
* First crossings found without .meas (a failed measure voids the run): the smallest time at which the
* condition holds, with 1 s added where it does not.
let coff = (iclamp lt 1m) * (time gt 20n)
let toff = vecmin(time + (1 - coff))
if toff < 1
  let t_on_ns = toff * 1e9
else
  let t_on_ns = 8000
end
echo "t_on_ns = $&t_on_ns"
let cvt = (v(g1) lt 0.8) * (time gt 20n)
let tvt = vecmin(time + (1 - cvt))
if tvt < 1
  let t_vt_ns = tvt * 1e9
else
  let t_vt_ns = 8000
end
echo "t_g1_vt_ns = $&t_vt_ns"
let cx = (v(xdut.xclamp.x) lt v(h) / 2) * (time gt 20n)
let tx = vecmin(time + (1 - cx))
if tx < 1
  let vtrip = vecmax(v(xdut.xclamp.g2) * (time eq tx))
  let htrip = vecmax(v(h) * (time eq tx))
  echo "vtrip_g2_v = $&vtrip"
  echo "h_at_trip_v = $&htrip"
end
let vth20 = vecmax(@m.xdut.xclamp.xn2a.msky130_fd_pr__nfet_g5v0d10v5[vth] * (time ge 20n) * (time lt 30n))
echo "vth_n2a_v = $&vth20"
.endc
.end
