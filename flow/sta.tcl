# flow/sta.tcl: timing of the routed sequencer at ONE corner (openroad -no_init -exit flow/sta.tcl), run by
# flow/figures.sh once for each corner. It reads the final design of the flow, the corner's Liberty alone, the
# project's SDC, extracts the routed wires afresh with the kit's rules for that corner (slow: max RC, fast: min
# RC), applies a 5 % derate, early and late, on cells and nets, and prints:
#   setup_slack_ns = worst setup slack, all path groups (registers, latches, clock gate, outputs, path delays)
#   hold_slack_ns  = worst hold slack, the same
#   derate_pct     = the derate measured: how much later (late) and earlier (early) the worst setup and hold
#                    paths from rising-edge registers arrive than with no derate, the smaller of the two
#   checks         = the number of setup end points timed (a design that lost its constraints has none)
# It stops with an error (non-zero exit) on anything it cannot find or read.
# Inputs from the environment: STA_ODB, STA_LIB, STA_RCX, STA_SDC; STA_SPEF, the SPEF file it writes.
foreach v {STA_ODB STA_LIB STA_RCX STA_SDC} {
  if { ![info exists ::env($v)] || ![file readable $::env($v)] } { error "sta.tcl: $v is not a readable file" }
}
if { ![info exists ::env(STA_SPEF)] } { error "sta.tcl: STA_SPEF is not set" }
set derate 0.05

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]

# Parasitics of the routed wires, this corner's rules. OpenRCX keeps them in the database: OpenSTA takes them
# from the SPEF written here (STA_SPEF).
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)

# Every driver with a load annotated (an output left open, such as a tie cell's unused LO, has none).
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if { ![regexp {Found (\d+) unannotated drivers} $annotation]
     || ![regexp {Found (\d+) partially unannotated drivers} $annotation] } {
  error "sta.tcl: no parasitic annotation report"
}
set bare {}
foreach line [split $annotation "\n"] {
  set p [string trim $line]
  if { $p == "" || [string match "Found *" $p] } { continue }
  set pin [get_pins -quiet $p]
  if { $pin == "" } { set pin [get_ports -quiet $p] }
  if { $pin == "" } { error "sta.tcl: unannotated driver $p not found" }
  set net [get_nets -quiet -of_objects $pin]
  if { $net == "" } { continue }
  set loads [concat [get_pins -quiet -of_objects $net -filter "direction == input"] \
               [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if { [llength $loads] > 0 } { lappend bare $p }
}
if { [llength $bare] > 0 } { error "sta.tcl: drivers without parasitics: $bare" }
puts "parasitics: every driver annotated"

proc apply_derate { d } {
  set_timing_derate -early -cell_delay [expr {1.0 - $d}]
  set_timing_derate -early -net_delay  [expr {1.0 - $d}]
  set_timing_derate -late  -cell_delay [expr {1.0 + $d}]
  set_timing_derate -late  -net_delay  [expr {1.0 + $d}]
}

# The derate as applied, measured: the arrival at the end of the worst setup and the worst hold path launched by
# a rising-edge register (clock tree, clock-to-output and data, all of it cells and nets, counted from the edge
# at 0), with the derate, and of the same two paths with none; derate_pct is the smaller of the late excess and
# the early shortfall.
proc reg_arrival { min_max regs {through ""} {to ""} } {
  if { $through == "" } {
    set ends [find_timing_paths -path_delay $min_max -from $regs]
  } else {
    set ends [find_timing_paths -path_delay $min_max -from $regs -through $through -to $to]
  }
  if { [llength $ends] == 0 } { error "sta.tcl: no $min_max path from a rising-edge register" }
  set e [lindex $ends 0]
  set t [sta::time_sta_ui [$e data_arrival_time]]
  if { ![string is double -strict $t] || $t <= 0.0 } { error "sta.tcl: no arrival on the worst $min_max path" }
  return [list $t [get_property $e startpoint] [get_property $e endpoint]]
}
set regs [all_registers -edge_triggered -rise_clock [all_clocks] -clock_pins]
if { [llength $regs] == 0 } { error "sta.tcl: no rising-edge register" }

apply_derate $derate
lassign [reg_arrival max $regs] late  late_from  late_to
lassign [reg_arrival min $regs] early early_from early_to
unset_timing_derate
set late0  [lindex [reg_arrival max $regs $late_from  $late_to]  0]
set early0 [lindex [reg_arrival min $regs $early_from $early_to] 0]
apply_derate $derate
set derate_pct [expr {100.0 * min($late / $late0 - 1.0, 1.0 - $early / $early0)}]

# Worst slack over all paths and groups (registers, latches, the clock gate, outputs, path delays). A latch that
# borrows time shows 0 at its D input; the borrowed time is checked on the paths that leave it.
set ws [sta::time_sta_ui [sta::worst_slack_cmd max]]
set wh [sta::time_sta_ui [sta::worst_slack_cmd min]]
foreach s [list $ws $wh] {
  if { ![string is double -strict $s] || abs($s) > 1e6 } { error "sta.tcl: no worst slack ($s)" }
}

# Timing checks seen (setup ends), so that a design with no constraint cannot pass on an empty report.
set checks [llength [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1]]

if { $checks == 0 } { error "sta.tcl: no timing check found" }
puts [format "setup_slack_ns = %.4f" $ws]
puts [format "hold_slack_ns = %.4f" $wh]
puts [format "derate_pct = %.2f" $derate_pct]
puts [format "checks = %d" $checks]

# For the log only: the worst setup slack where no latch borrows (a borrowing latch's D shows 0; its borrowed
# time is checked downstream), the worst end points of each kind, and the electrical limits.
set nb ""
foreach e [find_timing_paths -path_delay max -group_path_count 100000 -endpoint_path_count 1] {
  set s [get_property $e slack]
  if { [$e is_latch_check] && abs($s) < 1e-6 } { continue }
  if { $nb == "" || $s < $nb } { set nb $s }
}
puts "setup_slack_without_borrowing_ns = $nb"

report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_check_types -max_slew -max_capacitance -max_fanout -violators
