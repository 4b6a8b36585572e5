prog: program 0xFF into byte 1 and 0x5A into byte 2 through the cell path, VPP = 1.5 x VDD; entry mid-read and exit
* The array starts blank. VPP, an ordinary input, rises from VDD to 1.5 x VDD; PD falls and a read starts; in the
* middle of that read PD and PROG rise together (DR8: the read must end, with every word line low, before the
* rail goes to VPP). One PWE pulse of 1.5 us then programs all eight cells of byte 1 (8 x 400 uA = 3.2 mA from the
* OTP rail); a second pulse of 1.3 us programs 0x5A into byte 2, whose four zero bits are unselected cells under a
* raised word line (RC1). PROG falls, and VPP returns to VDD with PD still high.
* Blank cells on the odd bit lines read at 10 nA (ILO, a blank cell's low end), on the even ones at 1 uA: byte 2's
* unselected cells are bits 0 and 2 (1 uA) and 5 and 7 (10 nA).
* Prints the VPP-to-rail drop while the cells of byte 1 draw their programming current, that current, the charge
* returned into VDD at entry and exit (shoot-through from VPP plus, at exit, the rail capacitance discharging from
* VPP to VDD), the rail's distance from VDD after exit, the largest VOTP - BL on an unselected cell while its word
* line is at 4 V or more in program mode (over all, and apart for the 10 nA and the 1 uA blank cells), and false programs (cells
* that end in another state than byte 1 = 0xFF, byte 2 = 0x5A, the rest blank). The thin-oxide span thin_vmax_v
* comes from benches/thin.inc (as in wake and writeread).
.param P0=0 P1=0 P2=0 P3=0
.param T0=0 T1=255 T2=90 T3=0
.param ILO=10n
.param vprg={1.5*vdd}
.include $ROOT/netlist/rpsw_seq_cosim.spice
.include $ROOT/benches/macro.inc

vclk clk 0 pulse(0 {vcc} 0 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vcc})
vpd pd 0 pwl(0 {vcc} 103n {vcc} 103.2n 0 420n 0 420.2n {vcc})
vvpps vpp_src 0 pwl(0 {vdd} 30n {vdd} 90n {vprg} 4500n {vprg} 4700n {vdd})
vprog prog 0 pwl(0 0 420n 0 420.2n {vcc} 4200n {vcc} 4200.2n 0)
vpwe pwe 0 pwl(0 0 1000n 0 1000.2n {vcc} 2500n {vcc} 2500.2n 0 2700n 0 2700.2n {vcc} 4000n {vcc} 4000.2n 0)
* PA = 1 for the first pulse, 2 for the second; PDIN = 0xFF, then 0x5A (bit i of PDIN is BL i).
vpa0 pa0 0 pwl(0 {vcc} 2600n {vcc} 2600.2n 0)
vpa1 pa1 0 pwl(0 0 2600n 0 2600.2n {vcc})
vpd0 pdin0 0 pwl(0 {vcc} 2600n {vcc} 2600.2n 0)
vpd1 pdin1 0 {vcc}
vpd2 pdin2 0 pwl(0 {vcc} 2600n {vcc} 2600.2n 0)
vpd3 pdin3 0 {vcc}
vpd4 pdin4 0 {vcc}
vpd5 pdin5 0 pwl(0 {vcc} 2600n {vcc} 2600.2n 0)
vpd6 pdin6 0 {vcc}
vpd7 pdin7 0 pwl(0 {vcc} 2600n {vcc} 2600.2n 0)

.tran 1n 5100n
.save v(vpp) v(votp) v(vdd) v(fp) i(vvdd) i(vsotp) v(wl0) v(wl1) v(wl2) v(wl3)
+ v(bl0) v(bl1) v(bl2) v(bl3) v(bl4) v(bl5) v(bl6) v(bl7) v(xdut.prog_en) v(vcc_half)

.control
run
* Programming current flows for 1 us from the word line's rise; the drop is read in its middle 400 ns.
let vth = v(vdd)[0] / 2
meas tran twl when v(wl1)=$&vth rise=1 from=1000n
let t1 = twl + 300e-9
let t2 = twl + 700e-9
meas tran vpp_avg avg v(vpp) from=$&t1 to=$&t2
meas tran votp_avg avg v(votp) from=$&t1 to=$&t2
meas tran irail avg i(vsotp) from=$&t1 to=$&t2
let drop_mv = (vpp_avg - votp_avg) * 1000
let i_rail_ma = irail * 1000
* Current pushed back into VDD (i(vvdd) positive) during entry (420..1000 ns) and exit (4200..4900 ns).
let irev = (i(vvdd) gt 0) * i(vvdd)
meas tran qin integ irev from=420n to=1000n
meas tran qout integ irev from=4200n to=4900n
let q_entry_pc = qin * 1e12
let q_exit_pc = qout * 1e12
meas tran votp_end find v(votp) at=5090n
meas tran vdd_end find v(vdd) at=5090n
let votp_exit_dev_mv = abs(votp_end - vdd_end) * 1000
meas tran fpend find v(fp) at=5090n
let fprog = floor(fpend + 0.5)
* The bytes written, for the unselected-cell stress (benches/unsel.inc): 0x00 0xFF 0x5A 0x00.
let pat = 5963520
echo "drop_mv = $&drop_mv"
echo "i_rail_ma = $&i_rail_ma"
echo "q_entry_pc = $&q_entry_pc"
echo "q_exit_pc = $&q_exit_pc"
echo "votp_exit_dev_mv = $&votp_exit_dev_mv"
echo "false_programs = $&fprog"
.endc
.include $ROOT/benches/unsel.inc
.include $ROOT/benches/thin.inc
.end
