wake: power-down released to 32 bits latched and correct, whole macro
* Four wakes from a reset, power-down released at the two extreme clock phases (just after a rising edge: the
* longest wait; just before one: the shortest bias time before the first strobe), with VPP at 0 V and at 5.4 V
* (the word-line shifters then switch 5.4 V from the core supply). Preset pattern 0xA55A0FF0: a 0 and a 1 on every
* sense amplifier. Prints the largest wake time and the bit errors summed over the four wakes.
.param P0=240 P1=15 P2=90 P3=165
.param T0=240 T1=15 T2=90 T3=165
.include $ROOT/benches/macro.inc

* 20 MHz clock, rising edges at 0, 50 ns, ...
vclk clk 0 pulse(0 {vcc} 0 0.2n 0.2n 24.8n 50n)
* Reset before each wake so that every read starts from TRIM = 0 and READY low.
vrst rst_n 0 pwl(0 0 20n 0 20.2n {vcc} 850n {vcc} 850.2n 0 870n 0 870.2n {vcc}
+ 1550n {vcc} 1550.2n 0 1570n 0 1570.2n {vcc} 2250n {vcc} 2250.2n 0 2270n 0 2270.2n {vcc})
* PD released at 203 ns (after an edge), 1048 ns (before an edge), 1803 ns (after), 2548 ns (before).
vpd pd 0 pwl(0 {vcc} 203n {vcc} 203.2n 0 800n 0 800.2n {vcc} 1048n {vcc} 1048.2n 0 1500n 0 1500.2n {vcc}
+ 1803n {vcc} 1803.2n 0 2200n 0 2200.2n {vcc} 2548n {vcc} 2548.2n 0)
* VPP at 0 V for the first two wakes, 5.4 V for the last two (ramped while in power-down).
vvpps vpp_src 0 pwl(0 0 1600n 0 1700n 5.4)
.include $ROOT/benches/noprog.inc

.tran 0.5n 3000n
.save v(ready) v(fp) v(vcc_half) v(votp) v(vdd)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11)
+ v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22)
+ v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)

.control
run
let vth = v(vcc_half)[0]
let pat = 2774142960
let tmax = 0
let errs = 0
let seg = 0
foreach tpd 203e-9 1048e-9 1803e-9 2548e-9
  let seg = seg + 1
  meas tran tready when v(ready)=$&vth rise=1 from=$tpd
  let tw = (tready - $tpd) * 1e9
  echo "t_wake_seg$&seg = $&tw"
  if tw gt tmax
    let tmax = tw
  end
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
meas tran fpend find v(fp) at=2999n
let fprog = floor(fpend + 0.5)
echo "t_wake_ns = $&tmax"
echo "bit_errors = $&errs"
echo "false_programs = $&fprog"
.endc
.end
