prog: program 0xFF into byte 1 through the cell path, VPP = 1.5 x VDD; entry mid-read and exit
* The array starts blank. VPP, an ordinary input, rises from VDD to 1.5 x VDD; PD falls and a read starts; in the
* middle of that read PD and PROG rise together (DR8: the read must end, with every word line low, before the
* rail goes to VPP). One PWE pulse of 1.5 us then programs all eight cells of byte 1 (8 x 400 uA = 3.2 mA from the
* OTP rail), PROG falls, and VPP returns to VDD with PD still high.
* Prints the VPP-to-rail drop while the cells draw their programming current, that current, the charge returned
* into VDD at entry and exit (shoot-through from VPP plus, at exit, the rail capacitance discharging from VPP to
* VDD), the rail's distance from VDD after exit, and false programs (cells that end in another state than byte 1 =
* 0xFF, the rest blank).
.param P0=0 P1=0 P2=0 P3=0
.param T0=0 T1=255 T2=0 T3=0
.param vprg={1.5*vdd}
.include $ROOT/benches/macro.inc

vclk clk 0 pulse(0 {vcc} 0 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vcc})
vpd pd 0 pwl(0 {vcc} 103n {vcc} 103.2n 0 420n 0 420.2n {vcc})
vvpps vpp_src 0 pwl(0 {vdd} 30n {vdd} 90n {vprg} 3000n {vprg} 3200n {vdd})
vprog prog 0 pwl(0 0 420n 0 420.2n {vcc} 2700n {vcc} 2700.2n 0)
vpwe pwe 0 pwl(0 0 1000n 0 1000.2n {vcc} 2500n {vcc} 2500.2n 0)
vpa0 pa0 0 {vcc}
vpa1 pa1 0 0
vpd0 pdin0 0 {vcc}
vpd1 pdin1 0 {vcc}
vpd2 pdin2 0 {vcc}
vpd3 pdin3 0 {vcc}
vpd4 pdin4 0 {vcc}
vpd5 pdin5 0 {vcc}
vpd6 pdin6 0 {vcc}
vpd7 pdin7 0 {vcc}

.tran 1n 3600n
.save v(vpp) v(votp) v(vdd) v(fp) i(vvdd) i(vsotp) v(wl1)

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
* Current pushed back into VDD (i(vvdd) positive) during entry (420..1000 ns) and exit (2700..3400 ns).
let irev = (i(vvdd) gt 0) * i(vvdd)
meas tran qin integ irev from=420n to=1000n
meas tran qout integ irev from=2700n to=3400n
let q_entry_pc = qin * 1e12
let q_exit_pc = qout * 1e12
meas tran votp_end find v(votp) at=3590n
meas tran vdd_end find v(vdd) at=3590n
let votp_exit_dev_mv = abs(votp_end - vdd_end) * 1000
meas tran fpend find v(fp) at=3590n
let fprog = floor(fpend + 0.5)
echo "drop_mv = $&drop_mv"
echo "i_rail_ma = $&i_rail_ma"
echo "q_entry_pc = $&q_entry_pc"
echo "q_exit_pc = $&q_exit_pc"
echo "votp_exit_dev_mv = $&votp_exit_dev_mv"
echo "false_programs = $&fprog"
.endc
.end
