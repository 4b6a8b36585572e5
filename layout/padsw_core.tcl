# padsw_core: the drawn part of the pad switch (well selector, PROG_EN shifter, supply keeper, pass pair,
# pull-up), as the architecture's layout of padsw_core asks. One Magic Tcl script (make layout): it places the
# kit's devices from Magic's own sky130 device generator and draws every wire itself, with no router.
#   cd build/layout && magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#     ../../layout/padsw_core.tcl < /dev/null          -> padsw_core.gds (the core, flattened: see the end)
# Floorplan, 149.4 x 100 um: the pass pair P1/P2 and the well selector P5/P6 in one H n-well with a double guard
# ring at the west edge, which faces the VPP pad, their p+ sources on the VPP bus; the pull-up P10 with the rail
# capacitor CR and the holding capacitor CH at the east (VOTP) edge; the keeper above the pass group (its VDD
# detector and VDD_OK stage at its east end, up to the channel) and the PROG_EN shifter above the pull-up.
# Between them a channel of met3 tracks (vertical) and met2 lanes (horizontal); the keeper's and the shifter's
# ports run on met2 lanes to the west edge (VDD VSS VCC KEEP_D VDD_OK) or on met3 to the top edge. Each
# cross-coupled pair (P5/P6, P7/P8, N4/N5, the keeper's PC1/PC2, the pull-up's NAND pair) is mirror-symmetric in
# one orientation (P7 and P8 differ in size: their drains are mirrored). The program path VPP-P1-M-P2-VOTP runs
# on met2 straps of 3 x 2.6 um (VPP and VOTP) and 2 x 2.6 um (M) across the fingers, 7.8 um of met2 for 3.2 mA,
# and 6.5 um on to the rail.
# Sections: drawing helpers; the pass group; the PROG_EN shifter; the keeper; the pull-up; the top cell.

