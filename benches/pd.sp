pd: settled power-down current of all supplies, VPP held at VDD, clock running
* A reset with PD high over the clock's first high phase (so that every clock gate of the sequencer starts
* defined), then the macro settles in power-down until tset (5 us) with the clock held low (in power-down the
* sequencer's own clock is gated, so only the clock's input buffer and the clock gate's clock pin ever see CLK),
* and the 20 MHz clock runs again. Each supply's mean current is taken over the 10 whole clock periods from
* tset + 50 ns to tset + 550 ns, and the total is the sum of their magnitudes (DR14). The record of DR14's check
* runs it with tset = 1 ms and a largest step tmax of 1 us (runs/pd_settle.txt). The sequencer is its routed
* gate-level netlist on the kit's cell SPICE at the bench's corner, clock gated by its own clock gate (DR11): its
* VCC current is in the figures and is printed apart as i_seq_ua.
.param P0=240 P1=15 P2=90 P3=165
.param T0=240 T1=15 T2=90 T3=165
.param ILO=1u
.param tset=5u tmax=20n
.include $ROOT/build/flow/rpsw_seq_gl.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/noprog.inc

* the clock: one period from 0, then from tset on (two sources in series)
vclk1 clk clk2 pulse(0 {vcc} 0 0.2n 0.2n 24.8n 50n 1)
vclk2 clk2 0 pulse(0 {vcc} {tset} 0.2n 0.2n 24.8n 50n)
* tset for the .control lines
vtset ntset 0 {tset}
vrst rst_n 0 pwl(0 0 40n 0 40.2n {vcc})
vpd pd 0 {vcc}
vvpps vpp_src 0 {vdd}
* The sense latches' slaves hold what the operating point leaves them, for SAE never rises here (no read): a
* bistable loop that the DC solution may leave at its balance point, drawing current that no chip draws (noise
* settles a real one at once; at sf the eight drew 50 uA from VCC, CI run C3). .nodeset starts each in one of its
* two states (S high, SB low).
.nodeset v(xdut.xrp.xcol.xsl0.s)={vcc} v(xdut.xrp.xcol.xsl0.sb)=0 v(xdut.xrp.xcol.xsl1.s)={vcc} v(xdut.xrp.xcol.xsl1.sb)=0 v(xdut.xrp.xcol.xsl2.s)={vcc} v(xdut.xrp.xcol.xsl2.sb)=0 v(xdut.xrp.xcol.xsl3.s)={vcc} v(xdut.xrp.xcol.xsl3.sb)=0
.nodeset v(xdut.xrp.xcol.xsl4.s)={vcc} v(xdut.xrp.xcol.xsl4.sb)=0 v(xdut.xrp.xcol.xsl5.s)={vcc} v(xdut.xrp.xcol.xsl5.sb)=0 v(xdut.xrp.xcol.xsl6.s)={vcc} v(xdut.xrp.xcol.xsl6.sb)=0 v(xdut.xrp.xcol.xsl7.s)={vcc} v(xdut.xrp.xcol.xsl7.sb)=0

* Gear integration: the mean over the window holds the clock edges' charge, which the trapezoidal rule with
* its largest steps between edges undercounts (seqpd at ss: 0.898 uA against 0.991 uA with Gear and 0.992 uA with
* the trapezoidal rule at a 1 ns largest step; at tt 0.127, 0.140 and 0.137 uA; design run T2).
.options method=gear
.tran 1n {tset + 550n} 0 {tmax}
.save i(vvdd) i(vvcc) i(vvpp) v(fp) i(v.xdut.vseq) v(ntset)

.control
run
let tw0 = v(ntset)[0] + 50e-9
let tw1 = v(ntset)[0] + 550e-9
let tfp = v(ntset)[0] + 540e-9
meas tran ivdd avg i(vvdd) from=$&tw0 to=$&tw1
meas tran ivcc avg i(vvcc) from=$&tw0 to=$&tw1
meas tran ivpp avg i(vvpp) from=$&tw0 to=$&tw1
meas tran iseq avg i(v.xdut.vseq) from=$&tw0 to=$&tw1
let i_vdd_ua = abs(ivdd) * 1e6
let i_vcc_ua = abs(ivcc) * 1e6
let i_vpp_ua = abs(ivpp) * 1e6
let i_total_ua = i_vdd_ua + i_vcc_ua + i_vpp_ua
let i_seq_ua = abs(iseq) * 1e6
meas tran fpend find v(fp) at=$&tfp
let fprog = floor(fpend + 0.5)
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vcc_ua = $&i_vcc_ua"
echo "i_vpp_ua = $&i_vpp_ua"
echo "i_total_ua = $&i_total_ua"
echo "i_seq_ua = $&i_seq_ua"
echo "false_programs = $&fprog"
.endc
.end
