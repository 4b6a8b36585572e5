io_read: 2 ns VPP edges both ways while the macro reads (DR5; a second review of the plan, case 6)
* VPP is an ordinary input during a read: it jumps from 0 to 5.4 V in 2 ns just after the first word line rises,
* and back to 0 in 2 ns during the third byte. The bits must still be right, the OTP rail must stay at VDD, the
* clamp must not fire and no cell may change. Preset pattern 0xA55A0FF0.
.param P0=240 P1=15 P2=90 P3=165
.param T0=240 T1=15 T2=90 T3=165
.param ILO=1u
.include $ROOT/netlist/rpsw_seq_cosim.spice
.include $ROOT/benches/macro.inc
.include $ROOT/benches/noprog.inc

vclk clk 0 pulse(0 {vcc} 0 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vcc})
vpd pd 0 pwl(0 {vcc} 203n {vcc} 203.2n 0)
vvpps vpp_src 0 pwl(0 0 360n 0 362n 5.4 460n 5.4 462n 0)

.tran 0.5n 800n
.save v(ready) v(fp) v(vcc_half) v(votp) v(vdd)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11)
+ v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22)
+ v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)
+ @m.xdut.xpad.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xpad.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xpad.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]

.control
run
let vth = v(vcc_half)[0]
let pat = 2774142960
let errs = 0
meas tran tready when v(ready)=$&vth rise=1 from=203n
let tsamp = tready + 5e-9
let k = 0
while k lt 32
  meas tran bit find v(trim$&k) at=$&tsamp
  let want = floor(pat / 2^k) - 2 * floor(pat / 2^(k + 1))
  let got = bit gt vth
  if abs(got - want) gt 0.5
    let errs = errs + 1
  end
  let k = k + 1
end
let dev = abs(v(votp) - v(vdd)) * 1000
let edev = vecmax(dev * (time ge 100n))
let iclamp = (@m.xdut.xpad.xclamp.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xpad.xclamp.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xdut.xpad.xclamp.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e6
let imax = vecmax(iclamp)
meas tran fpend find v(fp) at=790n
let fprog = floor(fpend + 0.5)
echo "bit_errors = $&errs"
echo "edge_rail_dev_mv = $&edev"
echo "i_clamp_max_ua = $&imax"
echo "false_programs = $&fprog"
.endc
.end
