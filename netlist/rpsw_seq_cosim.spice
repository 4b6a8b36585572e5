* rpsw_seq_cosim: the runpadswitch sequencer (rtl/rpsw_seq.sv) in ngspice, run by Icarus through d_cosim.
* Bench and co-simulation wrapper only (behavioural XSPICE bridges): the product sequencer is the RTL, and
* its gate-level netlist with the kit's cell SPICE stands in where the supply current counts (DR11).
* Build the model first, from the project root:
*   iverilog -g2012 -s rpsw_seq -o build/rtl/rpsw_seq.vvp rtl/rpsw_cg.sv rtl/rpsw_seq.sv
* $ROOT below is replaced by the project root when signoff inlines this file into a bench.
* Levels: inputs are read against vcc/2 (parameter vcc, the core supply of the corner), outputs drive
* 0 or vcc. The bridges do not follow the VCC node: VCC and VSS are ports for the netlist's sake only and
* draw nothing but a 1 Gohm keeper; a supply ramp (DR6) needs the gate-level netlist. Each Q input carries 20 fF
* (below).
* d_cosim ports: every input, then every output, in the Verilog declaration order, vectors MSB first.
* Delays (all explicit): input bridge 100 ps, d_cosim output 100 ps, output bridge edges 0.2 ns.
* Ports:
*   VCC VSS            core supply (reference only)
*   CLK RST_N PD PROG  clock (20 MHz), asynchronous reset (low), power-down, program mode request
*   VDD_OK             VDD above the supply keeper's release (from the pad switch, core domain)
*   PA0 PA1            byte to program; PDIN0..7 bits to program; PWE program pulse (sampled on CLK rising)
*   Q0..Q7             sense latch outputs, staged half a cycle after SAE rises
*   BIAS_EN            bias enable (asynchronous on PD falling, held by a read until it is complete)
*   WLEN0..3           word-line enables (one-hot); SAE sense strobe; PGM0..7 bit-line program enables
*   PROG_EN            program mode (pass pair on, pull-up off); READY  TRIM valid
*   TRIM0..TRIM31      trim word, bit 8k+i = cell (WLk, BLi)

.subckt rpsw_seq
+ VCC VSS CLK RST_N PD VDD_OK PROG PA0 PA1 PDIN0 PDIN1 PDIN2 PDIN3
+ PDIN4 PDIN5 PDIN6 PDIN7 PWE Q0 Q1 Q2 Q3 Q4 Q5 Q6
+ Q7 BIAS_EN WLEN0 WLEN1 WLEN2 WLEN3 SAE PGM0 PGM1 PGM2 PGM3 PGM4
+ PGM5 PGM6 PGM7 PROG_EN READY TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIM6
+ TRIM7 TRIM8 TRIM9 TRIM10 TRIM11 TRIM12 TRIM13 TRIM14 TRIM15 TRIM16 TRIM17 TRIM18
+ TRIM19 TRIM20 TRIM21 TRIM22 TRIM23 TRIM24 TRIM25 TRIM26 TRIM27 TRIM28 TRIM29 TRIM30
+ TRIM31

* analog to digital: one threshold at vcc/2
aseq_in [
+ CLK RST_N PD VDD_OK PROG PA1 PA0 PDIN7 PDIN6 PDIN5 PDIN4 PDIN3 PDIN2
+ PDIN1 PDIN0 PWE Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0
+ ] [
+ d_CLK d_RST_N d_PD d_VDD_OK d_PROG d_PA1 d_PA0 d_PDIN7 d_PDIN6 d_PDIN5 d_PDIN4 d_PDIN3 d_PDIN2
+ d_PDIN1 d_PDIN0 d_PWE d_Q7 d_Q6 d_Q5 d_Q4 d_Q3 d_Q2 d_Q1 d_Q0
+ ] rpsw_seq_adc
.model rpsw_seq_adc adc_bridge in_low={vcc/2} in_high={vcc/2} rise_delay=100p fall_delay=100p