# ---- drawing helpers (microns) ----
proc bx {layer x1 y1 x2 y2} { box values ${x1}um ${y1}um ${x2}um ${y2}um; paint $layer }
# contact stacks, centred at x y; m1-m2 via with metal enclosures met on all sides
proc v1 {x y} {
  bx m1 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  bx m2 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  bx via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc v2 {x y} {
  bx m2 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  bx m3 [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
  bx via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
# rows of vias over a rectangle (current paths)
proc v1a {x1 y1 x2 y2} { bx m1 $x1 $y1 $x2 $y2; bx m2 $x1 $y1 $x2 $y2; bx via1 [expr {$x1+0.06}] [expr {$y1+0.06}] [expr {$x2-0.06}] [expr {$y2-0.06}] }
proc v2a {x1 y1 x2 y2} { bx m2 $x1 $y1 $x2 $y2; bx m3 $x1 $y1 $x2 $y2; bx via2 [expr {$x1+0.06}] [expr {$y1+0.06}] [expr {$x2-0.06}] [expr {$y2-0.06}] }
proc v3a {x1 y1 x2 y2} { bx m3 $x1 $y1 $x2 $y2; bx m4 $x1 $y1 $x2 $y2; bx via3 [expr {$x1+0.06}] [expr {$y1+0.06}] [expr {$x2-0.06}] [expr {$y2-0.06}] }
# tap strip: diffusion type, contact type; li over it and m1 over li
proc tap {diff cont x1 y1 x2 y2} {
  bx $diff $x1 $y1 $x2 $y2
  bx $cont [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
  bx li [expr {$x1+0.04}] [expr {$y1+0.04}] [expr {$x2-0.04}] [expr {$y2-0.04}]
  bx mcon [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
  bx m1 [expr {$x1+0.06}] [expr {$y1+0.06}] [expr {$x2-0.06}] [expr {$y2-0.06}]
}
proc ntap {x1 y1 x2 y2} { tap mvnsubdiff mvnsubdiffcont $x1 $y1 $x2 $y2 }
proc ptap {x1 y1 x2 y2} { tap mvpsubdiff mvpsubdiffcont $x1 $y1 $x2 $y2 }
proc ring {kind x1 y1 x2 y2 w} {
  $kind $x1 $y1 $x2 [expr {$y1+$w}]; $kind $x1 [expr {$y2-$w}] $x2 $y2
  $kind $x1 $y1 [expr {$x1+$w}] $y2; $kind [expr {$x2-$w}] $y1 $x2 $y2
}
# ---- kit devices ----
# dev NAME TYPE WF L NF X Y: a kit device from Magic's generator (WF the width of one finger, so W = WF x NF), no
# guard ring, lower left at X Y.
# Fills ::D(NAME,...) with its geometry: columns of source/drain met1 (x centres), diffusion y range,
# gate pad rows (y centres below and above).
proc dev {name type w l nf x y} {   ;# w: finger width
  set g [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf guard 0]
  box values ${x}um ${y}um ${x}um ${y}um
  getcell $g
  identify $name
  set p [expr {$l + ($l < 0.5 ? 0.28 : 0.29)}]
  switch -glob $type {
    pfet_g5* { set c0 0.325; set dy 0.5;  set gy 0.18;  set hh [expr {$w+1.0}] }
    nfet_g5* { set c0 0.145; set dy 0.44; set gy 0.165; set hh [expr {$w+0.88}] }
  }
  set ::D($name,cols) {}
  for {set k 0} {$k <= $nf} {incr k} { lappend ::D($name,cols) [expr {$x+$c0+$k*$p}] }
  set ::D($name,y1) [expr {$y+$dy}]
  set ::D($name,y2) [expr {$y+$dy+$w}]
  set ::D($name,gb) [expr {$y+$gy}]
  set ::D($name,gt) [expr {$y+$hh-$gy}]
  set ::D($name,x1) [lindex $::D($name,cols) 0]
  set ::D($name,x2) [lindex $::D($name,cols) end]
}

# ======== the pass group: pass pair P1/P2 and well selector P5/P6 ========
# via1 strip along a source/drain column at x, from y1 to y2 (metals 0.32 wide, cut area 0.26)
proc colv1 {x y1 y2} {
  bx m1 [expr {$x-0.16}] $y1 [expr {$x+0.16}] $y2
  bx m2 [expr {$x-0.16}] $y1 [expr {$x+0.16}] $y2
  bx via1 [expr {$x-0.13}] [expr {$y1+0.03}] [expr {$x+0.13}] [expr {$y2-0.03}]
}
# via1 strips on every other source/drain column of device N, from column FIRST (0 or 1), within y1..y2
proc altv1 {n first y1 y2} {
  for {set i $first} {$i < [llength $::D($n,cols)]} {incr i 2} { colv1 [lindex $::D($n,cols) $i] $y1 $y2 }
}
# join the gate pads of device N along row y (gb or gt) with a met1 bar
proc gbar {n y} { bx m1 [expr {$::D($n,x1)+0.3}] [expr {$y-0.115}] [expr {$::D($n,x2)-0.3}] [expr {$y+0.115}] }

proc draw_pass {} {
  load padsw_core_pass
  # ---- the H well: P5/P6 (well selector) in the lower row, P1/P2 (pass pair) in the upper row ----
  bx nwell 10.2 4.2 50.5 47.2
  ring ntap 10.6 4.6 50.1 46.8 0.8   ;# inner guard ring: n+ to H, collects holes injected by the pad's p+ sources
  ring ptap 8.0 2.0 52.7 49.4 0.8    ;# outer guard ring: p+ to VSS, collects electrons around the well
  ntap 29.75 25.0 30.55 46.8         ;# n+ spine between P1 and P2: every p+ finger within 15 um of a tap
  # P1 (VPP to M, gate C1) and P2 (M to VOTP, gate G1): 340/0.5 each, 20 fingers of 17 um, for <= 50 ohm at sf
  dev P1 pfet_g5v0d10v5 17 0.5 20 12.4 25.4
  dev P2 pfet_g5v0d10v5 17 0.5 20 31.85 25.4
  # P5 (VPP to H, gate VDD) and P6 (VDD to H, gate VPP): 60/0.5, four fingers each, mirror-symmetric about x 24.72
  dev P5 pfet_g5v0d10v5 15 0.5 4 18.81 6.4
  dev P6 pfet_g5v0d10v5 15 0.5 4 26.82 6.4
  # ---- program path straps: bands A (VPP over P1, VOTP over P2) and B (M over both), met2 2.6 um ----
  for {set k 0} {$k < 5} {incr k} {
    set y1 [expr {26.0 + $k*3.55}]; set y2 [expr {$y1 + 2.6}]
    altv1 P1 [expr {$k % 2}] $y1 $y2         ;# P1: sources (even columns) in bands A, drains in B
    altv1 P2 [expr {1 - $k % 2}] $y1 $y2     ;# P2: drains (odd columns) in bands A, sources in B
    if {$k % 2 == 0} {
      bx m2 0.5 $y1 [expr {$::D(P1,x2)+0.16}] $y2          ;# VPP from the bus into P1's sources
      v2a 0.5 $y1 5.5 $y2
      bx m2 [expr {$::D(P2,x1)-0.16}] $y1 57.8 $y2          ;# VOTP from P2's drains to the rail strip
      v2a 54.2 $y1 57.8 $y2
    } else {
      bx m2 [expr {$::D(P1,x1)-0.16}] $y1 [expr {$::D(P2,x2)+0.16}] $y2   ;# M, P1's drains to P2's sources
    }
  }
  bx m3 0 0 6 50.0                   ;# VPP bus at the pad edge
  bx m3 54 25.4 60 44.0              ;# VOTP rail strip
  # ---- gates ----
  gbar P1 $::D(P1,gt)                ;# C1: P1's gate row on top, out east through the top channel
  v1 20.0 $::D(P1,gt)
  bx m2 19.84 $::D(P1,gt) 20.16 45.0
  bx m2 19.84 44.4 60 45.0
  gbar P2 $::D(P2,gb)                ;# G1: P2's gate row below it, out east through the middle channel
  v1 40.0 $::D(P2,gb)
  bx m2 39.84 23.4 40.16 $::D(P2,gb)
  bx m2 39.84 23.4 60 24.0
  # ---- well selector straps: bands A (VPP over P5, VDD over P6) and B (H over both) ----
  for {set k 0} {$k < 3} {incr k} {
    set y1 [expr {7.2 + $k*4.6}]; set y2 [expr {$y1 + 3.6}]
    altv1 P5 [expr {$k % 2}] $y1 $y2         ;# sources (even columns) in bands A, drains in B
    altv1 P6 [expr {$k % 2}] $y1 $y2
    if {$k % 2 == 0} {
      bx m2 0.5 $y1 [expr {$::D(P5,x2)+0.16}] $y2          ;# VPP into P5's sources
      v2a 0.5 $y1 5.5 $y2
      bx m2 [expr {$::D(P6,x1)-0.16}] $y1 55.8 $y2          ;# VDD into P6's sources
      v2a 54.2 $y1 55.8 $y2
    } else {
      bx m2 10.66 $y1 [expr {$::D(P6,x2)+0.16}] $y2         ;# H, both drains to the inner ring
      v1a 10.66 $y1 11.34 $y2
    }
  }
  bx m3 54.2 5.5 55.8 20.4           ;# VDD strip
  bx m3 54.2 5.5 60 7.0
  gbar P5 $::D(P5,gb)                ;# P5's gate to VDD, under the devices
  v1 [expr {$::D(P5,x1)+1.2}] $::D(P5,gb)
  bx m2 [expr {$::D(P5,x1)+1.04}] 5.6 [expr {$::D(P5,x1)+1.36}] $::D(P5,gb)
  bx m2 [expr {$::D(P5,x1)+1.04}] 5.6 55.8 6.0
  v2a 54.2 5.6 55.8 6.2
  gbar P6 $::D(P6,gt)                ;# P6's gate to VPP, through the middle channel
  v1 [expr {$::D(P6,x2)-1.2}] $::D(P6,gt)
  bx m2 [expr {$::D(P6,x2)-1.36}] $::D(P6,gt) [expr {$::D(P6,x2)-1.04}] 24.1
  bx m2 0.5 23.5 [expr {$::D(P6,x2)-1.04}] 24.1
  v2a 0.5 23.5 5.5 24.1
  # ---- H and VSS out east ----
  v1a 49.36 12.0 50.04 13.0
  bx m2 49.36 12.0 60 13.0
  v1a 51.96 2.06 52.64 3.0
  bx m2 51.96 2.06 60 3.0
  # ---- pins ----
  foreach {name layer x1 y1 x2 y2} {
    VPP m3 0 0 6 50  VOTP m3 54 25.4 60 44  VDD m3 58.6 5.5 60 7.0  H m2 59 12 60 13
    VSS m2 59 2.06 60 3.0  G1 m2 59 23.4 60 24.0  C1 m2 59 44.4 60 45.0
  } {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name FreeSans 0.5 0 0 0 c $layer
    port make
  }
}

# ======== the PROG_EN shifter (leaf lvlshift) ========
# lvlshift: PROG_EN level shifter of the pad switch (leaf lvlshift, ports IN VCC VHI VSS OUT OUTB KEEP), every
# device 5 V. Floor plan, left to right on one nfet row over a VSS p-tap strip: the input inverter N6 with P9 above
# it in its own VCC n-well | the KEEP inverter NI with PI above it | NS | N4 | N5 | NK | NH. N4/N5 are mirrored
# about x = 12.39 (same gate direction), with NS on N4's outer side and NK on N5's, so each of the pair has a
# 5 V nfet 0.5 um away on its outer side; P7 | P8 sit in the VHI n-well with their drains over N4's and N5's middle
# columns, mirrored about the same axis. Routing: m1 gate jogs, m2 verticals; three m2 lanes under the row feed
# the gates from below (KEEP y 1.2, IN 1.7, KB 2.2); the channel between the nfets and the pfets carries INB (m1,
# y 8.8), OUTB to P8 and NH (9.3) and OUT to P7 (9.8).
# Pins: VCC IN KEEP VSS on the bottom edge, OUTB VHI OUT on the top edge (all met2, 1 um wide).
# Outline 0 -0.2 19.8 13.6.

# pad centre x of a single-finger device, column mid-height
proc sh_gx {n} { expr {([lindex $::D($n,cols) 0]+[lindex $::D($n,cols) 1])/2.0} }
proc sh_cy {n} { expr {($::D($n,y1)+$::D($n,y2))/2.0} }
# m1 bar of half-width 0.115 (horizontal hb, vertical vb), met2 strap of half-width 0.16 (vertical, horizontal)
proc shift_hb {x1 x2 y} { bx m1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}] }
proc shift_vb {x y1 y2} { bx m1 [expr {$x-0.145}] $y1 [expr {$x+0.145}] $y2 }
proc sh_m2v {x y1 y2} { bx m2 [expr {$x-0.16}] $y1 [expr {$x+0.16}] $y2 }
proc sh_m2h {y x1 x2} { bx m2 $x1 [expr {$y-0.16}] $x2 [expr {$y+0.16}] }
# m1 from column k of device n (moved 0.1 um outward, clear of the gate pads) down to y (taps below)
proc sh_drop {n k y} {
  set c [expr {[lindex $::D($n,cols) $k] + ($k == 0 ? -0.1 : 0.1)}]
  bx m1 [expr {$c-0.115}] $y [expr {$c+0.115}] $::D($n,y2)
}
# gate bar across both pads of a two-finger device at row y (gb or gt)
proc sh_bar {n y} {
  lassign $::D($n,cols) s1 d s2
  bx m1 [expr {$s1+0.165}] [expr {$y-0.115}] [expr {$s2-0.165}] [expr {$y+0.115}]
}
proc shift_pin {name x1 y1 x2 y2} {
  bx m2 $x1 $y1 $x2 $y2
  box values ${x1}um ${y1}um ${x2}um ${y2}um; label $name c m2; port make
}

proc draw_shift {} {
  load padsw_core_shift
  set Y 2.6; set Py 10.2; set Y9 7.0     ;# nfet row, VHI pfet row, P9 (VCC well)
  set yK 1.2; set yI 1.7; set yKB 2.2    ;# m2 lanes under the row: KEEP, IN, KB
  set yS 3.5; set yO 4.4; set yN 4.6     ;# m2 straps in the row: VSS bus, OUT, N4D
  set yB 8.8; set yC2 9.3; set yC1 9.8   ;# channel (m1): INB, OUTB -> P8 and NH, OUT -> P7
  set yT 12.8                            ;# VCC and VHI tap row
  set top 13.6

  # ---- devices ----
  dev N6 nfet_g5v0d10v5 2 0.5 1 1.6 $Y      ;# N6 2/0.5: input inverter pull-down, only drives N5's gate
  dev P9 pfet_g5v0d10v5 4 0.5 1 1.42 $Y9    ;# P9 4/0.5: its pull-up on VCC, 2x N6 (5 V: 0.4 V over Vt at ss)
  dev NI nfet_g5v0d10v5 0.42 1 1 5.65 $Y    ;# NI 0.42/1: KB = not KEEP, long so a slow KEEP edge draws little
  dev PI pfet_g5v0d10v5 0.42 1 1 5.47 $Py   ;# PI 0.42/1: its pull-up on VHI
  dev NS nfet_g5v0d10v5 5 0.5 2 7.65 $Y     ;# NS 10/0.5 (2x5): KB cuts N4 off while KEEP is high; beside N4
  dev N4 nfet_g5v0d10v5 5 0.5 2 10.02 $Y    ;# N4 10/0.5 (2x5): pulls OUTB low (through NS) against P7
  dev N5 nfet_g5v0d10v5 5 0.5 2 12.89 $Y    ;# N5 10/0.5 (2x5): pulls OUT low against P8, mirror of N4
  dev NK nfet_g5v0d10v5 2 0.5 1 15.26 $Y    ;# NK 2/0.5: KEEP pulls OUT low, small gate (little KEEP coupling)
  dev NH nfet_g5v0d10v5 1 0.5 1 16.84 $Y    ;# NH 1/0.5: OUTB high holds OUT low
  dev P7 pfet_g5v0d10v5 0.42 0.5 1 9.84 $Py ;# P7 0.42/0.5: weak load on OUTB (N4 wins), small gate on OUT
  dev P8 pfet_g5v0d10v5 1 1 1 13.5 $Py      ;# P8 1/1: pull-up on OUT, its drain mirrors P7's about x 12.39
  lassign $::D(N6,cols) n6s n6d;  lassign $::D(NI,cols) nis kb
  lassign $::D(NS,cols) s0 ob s2; lassign $::D(N4,cols) a0 n4d a2; lassign $::D(N5,cols) b0 out b2
  lassign $::D(NK,cols) nks nkd;  lassign $::D(NH,cols) nhd nhs
  lassign $::D(P7,cols) p7s xL;   lassign $::D(P8,cols) xR p8s

  # ---- wells and taps ----
  bx nwell 0.0 6.6 3.08 13.45             ;# VCC n-well: P9 and its tap, 2 um from the VHI n-well
  ntap 0.45 7.2 1.05 13.1                 ;# VCC body tap
  bx nwell 5.15 9.8 15.75 13.45           ;# VHI n-well: PI, P7, P8 and their tap
  ntap 5.5 12.5 15.4 13.1                 ;# VHI body tap
  ptap 0.3 0 19.6 0.6                     ;# VSS tap strip under the row
  bx m1 0 -0.2 19.8 0.54                  ;# VSS m1 rail over it; its margin keeps the generated HVI inside

  # ---- input inverter IN -> INB (VCC) ----
  set g6 [sh_gx N6]
  sh_drop N6 0 0.3                                          ;# N6 source to the VSS rail
  v1a 0.51 8.0 0.99 12.4; bx m2 0.5 -0.2 1.0 12.4           ;# VCC: tap down to the pin
  bx m1 0.99 [expr {[sh_cy P9]-0.15}] $n6s [expr {[sh_cy P9]+0.15}]   ;# P9 source to the VCC tap
  shift_vb $g6 [expr {$::D(N6,gt)-0.115}] [expr {$::D(P9,gb)+0.115}]  ;# common gate
  v1 $g6 $yI; shift_vb $g6 $yI $::D(N6,gb)                  ;# IN from its lane
  v1 $n6d [sh_cy N6]; v1 $n6d [sh_cy P9]; v1 $n6d $yB       ;# INB: drains, up to the INB line
  sh_m2v $n6d [sh_cy N6] [sh_cy P9]

  # ---- KEEP inverter KEEP -> KB (VHI) ----
  set gi [sh_gx NI]
  sh_drop NI 0 0.3                                          ;# NI source to the VSS rail
  v1 $gi $yK; shift_vb $gi $yK $::D(NI,gb)                  ;# KEEP from its lane to NI's gate
  v1 $gi [expr {$::D(NI,gt)+0.045}]; v1 $gi [expr {$::D(PI,gb)-0.045}]   ;# and on to PI's gate (met2)
  sh_m2v $gi [expr {$::D(NI,gt)+0.045}] [expr {$::D(PI,gb)-0.045}]
  v1 $kb [sh_cy NI]; v1 $kb [sh_cy PI]; sh_m2v $kb [expr {$yKB-0.16}] [sh_cy PI]   ;# KB: drains, down to its lane
  v1 $nis [sh_cy PI]; v1 $nis $yT; sh_m2v $nis [sh_cy PI] $yT  ;# PI source to the VHI tap

  # ---- NS, N4, N5, NK, NH ----
  foreach n {NS N4 N5} { sh_bar $n $::D($n,gb) }            ;# bottom gate bars
  set gs [expr {$s0+0.395}]
  sh_m2h $yKB [expr {$kb-0.16}] [expr {$gs+0.16}]; v1 $gs $yKB; shift_vb $gs $yKB $::D(NS,gb)   ;# KB to NS
  foreach x [list $s0 $s2 $n4d] { v1 $x $yN }; sh_m2h $yN [expr {$s0-0.16}] [expr {$n4d+0.16}]   ;# N4D
  v1 $ob 6.0; v1 $ob $yC2; sh_m2v $ob 6.0 $yC2              ;# OUTB from NS's drain up to its line
  set g4 [expr {$a0+1.185}]
  v1 $g4 $yI; shift_vb $g4 $yI $::D(N4,gb)                  ;# IN to N4's gate (right pad)
  sh_m2h $yI [expr {$g6-0.16}] [expr {$g4+0.16}]            ;# IN lane
  foreach x [list $a0 $a2 $b0 $b2 $nks $nhs] { v1 $x $yS }  ;# sources onto the VSS bus
  sh_m2h $yS [expr {$a0-0.16}] 19.3
  # INB: N5's top gate bar (left pad, mirror of N4's IN pad), from the INB line
  set g5 [expr {$b0+0.395}]
  bx m1 [expr {$g5-0.23}] [expr {$::D(N5,gt)-0.115}] [expr {$b2-0.165}] [expr {$::D(N5,gt)+0.115}]
  shift_vb $g5 $::D(N5,gt) [expr {$yB+0.115}]
  shift_hb [expr {$n6d-0.16}] [expr {$g5+0.145}] $yB
  # OUT: N5's drain, NK's drain, NH's drain (m1 bar to NK's), up to P8 and the pin
  v1 $out $yO; v1 $nkd $yO; sh_m2h $yO [expr {$out-0.16}] [expr {$nkd+0.16}]
  bx m1 [expr {$nkd-0.115}] [expr {[sh_cy NH]-0.115}] [expr {$nhd+0.115}] [expr {[sh_cy NH]+0.115}]
  set gk [sh_gx NK]
  v1 $gk $yK; shift_vb $gk $yK $::D(NK,gb)                  ;# KEEP to NK's gate
  sh_m2h $yK [expr {$gi-0.16}] [expr {$gk+0.16}]            ;# KEEP lane
  set gh [sh_gx NH]
  shift_vb $gh $::D(NH,gt) [expr {$yC2+0.115}]              ;# OUTB down to NH's gate

  # ---- cross-coupled pull-ups P7 | P8 (VHI) ----
  foreach s [list $p7s $p8s] n {P7 P8} { v1 $s [sh_cy $n]; v1 $s $yT; sh_m2v $s [sh_cy $n] $yT }   ;# sources
  v1 $xL [sh_cy P7]; v1 $xL $yC2; sh_m2v $xL $yC2 $top      ;# OUTB: P7's drain, its line, the pin
  v1 $xR [sh_cy P8]; v1 $xR $yC1; sh_m2v $xR $yO $top       ;# OUT:  N5's drain, P8's drain, the pin
  set g7 [sh_gx P7]; set g8 [sh_gx P8]
  shift_hb [expr {$ob-0.16}] [expr {$gh+0.145}] $yC2        ;# OUTB line: NS, P7, P8's gate, NH's gate
  shift_vb $g8 [expr {$yC2-0.115}] $::D(P8,gb)
  shift_hb [expr {$g7-0.145}] [expr {$xR+0.16}] $yC1        ;# OUT line: P8, N5 -> P7's gate
  shift_vb $g7 [expr {$yC1-0.115}] $::D(P7,gb)

  # ---- pins ----
  shift_pin VCC 0 -0.2 1 1
  shift_pin IN 3.2 -0.2 4.2 1.0; bx m2 3.2 1.0 4.2 [expr {$yI+0.16}]
  shift_pin KEEP [expr {$gk-0.5}] -0.2 [expr {$gk+0.5}] 1.0
  bx m2 [expr {$gk-0.5}] 1.0 [expr {$gk+0.5}] [expr {$yK+0.16}]
  v1a 18.5 0.06 19.3 0.54; bx m2 18.5 0 19.3 [expr {$yS+0.16}]   ;# VSS pin to the tap rail and the bus
  shift_pin VSS 18.4 -0.2 19.4 1
  v1a 12.0 12.56 12.8 13.04
  shift_pin VHI 11.9 12.6 12.9 $top
  shift_pin OUTB [expr {$xL-0.3}] 12.6 [expr {$xL+0.7}] $top     ;# clear of P7's source strap
  shift_pin OUT [expr {$xR-0.5}] 12.6 [expr {$xR+0.5}] $top
}

# ======== the supply keeper (leaf supkeep) ========
# supkeep: static supply keeper (leaf build/xschem/supkeep.spice), drawn by hand.
# Floorplan, bottom to top:
#   VSS tap | N row (NA, VDD-domain NMOS) | channel C1 (m1 tracks) | P row (VDD-domain PMOS, VDD taps)
#   | channel C2 (VDD) | two 0.42/20 PMOS chains PA (left) and PB (right), 8 rows each, in the VDD well
#   | VSS tap | H-domain NMOS row | channel C4 (m1 tracks) | H-well PMOS row (PK, PKO, PKS, PO2, PO1,
#   PC2|PC1 mirrored), PKD above PK | H tap.  The MIM CKH (met3/met4) sits over PK.
# East of these, right of the VDD well: the VDD_OK stage on the N and P rows (PMOS in a VCC well of their own),
# the NAND NV1/PV1 (GOOD) | NV3/PV3 (KHN), the Schmitt pair NF/PF and the inverter NV2/PV2; and above the
# second VSS tap the VDD detector: the NMOS chain NB | NBD2 | NBD1 on one gate poly (nd), the PMOS chain
# PD2 | PD1 on another in a VDD well. The MIM CVB sits over chain B; its bottom plate (met3) carries VB from
# PB8 to NB. KHN goes down to the NAND on met3, over the detector's NMOS chain.
# Horizontal nets run on m1 tracks in the channels, vertical ones on met2; every crossing is m1/m2.
# Pins: VDD VCC VSS KEEP_D VCC VDD_OK on the bottom edge, H KEEP_H on the top edge (met2).

# -- block-local helpers (kp_ prefix) --
proc kp_m2v {x y1 y2} { bx m2 [expr {$x-0.16}] $y1 [expr {$x+0.16}] $y2 }
proc kp_m2h {y x1 x2} { bx m2 $x1 [expr {$y-0.16}] $x2 [expr {$y+0.16}] }
proc kp_m1h {y x1 x2} { bx m1 $x1 [expr {$y-0.115}] $x2 [expr {$y+0.115}] }
proc kp_col {n k} { lindex $::D($n,cols) $k }
proc kp_cy {n} { expr {($::D($n,y1)+$::D($n,y2))/2.0} }
# via on a gate pad, pushed away from the diffusion (top pad up, bottom pad down)
proc kp_tv {n x} { v1 $x [expr {$::D($n,gt)+0.045}]; return [expr {$::D($n,gt)+0.045}] }
proc kp_bv {n x} { v1 $x [expr {$::D($n,gb)-0.045}]; return [expr {$::D($n,gb)-0.045}] }
# pad centre x of a single-finger device
proc kp_gx {n} { expr {([kp_col $n 0]+[kp_col $n 1])/2.0} }
# m1 drop from column k down to y (VSS taps): moved 0.1 um outward to clear the gate pad
proc kp_drop {n k y} {
  set c [expr {[kp_col $n $k] + ($k == 0 ? -0.1 : 0.1)}]
  bx m1 [expr {$c-0.115}] $y [expr {$c+0.115}] $::D($n,y2)
}
# same, upward (to a track above)
proc kp_rise {n k y} {
  set c [expr {[kp_col $n $k] + ($k == 0 ? -0.1 : 0.1)}]
  bx m1 [expr {$c-0.115}] $::D($n,y1) [expr {$c+0.115}] $y
}
# m1 bar joining column k of device a to column j of device b at height y
proc kp_bar {a k b j y} { kp_m1h $y [expr {[kp_col $a $k]-0.115}] [expr {[kp_col $b $j]+0.115}] }

proc draw_keep {} {
  load padsw_core_keep
  set P pfet_g5v0d10v5; set N nfet_g5v0d10v5
  # ---------------- geometry ----------------
  set XA 0.5;  set XB 21.7          ;# PMOS chains A and B (cells 20.94 wide)
  set YC 7.6;  set RP 1.06          ;# chain rows, pitch = shared gate-contact row
  set yN 1.3;  set yP 5.2           ;# N row, P row origins
  set yM 17.6; set yH 22.7          ;# H-domain NMOS row, H-well PMOS row
  set t1 3.5; set t2 3.95; set t3 4.4; set t4 4.85    ;# C1 tracks: VA | VB,VAG | VBG | KEEP_D
  set tV 7.1                                          ;# C2 track: VDD
  set tA 20.85; set tB 21.3; set tC 21.75; set tD 22.2 ;# C4 tracks: KEEP_H | KH | KHN,KHB | VDD
  set K 31.2                        ;# KEEP_D spine x
  set xS 21.62                      ;# VDD spine (chain tops -> H-domain gates)
  set top 29.3

  # ---------------- the two 0.42/20 PMOS chains (VDD well) ----------------
  # Row r holds PA(8-r) / PB(8-r); rows overlap on their gate-contact row, so all poly of a
  # chain is one piece.  Serpentine: row 0 left = VA (VB), row 7 left = VDD; links on the
  # right after even rows, on the left after odd rows, as met2 straps.
  for {set r 0} {$r < 8} {incr r} {
    set y [expr {$YC + $r*$RP}]
    dev PA[expr {8-$r}] $P 0.42 20 1 $XA $y   ;# PA: VCC-gated weak load of the VCC detector
    dev PB[expr {8-$r}] $P 0.42 20 1 $XB $y   ;# PB: VSS-gated weak load of the VDD detector
  }
  for {set r 0} {$r < 7} {incr r} {
    set ya [expr {$YC + $r*$RP + 0.71}]; set yb [expr {$ya + $RP}]
    set k [expr {($r % 2 == 0) ? 1 : 0}]
    foreach n [list PA[expr {8-$r}] PB[expr {8-$r}]] {
      set x [kp_col $n $k]
      v1 $x $ya; v1 $x $yb; kp_m2v $x $ya $yb
    }
  }
  set yr0 [expr {$YC + 0.71}]; set yr7 [expr {$YC + 7*$RP + 0.71}]
  # chain B gates (VSS): top gate row of PB1 tied up into the VSS tap above
  bx m1 40.0 [expr {$::D(PB1,gt)}] 41.0 16.95

  # ---------------- N row (VSS side of the VDD domain) ----------------
  dev NA   $N 0.42 20 1 0.68 $yN   ;# NA: weak 0.42/20 pull-down of VA, gate VCC
  dev NIB  $N 0.42 4 1 25.85 $yN   ;# NIB: VB inverter NMOS, long for a low trip
  dev NN1  $N 1 0.5 1 31.6 $yN     ;# NN1: KEEP_D NAND, VAG input
  dev NN2  $N 1 0.5 1 33.0 $yN     ;# NN2: KEEP_D NAND, VBG input
  dev NIA  $N 0.42 1 1 34.6 $yN    ;# NIA: VA inverter NMOS
  dev NG   $N 0.42 1 1 36.8 $yN    ;# NG: GOOD = not KEEP_D, NMOS
  # ---------------- P row (VDD domain PMOS) ----------------
  dev PIB  $P 0.42 1 1 26.03 $yP   ;# PIB: VB inverter PMOS
  dev PN2  $P 0.42 1 1 29.035 $yP  ;# PN2: KEEP_D NAND pull-up, VBG
  dev PN1  $P 0.42 1 1 31.425 $yP  ;# PN1: KEEP_D NAND pull-up, VAG
  dev PIA  $P 0.42 1 1 34.42 $yP   ;# PIA: VA inverter PMOS
  dev PG   $P 0.42 1 1 36.62 $yP   ;# PG: GOOD inverter PMOS

  # ---------------- H-domain NMOS row ----------------
  dev NO2  $N 1 0.5 1 23.6 $yM     ;# NO2: KEEP_H output inverter NMOS
  dev NO1  $N 0.42 1 1 28.4 $yM    ;# NO1: KHN inverter NMOS
  dev NC2  $N 2 0.5 1 30.66 $yM    ;# NC2: latch set, pulls KHB low while KEEP_D high
  dev NC1  $N 2 0.5 1 32.6 $yM     ;# NC1: latch reset (GOOD), mirror of NC2 about x=32.17
  dev NC3  $N 2 0.5 1 34.2 $yM     ;# NC3: VDD-gated series switch under NC1
  dev NC4  $N 2 0.5 1 35.8 $yM     ;# NC4: diode at the foot of the reset path
  # ---------------- H-well PMOS row ----------------
  dev PK   $P 0.42 20 1 0.5 $yH    ;# PK: weak 0.42/20 keeper of KH to H while VDD is low
  dev PKO  $P 4 0.5 1 21.6 $yH     ;# PKO: VDD-gated upper device of the KEEP_H pull-up
  dev PKS  $P 4 0.5 1 23.4 $yH     ;# PKS: KHN-gated lower device of the KEEP_H pull-up
  dev PO2  $P 2 0.5 1 25.2 $yH     ;# PO2: KEEP_H output inverter PMOS
  dev PO1  $P 0.42 1 1 26.93 $yH   ;# PO1: KHN inverter PMOS
  dev PC2  $P 0.42 2 1 28.98 $yH   ;# PC2: latch PMOS (gate KH), mirror of PC1 about x=32.17
  dev PC1  $P 0.42 2 1 32.42 $yH   ;# PC1: latch PMOS (gate KHB)
  dev PKD  $P 0.42 20 1 0.5 24.62  ;# PKD: 0.42/20 diode above PK, PK's source one |Vtp| under H
  # ---------------- VDD detector (right, over the H-domain NMOS row) ----------------
  # NMOS chain NB | NBD2 | NBD1 (bottom up) and PMOS chain PD2 | PD1 over it, each on one gate poly (nd)
  set XD 38.4                       ;# chain x (PMOS cells; NMOS cells 0.18 right, same columns)
  dev NB   $N 0.46 20 1 [expr {$XD+0.18}] 17.6   ;# NB 0.46/20: 2.2:1 mirror of NBD1-NBD2, pulls VB to VSS
  dev NBD2 $N 0.42 20 1 [expr {$XD+0.18}] 18.61  ;# NBD2, NBD1 0.42/20 in series: the NMOS diode (gate nd)
  dev NBD1 $N 0.42 20 1 [expr {$XD+0.18}] 19.58
  dev PD2  $P 0.42 20 1 $XD 25.24                ;# PD2, PD1 0.42/20 in series: the PMOS diode VDD -> nd
  dev PD1  $P 0.42 20 1 $XD 26.3
  # ---------------- VDD_OK: NAND, Schmitt pair, inverter on VCC (bottom right, own VCC n-well) ----------------
  # N over P in four columns, facing columns 0.83 apart: NAND inputs GOOD, KHN | feedback NF/PF | NV2/PV2
  dev NV1  $N 0.42 1 1 45.78 $yN   ;# NV1, PV1 0.42/1: GOOD -> GBC (NV1 the upper of the series pair)
  dev PV1  $P 0.42 1 1 45.6 $yP
  dev NV3  $N 0.42 1 1 47.9 $yN    ;# NV3, PV3 0.42/1: KHN -> GBC, the NAND's second input (NV3 at VSS)
  dev PV3  $P 0.42 1 1 47.72 $yP
  dev NF   $N 0.42 4 1 50.02 $yN   ;# NF, PF 0.42/4: weak feedback VDD_OK -> GBC, the Schmitt pair
  dev PF   $P 0.42 4 1 49.84 $yP
  dev NV2  $N 0.42 0.5 1 55.14 $yN ;# NV2 0.42/0.5, PV2 0.84/0.5: GBC -> VDD_OK, drives the sequencer
  dev PV2  $P 0.84 0.5 1 54.96 $yP
  # ---------------- MIM CKH over PK: top plate H (met4), bottom plate KH (met3) ----------------
  set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 6 l 6]
  box values 13.5um 20.0um 13.5um 20.0um; getcell $g; identify CKH ;# CKH: KH hold capacitor to H
  # ---------------- MIM CVB over chain B: top plate VDD (met4), bottom plate VB (met3) ----------------
  # its right edge fixed at x 38.925 (VB's riser to NB), so a new size only moves its left and top edges
  set cvb 5.0                       ;# CVB W = L (um), as in supkeep.sch
  set xc [expr {38.925 - ($cvb + 1.86)}]; set yc 9.3
  set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $cvb l $cvb]
  box values ${xc}um ${yc}um ${xc}um ${yc}um; getcell $g; identify CVB ;# CVB: VB follows a fast VDD ramp

  # ---------------- wells and taps ----------------
  bx nwell 0.35 4.2 42.9 16.44                 ;# VDD well: P row + chains
  bx nwell 0.2 22.4 35.85 28.95                ;# H well
  ptap 0.3 0.2 58.5 0.8                        ;# VSS tap under the N row
  ptap 0.3 16.75 61.0 17.35                    ;# VSS tap under the H-domain NMOS and NB (to the VSS track)
  bx nwell 37.95 24.6 59.8 28.95               ;# VDD well of PD1, PD2 (2.1 um from the H well)
  ntap 38.3 28.0 59.4 28.6
  bx nwell 45.1 4.6 58.7 8.5                   ;# VCC well of PV1, PV3, PF, PV2 (2.2 um from the VDD well)
  ntap 45.5 7.4 58.3 8.0
  ntap 1.5 5.3 20.0 5.9                        ;# VDD well taps in the P row
  ntap 21.5 5.3 25.3 5.9
  ntap 39.0 5.3 42.4 5.9
  ntap 0.6 28.0 35.5 28.6                      ;# H well tap
  # VDD taps to the C2 VDD track
  foreach x {2.0 24.0 40.0} { bx m1 $x 5.7 [expr {$x+0.3}] $tV }

  # ---------------- VDD ----------------
  kp_m2v 0.16 0 16.65                           ;# left VDD spine, pin at the bottom
  kp_m1h $tV 0.0 40.5; v1 0.16 $tV              ;# C2 VDD track
  bx m1 0.0 5.4 1.6 5.8; v1 0.16 5.6            ;# VDD tap strip to the spine
  v1 0.825 $yr7; kp_m2v 0.825 $yr7 16.5; kp_m2h 16.5 0.0 [expr {$xS+0.16}]   ;# PA1 source
  v1 $xS $yr7; bx m1 [expr {$xS-0.16}] [expr {$yr7-0.16}] [kp_col PB1 0] $::D(PB1,y2) ;# PB1 source
  kp_m2v $xS $yr7 $tD; v1 $xS $tD; kp_m1h $tD 20.5 37.66
  v1 37.5 $tD; kp_m2v 37.5 $tD 28.3; v1 37.5 28.3; kp_m1h 28.3 37.34 38.5   ;# on to the PD well's tap
  foreach n {PIB PN2} { v1 [kp_col $n 0] [kp_cy $n]; kp_m2v [kp_col $n 0] [kp_cy $n] $tV; v1 [kp_col $n 0] $tV }
  foreach n {PN1 PIA} { v1 [kp_col $n 1] [kp_cy $n]; kp_m2v [kp_col $n 1] [kp_cy $n] $tV; v1 [kp_col $n 1] $tV }
  v1 [kp_col PG 0] [kp_cy PG]; kp_m2v [kp_col PG 0] [kp_cy PG] $tV; v1 [kp_col PG 0] $tV
  bx m1 20.5 $tD 20.73 $::D(PK,gb)                                            ;# PK gate
  set x [kp_gx PKO]; set y [kp_bv PKO $x]; kp_m2v $x $tD $y; v1 $x $tD        ;# PKO gate
  set x [kp_gx NC3]; set y [kp_tv NC3 $x]; kp_m2v $x $y $tD; v1 $x $tD        ;# NC3 gate

  # ---------------- VCC ----------------
  set y [kp_bv PA8 10.0]; kp_m2v 10.0 0 $y; kp_tv NA 10.0

  # ---------------- VSS ----------------
  v1 15.0 0.5; bx m2 14.5 0 15.5 1.0
  kp_drop NA 1 0.7; kp_drop NIB 0 0.7; kp_drop NN2 1 0.7; kp_drop NV3 1 0.7; kp_drop NF 1 0.7; kp_drop NV2 0 0.7
  kp_drop NIA 1 0.7; kp_drop NG 0 0.7
  kp_drop NO2 1 17.2; kp_drop NO1 1 17.2; kp_drop NC2 0 17.2; kp_drop NC4 1 17.2

  # ---------------- VA / VAG ----------------
  v1 0.825 $yr0; v1 0.825 [kp_cy NA]; kp_m2v 0.825 [kp_cy NA] $yr0; v1 0.825 $t1
  set x [kp_gx NIA]; set ya [kp_tv NIA $x]; set yb [kp_bv PIA $x]; kp_m2v $x $ya $yb; v1 $x $t1
  kp_m1h $t1 0.6 [expr {$x+0.16}]
  set x [kp_col NIA 0]; v1 $x [kp_cy NIA]; v1 $x [kp_cy PIA]; kp_m2v $x [kp_cy NIA] [kp_cy PIA]; v1 $x $t2
  set xg [kp_gx NN1]; set y [kp_tv NN1 $xg]; kp_m2v $xg $y $t2; v1 $xg $t2
  set xp [kp_gx PN1]; set y [kp_bv PN1 $xp]; kp_m2v $xp $t2 $y; v1 $xp $t2
  kp_m1h $t2 [expr {$xg-0.16}] [expr {$x+0.16}]

  # ---------------- VB / VBG ----------------
  set x [kp_col PB8 0]; v1 $x $yr0; kp_m2v $x $t2 $yr0; v1 $x $t2
  set xv [kp_gx PIB]; set ya [kp_tv NIB $xv]; set yb [kp_bv PIB $xv]; kp_m2v $xv $ya $yb; v1 $xv $t2
  kp_m1h $t2 [expr {$x-0.16}] [expr {$xv+0.16}]
  set x1 [kp_col PIB 1]; v1 $x1 [kp_cy PIB]; kp_m2v $x1 $t3 [kp_cy PIB]; v1 $x1 $t3
  set x [kp_col NIB 1]; v1 $x [kp_cy NIB]; kp_m2v $x [kp_cy NIB] $t3; v1 $x $t3
  set x 29.7; set y [kp_bv PN2 $x]; kp_m2v $x $t3 $y; v1 $x $t3
  set x2 [kp_gx NN2]; set y [kp_tv NN2 $x2]; kp_m2v $x2 $y $t3; v1 $x2 $t3
  kp_m1h $t3 [expr {$x1-0.16}] [expr {$x2+0.16}]
  kp_bar NN1 1 NN2 0 [kp_cy NN1]                                    ;# nn

  # ---------------- KEEP_D (spine at x=K, pin at the bottom, up to NC2) ----------------
  bx m2 [expr {$K-0.5}] 0 [expr {$K+0.5}] 1.0
  kp_m1h [kp_cy NN1] [expr {$K-0.16}] [expr {[kp_col NN1 0]+0.115}]; v1 $K [kp_cy NN1]
  kp_bar PN2 1 PN1 0 [kp_cy PN1]; v1 $K [kp_cy PN1]
  v1 $K $t4
  set y [kp_bv NC2 $K]; kp_m2v $K 0 $y
  set x [kp_gx NG]; set ya [kp_tv NG $x]; set yb [kp_bv PG $x]; kp_m2v $x $ya $yb; v1 $x $t4
  kp_m1h $t4 [expr {$K-0.16}] [expr {$x+0.16}]

  # ---------------- GOOD ----------------
  set x [kp_col NG 1]; v1 $x [kp_cy NG]; v1 $x [kp_cy PG]; kp_m2v $x [kp_cy NG] 11.16
  set xg [kp_gx NC1]; kp_m2h 11.0 [expr {$xg-0.16}] [expr {$x+0.16}]
  set y [kp_bv NC1 $xg]; kp_m2v $xg 10.84 $y

  # ---------------- H domain ----------------
  # KEEP_H: NO2 drain rises in m1 to track tA; PKS/PO2 drains joined by a bar; spine up to the pin
  kp_rise NO2 0 [expr {$tA+0.115}]
  set yk [expr {$yH+0.9}]; kp_bar PKS 1 PO2 0 $yk
  set xk 25.02; v1 $xk $yk; v1 $xk $tA; kp_m2v $xk $tA $top
  kp_m1h $tA [expr {[kp_col NO2 0]-0.215}] [expr {$xk+0.16}]
  bx m2 [expr {$xk-0.5}] [expr {$top-1.0}] [expr {$xk+0.5}] $top
  # KH: PK drain, NC1/PC1 drains, PO1/NO1/PC2 gates, cap bottom plate
  set x [kp_col PK 1]; v1 $x [kp_cy PK]; kp_m2v $x $tB [kp_cy PK]; v1 $x $tB
  v2 20.7 22.8; bx m2 20.5 22.6 [expr {$x+0.16}] 23.0
  set xh [kp_col NC1 0]; v1 $xh [kp_cy NC1]; v1 $xh [kp_cy PC1]; kp_m2v $xh [kp_cy NC1] [kp_cy PC1]; v1 $xh $tB
  set x [kp_gx PO1]; set y [kp_bv PO1 $x]; kp_m2v $x $tB $y; v1 $x $tB
  set x [kp_gx NO1]; set y [kp_tv NO1 $x]; kp_m2v $x $y $tB; v1 $x $tB
  set xc2 30.4; set y [kp_bv PC2 $xc2]; kp_m2v $xc2 $tB $y; v1 $xc2 $tB
  kp_m1h $tB [expr {[kp_col PK 1]-0.16}] [expr {$xh+0.16}]
  # KHB: NC2/PC2 drains, PC1 gate (mirror of the PC2 gate tap)
  set xb [kp_col NC2 1]; v1 $xb [kp_cy NC2]; v1 $xb [kp_cy PC2]; kp_m2v $xb [kp_cy NC2] [kp_cy PC2]; v1 $xb $tC
  set xc1 33.94; set y [kp_bv PC1 $xc1]; kp_m2v $xc1 $tC $y; v1 $xc1 $tC
  kp_m1h $tC [expr {$xb-0.16}] [expr {$xc1+0.16}]
  # KHN: NO1/PO1 drains, PO2/PKS/NO2 gates
  set xn [kp_col NO1 0]; v1 $xn [kp_cy NO1]; v1 $xn [kp_cy PO1]; kp_m2v $xn [kp_cy NO1] [kp_cy PO1]; v1 $xn $tC
  set x [kp_gx PO2]; set y [kp_bv PO2 $x]; kp_m2v $x $tC $y; v1 $x $tC
  set x [kp_gx PKS]; set y [kp_bv PKS $x]; kp_m2v $x $tC $y; v1 $x $tC
  set x0 [kp_gx PKS]; set y [kp_tv NO2 $x0]; kp_m2v $x0 $y $tC; v1 $x0 $tC
  kp_m1h $tC [expr {[kp_gx PKS]-0.16}] [expr {$xn+0.16}]
  # kso, nc1, nc3
  kp_bar PKO 1 PKS 0 [expr {$yH+2.0}]
  kp_bar NC1 1 NC3 0 [kp_cy NC1]
  kp_bar NC3 1 NC4 0 [kp_cy NC1]
  bx m1 [expr {[kp_col NC4 0]-0.115}] [expr {$::D(NC4,y2)-0.2}] [expr {[kp_col NC4 0]+0.35}] [expr {$::D(NC4,gt)+0.115}]
  # H: sources up to the H tap, cap top plate via met3 island, pin
  set yt 28.3
  foreach {n k} {PKD 1 PKO 0 PO2 1 PO1 0 PC2 0 PC1 1} {
    set x [kp_col $n $k]; set y [expr {$::D($n,y1)+0.3}]
    v1 $x $y; kp_m2v $x $y $yt; v1 $x $yt
  }
  bx m4 11.3 22.6 14.2 23.4; v3a 11.3 22.6 12.1 23.4; v2 11.7 23.0
  kp_m2v 11.7 23.0 $top; v1 11.7 $yt
  # pkd: PK's source to PKD's drain, PKD's gate tied to it (diode)
  set x [kp_col PK 0]; v1 $x [kp_cy PK]; v1 $x [kp_cy PKD]; kp_m2v $x [kp_cy PK] [kp_cy PKD]
  bx m1 [expr {$x-0.115}] [expr {$::D(PKD,gb)-0.115}] [expr {$x+0.35}] [expr {$::D(PKD,y1)+0.2}]

  # ---------------- VDD detector ----------------
  set c0 [kp_col NB 0]; set c1 [kp_col NB 1]
  # VB: NB's drain (left column) up through met3 to CVB's bottom plate, which joins PB8's VB column
  v1 $c0 [kp_cy NB]; v2 $c0 [kp_cy NB]
  bx m3 [expr {$c0-0.2}] [expr {$yc+$cvb+0.3}] 38.925 [expr {[kp_cy NB]+0.2}]
  set x [kp_col PB8 0]; v2 $x $yr0
  bx m3 [expr {$x-0.2}] [expr {$yr0-0.2}] [expr {$xc+0.4}] [expr {$yr0+0.2}]
  bx m3 $xc [expr {$yr0-0.2}] [expr {$xc+0.4}] [expr {$yc+0.1}]
  # CVB's top plate to VDD: met4 down to a met3 island on PG's VDD source strap
  bx m4 36.6 6.3 37.3 [expr {$yc+1.0}]; v3a 36.6 6.3 37.3 7.0; v2 [kp_col PG 0] 6.65
  # VSS: NB's and NBD2's sources (right column) down to the tap
  bx m1 [expr {$c1+0.1-0.115}] 17.0 [expr {$c1+0.1+0.115}] $::D(NBD2,y2)
  # nbd1: NBD2 - NBD1 (left column)
  v1 $c0 [kp_cy NBD2]; v1 $c0 [kp_cy NBD1]; kp_m2v $c0 [kp_cy NBD2] [kp_cy NBD1]
  # pd1: PD2 - PD1 (left column)
  v1 $c0 [kp_cy PD2]; v1 $c0 [kp_cy PD1]; kp_m2v $c0 [kp_cy PD2] [kp_cy PD1]
  # VDD: PD1's source (right column) up to the tap
  bx m1 [expr {$c1+0.1-0.115}] $::D(PD1,y1) [expr {$c1+0.1+0.115}] 28.1
  # nd: NBD1's drain and PD2's drain (right column), each tied to its chain's gate row
  v1 $c1 [kp_cy NBD1]; v1 $c1 [kp_cy PD2]; kp_m2v $c1 [kp_cy NBD1] [kp_cy PD2]
  bx m1 [expr {$c1-0.35}] [expr {$::D(NBD1,y2)-0.2}] [expr {$c1+0.115}] [expr {$::D(NBD1,gt)+0.115}]
  bx m1 [expr {$c1-0.35}] [expr {$::D(PD2,gb)-0.115}] [expr {$c1+0.115}] [expr {$::D(PD2,y1)+0.2}]

  # ---------------- VDD_OK ----------------
  # GOOD (NG's drain) on an m1 track at y 4.4 to the first gate; GBC on one at 3.5 to the inverter's gate
  set xg [kp_col NG 1]; v1 $xg 4.4
  set x [kp_gx NV1]; set ya [kp_tv NV1 $x]; set yb [kp_bv PV1 $x]; kp_m2v $x $ya $yb; v1 $x 4.4
  kp_m1h 4.4 [expr {$xg-0.16}] [expr {$x+0.16}]
  # GBC: NV1's and PV1's drains, PV3's (m1 bar to PF's), PF's and NF's, on the track to NV2/PV2's gate (m1)
  set x [kp_col NV1 0]; v1 $x [kp_cy NV1]; v1 $x [kp_cy PV1]; kp_m2v $x [kp_cy NV1] [kp_cy PV1]; v1 $x 3.5
  kp_bar PV3 1 PF 0 [kp_cy PF]
  set xf [kp_col NF 0]; v1 $xf [kp_cy NF]; v1 $xf [kp_cy PF]; kp_m2v $xf [kp_cy NF] [kp_cy PF]; v1 $xf 3.5
  set x2 [kp_gx NV2]
  bx m1 [expr {$x2-0.145}] [expr {$::D(NV2,gt)-0.115}] [expr {$x2+0.145}] [expr {$::D(PV2,gb)+0.115}]
  kp_m1h 3.5 [expr {$x-0.16}] [expr {$x2+0.145}]
  # nv1s: NV1's source to NV3's drain (m1 bar)
  kp_bar NV1 1 NV3 0 [kp_cy NV1]
  # KHN: NV3/PV3 gates joined in met2; from PV3's top pad up in met2, then met3 north over the VDD detector's
  # NMOS chain and west at y 19.5 to the KHN riser at NO1's drain (met2, between the C4 tracks and NO1)
  set x [kp_gx NV3]; set ya [kp_tv NV3 $x]; set yb [kp_bv PV3 $x]; kp_m2v $x $ya $yb
  set yb [kp_tv PV3 $x]; kp_m2v $x $yb 9.0; v2 $x 9.0
  bx m3 [expr {$x-0.2}] 8.8 [expr {$x+0.2}] 19.7
  set xn [kp_col NO1 0]; v2 $xn 19.5; bx m3 [expr {$xn-0.2}] 19.3 [expr {$x+0.2}] 19.7
  # VCC: sources up to the VCC tap, tap to the pin east of the stage
  kp_rise PV1 1 7.6; kp_rise PV3 0 7.6; kp_rise PF 1 7.6; kp_rise PV2 0 7.6
  set xv 57.7; v1 $xv 7.7; kp_m2v $xv 0 7.7
  # VDD_OK: drains, down to the pin; NF/PF gates joined in met2, NF's bottom pad on a met2 strap at y 0.9
  set xo [kp_col NV2 1]; v1 $xo [kp_cy NV2]; v1 $xo [kp_cy PV2]; kp_m2v $xo 0 [kp_cy PV2]
  set x [kp_gx NF]; set ya [kp_tv NF $x]; set yb [kp_bv PF $x]; kp_m2v $x $ya $yb
  set yb [kp_bv NF $x]; kp_m2v $x 0.74 $yb; kp_m2h 0.9 [expr {$x-0.16}] [expr {$xo+0.16}]

  # ---------------- pins ----------------
  foreach {nm x1 y1 x2 y2} [list VDD 0.0 0.0 1.0 1.0 VCC 9.5 0.0 10.5 1.0 VSS 14.5 0.0 15.5 1.0 \
      KEEP_D [expr {$K-0.5}] 0.0 [expr {$K+0.5}] 1.0 H 11.2 [expr {$top-1.0}] 12.2 $top \
      KEEP_H [expr {$xk-0.5}] [expr {$top-1.0}] [expr {$xk+0.5}] $top VCC [expr {$xv-0.5}] 0.0 [expr {$xv+0.5}] 1.0 \
      VDD_OK [expr {$xo-0.5}] 0.0 [expr {$xo+0.5}] 1.0] {
    bx m2 $x1 $y1 $x2 $y2
    box values ${x1}um ${y1}um ${x2}um ${y2}um; label $nm c m2; port make
  }
}

# ======== the pull-up with CH and CR (leaf pullup) ========
# pullup: read-mode pull-up of the OTP rail (leaf `pullup`, ports VDD VOTP H C1 C2 VSS PH).
# Floorplan (um): logic (P13/N9 inverter + the cross-coupled NAND pair) bottom left, NMOS row over a VSS
# p-tap, a met2 track channel, PMOS row under an H n-tap; P10 under the rail cap at the right; the 4 um
# VOTP bus at y 26..30 from edge to edge; CH (32x32) top left over the bus and C1's lead, CR (2 x 30x30) stacked on the right.
# Channel rule: horizontals met2, verticals met1; device columns reach the channel by short met2 hops.

# one kit MIM (cap_mim_m3_1) with lower left at x y
proc pu_cap {name w l x y} {
  set g [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
  box values ${x}um ${y}um ${x}um ${y}um
  getcell $g
  identify $name
}
# via1 on column x at y, met2 stub from there to y2 (a hop over a gate-pad row or a run to a rail)
proc pu_stub {x y y2} {
  v1 $x $y; v1 $x $y2
  bx m2 [expr {$x-0.16}] [expr {min($y,$y2)-0.16}] [expr {$x+0.16}] [expr {max($y,$y2)+0.16}]
}
# met1 vertical at x from y1 to y2 (channel)
proc pu_m1v {x y1 y2 {hw 0.115}} { bx m1 [expr {$x-$hw}] [expr {min($y1,$y2)-$hw}] [expr {$x+$hw}] [expr {max($y1,$y2)+$hw}] }
# met1 horizontal gate bar at y from x1 to x2
proc pu_bar {y x1 x2} { bx m1 [expr {min($x1,$x2)-0.085}] [expr {$y-0.115}] [expr {max($x1,$x2)+0.085}] [expr {$y+0.115}] }
# met2 track at y from x1 to x2
proc pu_trk {y x1 x2} { bx m2 $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}] }
proc pu_pin {name x1 y1 x2 y2} { bx m2 $x1 $y1 $x2 $y2; box values ${x1}um ${y1}um ${x2}um ${y2}um; label $name; port make }

