model/wlshift: word-line level shifter, WLEN (VCC) to WL on H (block deck of the model bench)
* One lvlshift as in readpath (VHI = H, keeper off) driving the array's 2 fF word-line load, H at 5.4 V as in the
* column deck (model/column.sp). The array reads a word line as high above VDD/2.
* Figures: t_wl_on_ns, t_wl_off_ns: WLEN crossing VCC/2 to WL crossing VDD/2, rising and falling.
.include corner.inc
.param hv = 5.4
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvh h 0 {hv}
vss vss 0 0
vkh keep_h 0 0
vwl wlen 0 pwl(0 0 10n 0 10.2n {vcc} 60n {vcc} 60.2n 0)
xls wlen vcc h vss wl wlb keep_h lvlshift
cwl wl vss 2f
.tran 0.01n 120n
.control
set num_threads=1
run
let vc = v(vcc)[0]
let vd = v(vdd)[0]
let big = 1
let a = (time gt 5e-9) * (time lt 55e-9) * (v(wlen) ge (vc / 2))
let b = (time gt 5e-9) * (time lt 55e-9) * (v(wl) ge (vd / 2))
let c = (time gt 55e-9) * (v(wlen) le (vc / 2))
let d = (time gt 55e-9) * (v(wl) le (vd / 2))
let ta = vecmin(time * a + big * (1 - a))
let tb = vecmin(time * b + big * (1 - b))
let tc = vecmin(time * c + big * (1 - c))
let td = vecmin(time * d + big * (1 - d))
if tb ge 55e-9
  echo "ERROR: the word line did not rise"
  quit 1
end
if td ge 120e-9
  echo "ERROR: the word line did not fall"
  quit 1
end
let o1 = (tb - ta) * 1e9
let o2 = (td - tc) * 1e9
echo "t_wl_on_ns = $&o1"
echo "t_wl_off_ns = $&o2"
.endc
.end
