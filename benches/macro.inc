* Bench harness of the whole macro, shared by the macro benches (not product).
* Includes every hand-written level; the tool inlines them and supplies the leaf cells and models. The including
* deck includes the sequencer first: its RTL through d_cosim (netlist/rpsw_seq_cosim.spice) where only its function
* counts, or its routed gate-level netlist on the kit's cells (build/flow/rpsw_seq_gl.spice, made by make flow)
* where its supply current and real edges count (pd, active; DR11).
* The including deck sets .param P0..P3 (preset bytes of the array), T0..T3 (the bytes it expects at the end),
* ILO (the blank-cell read current on the odd bit lines: 1u, or a blank cell's low end),
* and drives the nodes vpp, clk, rst_n, pd, prog, pa0, pa1, pdin0..pdin7, pwe.
* Each of those core-domain inputs reaches the macro through the kit's buffer, as from the chip's core logic (RC12;
* buf_2, the driving cell of the sequencer's constraints): its own edge and drive, on a supply vccd at the core
* supply's level, apart from VCC so that the figures count the macro's current alone.
.include $ROOT/netlist/padswitch.spice
.include $ROOT/netlist/readcol.spice
.include $ROOT/netlist/readpath.spice
.include $ROOT/netlist/runpadswitch.spice
.include $ROOT/benches/otp_array.spice

* Supplies: i(vvdd), i(vvcc) and i(vvpp) are negative while the supply feeds the macro.
vvdd vdd 0 {vdd}
vvcc vcc 0 {vcc}
vvpp vpp vpp_src 0
vss vss 0 0

xdut vpp vdd vcc vss votp wl0 wl1 wl2 wl3 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7
+ clk_m rst_n_m pd_m prog_m pa0_m pa1_m pdin0_m pdin1_m pdin2_m pdin3_m pdin4_m pdin5_m pdin6_m pdin7_m pwe_m
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim8 trim9 trim10 trim11 trim12 trim13 trim14 trim15
+ trim16 trim17 trim18 trim19 trim20 trim21 trim22 trim23 trim24 trim25 trim26 trim27 trim28 trim29 trim30 trim31
+ ready runpadswitch

* The input drivers: kit buf_2 (A VGND VNB VPB VPWR X) on vccd.
vvccd vccd 0 {vcc}
xdclk clk vss vss vccd vccd clk_m sky130_fd_sc_hd__buf_2
xdrst rst_n vss vss vccd vccd rst_n_m sky130_fd_sc_hd__buf_2
xdpd pd vss vss vccd vccd pd_m sky130_fd_sc_hd__buf_2
xdprog prog vss vss vccd vccd prog_m sky130_fd_sc_hd__buf_2
xdpa0 pa0 vss vss vccd vccd pa0_m sky130_fd_sc_hd__buf_2
xdpa1 pa1 vss vss vccd vccd pa1_m sky130_fd_sc_hd__buf_2
xdpd0 pdin0 vss vss vccd vccd pdin0_m sky130_fd_sc_hd__buf_2
xdpd1 pdin1 vss vss vccd vccd pdin1_m sky130_fd_sc_hd__buf_2
xdpd2 pdin2 vss vss vccd vccd pdin2_m sky130_fd_sc_hd__buf_2
xdpd3 pdin3 vss vss vccd vccd pdin3_m sky130_fd_sc_hd__buf_2
xdpd4 pdin4 vss vss vccd vccd pdin4_m sky130_fd_sc_hd__buf_2
xdpd5 pdin5 vss vss vccd vccd pdin5_m sky130_fd_sc_hd__buf_2
xdpd6 pdin6 vss vss vccd vccd pdin6_m sky130_fd_sc_hd__buf_2
xdpd7 pdin7 vss vss vccd vccd pdin7_m sky130_fd_sc_hd__buf_2
xdpwe pwe vss vss vccd vccd pwe_m sky130_fd_sc_hd__buf_2

* The OTP array: 32 bench cells, preset P0..P3, expected T0..T3; fp counts cells whose state differs from T.
* A 0 V source reads the rail current into the array.
vsotp votp votp_arr 0
* 0 V sources read each bit-line current, from the array into the macro.
vb0 bla0 bl0 0
vb1 bla1 bl1 0
vb2 bla2 bl2 0
vb3 bla3 bl3 0
vb4 bla4 bl4 0
vb5 bla5 bl5 0
vb6 bla6 bl6 0
vb7 bla7 bl7 0
xarr votp_arr vdd vss wl0 wl1 wl2 wl3 bla0 bla1 bla2 bla3 bla4 bla5 bla6 bla7 fp otp_array P0={P0} P1={P1} P2={P2} P3={P3}
+ T0={T0} T1={T1} T2={T2} T3={T3} ILO={ILO}

* A node at half the core supply, read by the .control scripts as the logic threshold.
vhalf vcc_half 0 {vcc/2}
