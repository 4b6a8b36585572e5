model/read: transistor read column reading four bytes at one-cycle timing (the model bench's read-data reference)
* The circuit of model/column.sp with the array preset to 0xA55A0FF0 (bytes 0..3 = F0 0F 5A A5: a 0 and a 1 on
* every sense amplifier). 20 MHz: BIAS_EN rises at 0, WLEN[k] is high from (k + 1) x 50 ns for one cycle, SAE
* rises at the next edge, (k + 2) x 50 ns, for half a cycle, and Q is read 10 ns after SAE rises; model/tb_model.sv
* reads the same way.
* Figures: xtor_bit_errors (bits unlike the pattern), xtor_read_b0 .. xtor_read_b3 (the bytes read).
.include corner.inc
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvh h 0 5.4
vss vss 0 0
vsotp vdd votp 0
vkh keep_h 0 0
vkd keep_d 0 0
vben bias_en 0 pwl(0 0 0.2n {vcc})
vwl0 wlen0 0 pwl(0 0 50n 0 50.2n {vcc} 100n {vcc} 100.2n 0)
vwl1 wlen1 0 pwl(0 0 100n 0 100.2n {vcc} 150n {vcc} 150.2n 0)
vwl2 wlen2 0 pwl(0 0 150n 0 150.2n {vcc} 200n {vcc} 200.2n 0)
vwl3 wlen3 0 pwl(0 0 200n 0 200.2n {vcc} 250n {vcc} 250.2n 0)
vsae sae 0 pwl(0 0 100n 0 100.2n {vcc} 125n {vcc} 125.2n 0 150n 0 150.2n {vcc} 175n {vcc} 175.2n 0
+ 200n 0 200.2n {vcc} 225n {vcc} 225.2n 0 250n 0 250.2n {vcc} 275n {vcc} 275.2n 0)
vz z 0 0
xrp vdd vcc vss h keep_h keep_d bias_en wlen0 wlen1 wlen2 wlen3 sae z
+ z z z z z z z z
+ wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ q0 q1 q2 q3 q4 q5 q6 q7 readpath
xarr votp vdd vss wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 fp otp_array
+ P0=240 P1=15 P2=90 P3=165 T0=240 T1=15 T2=90 T3=165
.tran 0.1n 290n 0 0.2n
.save v(vcc) v(fp) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
.control
set num_threads=1
run
let vth = v(vcc)[0] / 2
let errs = 0
let w = 0
while w lt 4
  let tchk = 110e-9 + 50e-9 * w
  if w = 0
    let pat = 240
  end
  if w = 1
    let pat = 15
  end
  if w = 2
    let pat = 90
  end
  if w = 3
    let pat = 165
  end
  let byte = 0
  let k = 0
  while k lt 8
    let want = floor(pat / 2^k) - 2 * floor(pat / 2^(k + 1))
    meas tran qv find v(q$&k) at=$&tchk
    let got = qv gt vth
    if got ne want
      let errs = errs + 1
    end
    let byte = byte + got * 2^k
    let k = k + 1
  end
  echo "xtor_read_b$&w = $&byte"
  let w = w + 1
end
let fpend = v(fp)[length(time) - 1]
if fpend gt 0.5
  echo "ERROR: the array reports a changed cell"
  quit 1
end
echo "xtor_bit_errors = $&errs"
.endc
.end
