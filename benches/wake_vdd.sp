wake_vdd: a wake with PD low while VDD ramps up, whole macro
* VCC is up from the start; RST_N is released after the clock's first period and PD is low throughout, so the
* sequencer wants to read at once. VDD is 0 V and ramps to the corner's vdd in tramp (param tramp: 1 us or 1 ms),
* with VPP at VDD (an input at rest). Until VDD is above the supply keeper's release, KEEP_D holds the VDD-domain
* shifters (BIAS_EN, PGM, PROG_EN) low and KEEP_H the word lines, and the keeper's VDD_OK holds the sequencer's
* read: READY must never rise with a TRIM that differs from the array, and no cell may change.
* Pattern 0xA55A0FF0, as in wake.
* Runs (benches/wake_vdd_post.sh, the post script, makes the second and the third):
* 1. the deck's own run: 10 ns only, so that the sign-off writes the whole deck (run.sp) for the third run (the
*    wake at a held VDD is run 3; `wake` runs the macro at the corner's vdd);
* 2. the drawn pad-switch core alone (its keeper; no sequencer) on the ramp: VDD 0 to 3.6 V in tramp x 3.6 / vdd,
*    VPP at VDD, VCC up; it gives the VDD where VDD_OK first rises (on a 1 us ramp after the ramp's end, once NB
*    has pulled VB down; on a 1 ms ramp at the keeper's release);
* 3. the deck again with VDD held at that VDD plus 10 mV (at most the corner's vdd), the clock from 50 ns, 2 us:
*    the read that the sequencer makes once VDD_OK rises, at the VDD where it rises (on a 1 ms ramp VDD moves by
*    1.5 mV during it).
* Before VDD_OK rises the sequencer holds its read and its clock gate closed whatever the clock does (the logic
* bench's case 8, in every cycle), and with VPP at VDD no cell can program (the rail is at most VDD, under 4 V).
* Why not the macro on the ramp itself: clocked, the macro costs 9.7 s of CPU a microsecond at tt (a 1 ms ramp:
* about 2.7 hours), and the sequencer's co-simulation stops with a time reversal when VDD_OK switches inside the
* deck (seen on 1 us and 1 ms ramps at every corner, with the clock held and running, at steps from 0.5 to 500 ns).
* Figures (the post script prints the judged ones):
*   ready_bad_bits   the most TRIM bits that differ from the pattern at any time point of run 3 with READY high
*                    (0: READY only ever beside the array's contents)
*   bit_errors       bits that differ from the pattern at the end of run 3
*   ready_end        READY then (1: high)
*   false_programs   cells whose state changed (array model) in run 3
*   vdd_ok_v         VDD when VDD_OK first rose on the ramp (run 2); vdd_held_v the VDD of run 3
*   t_ready_ns       the start of run 3 to READY
.param P0=240 P1=15 P2=90 P3=165
.param T0=240 T1=15 T2=90 T3=165
.param ILO=1u
.param tramp=1e-6
* tramp sets the ramp of the post script's run 2 (it reads it from run.sp); the deck itself holds VDD
.csparam tramp_s={tramp}
.csparam vholdv={vh}
.include $ROOT/netlist/rpsw_seq_cosim.spice
.include $ROOT/benches/macro.inc

* 20 MHz clock, high from 2.5 to 27.5 ns, 52.5 to 77.5 ns, ... (low at 0, so that the input bridges read a level
* at the operating point), from two sources in series (vclk1 its first period, vclk2 the rest); reset over the
* first period. The post script's third run sets phase and vhold (see above).
.param phase=1 vhold=0
.param vh={phase > 1 ? vhold : vdd}
.param tk=50n
.param te={phase > 1 ? 2u : 10n}
vclk1 clk clk2 pulse(0 {vcc} 2.5n 0.2n 0.2n 24.8n 50n 1)
vclk2 clk2 0 pulse(0 {vcc} {tk + 2.5n} 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 40n 0 40.2n {vcc})
vpd pd 0 0
* VPP at VDD (a 0 V source from VDD to the macro's VPP source node)
vvpps vpp_src vdd 0
.include $ROOT/benches/noprog.inc

.tran 0.5n {te} 0 0.5n
.save v(ready) v(fp) v(vcc_half) v(vdd) v(xdut.vdd_ok)
+ v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(trim5) v(trim6) v(trim7) v(trim8) v(trim9) v(trim10) v(trim11)
+ v(trim12) v(trim13) v(trim14) v(trim15) v(trim16) v(trim17) v(trim18) v(trim19) v(trim20) v(trim21) v(trim22)
+ v(trim23) v(trim24) v(trim25) v(trim26) v(trim27) v(trim28) v(trim29) v(trim30) v(trim31)

.control
* VDD held at vh (the macro harness holds it at {vdd} otherwise)
alter @vvdd[pwl] = [ 0 $&vholdv 1 $&vholdv ]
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
echo "run_ready_bad_bits = $&bad"
echo "run_bit_errors = $&errs"
echo "run_ready_end = $&rend"
echo "run_false_programs = $&fprog"
if rend gt 0.5
  meas tran trdy when v(ready)=$&vth rise=1
  let trns = trdy * 1e9
  echo "run_t_ready_ns = $&trns"
end
.endc
.end