proc draw_pullup {} {
  load padsw_core_pullup
  # ---- rows and channel ----
  set ynt 8.0;  set ypb 11.5          ;# NMOS cell tops, PMOS cell bottoms
  set hn 8.3;   set hp 11.22           ;# hop vias just outside the gate-pad rows
  set tPHB 8.85; set tPH 9.45; set tC2 10.05; set tC1 10.65   ;# channel tracks (met2)
  set yH 19.35                         ;# H n-tap strip centre
  set xa 13.5                          ;# axis of the cross-coupled pair
  # column x of each group (P and N share col0 x: nfet cell = pfet cell + 0.18)
  set a0 [expr {$xa-9.97}]; set b1 [expr {$xa-4.89}]; set b2 [expr {$xa-1.0}]
  set a3 [expr {$xa+1.0}];  set a4 [expr {$xa+4.89}]

  # ---- devices ----
  # G0, inverter PH -> PHB feeding the C2 half (1/0.5 each, only a local gate load)
  dev P13 pfet_g5v0d10v5 1 0.5 1 [expr {$a0-0.325}] $ypb
  dev N9  nfet_g5v0d10v5 1 0.5 1 [expr {$a0-0.145}] [expr {$ynt-1.88}]
  # C2 half (left): P11A 12/0.5 nf2 (gate PHB) and P11B 4/0.5 (gate C1) pull C2 to H; N7A+N7B 0.42/2 series
  dev P11A pfet_g5v0d10v5 6 0.5 2 [expr {$b1-1.58-0.325}] $ypb
  dev N7A  nfet_g5v0d10v5 0.42 2 1 [expr {$b1-2.29-0.145}] [expr {$ynt-1.3}]
  dev P11B pfet_g5v0d10v5 4 0.5 1 [expr {$b2-0.79-0.325}] $ypb
  dev N7B  nfet_g5v0d10v5 0.42 2 1 [expr {$b2-2.29-0.145}] [expr {$ynt-1.3}]
  # C1 half (right, mirrored): P12B 10/0.5 nf2 (gate C2) and P12A 10/0.5 nf2 (gate PH) pull C1 to H;
  # N8B 3/0.5 (gate C2) and N8A 10/0.5 nf2 (gate PH) in series pull it down
  dev P12B pfet_g5v0d10v5 5 0.5 2 [expr {$a3-0.325}] $ypb
  dev N8B  nfet_g5v0d10v5 3 0.5 1 [expr {$a3-0.145}] [expr {$ynt-3.88}]
  dev P12A pfet_g5v0d10v5 5 0.5 2 [expr {$a4-0.325}] $ypb
  dev N8A  nfet_g5v0d10v5 5 0.5 2 [expr {$a4-0.145}] [expr {$ynt-5.88}]
  # P10 160/0.5 nf8: the VDD -> VOTP read switch (gate C2, body H), under CR at the VOTP side
  set xq 37.3; set yq 2.5
  dev P10 pfet_g5v0d10v5 20 0.5 8 $xq $yq

  # ---- wells and taps ----
  bx nwell 2.0 11.1 21.0 20.1                 ;# logic PMOS
  bx nwell 2.0 18.6 37.5 20.1                 ;# under the H strip
  bx nwell 35.9 2.3 44.5 23.7                 ;# P10
  ntap 2.4 19.0 37.0 19.7                     ;# H strip over the logic PMOS
  ntap 36.3 4.0 37.0 19.7                     ;# H strip along P10 (LU.2)
  ptap 2.2 0.3 21.0 1.3                       ;# VSS under the NMOS row
  v1a 2.5 0.3 35.2 1.3; bx m2 0.0 0.3 2.5 1.3  ;# VSS rail (met2) on the p-tap, on to CR

  # ---- gate straps (met1 verticals in the channel) and gate bars ----
  # strap x: G0 left, G1 left, G2 right, G3 left, G4 right (mirror about xa)
  foreach {p n xs tr} [list P13 N9 [expr {$a0-0.5}] $tPH  P11A N7A [expr {$b1-2.79}] $tPHB \
                            P11B N7B [expr {$b2+0.5}] $tC1  P12B N8B [expr {$a3-0.5}] $tC2 \
                            P12A N8A [expr {$a4+2.08}] $tPH] {
    pu_bar $::D($p,gb) $xs $::D($p,x2); pu_bar $::D($p,gb) $xs $::D($p,x1)
    pu_bar $::D($n,gt) $xs $::D($n,x2); pu_bar $::D($n,gt) $xs $::D($n,x1)
    pu_m1v $xs $::D($n,gt) $::D($p,gb) 0.085
    v1 $xs $tr
  }

  # ---- drains into the channel (met2 hop, met1 vertical, via on the track) ----
  foreach {d x tr} [list P13 [expr {$a0+0.79}] $tPHB  N9 [expr {$a0+0.79}] $tPHB \
                         P11A [expr {$b1-0.79}] $tC2  N7A [expr {$b1-2.29}] $tC2  P11B [expr {$b2-0.79}] $tC2 \
                         P12B [expr {$a3+0.79}] $tC1  P12A [expr {$a4+0.79}] $tC1 N8A [expr {$a4+0.79}] $tC1] {
    if {[string index $d 0] eq "P"} {
      pu_stub $x [expr {$::D($d,y1)+0.2}] $hp; pu_m1v $x $hp $tr
    } else {
      pu_stub $x [expr {$::D($d,y2)-0.2}] $hn; pu_m1v $x $hn $tr
    }
    v1 $x $tr
  }

  # ---- PMOS sources up to the H strip, NMOS sources down to the VSS rail ----
  foreach {d x} [list P13 $a0  P11A [expr {$b1-1.58}] P11A $b1  P11B $b2 \
                      P12B $a3 P12B [expr {$a3+1.58}] P12A $a4 P12A [expr {$a4+1.58}]] {
    pu_stub $x [expr {$::D($d,y2)-0.2}] $yH
  }
  pu_stub $a0 [expr {$::D(N9,y1)+0.24}] 0.8
  pu_stub $b2 [expr {$::D(N7B,y2)-0.2}] 0.8
  pu_stub $a3 [expr {$::D(N8B,y1)+0.24}] 0.8

  # ---- internal series nodes ----
  set y7 [expr {$::D(N7A,y2)-0.2}]              ;# n7: N7A col1 - N7B col0
  v1 $b1 $y7; v1 [expr {$b2-2.29}] $y7; bx m2 $b1 [expr {$y7-0.16}] [expr {$b2-2.29}] [expr {$y7+0.16}]
  set y8 5.0                                     ;# n8: N8B col1 - N8A col0, col2
  foreach x [list [expr {$a3+0.79}] $a4 [expr {$a4+1.58}]] { v1 $x $y8 }
  bx m2 [expr {$a3+0.79-0.16}] [expr {$y8-0.16}] [expr {$a4+1.58+0.16}] [expr {$y8+0.16}]

  # ---- channel tracks ----
  pu_trk $tPHB [expr {$a0+0.79-0.16}] [expr {$b1-2.79+0.16}]
  pu_trk $tPH 1.44 [expr {$a4+2.08+0.16}]
  pu_trk $tC2 0.0 23.76
  pu_trk $tC1 1.44 22.6

  # ---- P10: interdigitated met2 combs, VOTP spine left (up to the bus), VDD spine right (down to the pin) ----
  set c0 [lindex $::D(P10,cols) 0]; set c8 [lindex $::D(P10,cols) end]
  set sl [expr {$c0+0.16-2.5}]; set sr [expr {$c8+0.46}]
  for {set i 0} {$i < 6} {incr i} {
    set y1 [expr {$::D(P10,y1)+$i*3.4}]; set y2 [expr {$y1+3.0}]
    if {$i % 2 == 0} { bx m2 [expr {$c0+0.63}] $y1 [expr {$sr+2.5}] $y2; set ks {1 3 5 7} } \
    else             { bx m2 $sl $y1 [expr {$c8+0.16}] $y2; set ks {0 2 4 6 8} }
    foreach k $ks { for {set y [expr {$y1+0.3}]} {$y < $y2-0.2} {set y [expr {$y+0.5}]} { v1 [lindex $::D(P10,cols) $k] $y } }
  }
  bx m2 $sl [expr {$::D(P10,y1)+3.4}] [expr {$c0+0.16}] 30.0          ;# VOTP spine to the bus
  bx m2 $sr 0.0 [expr {$sr+2.5}] [expr {$::D(P10,y1)+16.6}]          ;# VDD spine to the bottom edge
  # gate C2: track end, met1 down and along the bottom gate bar of P10
  v1 23.6 $tC2; pu_m1v 23.6 $tC2 $::D(P10,gb); pu_bar $::D(P10,gb) 23.6 $c8

  # ---- VOTP bus, rail capacitor CR (2 x 30x30 MIM, top VOTP, bottom VSS) ----
  bx m2 0.0 26.0 67.36 30.0
  pu_cap CRa 30 30 35.5 0.0                  ;# CR, first of MF=2: rail decoupling at the VOTP edge
  pu_cap CRb 30 30 35.5 31.6                 ;# CR, second
  bx m3 35.5 30.2 67.36 31.8                 ;# bottom plates joined (VSS)
  bx m4 36.0 29.9 65.4 32.1                  ;# top plates joined (VOTP)
  bx m3 34.2 0.0 35.6 1.3; v2a 34.3 0.35 35.1 1.25      ;# bottom plate to the VSS rail
  bx m3 33.0 23.6 34.3 27.4; v2a 33.1 26.1 34.2 27.3; v3a 33.1 23.7 34.2 25.1   ;# VOTP island (capm.11: 1.34 clear)
  bx m4 33.1 23.7 36.5 25.1                  ;# top plate to the island and the bus

  # ---- CH (32x32 MIM, top C1, bottom H) top left ----
  pu_cap CH 32 32 0.0 29.6                   ;# CH: holds C1 to H on fast VPP edges
  bx m2 0.0 18.85 2.1 19.85; v1 0.5 $yH; bx m1 0.3 19.06 2.5 19.64   ;# H strip to the pin
  v2 1.6 $yH; bx m3 1.3 19.0 1.9 29.8                                ;# bottom plate lead (met3) down to H
  bx m2 22.2 10.5 22.6 23.9; v2a 22.2 23.3 23.6 23.9                 ;# C1 up to its island
  bx m3 22.2 23.3 23.6 25.0; v3a 22.3 24.3 23.5 25.0; bx m4 22.3 24.3 23.5 30.4   ;# top plate lead

  # ---- left pins: PH and C1 jog in met1 below and above the channel ----
  v1 1.6 $tPH; pu_m1v 1.6 $tPH 6.5; v1 1.6 6.5
  v1 1.6 $tC1; pu_m1v 1.6 $tC1 12.5; v1 1.6 12.5
  bx m2 0.0 6.34 1.76 6.66; bx m2 0.0 12.34 1.76 12.66
  pu_pin VSS 0.0 0.3 1.0 1.3
  pu_pin PH  0.0 6.0 1.0 7.0
  pu_pin C2  0.0 9.55 1.0 10.55
  pu_pin C1  0.0 12.0 1.0 13.0
  pu_pin H   0.0 18.85 1.0 19.85
  pu_pin VOTP 0.0 26.0 1.5 30.0
  pu_pin VOTP 65.86 26.0 67.36 30.0
  pu_pin VDD [expr {$sr}] 0.0 [expr {$sr+2.5}] 1.0
}

