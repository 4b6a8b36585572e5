* Unselected-cell stress of the program inhibit (RC1), a second .control block run after the bench's own (not
* product). The bench saves v(votp), v(wl0..3), v(bl0..7), v(xdut.prog_en) and v(vcc_half), and sets the vector
* pat to the word it programs (byte k = WLk; a 0 bit of a byte is an unselected cell under that byte's word line).
* Blank cells on the odd bit lines read at the bench's ILO (a blank cell's low end), on the even ones at 1 uA.
* Prints the largest VOTP - BL on an unselected cell while its word line is at 4 V or more in program mode
* (PROG_EN high: a read raises the word line to H too, with the sense amplifier holding BL), over all
* (unsel_vmax_v) and apart for the low-end (unsel_vmax_lo_v) and the 1 uA blank cells (unsel_vmax_1u_v).
.control
let pmode = v(xdut.prog_en) gt v(vcc_half)[0]
let ulo = 0
let u1u = 0
let k = 0
while k lt 4
  let byte = floor(pat / 2^(8 * k)) - 256 * floor(pat / 2^(8 * k + 8))
  let i = 0
  while i lt 8
    let bit = floor(byte / 2^i) - 2 * floor(byte / 2^(i + 1))
    let odd = i - 2 * floor(i / 2)
    if bit lt 0.5
      let st = vecmax((v(votp) - v(bl$&i)) * (v(wl$&k) ge 4) * pmode)
      if odd gt 0.5
        if st gt ulo
          let ulo = st
        end
      else
        if st gt u1u
          let u1u = st
        end
      end
    end
    let i = i + 1
  end
  let k = k + 1
end
let umax = ulo * (ulo ge u1u) + u1u * (u1u gt ulo)
echo "unsel_vmax_v = $&umax"
echo "unsel_vmax_lo_v = $&ulo"
echo "unsel_vmax_1u_v = $&u1u"
.endc