* the sequencer, compiled by Icarus
aseq [
+ d_CLK d_RST_N d_PD d_VDD_OK d_PROG d_PA1 d_PA0 d_PDIN7 d_PDIN6 d_PDIN5 d_PDIN4 d_PDIN3 d_PDIN2
+ d_PDIN1 d_PDIN0 d_PWE d_Q7 d_Q6 d_Q5 d_Q4 d_Q3 d_Q2 d_Q1 d_Q0
+ ] [
+ d_BIAS_EN d_WLEN3 d_WLEN2 d_WLEN1 d_WLEN0 d_SAE d_PGM7 d_PGM6 d_PGM5 d_PGM4 d_PGM3 d_PGM2
+ d_PGM1 d_PGM0 d_PROG_EN d_TRIM31 d_TRIM30 d_TRIM29 d_TRIM28 d_TRIM27 d_TRIM26 d_TRIM25 d_TRIM24 d_TRIM23
+ d_TRIM22 d_TRIM21 d_TRIM20 d_TRIM19 d_TRIM18 d_TRIM17 d_TRIM16 d_TRIM15 d_TRIM14 d_TRIM13 d_TRIM12 d_TRIM11
+ d_TRIM10 d_TRIM9 d_TRIM8 d_TRIM7 d_TRIM6 d_TRIM5 d_TRIM4 d_TRIM3 d_TRIM2 d_TRIM1 d_TRIM0 d_READY
+ ] rpsw_seq_vlog
.model rpsw_seq_vlog d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/rpsw_seq.vvp"] delay=100p

* digital to analog: 0 / vcc, 0.2 ns edges
aseq_out [
+ d_BIAS_EN d_WLEN3 d_WLEN2 d_WLEN1 d_WLEN0 d_SAE d_PGM7 d_PGM6 d_PGM5 d_PGM4 d_PGM3 d_PGM2
+ d_PGM1 d_PGM0 d_PROG_EN d_TRIM31 d_TRIM30 d_TRIM29 d_TRIM28 d_TRIM27 d_TRIM26 d_TRIM25 d_TRIM24 d_TRIM23
+ d_TRIM22 d_TRIM21 d_TRIM20 d_TRIM19 d_TRIM18 d_TRIM17 d_TRIM16 d_TRIM15 d_TRIM14 d_TRIM13 d_TRIM12 d_TRIM11
+ d_TRIM10 d_TRIM9 d_TRIM8 d_TRIM7 d_TRIM6 d_TRIM5 d_TRIM4 d_TRIM3 d_TRIM2 d_TRIM1 d_TRIM0 d_READY
+ ] [
+ BIAS_EN WLEN3 WLEN2 WLEN1 WLEN0 SAE PGM7 PGM6 PGM5 PGM4 PGM3 PGM2
+ PGM1 PGM0 PROG_EN TRIM31 TRIM30 TRIM29 TRIM28 TRIM27 TRIM26 TRIM25 TRIM24 TRIM23
+ TRIM22 TRIM21 TRIM20 TRIM19 TRIM18 TRIM17 TRIM16 TRIM15 TRIM14 TRIM13 TRIM12 TRIM11
+ TRIM10 TRIM9 TRIM8 TRIM7 TRIM6 TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 READY
+ ] rpsw_seq_dac
.model rpsw_seq_dac dac_bridge out_low=0 out_high={vcc} out_undef={vcc/2} input_load=1f
+ t_rise=0.2n t_fall=0.2n

rseq_keep VCC VSS 1G
* The sense latches' outputs each meet one sequencer input with its wire, as the flow's constraints and the hold
* benches take them (20 fF): the latch's output edge and its overshoot then see the load they have in the chip.
cq0 Q0 VSS 20f
cq1 Q1 VSS 20f
cq2 Q2 VSS 20f
cq3 Q3 VSS 20f
cq4 Q4 VSS 20f
cq5 Q5 VSS 20f
cq6 Q6 VSS 20f
cq7 Q7 VSS 20f
* VDD_OK comes from the pad switch's keeper, at the VPP pad, across the macro to the sequencer: about 300 um of met1
* (40 fF at the kit's 25.78 aF/um2 and 40.57 aF/um a side, with one neighbour at minimum spacing). With it, a
* VDD_OK edge inside a deck still stopped Icarus now and then ("time reversal", docs/failures.md), so no bench lets
* VDD_OK switch with the sequencer co-simulated (wake_vdd finds its rise on the drawn core alone).
cvdd_ok VDD_OK VSS 40f
.ends rpsw_seq