# ======== the top cell ========
# ---- the top cell: blocks placed, joined on met2 (horizontal) and met3 (vertical) ----
proc place {cell inst x y} {
  box values ${x}um ${y}um ${x}um ${y}um
  getcell $cell child 0 0
  identify $inst
}
# met2 stub / lane, met3 track; via2 array where a met2 and a met3 piece of one net cross
proc w2 {x1 y1 x2 y2} { bx m2 $x1 $y1 $x2 $y2 }
proc w3 {x1 y1 x2 y2} { bx m3 $x1 $y1 $x2 $y2 }
proc j23 {x1 y1 x2 y2} { v2a $x1 $y1 $x2 $y2 }
proc pin {name layer x1 y1 x2 y2} {
  bx $layer $x1 $y1 $x2 $y2
  box values ${x1}um ${y1}um ${x2}um ${y2}um
  label $name FreeSans 0.6 0 0 0 c $layer
  port make
}

proc draw_top {} {
  load padsw_core_hier
  # blocks: pass pair and well selector at the VPP edge (west), pull-up and rail capacitor at the VOTP edge (east),
  # keeper above the pass group, PROG_EN shifter above the pull-up
  place padsw_core_pass   xpass  0  4
  place padsw_core_pullup xpu   82  4
  place padsw_core_keep   xkeep  4 62
  place padsw_core_shift  xls   86 74
  # vertical met3 tracks in the channel between the pass group (x < 60) and the pull-up (x > 82)
  w3 61.0 0.5 62.5 55.4     ;# VDD
  w3 63.5 4.3 65.0 79.35    ;# VSS, up to the keeper's second p-tap
  w3 66.0 16.0 67.5 100     ;# H, to the top edge (port)
  w3 68.5 16.0 69.5 49.0    ;# C1
  w3 70.5 0 71.5 28.0       ;# G1, to the bottom edge (port)
  w3 72.5 10.0 73.5 89.0    ;# PH
  w3 74.5 71.4 75.5 94.3    ;# KEEP_H
  w3 76.5 57.2 77.5 68.3    ;# VCC
  w3 78.5 68.8 79.5 100     ;# PROG_EN, to the top edge (port)
  # pass group to the tracks (its pins on its east edge, x 60)
  w2 59.0 6.06 65.0 7.0;   j23 63.5 6.06 65.0 7.0           ;# VSS
  j23 58.6 9.5 60.0 11.0;  w2 58.6 9.5 62.5 11.0; j23 61.0 9.5 62.5 11.0   ;# VDD (its pin is met3)
  w2 59.0 16.0 67.5 17.0;  j23 66.0 16.0 67.5 17.0          ;# H
  w2 59.0 27.4 71.5 28.0;  j23 70.5 27.4 71.5 28.0          ;# G1
  w2 59.0 48.4 69.5 49.0;  j23 68.5 48.4 69.5 49.0          ;# C1
  j23 56.2 33.0 59.8 36.4; w2 56.0 30.0 83.5 36.5           ;# VOTP: pass group's rail strip to the pull-up, 6.5 um
  # tracks to the pull-up (its pins on its west edge, x 82; VDD on its bottom edge)
  w2 63.5 4.3 83.0 5.3;    j23 63.5 4.3 65.0 5.3            ;# VSS
  w2 72.5 10.0 83.0 11.0;  j23 72.5 10.0 73.5 11.0          ;# PH
  w2 68.5 16.0 83.0 17.0;  j23 68.5 16.0 69.5 17.0          ;# C1
  w2 66.0 22.85 83.0 23.85; j23 66.0 22.85 67.5 23.85       ;# H
  w2 61.0 0.5 128.905 2.5; j23 61.0 0.5 62.5 2.5            ;# VDD under the pull-up
  w2 126.405 0.5 128.905 5.0
  # lanes between the pass group and the keeper (met2), with met3 stubs to the keeper's bottom pins
  w2 0 54.6 62.5 55.4;     j23 61.0 54.6 62.5 55.4          ;# VDD
  w3 4.0 54.6 5.0 63.0;    j23 4.0 54.6 5.0 55.4;  j23 4.1 62.1 4.9 62.9
  w2 0 55.9 65.0 56.7;     j23 63.5 55.9 65.0 56.7          ;# VSS
  w3 18.5 55.9 19.5 63.0;  j23 18.5 55.9 19.5 56.7; j23 18.6 62.1 19.4 62.9
  w2 0 57.2 77.5 58.0;     j23 76.5 57.2 77.5 58.0          ;# VCC
  w3 13.5 57.2 14.5 63.0;  j23 13.5 57.2 14.5 58.0; j23 13.6 62.1 14.4 62.9
  w2 0 58.5 35.7 59.3                                        ;# KEEP_D, to the west edge (port)
  w3 34.7 58.5 35.7 63.0;  j23 34.7 58.5 35.7 59.3; j23 34.8 62.1 35.6 62.9
  w2 0 59.8 60.565 60.6                                      ;# VDD_OK, to the west edge (port)
  w3 59.565 59.8 60.565 63.0; j23 59.565 59.8 60.565 60.6; j23 59.665 62.1 60.465 62.9
  w3 61.2 57.2 62.2 63.0;  j23 61.2 57.2 62.2 58.0; j23 61.3 62.1 62.1 62.9   ;# VCC to the VDD_OK stage
  # the keeper's second p-tap (under its H-domain NMOS and NB) joined to the VSS track by metal, not through
  # the substrate
  v1 64.25 79.05; v2 64.25 79.05
  # lanes under the shifter (met2), with met3 stubs to its bottom pins
  w2 76.5 67.5 87.0 68.3;  j23 76.5 67.5 77.5 68.3          ;# VCC
  w3 86.0 67.5 87.0 74.8;  j23 86.0 67.5 87.0 68.3; j23 86.1 73.9 86.9 74.7
  w2 78.5 68.8 90.2 69.6;  j23 78.5 68.8 79.5 69.6          ;# PROG_EN to IN
  w3 89.2 68.8 90.2 74.8;  j23 89.2 68.8 90.2 69.6; j23 89.3 73.9 90.1 74.7
  w2 63.5 70.1 105.4 70.9; j23 63.5 70.1 65.0 70.9          ;# VSS
  w3 104.4 70.1 105.4 74.8; j23 104.4 70.1 105.4 70.9; j23 104.5 73.9 105.3 74.7
  w2 74.5 71.4 102.3 72.2; j23 74.5 71.4 75.5 72.2          ;# KEEP_H to KEEP
  w3 101.3 71.4 102.3 74.8; j23 101.3 71.4 102.3 72.2; j23 101.4 73.9 102.2 74.7
  # lanes above the keeper and the shifter
  w2 72.5 88.0 100.325 89.0; j23 72.5 88.0 73.5 89.0        ;# PH from the shifter's OUT
  w3 99.325 86.6 100.325 89.0; j23 99.325 88.0 100.325 89.0; j23 99.425 86.7 100.225 87.5
  w2 28.52 93.5 75.5 94.3;  j23 74.5 93.5 75.5 94.3         ;# KEEP_H from the keeper, and up to the top edge
  w3 28.52 90.3 29.52 100;  j23 28.52 93.5 29.52 94.3; j23 28.62 90.4 29.42 91.2
  w2 15.2 96.5 98.9 97.5;   j23 66.0 96.5 67.5 97.5         ;# H to the keeper and to the shifter's VHI
  w3 15.2 90.3 16.2 97.5;   j23 15.2 96.5 16.2 97.5; j23 15.3 90.4 16.1 91.2
  w3 97.9 86.6 98.9 97.5;   j23 97.9 96.5 98.9 97.5; j23 98.0 86.7 98.8 87.5
  # ports, labelled on metal at the core's edge
  pin VPP     m3 0 20 1 30
  pin VDD     m2 0 54.6 1 55.4
  pin VSS     m2 0 55.9 1 56.7
  pin VCC     m2 0 57.2 1 58.0
  pin KEEP_D  m2 0 58.5 1 59.3
  pin VDD_OK  m2 0 59.8 1 60.6
  pin G1      m3 70.5 0 71.5 1
  pin H       m3 66.0 99 67.5 100
  pin PROG_EN m3 78.5 99 79.5 100
  pin KEEP_H  m3 28.52 99 29.52 100
  pin VOTP    m2 148.36 30 149.36 34
}

# ---- draw, write the GDS, leave ----
drc off
snap internal
draw_pass
draw_shift
draw_keep
draw_pullup
draw_top
# The GDS holds the core flattened, so that Magic derives the 5 V marker (hvi) over the whole core at once and
# not cell by cell, where neighbouring devices' markers would leave slivers; only the top cell's labels are kept.
flatten -dotoplabels padsw_core
load padsw_core
gds write padsw_core.gds
quit -noprompt
