writeread: read a blank array, program the pattern byte by byte, wake without reset and read it back
* A blank part wakes and reads zeros (READY rises). In power-down VPP goes to 1.5 x VDD, PROG enters program mode
* (which must clear READY and the valid flag), four PWE pulses program 0xA55A0FF0 byte by byte, PROG and VPP
* return, and the rail must be back at VDD while PD is still high. PD then falls, with no reset: the macro must
* read the new pattern, with READY low until it is latched. Prints bit_errors over both reads, ready_stale (READY
* still high when the second wake starts), votp_exit_dev_mv, false_programs, and the largest VOTP - BL on an
* unselected cell (a zero bit of the byte being written) while its word line is at 4 V or more (benches/unsel.inc,
* RC1). Blank cells on the odd bit lines read at 10 nA (ILO, a blank cell's low end), on the even ones at 1 uA.
* The thin-oxide span thin_vmax_v comes from benches/thin.inc (as in wake and prog).
.param P0=0 P1=0 P2=0 P3=0
.param T0=240 T1=15 T2=90 T3=165
.param ILO=10n
.param vprg={1.5*vdd}
.include $ROOT/netlist/rpsw_seq_cosim.spice
.include $ROOT/benches/macro.inc

vclk clk 0 pulse(0 {vcc} 0 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vcc})
* First wake at 103 ns; sleep at 700 ns; second wake at 8303 ns.
vpd pd 0 pwl(0 {vcc} 103n {vcc} 103.2n 0 700n 0 700.2n {vcc} 8303n {vcc} 8303.2n 0)
vvpps vpp_src 0 pwl(0 {vdd} 800n {vdd} 1000n {vprg} 7700n {vprg} 7900n {vdd})
vprog prog 0 pwl(0 0 1100n 0 1100.2n {vcc} 7400n {vcc} 7400.2n 0)
* Byte k is programmed by a 1.3 us PWE pulse starting at 1500 + 1500 k ns; PA and PDIN change between pulses.
vpwe pwe 0 pwl(0 0 1500n 0 1500.2n {vcc} 2800n {vcc} 2800.2n 0 3000n 0 3000.2n {vcc} 4300n {vcc} 4300.2n 0
+ 4500n 0 4500.2n {vcc} 5800n {vcc} 5800.2n 0 6000n 0 6000.2n {vcc} 7300n {vcc} 7300.2n 0)
* PA: 0, 1, 2, 3.
vpa0 pa0 0 pwl(0 0 2900n 0 2900.2n {vcc} 4400n {vcc} 4400.2n 0 5900n 0 5900.2n {vcc})
vpa1 pa1 0 pwl(0 0 4400n 0 4400.2n {vcc})
* PDIN: F0, 0F, 5A, A5 (bit i of PDIN is BL i).
vpd0 pdin0 0 pwl(0 0 2900n 0 2900.2n {vcc} 4400n {vcc} 4400.2n 0 5900n 0 5900.2n {vcc})
vpd1 pdin1 0 pwl(0 0 2900n 0 2900.2n {vcc} 5900n {vcc} 5900.2n 0)
vpd2 pdin2 0 pwl(0 0 2900n 0 2900.2n {vcc} 4400n {vcc} 4400.2n 0 5900n 0 5900.2n {vcc})
vpd3 pdin3 0 pwl(0 0 2900n 0 2900.2n {vcc} 4400n {vcc} 4400.2n {vcc} 5900n {vcc} 5900.2n 0)
vpd4 pdin4 0 pwl(0 {vcc} 2900n {vcc} 2900.2n 0 4400n 0 4400.2n {vcc} 5900n {vcc} 5900.2n 0)
vpd5 pdin5 0 pwl(0 {vcc} 2900n {vcc} 2900.2n 0 4400n 0 4400.2n 0 5900n 0 5900.2n {vcc})
vpd6 pdin6 0 pwl(0 {vcc} 2900n {vcc} 2900.2n 0 4400n 0 4400.2n {vcc} 5900n {vcc} 5900.2n 0)
vpd7 pdin7 0 pwl(0 {vcc} 2900n {vcc} 2900.2n 0 5900n 0 5900.2n {vcc})

.tran 1n 8900n
.save v(ready) v(fp) v(vcc_half) v(votp) v(vdd) v(xdut.prog_en) v(wl0) v(wl1) v(wl2) v(wl3)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11)
+ v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22)
+ v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)

.control
run
let vth = v(vcc_half)[0]
let errs = 0
* First read: all zeros. Second read: the pattern.
let seg = 0
foreach tpd 103e-9 8303e-9
  let seg = seg + 1
  if seg = 1
    let pat = 0
  else
    let pat = 2774142960
  end
  meas tran tready when v(ready)=$&vth rise=1 from=$tpd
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
end
meas tran rdy2 find v(ready) at=8310n
let ready_stale = rdy2 gt vth
meas tran votp_x find v(votp) at=8250n
meas tran vdd_x find v(vdd) at=8250n
let votp_exit_dev_mv = abs(votp_x - vdd_x) * 1000
meas tran fpend find v(fp) at=8890n
let fprog = floor(fpend + 0.5)
echo "bit_errors = $&errs"
echo "ready_stale = $&ready_stale"
echo "votp_exit_dev_mv = $&votp_exit_dev_mv"
echo "false_programs = $&fprog"
* The word programmed, for the unselected-cell stress.
let pat = 2774142960
.endc
.include $ROOT/benches/unsel.inc
.include $ROOT/benches/thin.inc
.end
