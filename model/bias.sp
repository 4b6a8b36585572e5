model/bias: bias start-up after BIAS_EN, with the load it has in the read path (block deck of the model bench)
* The bias with its BIAS_EN shifter (VCC to VDD) and the IREF gate line loaded as in readpath: eight sense
* amplifiers (each hangs its reference sink MNR and its cascode-bias sink MNB on IREF), their bit lines on the
* array's 5 fF, no cell. BIAS_EN rises at 0 (the figure's t0). IREF = drain current of the bias's own diode MN3.
* Shape of the model (model/rpsw_model.sv): zero until the kick arrives (t_on), the kick's peak i_pk, then
* settling from above, exponential with time constant tau_b through the point where the excess over the final
* value has fallen to half of the peak's excess (t_half):
*   IREF(t) = min(i_pk, i_fin + (i_pk - i_fin)/2 * exp(-(t - t_half)/tau_b)),  t >= t_on
* Figures (times from BIAS_EN rising):
*   iref_fin_ua  IREF at 600 ns (settled)            iref_pk_ua  largest IREF
*   t_on_ns      first time IREF reaches half of iref_pk
*   t_half_ns    first time after the peak that the excess IREF - i_fin falls under half of its peak value
*   tau_b_ns     (t_8th - t_half) / ln 4, t_8th the same for an eighth of the peak excess
.include corner.inc
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vss vss 0 0
vkd keep_d 0 0
vben bias_en 0 pwl(0 0 0.2n {vcc})
xls bias_en vcc vdd vss ben_d ben_db keep_d lvlshift
xb vdd vcc vss ben_d iref bias
xsa0 vdd vcc vss bl0 iref ben_d sn0 senseamp
xsa1 vdd vcc vss bl1 iref ben_d sn1 senseamp
xsa2 vdd vcc vss bl2 iref ben_d sn2 senseamp
xsa3 vdd vcc vss bl3 iref ben_d sn3 senseamp
xsa4 vdd vcc vss bl4 iref ben_d sn4 senseamp
xsa5 vdd vcc vss bl5 iref ben_d sn5 senseamp
xsa6 vdd vcc vss bl6 iref ben_d sn6 senseamp
xsa7 vdd vcc vss bl7 iref ben_d sn7 senseamp
cb0 bl0 vss 5f
cb1 bl1 vss 5f
cb2 bl2 vss 5f
cb3 bl3 vss 5f
cb4 bl4 vss 5f
cb5 bl5 vss 5f
cb6 bl6 vss 5f
cb7 bl7 vss 5f
.tran 0.1n 600n 0 0.2n
.save @m.xb.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id]
.control
set num_threads=1
run
let ib = @m.xb.xmn3.msky130_fd_pr__nfet_g5v0d10v5[id]
let tend = time[length(time) - 1]
let ifin = ib[length(ib) - 1]
let ipk = vecmax(ib)
* first time at the peak, first crossing of half the peak (vector operations: no measure that can fail)
let big = 1
let atpk = ib ge ipk
let tpk = vecmin(time * atpk + big * (1 - atpk))
let up = ib ge (ipk / 2)
let ton = vecmin(time * up + big * (1 - up))
let ex = ib - ifin
let expk = ipk - ifin
let dn2 = (time gt tpk) * (ex lt (expk / 2))
let th = vecmin(time * dn2 + big * (1 - dn2))
let dn8 = (time gt tpk) * (ex lt (expk / 8))
let t8 = vecmin(time * dn8 + big * (1 - dn8))
if ton ge tend
  echo "ERROR: the bias never started"
  quit 1
end
if t8 ge tend
  echo "ERROR: the bias did not settle within the run"
  quit 1
end
if expk le (0.05 * ifin)
  echo "ERROR: no start-up kick to parameterise"
  quit 1
end
let tau = (t8 - th) / ln(4)
let o1 = ifin * 1e6
let o2 = ipk * 1e6
let o3 = ton * 1e9
let o4 = th * 1e9
let o5 = tau * 1e9
echo "iref_fin_ua = $&o1"
echo "iref_pk_ua = $&o2"
echo "t_on_ns = $&o3"
echo "t_half_ns = $&o4"
echo "tau_b_ns = $&o5"
.endc
.end
