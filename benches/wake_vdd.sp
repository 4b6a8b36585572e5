wake_vdd: a wake with PD low while VDD ramps up, whole macro
* VCC is up from the start; RST_N is released after the clock's first period and PD is low throughout, so the
* sequencer wants to read at once. VDD is 0 V and ramps to the corner's vdd in tramp from 100 ns (param tramp:
* 1 us or 1 ms), with VPP at VDD (an input at rest). Until VDD is above the supply keeper's release, KEEP_D holds
* the VDD-domain shifters (BIAS_EN, PGM, PROG_EN) low and KEEP_H the word lines, and the keeper's VDD_OK holds the
* sequencer's read: READY must never rise with a TRIM that differs from the array, and no cell may change.
* Pattern 0xA55A0FF0, as in wake.
* Runs (ngspice cannot run the sequencer's co-simulation twice in one process; benches/wake_vdd_post.sh, the post
* script, makes the second and the third):
* - 1 us ramp: the deck's own run holds the clock after its first period, goes to the end of the ramp and finds
*   when VDD_OK rises (tok) and at which VDD; the post script runs it again with the clock from tok - 1 us on
*   (from 50 ns when that is earlier) to tok + 3 us.
* - 1 ms ramp: the deck's own run is a wake at the corner's vdd (VDD held, the clock from 50 ns, 2 us). The post
*   script ramps the drawn pad-switch core alone (its keeper; no sequencer, so no co-simulation) in 1 ms to find
*   the VDD where VDD_OK rises, then runs the deck with VDD held 10 mV above it, the clock from 50 ns, 2 us. On a
*   1 ms ramp the read after VDD_OK runs while VDD moves by 1.5 mV, so it is this read; before it the sequencer,
*   with VDD_OK low, holds its read and its clock gate closed whatever the clock does (the logic bench's case 8,
*   in every cycle). With VPP at VDD no cell can program during the ramp (the rail is at most VDD, under 4 V).
* Measured at tt: clocked, the macro costs 9.7 s of CPU a microsecond (a clocked 1 ms ramp: about 2.7 hours), a
* clock source's breakpoints alone 3.7 s, and a whole 10 us ramp with the clock held 7 s; and the co-simulation
* stops with a time reversal when VDD_OK crosses on a slow ramp (steps of tens to hundreds of ns there; seen at
* tt, ss and ff, with the clock held too), which the 1 ms runs above do not have.
* Figures (the post script prints the judged ones):
*   ready_bad_bits   the most TRIM bits that differ from the pattern at any time point with READY high, over the
*                    runs (0: READY only ever beside the array's contents)
*   bit_errors       bits that differ from the pattern at the end of the last run (the read after the release)
*   ready_end        READY then (1: high)
*   false_programs   cells whose state changed (array model), over the runs
*   vdd_ok_v         VDD when VDD_OK first rose (the keeper's release as the sequencer sees it)
*   t_ready_ns       VDD_OK's rise (the start, where VDD is held) to READY in the last run
.param P0=240 P1=15 P2=90 P3=165
.param T0=240 T1=15 T2=90 T3=165
.param ILO=1u
.param tramp=1e-6
.csparam tramp={tramp}
.csparam phase={phase}
.csparam vddv={vdd}
.csparam vholdv={vh}
.include $ROOT/netlist/rpsw_seq_cosim.spice
.include $ROOT/benches/macro.inc

* 20 MHz clock, high from 2.5 to 27.5 ns, 52.5 to 77.5 ns, ... (low at 0, so that the input bridges read a level
* at the operating point): its first period (vclk1), then from tck on (vclk2; two sources in series); reset over
* the first period. The post script's runs set phase, tck, tend and vhold (see above).
.param phase=1 tck=1 tend=0 vhold=0
.param slow={tramp > 1e-5 ? 1 : 0}
.param vh={phase > 1 ? vhold : slow > 0 ? vdd : 0}
.param tk={phase > 1 ? tck : slow > 0 ? 50n : 1}
.param te={phase > 1 ? tend : slow > 0 ? 2u : 100n + tramp + 1.5u}
vclk1 clk clk2 pulse(0 {vcc} 2.5n 0.2n 0.2n 24.8n 50n 1)
vclk2 clk2 0 pulse(0 {vcc} {tk + 2.5n} 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 40n 0 40.2n {vcc})
vpd pd 0 0
* VPP at VDD (a 0 V source from VDD to the macro's VPP source node)
vvpps vpp_src vdd 0
.include $ROOT/benches/noprog.inc

.tran 0.5n {te} 0 {vh > 0 ? 0.5n : tramp / 2000}
.save v(ready) v(fp) v(vcc_half) v(vdd) v(xdut.vdd_ok)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11)
+ v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22)
+ v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)

.control
* VDD: 0 V to 100 ns, then the ramp to the corner's vdd (the macro harness holds VDD at {vdd} otherwise); or
* held at vh (the runs of the 1 ms ramp)
let t1 = 100e-9
let t2 = 100e-9 + tramp
if vholdv > 0
  alter @vvdd[pwl] = [ 0 $&vholdv 1 $&vholdv ]
else
  alter @vvdd[pwl] = [ 0 0 $&t1 0 $&t2 $&vddv ]
end
run
let vth = v(vcc_half)[0]
let nlast = length(time) - 1
let fprog = floor(v(fp)[nlast] + 0.5)
let pat = 2774142960
let rdy = v(ready) gt vth
let nw = 0 * time
let k = 0
while k lt 32
  let want = floor(pat / 2^k) - 2 * floor(pat / 2^(k + 1))
  let got = v(trim$&k) gt vth
  let nw = nw + abs(got - want)
  let k = k + 1
end
let bad = vecmax(nw * rdy)
let errs = nw[nlast]
let rend = rdy[nlast]
if vholdv > 0
  let tok = 0
else
  meas tran tok when v(xdut.vdd_ok)=$&vth rise=1
  meas tran vok find v(vdd) at=$&tok
  echo "vdd_ok_v = $&vok"
end
let tokns = tok * 1e9
echo "tok_ns = $&tokns"
echo "run_ready_bad_bits = $&bad"
echo "run_bit_errors = $&errs"
echo "run_ready_end = $&rend"
echo "run_false_programs = $&fprog"
if rend gt 0.5
  meas tran trdy when v(ready)=$&vth rise=1
  let trns = (trdy - tok) * 1e9
  echo "run_t_ready_ns = $&trns"
end
.endc
.end
