* esd: HBM into VPP with VDD and VCC floating (10 pF || 10 Mohm each). 100 pF charged to {hbm_kv} kV, switched
* through 1.5 kohm with a 10 ns rise (a behavioural conductance ramped from 0 to 1/1.5 kohm in 10 ns; bench
* stimulus only), 3 us. VOTP carries 4 pF. PROG_EN floats low with VCC (tied to VSS through 10 Mohm).
* Figures: vpad_max_v, vrail_max_v (VOTP), t_release_ns (G1 falls below 0.8 V, about the N1 threshold;
* 3000 if it never does), v_source_release_v (the HBM capacitor at release), c1_minus_vpp_min_v,
* vpp_minus_g1_max_v, vdd_peak_v.
.param hbm_kv=1
.include $ROOT/netlist/padswitch.spice
CHBM hv 0 100p
.ic v(hv)={hbm_kv*1000}
BSW hv vpp I=V(hv,vpp)/1500*min(time/10n,1)
CVDD vdd 0 10p
RVDD vdd 0 10Meg
CVCC vcc 0 10p
RVCC vcc 0 10Meg
RPE pe 0 10Meg
xdut vpp vdd vcc 0 votp h g1 pe kh kd vok padswitch
CL votp 0 4p
.save v(hv) v(vpp) v(votp) v(g1) v(vdd) v(h) v(xdut.xcore.c1)
.tran 0.2n 3u 0 2n
.control
set num_threads=1
run
let vpad = vecmax(v(vpp))
let vrail = vecmax(v(votp))
let c1m = vecmin(v(xdut.xcore.c1) - v(vpp))
let g1m = vecmax(v(vpp) - v(g1))
let vddp = vecmax(v(vdd))
echo "vpad_max_v = $&vpad"
echo "vrail_max_v = $&vrail"
echo "c1_minus_vpp_min_v = $&c1m"
echo "vpp_minus_g1_max_v = $&g1m"
echo "vdd_peak_v = $&vddp"
* Release of the detector: the first time after 20 ns that G1 is pulled more than 0.5 V below the pad (the
* gate no longer follows VPP); 3000 if that never happens in the 3 us run. While the detector holds, G1
* follows H and the pad, so G1 also falls below the N1 threshold (0.8 V) once the pad itself does: that
* time, with the source and pad voltages then, is printed apart as t_gate_below_vt_ns.
* First crossing found without .meas (which would fail and void the run when nothing crosses):
* the smallest time at which the condition holds, with 1 s added where it does not.
let crel = (v(vpp) - v(g1) gt 0.5) * (time gt 20n)
let trel = vecmin(time + (1 - crel))
if trel < 1
  let t_rel_ns = trel * 1e9
  let vsrc = vecmax(v(hv) * (time eq trel))
else
  let t_rel_ns = 3000
  let vsrc = v(hv)[length(v(hv)) - 1]
end
echo "t_release_ns = $&t_rel_ns"
echo "v_source_release_v = $&vsrc"
let cvt = (v(g1) lt 0.8) * (time gt 20n)
let tvt = vecmin(time + (1 - cvt))
if tvt < 1
  let t_vt_ns = tvt * 1e9
  let vsvt = vecmax(v(hv) * (time eq tvt))
  let vpvt = vecmax(v(vpp) * (time eq tvt))
else
  let t_vt_ns = 3000
  let vsvt = v(hv)[length(v(hv)) - 1]
  let vpvt = v(vpp)[length(v(vpp)) - 1]
end
echo "t_gate_below_vt_ns = $&t_vt_ns"
echo "v_source_at_gate_vt_v = $&vsvt"
echo "v_pad_at_gate_vt_v = $&vpvt"
* Data for the datasheet's ESD plot (docs/plots.py), written into the run folder as esd_wave.txt: the pad (VPP)
* and the OTP rail (VOTP) over the 3 us. Nothing below prints a figure.
set wr_singlescale
set wr_vecnames
wrdata esd_wave.txt v(vpp) v(votp)
.endc
.end
