* Thin-oxide span of the whole macro (RC2, RC10; architecture, corrections 4 and 5), a second .control block run
* after the bench's own (not product), included by wake, prog and writeread: one figure over the same devices in
* the three decks. Prints thin_vmax_v, the largest voltage that any thin-oxide (01v8) device of the macro sees
* between any two of its terminals at any time point of the run.
* The macro's own cells hold no thin-oxide device: the sense latch and the level shifters' input stages, the
* circuits on the core supply, are 5 V devices, as the architecture asks wherever a node can see more than 1.98 V
* (at VCC = 1.98 V a switching thin node overshoots its rails by its own edges: docs/failures.md, the thin-oxide
* rule's fourth attempt). The thin devices left are the sequencer's cells (the kit's cells on VCC; in these decks its RTL
* through d_cosim): each of its pins is the gate (an input) or the drain (an output) of a thin device whose other
* terminals are VCC and VSS, so the figure takes, at every time point, the spread of {pin, VCC, VSS} for each pin
* that the macro's own circuits drive or load, and VCC itself:
*   inputs driven by the sense latches: Q0..Q7
*   outputs into the read path and the pad switch: BIAS_EN, WLEN0..3, SAE, PGM0..7, PROG_EN (driven by the
*   d_cosim bridges here, so ideal; the coupling back from the 5 V devices that they drive was read in a design
*   deck of the shifter with the kit's buf_2 driving IN, at most 1.2 mV: docs/failures.md)
* The chip's own inputs (CLK, RST_N, PD, PROG, PA, PDIN, PWE) come from the bench's buffers, the chip's core
* logic, and reach only the sequencer's input bridges: no device of the macro drives or loads them.
.save v(vcc) v(xdut.q0) v(xdut.q1) v(xdut.q2) v(xdut.q3) v(xdut.q4) v(xdut.q5) v(xdut.q6) v(xdut.q7)
.save v(xdut.bias_en) v(xdut.wlen0) v(xdut.wlen1) v(xdut.wlen2) v(xdut.wlen3) v(xdut.sae)
.save v(xdut.pgm0) v(xdut.pgm1) v(xdut.pgm2) v(xdut.pgm3) v(xdut.pgm4) v(xdut.pgm5) v(xdut.pgm6) v(xdut.pgm7)
.save v(xdut.prog_en)
.control
* hi, lo: the highest and lowest of VCC and VSS (0) at each time point; each pin widens them, and the spread
* hi - lo at any time point bounds every terminal pair of the cells on it
let thin_sp = v(vcc) * (v(vcc) ge 0)
foreach pin q0 q1 q2 q3 q4 q5 q6 q7 bias_en wlen0 wlen1 wlen2 wlen3 sae pgm0 pgm1 pgm2 pgm3 pgm4 pgm5 pgm6 pgm7 prog_en
  let thin_x = v(xdut.$pin)
  let thin_hi = v(vcc) * (v(vcc) ge thin_x) + thin_x * (thin_x gt v(vcc))
  let thin_lo = thin_x * (thin_x lt 0)
  let thin_d = thin_hi - thin_lo
  let thin_sp = thin_sp * (thin_sp ge thin_d) + thin_d * (thin_d gt thin_sp)
end
let thin_v = vecmax(thin_sp)
echo "thin_vmax_v = $&thin_v"
.endc
