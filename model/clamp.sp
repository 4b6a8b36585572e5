model/clamp: the ESD clamp's leakage from VPP with VDD powered (block deck of the model bench)
* esdclamp with VDD on and its well H = max(VPP, VDD) from an ideal source (the well selector's job); VPP rises
* slowly to 4.4 V (0..10 us), holds, rises to 5.4 V (20..25 us) and holds: the detector stays off, the current is
* N1's leakage (its three devices' drain currents, as benches/ramp.sp reads them).
* Figures: i_cl54_na, i_cl44_na: N1's drain current at the end of each hold (VPP 5.4 V and 4.4 V).
.include corner.inc
vvdd vdd 0 {vdd}
vss vss 0 0
vvpp vpp 0 pwl(0 0 10u 4.4 20u 4.4 25u 5.4 40u 5.4)
bh h 0 v = max(v(vpp), v(vdd))
xcl vpp h vdd vss g1 esdclamp
.tran 10n 40u 0 50n
.save v(vpp) @m.xcl.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcl.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xcl.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]
.control
set num_threads=1
run
let icl = @m.xcl.xn1a.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xcl.xn1b.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xcl.xn1c.msky130_fd_pr__nfet_g5v0d10v5[id]
meas tran i44 find icl at=19.9u
meas tran i54 find icl at=39.9u
let o1 = i54 * 1e9
let o2 = i44 * 1e9
echo "i_cl54_na = $&o1"
echo "i_cl44_na = $&o2"
.endc
.end
