pd: settled power-down current of all supplies, VPP held at VDD, clock running
* From a reset with PD high the macro sits in power-down while the 20 MHz clock runs. Each supply's mean current
* is taken over the last microsecond of a 6 us run, and the total is the sum of their magnitudes (DR14).
* The sequencer is its routed gate-level netlist on the kit's cell SPICE at the bench's corner, clock gated by
* its own clock gate (DR11): its VCC current is in the figures and is printed apart as i_seq_ua.
.param P0=240 P1=15 P2=90 P3=165
.param T0=240 T1=15 T2=90 T3=165
.param ILO=1u
.include $ROOT/build/flow/rpsw_seq_gl.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/noprog.inc

vclk clk 0 pulse(0 {vcc} 0 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vcc})
vpd pd 0 {vcc}
vvpps vpp_src 0 {vdd}

.options klu
.tran 1n 6000n 0 20n
.save i(vvdd) i(vvcc) i(vvpp) v(fp) i(v.xdut.vseq)

.control
run
meas tran ivdd avg i(vvdd) from=5000n to=6000n
meas tran ivcc avg i(vvcc) from=5000n to=6000n
meas tran ivpp avg i(vvpp) from=5000n to=6000n
meas tran iseq avg i(v.xdut.vseq) from=5000n to=6000n
let i_vdd_ua = abs(ivdd) * 1e6
let i_vcc_ua = abs(ivcc) * 1e6
let i_vpp_ua = abs(ivpp) * 1e6
let i_total_ua = i_vdd_ua + i_vcc_ua + i_vpp_ua
let i_seq_ua = abs(iseq) * 1e6
meas tran fpend find v(fp) at=5990n
let fprog = floor(fpend + 0.5)
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vcc_ua = $&i_vcc_ua"
echo "i_vpp_ua = $&i_vpp_ua"
echo "i_total_ua = $&i_total_ua"
echo "i_seq_ua = $&i_seq_ua"
echo "false_programs = $&fprog"
.endc
.end
