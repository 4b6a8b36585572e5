model/sense: one sense amplifier and its latch, sense node held or driven by a source (block deck of the model bench)
* senseamp + senselatch + progdrv (off, inhibit off, as in read) on one bit line with the array's 5 fF. The IREF
* gate line is made by a copy of the bias's diode MN3 (5 V NMOS W = 16, L = 2) from an ideal current iref, the
* corner's settled bias current (model/bias.sp; run.sh passes it in bias.inc). The cell is an ideal current
* from VDD into BL that needs VDD - BL >= 0.5 V, as the array's bench model. SN is driven by vsn all along, so
* every figure is a current or a charge of the block, never a free sense-node transient.
* Phases (EN = VDD-domain enable):
*   A  0..300 ns     EN rises at 20 ns, no cell: VCAS rises; the charge its gate pulls through the cell mirror
*                    (the dump) shows at SN
*   B  300..500 ns   a 10 uA cell switched on at 300 ns: the cell mirror's gain and lag
*   C  500..700 ns   iref x 3 from 500 ns (cell on): the reference's VCC-side ceiling, VCAS's slope against
*                    ln(IREF) and the channel charge that VCAS's step moves through the mirror
*   D  700..900 ns   back to iref at 700 ns (cell on): the same charge for VCAS falling
*   E  900..1100 ns  cell off at 900 ns; SN from 0 to VCC in 10 ns and back in 10 ns: the sense-node capacitance
*   F  1100..2100 ns SN from 0 to VCC in 1 us, SAE low: the latch's input threshold
* Figures:
*   iup1_ua     reference current into SN (MPL's drain current, SN at VCC/2) at iref, end of A
*   iup3_ua     the same at 3 x iref, end of C
*   g_cell      cell current at the mirror's output at SN over the cell current (10 uA), end of B
*   tau_m_ns    time from the cell's step to 63.2 % of that output change; t90_m_ns to 90 %
*   i_m0_na     the mirror's idle current at the step (MC2's drain current just before it)
*   vcas_v      VCAS at iref (end of A); vcas3_v at 3 x iref (end of C)
*   q_dump_fc   charge pulled out of SN by the mirror while VCAS rises from 0 (A: integral of the output cascode
*               MC2's drain current over 20..290 ns, its standing value taken off)
*   q_up_fc, q_dn_fc  the same for VCAS's step from vcas_v to vcas3_v (C) and back (D), each over 190 ns from
*               the step, the cell's steady current taken off: MC1's channel charge per volt of VCAS at the
*               operating point (model/rpsw_model.sv)
*   s_cas_vns   VCAS's fastest rise after EN (V/ns), at iref
*   tau_cd_ns   VCAS falling after the step down (D): time to 36.8 % of the step above vcas_v, at iref
*   c_sn_ff     sense-node capacitance, mean over 0..0.8 VCC: (Q_down - Q_up) / (2 x 0.8 VCC), Q the charge that
*               vsn takes from SN on the rising and on the falling ramp (the DC currents cancel)
*   v_th_v      SN at which the latch's input inverter output A crosses VCC/2
.include corner.inc
.include bias.inc
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vss vss 0 0
ven en 0 pwl(0 0 20n 0 20.2n {vdd})
vpmb pmb 0 {vdd}
vpgd pgd 0 0
vsae sae 0 0
* IREF gate line: copy of MN3 from an ideal current (x3 during 500..700 ns)
iref vdd irefa pwl(0 {iref} 500n {iref} 500.2n {3*iref} 700n {3*iref} 700.2n {iref})
vmi irefa iref 0
xmf iref iref vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cell: 10 uA during 300..900 ns (smooth VDD - BL >= 0.5 V condition as in benches/otp_array.spice)
vic ic 0 pwl(0 0 300n 0 300.2n 10u 900n 10u 900.2n 0)
bcell vdd bl i = v(ic) * 0.5 * (1 + tanh((v(vdd, bl) - 0.5) / 0.01))
cbl bl vss 5f
xsa vdd vcc vss bl iref en sn senseamp
xsl vcc vss sn sae q senselatch
xpd bl pgd pmb vdd vss progdrv
* SN: VCC/2 until 1000 ns; 0 at 1000..1050; ramp to VCC by 1060, back to 0 by 1070; 0 until 1100; to VCC by 2100
vsn sn 0 pwl(0 {vcc/2} 1000n {vcc/2} 1000.2n 0 1050n 0 1060n {vcc} 1070n 0 1100n 0 2100n {vcc})
.tran 0.05n 2100n 0 0.1n
.save v(vcc) i(vsn) v(sn) v(xsa.vcas) v(xsl.a) @m.xsa.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xsa.xmpl.msky130_fd_pr__pfet_g5v0d10v5[id]
.control
set num_threads=1
run
let big = 1
let vc = v(vcc)[0]
let isn = i(vsn)
let imc2 = @m.xsa.xmc2.msky130_fd_pr__nfet_g5v0d10v5[id]
let impl = @m.xsa.xmpl.msky130_fd_pr__pfet_g5v0d10v5[id]
let vcas = v(xsa.vcas)
meas tran iup1 find impl at=290n
meas tran iup3 find impl at=690n
meas tran vcas1 find v(xsa.vcas) at=290n
meas tran vcas3 find v(xsa.vcas) at=690n
* dump from 0 (A), channel charge of the steps (C, D)
meas tran istand find imc2 at=290n
meas tran qmc2 integ imc2 from=20n to=290n
let qdump = qmc2 - istand * 270e-9
meas tran ic3 find imc2 at=690n
meas tran qc3 integ imc2 from=500n to=690n
let qcu = qc3 - ic3 * 190e-9
meas tran ic1 find imc2 at=890n
meas tran qc1 integ imc2 from=700n to=890n
let qcd = qc1 - ic1 * 190e-9
* cell mirror: output change and its 63.2 % time (vector operations)
meas tran ib0 find imc2 at=299n
meas tran ib1 find imc2 at=490n
let dI = ib1 - ib0
let gcell = dI / 10e-6
let wb = (time gt 300e-9) * (time lt 500e-9) * ((imc2 - ib0) ge (0.632 * dI))
let t63 = vecmin(time * wb + big * (1 - wb))
let taum = t63 - 300.2e-9
let w9 = (time gt 300e-9) * (time lt 500e-9) * ((imc2 - ib0) ge (0.9 * dI))
let t90 = vecmin(time * w9 + big * (1 - w9))
let t90m = t90 - 300.2e-9
* VCAS falling from vcas3 (D)
let wd = (time gt 700.2e-9) * (time lt 900e-9) * (vcas le (vcas1 + 0.368 * (vcas3 - vcas1)))
let tcd = vecmin(time * wd + big * (1 - wd)) - 700.2e-9
* VCAS's fastest rise at iref
let dvc = deriv(vcas) * (time gt 20e-9) * (time lt 300e-9)
let scas = vecmax(dvc)
* sense-node capacitance: charge into vsn on the rising leg (1050..1058 ns) and the falling leg (1062..1070 ns)
meas tran qup integ isn from=1050n to=1058n
meas tran qdn integ isn from=1062n to=1070n
let csn = (qdn - qup) / (2 * 0.8 * vc)
* latch threshold: SN where A falls through VCC/2 on the slow ramp
let wa = (time gt 1100e-9) * (v(xsl.a) lt (vc / 2))
let tth = vecmin(time * wa + big * (1 - wa))
meas tran vth find v(sn) at=$&tth
if t63 ge 500e-9
  echo "ERROR: the cell mirror did not settle"
  quit 1
end
if tcd ge 190e-9
  echo "ERROR: VCAS did not fall back"
  quit 1
end
if scas le 0
  echo "ERROR: VCAS did not rise"
  quit 1
end
if tth ge 2100e-9
  echo "ERROR: the latch's input never switched"
  quit 1
end
if csn le 0
  echo "ERROR: no sense-node capacitance measured"
  quit 1
end
let o1 = iup1 * 1e6
let o2 = iup3 * 1e6
let o3 = taum * 1e9
let o9 = t90m * 1e9
let o10 = ib0 * 1e9
let o4 = qdump * 1e15
let o5 = scas * 1e-9
let o11 = tcd * 1e9
let o7 = qcu * 1e15
let o8 = qcd * 1e15
let o6 = csn * 1e15
echo "iup1_ua = $&o1"
echo "iup3_ua = $&o2"
echo "g_cell = $&gcell"
echo "tau_m_ns = $&o3"
echo "t90_m_ns = $&o9"
echo "i_m0_na = $&o10"
echo "vcas_v = $&vcas1"
echo "vcas3_v = $&vcas3"
echo "q_dump_fc = $&o4"
echo "q_up_fc = $&o7"
echo "q_dn_fc = $&o8"
echo "s_cas_vns = $&o5"
echo "tau_cd_ns = $&o11"
echo "c_sn_ff = $&o6"
echo "v_th_v = $&vth"
.endc
.end
