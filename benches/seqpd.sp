seqpd: the sequencer's own current in power-down, clock running (DR11)
* The routed sequencer alone (its gate-level netlist on the kit's cell SPICE at the bench's corner) on VCC through
* a zero-volt ammeter, every input through the kit's buffer on a supply of its own at VCC's level (RC12), every
* output loaded as in the sequencer's constraints (20 fF; SAE 64 fF, flow/rpsw_seq.sdc). A reset with PD high over
* the clock's first high phase (every clock gate starts defined), the clock held low to 1 us while the leakage
* settles, then power-down with the 20 MHz clock running: the clock gate must hold every register still. The
* sequencer's mean VCC current over the 10 whole clock periods from 1.05 to 1.55 us is i_seq_ua; its budget in the
* architecture's power-down sum is 3.6 uA. Q is held low (the sense latches hold their last bits in power-down); VDD_OK is high (VDD up).
.include $ROOT/build/flow/rpsw_seq_gl.spice

vvcc vcc 0 {vcc}
vvccd vccd 0 {vcc}
vss vss 0 0
vseq vcc vcc_seq 0

* the clock: one period from 0, then from 1 us on (two sources in series)
vclk1 clk clk2 pulse(0 {vcc} 0 0.2n 0.2n 24.8n 50n 1)
vclk2 clk2 0 pulse(0 {vcc} 1000n 0.2n 0.2n 24.8n 50n)
vrst rst_n 0 pwl(0 0 40n 0 40.2n {vcc})
vpd pd 0 {vcc}
vlo lo 0 0
vok ok 0 {vcc}

* input drivers: kit buf_2 (A VGND VNB VPB VPWR X) on vccd
xdclk clk vss vss vccd vccd clk_m sky130_fd_sc_hd__buf_2
xdrst rst_n vss vss vccd vccd rst_n_m sky130_fd_sc_hd__buf_2
xdpd pd vss vss vccd vccd pd_m sky130_fd_sc_hd__buf_2
xdlo lo vss vss vccd vccd lo_m sky130_fd_sc_hd__buf_2
xdok ok vss vss vccd vccd ok_m sky130_fd_sc_hd__buf_2

xseq vcc_seq vss clk_m rst_n_m pd_m ok_m lo_m lo_m lo_m lo_m lo_m lo_m lo_m lo_m lo_m lo_m lo_m lo_m
+ lo_m lo_m lo_m lo_m lo_m lo_m lo_m lo_m
+ bias_en wlen0 wlen1 wlen2 wlen3 sae pgm0 pgm1 pgm2 pgm3 pgm4 pgm5 pgm6 pgm7 prog_en ready
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ rpsw_seq

* output loads
cbe bias_en 0 20f
cw0 wlen0 0 20f
cw1 wlen1 0 20f
cw2 wlen2 0 20f
cw3 wlen3 0 20f
csae sae 0 64f
cp0 pgm0 0 20f
cp1 pgm1 0 20f
cp2 pgm2 0 20f
cp3 pgm3 0 20f
cp4 pgm4 0 20f
cp5 pgm5 0 20f
cp6 pgm6 0 20f
cp7 pgm7 0 20f
cpe prog_en 0 20f
crdy ready 0 20f
ct0 trim0 0 20f
ct1 trim1 0 20f
ct2 trim2 0 20f
ct3 trim3 0 20f
ct4 trim4 0 20f
ct5 trim5 0 20f
ct6 trim6 0 20f
ct7 trim7 0 20f
ct8 trim8 0 20f
ct9 trim9 0 20f
ct10 trim10 0 20f
ct11 trim11 0 20f
ct12 trim12 0 20f
ct13 trim13 0 20f
ct14 trim14 0 20f
ct15 trim15 0 20f
ct16 trim16 0 20f
ct17 trim17 0 20f
ct18 trim18 0 20f
ct19 trim19 0 20f
ct20 trim20 0 20f
ct21 trim21 0 20f
ct22 trim22 0 20f
ct23 trim23 0 20f
ct24 trim24 0 20f
ct25 trim25 0 20f
ct26 trim26 0 20f
ct27 trim27 0 20f
ct28 trim28 0 20f
ct29 trim29 0 20f
ct30 trim30 0 20f
ct31 trim31 0 20f

* Gear integration: the mean over the window holds the clock edges' charge, which the trapezoidal rule with
* its largest steps between edges undercounts (seqpd at ss: 0.898 uA against 0.991 uA with Gear and 0.992 uA with
* the trapezoidal rule at a 1 ns largest step; at tt 0.127, 0.140 and 0.137 uA; design run T2).
.options method=gear
.tran 1n 1550n 0 20n
.save i(vseq)

.control
run
meas tran iseq avg i(vseq) from=1050n to=1550n
let i_seq_ua = abs(iseq) * 1e6
echo "i_seq_ua = $&i_seq_ua"
.endc
.end
