idle: current of all supplies awake with the trims loaded, clock running (RC8)
* From a reset with PD high over the clock's first high phase, PD falls at 53 ns with the 20 MHz clock running and
* the read completes (READY at about 476 ns). With PD low and TRIM valid the read path is off and the sequencer's
* own clock is gated, so only the clock's input buffer and the clock gate's clock pin see CLK: the clock is held low
* from 525 ns (11 periods) to 5 us while the macro settles, then runs again. Each supply's mean current is taken
* over the 10 whole clock periods from 5.05 to 5.55 us, and the total is the sum of their magnitudes (DR14). The
* sequencer is its routed gate-level netlist on the kit's cell SPICE at the bench's corner; its VCC current is
* printed apart as i_seq_ua.
* bit_errors: TRIM bits that differ from the array's pattern (0xA55A0FF0) at 5.54 us, and 32 more if READY is low.
.param P0=240 P1=15 P2=90 P3=165
.param T0=240 T1=15 T2=90 T3=165
.param ILO=1u
.include $ROOT/build/flow/rpsw_seq_gl.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/noprog.inc

* the clock: 11 periods from 0, then from 5 us on (two sources in series)
vclk1 clk clk2 pulse(0 {vcc} 0 0.2n 0.2n 24.8n 50n 11)
vclk2 clk2 0 pulse(0 {vcc} 5000n 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vcc})
vpd pd 0 pwl(0 {vcc} 53n {vcc} 53.2n 0)
vvpps vpp_src 0 {vdd}

* Gear integration: the mean over the window holds the clock edges' charge, which the trapezoidal rule with
* its largest steps between edges undercounts (seqpd at ss: 0.898 uA against 0.991 uA with Gear and 0.992 uA with
* the trapezoidal rule at a 1 ns largest step; at tt 0.127, 0.140 and 0.137 uA; design run T2).
.options method=gear
.tran 1n 5550n 0 20n
.save i(vvdd) i(vvcc) i(vvpp) v(fp) i(v.xdut.vseq) v(ready) v(vcc_half)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11)
+ v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22)
+ v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)

.control
run
let vth = v(vcc_half)[0]
meas tran ivdd avg i(vvdd) from=5050n to=5550n
meas tran ivcc avg i(vvcc) from=5050n to=5550n
meas tran ivpp avg i(vvpp) from=5050n to=5550n
meas tran iseq avg i(v.xdut.vseq) from=5050n to=5550n
let i_vdd_ua = abs(ivdd) * 1e6
let i_vcc_ua = abs(ivcc) * 1e6
let i_vpp_ua = abs(ivpp) * 1e6
let i_total_ua = i_vdd_ua + i_vcc_ua + i_vpp_ua
let i_seq_ua = abs(iseq) * 1e6
meas tran tready when v(ready)=$&vth rise=1 from=53n
let t_ready_ns = (tready - 53e-9) * 1e9
let pat = 2774142960
let errs = 0
let k = 0
while k lt 32
  meas tran bit find v(trim$&k) at=5540n
  let want = floor(pat / 2^k) - 2 * floor(pat / 2^(k + 1))
  let got = bit gt vth
  if abs(got - want) gt 0.5
    let errs = errs + 1
  end
  let k = k + 1
end
meas tran rdy find v(ready) at=5540n
if rdy lt vth
  let errs = errs + 32
end
meas tran fpend find v(fp) at=5540n
let fprog = floor(fpend + 0.5)
echo "i_vdd_ua = $&i_vdd_ua"
echo "i_vcc_ua = $&i_vcc_ua"
echo "i_vpp_ua = $&i_vpp_ua"
echo "i_total_ua = $&i_total_ua"
echo "i_seq_ua = $&i_seq_ua"
echo "t_ready_ns = $&t_ready_ns"
echo "bit_errors = $&errs"
echo "false_programs = $&fprog"
.endc
.end
