model/column: transistor read column from bias enable to resolved sense nodes (the model bench's reference)
* readpath (bias, BIAS_EN and word-line shifters, eight sense amplifiers with latches and program drivers) with
* the array's bench model, as benches/column_mc.sp: VOTP = VDD, H = 5.4 V, keepers off, no programming, no strobe.
* Stimulus (the same in model/tb_model.sv): BIAS_EN rises at 0; WLEN0 rises at twl = 50 ns, one 20 MHz cycle
* later, as a sequencer that waits one cycle would raise the first word line. Byte 0 holds 0x5A: four programmed
* and four blank cells. At 50 ns the bias is still settling from its start-up kick (its reference is about 1.7 x
* its final value), so the figure holds the bias start-up, the cascode bias coming up, and the slewing of SN by
* the difference of cell and reference currents. (With the word line at 0 the bit lines would first be charged
* by the cells while the cascodes are still off, a state the sequencer never makes.)
* Resolved: a blank cell's SN (bit 0) above 0.8 VCC, a programmed cell's SN (bit 1) below 0.2 VCC, for good: the
* time of a node is the last time in 0..300 ns that it was on the wrong side of its level; a node still on the
* wrong side at 300 ns counts as 300 ns, a lower bound of its time, and is counted in unresolved_nodes.
* Figures: t_settle_ns (the slowest of the eight), t_blank_ns and t_prog_ns (slowest of each kind),
* unresolved_nodes.
.include corner.inc
.param twl = 50n
.param P0 = 90
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvh h 0 5.4
vss vss 0 0
vsotp vdd votp 0
vkh keep_h 0 0
vkd keep_d 0 0
vben bias_en 0 pwl(0 0 0.2n {vcc})
vwl0 wlen0 0 pwl(0 0 {twl} 0 {twl + 0.2n} {vcc})
vz wlz 0 0
xrp vdd vcc vss h keep_h keep_d bias_en wlen0 wlz wlz wlz wlz wlz
+ wlz wlz wlz wlz wlz wlz wlz wlz
+ wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ q0 q1 q2 q3 q4 q5 q6 q7 readpath
xarr votp vdd vss wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 fp otp_array
+ P0={P0} P1=0 P2=0 P3=0 T0={P0} T1=0 T2=0 T3=0
.tran 0.1n 300n 0 0.2n
.save v(vcc) v(fp) v(xrp.xcol.sn0) v(xrp.xcol.sn1) v(xrp.xcol.sn2) v(xrp.xcol.sn3)
+ v(xrp.xcol.sn4) v(xrp.xcol.sn5) v(xrp.xcol.sn6) v(xrp.xcol.sn7)
.control
set num_threads=1
run
let vc = v(vcc)[0]
let pat = 90
let tb = 0
let tp = 0
let unres = 0
let k = 0
while k lt 8
  let sn = v(xrp.xcol.sn$&k)
  let want = floor(pat / 2^k) - 2 * floor(pat / 2^(k + 1))
  if want = 1
    let wrong = sn gt (0.2 * vc)
  else
    let wrong = sn lt (0.8 * vc)
  end
  let last = wrong[length(wrong) - 1]
  if last = 1
    let unres = unres + 1
  end
  let tx = vecmax(time * wrong)
  if want = 1
    if tx gt tp
      let tp = tx
    end
  else
    if tx gt tb
      let tb = tx
    end
  end
  let k = k + 1
end
let fpend = v(fp)[length(time) - 1]
if fpend gt 0.5
  echo "ERROR: the array reports a changed cell"
  quit 1
end
let ts = tb
if tp gt tb
  let ts = tp
end
let o1 = ts * 1e9
let o2 = tb * 1e9
let o3 = tp * 1e9
echo "t_settle_ns = $&o1"
echo "t_blank_ns = $&o2"
echo "t_prog_ns = $&o3"
echo "unresolved_nodes = $&unres"
.endc
.end
