#!/usr/bin/env bash
# flow/figures.sh: the `flow` bench. Reads the routed sequencer that `make flow` (flow/run.sh) left in build/flow/
# (it runs no flow itself) and prints one figure a line:
#   drc_violations       detailed-route DRC count: the entries of the router's report 5_route_drc.rpt, which must
#                        agree with the final count in the router's log
#   antenna_violations   OpenROAD check_antennas on the final design (nets that break the antenna rule)
#   derate_pct           the on-chip-variation derate that the timing applied, measured (flow/sta.tcl)
#   setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
#                        OpenSTA on the final design with its wires extracted, one corner's Liberty at a time
#                        (flow/sta.tcl), 5 % derate early and late on cells and nets, worst over all paths
# Anything it cannot find or read (a missing result or report, an unparsed line, a tool that fails) makes it exit
# non-zero; it never prints a figure it did not read. Diagnostics go to stderr and build/flow/figures/.
set -euo pipefail
cd "$(dirname "$0")/.."
: "${PDK_ROOT:?PDK_ROOT must be set}"
base=build/flow
res=$base/results/sky130hd/rpsw_seq/base
rep=$base/reports/sky130hd/rpsw_seq/base
log=$base/logs/sky130hd/rpsw_seq/base
out=$base/figures
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
rcx=$PDK_ROOT/sky130A/libs.tech/openlane
die() { echo "flow/figures.sh: $*" >&2; exit 1; }

for f in "$res/6_final.odb" "$log/5_2_route.log"; do
  [ -s "$f" ] || die "$f is missing: run make flow first"
done
[ -f "$rep/5_route_drc.rpt" ] || die "$rep/5_route_drc.rpt is missing"
mkdir -p "$out"

# The corners of flow/config.mk, read from it so that the two cannot drift apart.
slow_lib=$(sed -n 's/^export SLOW_LIB_FILES *= *\$(LIBDIR)\/\(.*\.lib\) *$/\1/p' flow/config.mk)
fast_lib=$(sed -n 's/^export FAST_LIB_FILES *= *\$(LIBDIR)\/\(.*\.lib\) *$/\1/p' flow/config.mk)
[ -n "$slow_lib" ] && [ -n "$fast_lib" ] || die "no SLOW_LIB_FILES or FAST_LIB_FILES in flow/config.mk"

# Detailed-route DRC: the report's entries and the router's last count must agree.
drc=$(grep -c '^[[:space:]]*violation type:' "$rep/5_route_drc.rpt" || true)
drt=$(sed -n 's/.*\[INFO DRT-0199\] *Number of violations = *\([0-9][0-9]*\).*/\1/p' "$log/5_2_route.log" | tail -1)
[ -n "$drt" ] || die "no final violation count (DRT-0199) in $log/5_2_route.log"
[ "$drc" = "$drt" ] || die "the DRC report holds $drc violations, the router's log says $drt"

# Antennas on the final design.
openroad -no_init -exit <(cat <<TCL
read_db $res/6_final.odb
set n [check_antennas]
puts "antenna_nets = \$n"
TCL
) > "$out/antenna.log" 2>&1 || { cat "$out/antenna.log" >&2; die "check_antennas failed"; }
ant=$(sed -n 's/^antenna_nets = \([0-9][0-9]*\)$/\1/p' "$out/antenna.log")
[ -n "$ant" ] || die "check_antennas returned no count ($out/antenna.log)"
grep -q 'ANT-0002\] Found [0-9]* net violations' "$out/antenna.log" || die "check_antennas printed no result"

# Timing, one corner at a time: slow with the kit's maximum RC, fast with its minimum RC.
declare -A fig
for corner in slow fast; do
  if [ $corner = slow ]; then l=$slow_lib; r=max; else l=$fast_lib; r=min; fi
  STA_ODB=$res/6_final.odb STA_LIB=$lib/$l STA_RCX=$rcx/rules.openrcx.sky130A.$r.calibre STA_SDC=flow/rpsw_seq.sdc \
    STA_SPEF=$out/$corner.spef openroad -no_init -exit flow/sta.tcl > "$out/sta_$corner.log" 2>&1 \
    || { tail -20 "$out/sta_$corner.log" >&2; die "timing at the $corner corner failed"; }
  for k in setup_slack_ns hold_slack_ns derate_pct checks; do
    v=$(sed -n "s/^$k = \\([-0-9.][0-9.]*\\)\$/\\1/p" "$out/sta_$corner.log")
    [ -n "$v" ] || die "no $k at the $corner corner ($out/sta_$corner.log)"
    fig[${k}_$corner]=$v
  done
  echo "flow/figures.sh: $corner ($l, $r RC): ${fig[checks_$corner]} setup end points timed" >&2
done

echo "drc_violations = $drc"
echo "antenna_violations = $ant"
# The derate applied: the smaller of the two corners' measurements.
awk -v a="${fig[derate_pct_slow]}" -v b="${fig[derate_pct_fast]}" 'BEGIN { printf "derate_pct = %.2f\n", (a < b ? a : b) }'
echo "setup_slack_slow_ns = ${fig[setup_slack_ns_slow]}"
echo "hold_slack_slow_ns = ${fig[hold_slack_ns_slow]}"
echo "setup_slack_fast_ns = ${fig[setup_slack_ns_fast]}"
echo "hold_slack_fast_ns = ${fig[hold_slack_ns_fast]}"
