chk_sae_load: input capacitance of the eight sense latches on SAE, the load of the sequencer's SAE output
* Record bench (records/runpadswitch.toml), read into flow/rpsw_seq.sdc's load on SAE. The eight senselatch
* cells of the column share one SAE line, SN held as in a read (four high, four low), each Q loaded by 20 fF
* (one sequencer input with its wire). SAE is driven by an ideal source with 0.5 ns edges, the kit buf_2's edge
* into such a load (chk_senselatch_hold, run H1), through a zero-volt ammeter; the charge it delivers over each
* edge, gates' Miller charge included, divided by VCC is the line's capacitance. Each strobe runs twice so that
* the second one starts from the latches' settled state.
* Figures: c_sae_rise_ff, c_sae_fall_ff (charge of the second rising and falling edge over VCC, eight latches);
*          c_sae_ff, the larger of the two.
vvcc vcc 0 {vcc}
vss vss 0 0
vsaes saes 0 pwl(0 0 10n 0 10.5n {vcc} 30n {vcc} 30.5n 0 50n 0 50.5n {vcc} 70n {vcc} 70.5n 0)
vsae saes sae 0
vsnh snh 0 {vcc}
vsnl snl 0 0
xl0 vcc vss snh sae q0 senselatch
xl1 vcc vss snl sae q1 senselatch
xl2 vcc vss snh sae q2 senselatch
xl3 vcc vss snl sae q3 senselatch
xl4 vcc vss snh sae q4 senselatch
xl5 vcc vss snl sae q5 senselatch
xl6 vcc vss snh sae q6 senselatch
xl7 vcc vss snl sae q7 senselatch
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cq3 q3 0 20f
cq4 q4 0 20f
cq5 q5 0 20f
cq6 q6 0 20f
cq7 q7 0 20f

.tran 0.01n 90n 0 0.05n
.save v(vcc) v(sae) i(vsae)

.control
run
let vc = v(vcc)[0]
* charge over each edge and the 9.5 ns after it (the latches' own switching settles within it)
meas tran qr integ i(vsae) from=49.9n to=60n
meas tran qf integ i(vsae) from=69.9n to=80n
let c_sae_rise_ff = abs(qr) / vc * 1e15
let c_sae_fall_ff = abs(qf) / vc * 1e15
let c_sae_ff = c_sae_rise_ff
if c_sae_fall_ff gt c_sae_ff
  let c_sae_ff = c_sae_fall_ff
end
echo "c_sae_rise_ff = $&c_sae_rise_ff"
echo "c_sae_fall_ff = $&c_sae_fall_ff"
echo "c_sae_ff = $&c_sae_ff"
.endc
.end
