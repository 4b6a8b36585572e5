pd: settled power-down current of all supplies, VPP held at VDD, clock running
* From a reset with PD high the macro sits in power-down while the 20 MHz clock runs. Each supply's mean current
* is taken over the last microsecond of a 6 us run, and the total is the sum of their magnitudes (DR14).
* The sequencer runs as RTL through d_cosim here and draws no supply current: its gate-level current is not in
* these figures (DR11), and the figure is listed as incomplete until it is.
.param P0=240 P1=15 P2=90 P3=165
.param T0=240 T1=15 T2=90 T3=165
.param ILO=1u
.include $ROOT/benches/macro.inc
.include $ROOT/benches/noprog.inc

vclk clk 0 pulse(0 {vcc} 0 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vcc})
vpd pd 0 {vcc}
vvpps vpp_src 0 {vdd}

.tran 1n 6000n
.save i(vvdd) i(vvcc) i(vvpp) v(fp)

.control
run
meas tran ivdd avg i(vvdd) from=5000n to=6000n
meas tran ivcc avg i(vvcc) from=5000n to=6000n
meas tran ivpp avg i(vvpp) from=5000n to=6000n
let i_vdd_ua = abs(ivdd) * 1e6
let i_vcc_ua = abs(ivcc) * 1e6
let i_vpp_ua = abs(ivpp) * 1e6
let i_total_ua = i_vdd_ua + i_vcc_ua + i_vpp_ua
meas tran fpend find v(fp) at=5990n
let fprog = floor(fpend + 0.5)
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vcc_ua = $&i_vcc_ua"
echo "i_vpp_ua = $&i_vpp_ua"
echo "i_total_ua = $&i_total_ua"
echo "false_programs = $&fprog"
.endc
.end
