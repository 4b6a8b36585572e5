* io: I/O mode of the pad switch. PROG_EN = 0, VCC and VDD on; VPP swept 0 -> 5.4 V -> 0 (20 us each way)
* with a 200 uA read load on VOTP, then 2 ns VPP edges 0 -> 5.4 V -> 0. An ideal load (4 pF + 200 uA) stands
* for the OTP array. Figures: rail_dev_mv (largest |VOTP - VDD| during the slow sweep), edge_rail_dev_mv (the
* same around the 2 ns edges), i_clamp_max_ua (largest drain current of the clamp N1, read from the three
* N1 devices' own drain-current vectors, so no other path in VPP is counted).
.include $ROOT/netlist/padswitch.spice
VDD vdd 0 {vdd}
VCC vcc 0 {vcc}
VPE pe 0 0
VPP vpp 0 PWL(0 0 1u 0 21u 5.4 41u 0 45u 0 45.002u 5.4 50u 5.4 50.002u 0 55u 0)
xdut vpp vdd vcc 0 votp h g1 pe kh kd vok padswitch
CL votp 0 4p
IL votp 0 200u
.save v(vpp) v(vdd) v(votp) v(g1) v(h) @m.xdut.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]
.tran 2n 55u 0 20n
.control
set num_threads=1
run
let iclamp = (@m.xdut.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e6
let imax = vecmax(iclamp)
let dev = abs(v(votp) - v(vdd)) * 1000
let rdev = vecmax(dev * (time ge 0.5u) * (time le 41u))
let edev = vecmax(dev * (time ge 44u))
echo "rail_dev_mv = $&rdev"
echo "edge_rail_dev_mv = $&edev"
echo "i_clamp_max_ua = $&imax"
* Data for the datasheet's I/O plot (docs/plots.py), written into the run folder as io_sweep.txt: the slow sweep
* (up to 41 us: VPP 0 -> 5.4 V -> 0), VPP, VOTP - VDD, H and VDD. Nothing below prints a figure.
let ns = length(time)
let i2 = ns * mean(time le 41u) - 1
let s_t = time[0,i2]
let s_vpp = v(vpp)[0,i2]
let s_rail = v(votp)[0,i2] - v(vdd)[0,i2]
let s_h = v(h)[0,i2]
let s_vdd = v(vdd)[0,i2]
setscale s_t
set wr_singlescale
set wr_vecnames
wrdata io_sweep.txt s_vpp s_rail s_h s_vdd
.endc
.end
