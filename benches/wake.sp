wake: power-down released to 32 bits latched and correct, whole macro
* Four wakes from a reset, power-down released at the two extreme clock phases (just after a rising edge: the
* longest wait; just before one: the shortest bias time before the first strobe), with VPP at 0 V and at 5.4 V
* (the word-line shifters then switch 5.4 V from the core supply). Preset pattern 0xA55A0FF0: a 0 and a 1 on every
* sense amplifier. Prints the largest wake time and the bit errors summed over the four wakes, and over the 16
* strobes of the four wakes (DR1, DR2, DR13): the lowest SN of a blank bit and the highest of a programmed bit at
* the strobe (1 ns before SAE rises), the highest SN at any time, the smallest sense margin (|Iref - Icell| of
* that amplifier, as a percent of the 10 uA programmed cell current, negative on the wrong side), the slowest
* word-line rise (VDD/2) to the last time SN was on the wrong side of VCC/2, and the slowest time from PD falling
* to the reference current of amplifier 0 reaching 90% of its value at READY. The thin-oxide figure thin_vmax_v
* comes from benches/thin.inc, which prog and writeread include too.
.param P0=240 P1=15 P2=90 P3=165
.param T0=240 T1=15 T2=90 T3=165
.param ILO=1u
.include $ROOT/netlist/rpsw_seq_cosim.spice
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
.save v(ready) v(fp) v(vcc_half) v(votp) v(vdd) v(xdut.sae) v(wl0) v(wl1) v(wl2) v(wl3) v(pd) v(xdut.bias_en)
+ v(xdut.xrp.xcol.sn0) v(xdut.xrp.xcol.sn1) v(xdut.xrp.xcol.sn2) v(xdut.xrp.xcol.sn3)
+ v(xdut.xrp.xcol.sn4) v(xdut.xrp.xcol.sn5) v(xdut.xrp.xcol.sn6) v(xdut.xrp.xcol.sn7)
+ v(vcc)
+ i(vb0) i(vb1) i(vb2) i(vb3) i(vb4) i(vb5) i(vb6) i(vb7)
+ @m.xdut.xrp.xcol.xsa0.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xrp.xcol.xsa1.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xrp.xcol.xsa2.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xrp.xcol.xsa3.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xrp.xcol.xsa4.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xrp.xcol.xsa5.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xdut.xrp.xcol.xsa6.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xrp.xcol.xsa7.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11)
+ v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22)
+ v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)

.control
run
let vth = v(vcc_half)[0]
let wth = v(vdd)[0] / 2
let pat = 2774142960
let tmax = 0
let errs = 0
let seg = 0
let snhmin = 100
let snlmax = -100
let mmin = 1000
let twsmax = 0
let b90max = 0
let ir0 = @m.xdut.xrp.xcol.xsa0.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir1 = @m.xdut.xrp.xcol.xsa1.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir2 = @m.xdut.xrp.xcol.xsa2.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir3 = @m.xdut.xrp.xcol.xsa3.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir4 = @m.xdut.xrp.xcol.xsa4.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir5 = @m.xdut.xrp.xcol.xsa5.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir6 = @m.xdut.xrp.xcol.xsa6.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let ir7 = @m.xdut.xrp.xcol.xsa7.xmnr.msky130_fd_pr__nfet_g5v0d10v5[id]
let snall = v(xdut.xrp.xcol.sn0)
let snall = snall * (snall ge v(xdut.xrp.xcol.sn1)) + v(xdut.xrp.xcol.sn1) * (snall lt v(xdut.xrp.xcol.sn1))
let snall = snall * (snall ge v(xdut.xrp.xcol.sn2)) + v(xdut.xrp.xcol.sn2) * (snall lt v(xdut.xrp.xcol.sn2))
let snall = snall * (snall ge v(xdut.xrp.xcol.sn3)) + v(xdut.xrp.xcol.sn3) * (snall lt v(xdut.xrp.xcol.sn3))
let snall = snall * (snall ge v(xdut.xrp.xcol.sn4)) + v(xdut.xrp.xcol.sn4) * (snall lt v(xdut.xrp.xcol.sn4))
let snall = snall * (snall ge v(xdut.xrp.xcol.sn5)) + v(xdut.xrp.xcol.sn5) * (snall lt v(xdut.xrp.xcol.sn5))
let snall = snall * (snall ge v(xdut.xrp.xcol.sn6)) + v(xdut.xrp.xcol.sn6) * (snall lt v(xdut.xrp.xcol.sn6))
let snall = snall * (snall ge v(xdut.xrp.xcol.sn7)) + v(xdut.xrp.xcol.sn7) * (snall lt v(xdut.xrp.xcol.sn7))
let snmax = vecmax(snall)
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
* bias: PD falling to 90% of amplifier 0's reference current at READY
  let tfin = tready - 1e-9
  meas tran irfin find ir0 at=$&tfin
  let ir90 = 0.9 * irfin
  meas tran tb90 when ir0=$&ir90 rise=1 from=$tpd
  let b90 = (tb90 - $tpd) * 1e9
  if b90 gt b90max
    let b90max = b90
  end
