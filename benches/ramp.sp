* ramp: VPP 0 -> 5.4 V in 10 us with VDD and VCC powered, 20 us. Figure: i_clamp_max_ua, the largest drain
* current of the clamp N1 (the three N1 devices' own drain-current vectors). PROG_EN = 0, 4 pF on VOTP.
.include $ROOT/netlist/padswitch.spice
VDD vdd 0 {vdd}
VCC vcc 0 {vcc}
VPE pe 0 0
VPP vpp 0 PWL(0 0 1u 0 11u 5.4 21u 5.4)
xdut vpp vdd vcc 0 votp h g1 pe kh kd vok padswitch
CL votp 0 4p
.save v(vpp) v(g1) @m.xdut.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]
.tran 5n 21u 0 20n
.control
set num_threads=1
run
let iclamp = (@m.xdut.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e6
let imax = vecmax(iclamp)
echo "i_clamp_max_ua = $&imax"
.endc
.end
