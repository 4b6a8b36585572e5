active: mean current of all supplies over a whole read
* Every cell programmed (the largest cell current), VPP at VDD; a reset over the clock's first high phase, PD falls
* at 53 ns, just after a rising edge (the longest read). The mean of each supply's current is taken from PD
* falling to READY rising, and the total is the sum of their magnitudes (DR14). The sequencer is its routed
* gate-level netlist on the kit's cell SPICE at the bench's corner: its VCC current is in the figures and is
* printed apart as i_seq_ua (DR11).
.param P0=255 P1=255 P2=255 P3=255
.param T0=255 T1=255 T2=255 T3=255
.param ILO=1u
.include $ROOT/build/flow/rpsw_seq_gl.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/noprog.inc

vclk clk 0 pulse(0 {vcc} 0 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vcc})
vpd pd 0 pwl(0 {vcc} 53n {vcc} 53.2n 0)
vvpps vpp_src 0 {vdd}

.tran 0.2n 560n 0 1n
.save i(vvdd) i(vvcc) i(vvpp) v(fp) v(ready) v(vcc_half) i(v.xdut.vseq)

.control
run
let vth = v(vcc_half)[0]
meas tran tready when v(ready)=$&vth rise=1 from=53n
meas tran ivdd avg i(vvdd) from=53n to=$&tready
meas tran ivcc avg i(vvcc) from=53n to=$&tready
meas tran ivpp avg i(vvpp) from=53n to=$&tready
meas tran iseq avg i(v.xdut.vseq) from=53n to=$&tready
let i_vdd_ua = abs(ivdd) * 1e6
let i_vcc_ua = abs(ivcc) * 1e6
let i_vpp_ua = abs(ivpp) * 1e6
let i_total_ua = i_vdd_ua + i_vcc_ua + i_vpp_ua
let i_seq_ua = abs(iseq) * 1e6
meas tran fpend find v(fp) at=550n
let fprog = floor(fpend + 0.5)
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vcc_ua = $&i_vcc_ua"
echo "i_vpp_ua = $&i_vpp_ua"
echo "i_total_ua = $&i_total_ua"
echo "i_seq_ua = $&i_seq_ua"
echo "false_programs = $&fprog"
.endc
.end