* the four strobes of this wake: SAE rising edges 1..4 after PD falls
  let w = 0
  while w lt 4
    let nrise = w + 1
    meas tran tstr when v(xdut.sae)=$&vth rise=$&nrise from=$tpd
    let tpre = tstr - 1e-9
    let twl0 = tstr - 60e-9
    meas tran twl when v(wl$&w)=$&wth rise=1 from=$&twl0
    let byte = floor(pat / 2^(8 * w)) - 256 * floor(pat / 2^(8 * w + 8))
    let k = 0
    while k lt 8
      let want = floor(byte / 2^k) - 2 * floor(byte / 2^(k + 1))
      meas tran snv find v(xdut.xrp.xcol.sn$&k) at=$&tpre
      meas tran icell find i(vb$&k) at=$&tpre
      meas tran iref find ir$&k at=$&tpre
      let mg = 100 * abs(iref - icell) / 10e-6
      if want = 1
        if snv gt snlmax
          let snlmax = snv
        end
        if icell lt iref
          let mg = -mg
        end
        let wrong = v(xdut.xrp.xcol.sn$&k) gt vth
      else
        if snv lt snhmin
          let snhmin = snv
        end
        if icell gt iref
          let mg = -mg
        end
        let wrong = v(xdut.xrp.xcol.sn$&k) lt vth
      end
      if mg lt mmin
        let mmin = mg
      end
      let tx = vecmax(time * wrong * (time ge twl) * (time le tpre))
      if tx gt twl
        let dt = (tx - twl) * 1e9
        if dt gt twsmax
          let twsmax = dt
        end
      end
      let k = k + 1
    end
    let w = w + 1
  end
end
meas tran fpend find v(fp) at=2999n
let fprog = floor(fpend + 0.5)
echo "t_wake_ns = $&tmax"
echo "bit_errors = $&errs"
echo "false_programs = $&fprog"
echo "sn_high_min_v = $&snhmin"
echo "sn_low_max_v = $&snlmax"
echo "sn_max_v = $&snmax"
echo "margin_min_pct = $&mmin"
echo "t_wl_sn_max_ns = $&twsmax"
echo "bias_90_ns = $&b90max"
* Data for the datasheet's wake-up plot (docs/plots.py), written into the run folder as wake_wave.txt: the first
* wake (PD falls at 203 ns, VPP 0 V, the longest wait), 150 to 750 ns; PD, BIAS_EN, amplifier 0's reference
* current, the four word lines, SAE, SN0 and SN4 (bit 0 and bit 4 of each byte: one blank and one programmed
* at every strobe) and READY. Nothing below prints a figure.
let nw = length(time)
let i1 = nw * mean(time lt 150n)
let i2 = nw * mean(time le 750n) - 1
let w_t = time[i1,i2]
let w_pd = v(pd)[i1,i2]
let w_bias_en = v(xdut.bias_en)[i1,i2]
let w_iref0 = ir0[i1,i2]
let w_wl0 = v(wl0)[i1,i2]
let w_wl1 = v(wl1)[i1,i2]
let w_wl2 = v(wl2)[i1,i2]
let w_wl3 = v(wl3)[i1,i2]
let w_sae = v(xdut.sae)[i1,i2]
let w_sn0 = v(xdut.xrp.xcol.sn0)[i1,i2]
let w_sn4 = v(xdut.xrp.xcol.sn4)[i1,i2]
let w_ready = v(ready)[i1,i2]
setscale w_t
set wr_singlescale
set wr_vecnames
wrdata wake_wave.txt w_pd w_bias_en w_iref0 w_wl0 w_wl1 w_wl2 w_wl3 w_sae w_sn0 w_sn4 w_ready
.endc
.include $ROOT/benches/thin.inc
.end
