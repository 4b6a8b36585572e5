core_drop: the drawn pad-switch core alone in program mode, 3.2 mA from the OTP rail
* The block that is drawn (padsw_core: well selector, PROG_EN shifter, keeper, pass pair, pull-up), alone: on the
* extracted layout where it has one. VDD at the corner, VCC on, VPP = 1.5 x VDD. PROG_EN rises at 100 ns (the
* shifter and the pull-up's NAND pair turn P10 off, then P1 on); G1 is low, as the clamp leaves it at rest, so
* P2 is on. From 1 us a 3.2 mA sink on VOTP stands for eight cells programming at once, beside 4 pF of array.
* Prints drop_mv = VPP - VOTP at 2.9 us (the pass pair and its wiring), votp_v, and the time from PROG_EN to the
* rail within 100 mV of VPP (t_rail_ns).
VDD vdd 0 {vdd}
VCC vcc 0 {vcc}
VPP vpp 0 {1.5*vdd}
VPE pe 0 pwl(0 0 100n 0 100.2n {vcc})
VG1 g1 0 0
xdut vpp vdd vcc 0 votp h g1 pe kh kd vok padsw_core
CL votp 0 4p
IL votp 0 pwl(0 0 1u 0 1.2u 3.2m)
.save v(vpp) v(votp)
.tran 1n 3u
.control
set num_threads=1
run
meas tran vpp_v find v(vpp) at=2.9u
meas tran votp_v find v(votp) at=2.9u
let vtarget = vpp_v - 0.1
meas tran t_up when v(votp)=vtarget rise=1
let drop_mv = (vpp_v - votp_v) * 1000
let t_rail_ns = (t_up - 100n) * 1e9
echo "drop_mv = $&drop_mv"
echo "votp_v = $&votp_v"
echo "t_rail_ns = $&t_rail_ns"
* Data for the datasheet's program-drop plot (docs/plots.py), after the figures above: the same start, then the
* load ramped from 0 at 1 us to 5 mA at 3.5 us (2 mA/us, slow enough that the 4 pF rail adds under 1 nA), and
* VPP - VOTP against the load written into the run folder as core_drop_load.txt. Nothing below prints a figure.
alter @il[pwl] = [ 0 0 1u 0 3.5u 5m ]
tran 1n 3.5u
let nl = length(time)
let i1 = nl * mean(time lt 1u)
let l_ma = (time[i1,nl - 1] - 1u) * 2e6
let l_drop = v(vpp)[i1,nl - 1] - v(votp)[i1,nl - 1]
setscale l_ma
set wr_singlescale
set wr_vecnames
wrdata core_drop_load.txt l_drop
.endc
.end
