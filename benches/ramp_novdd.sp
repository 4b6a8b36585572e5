* ramp_novdd: VPP 0 to 5.4 V in {tramp} with VDD and VCC absent (held at 0 V), the case where the detector's RC
* and P4 alone must keep the clamp off (the VDD hold is not there). Run with --at tramp=... to find the
* fastest rise that leaves the clamp off. PROG_EN = 0, 4 pF on VOTP. Figures: i_clamp_max_ua, the largest clamp
* drain current (N1A + N1B + N1C); g1_max_v, the highest G1; h_minus_g2_max_v, the detector's largest lag.
.param tramp=10u
.include $ROOT/netlist/padswitch.spice
VDD vdd 0 0
VCC vcc 0 0
VPE pe 0 0
VPP vpp 0 PWL(0 0 1u 0 {1u + tramp} 5.4)
xdut vpp vdd vcc 0 votp h g1 pe kh kd vok padswitch
CL votp 0 4p
.save v(vpp) v(h) v(g1) v(xdut.xclamp.g2)
+ @m.xdut.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]
.tran {tramp / 2000} {tramp * 1.2 + 6u} 0 {tramp / 500}
.control
set num_threads=1
run
let iclamp = (@m.xdut.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e6
let imax = vecmax(iclamp)
let g1max = vecmax(v(g1))
let lag = vecmax(v(h) - v(xdut.xclamp.g2))
echo "i_clamp_max_ua = $&imax"
echo "g1_max_v = $&g1max"
echo "h_minus_g2_max_v = $&lag"
.endc
.end
