#!/usr/bin/env bash
# flow/run.sh: the sequencer rpsw_seq through OpenROAD-flow-scripts' stock flow on sky130hd (make flow).
# Synthesis to a routed, filled design and its GDS, all under build/flow/ (ORFS's WORK_HOME); then the final
# netlist with power pins (build/flow/rpsw_seq_final_pwr.v, every cell kept) and its SPICE for ngspice
# (build/flow/rpsw_seq_gl.spice, flow/gl_spice.py). The figures are read afterwards by flow/figures.sh.
# NUM_CORES defaults to 2 (the machine is shared).
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
out=$root/build/flow
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts/flow}" "${PDK_ROOT:?PDK_ROOT must be set}"
export NUM_CORES=${NUM_CORES:-2}
export TMPDIR=/tmp                      # Yosys's abc hangs with a long TMPDIR
mkdir -p "$out"

start=$(date +%s)
# A new run starts clean: ORFS's make would otherwise keep stale stages when only the RTL changed.
rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results"
( cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" ) > "$out/flow.log" 2>&1 \
  || { tail -40 "$out/flow.log"; echo "flow/run.sh: the OpenROAD flow failed (build/flow/flow.log)"; exit 1; }
res=$out/results/sky130hd/rpsw_seq/base
for f in 6_final.odb 6_final.gds 6_final.v; do
  test -s "$res/$f" || { echo "flow/run.sh: the flow left no $f"; exit 1; }
done

# The routed netlist with power pins and every cell (fill, tap and decap too; the converter drops the cells
# that hold no device).
openroad -no_init -exit -threads "$NUM_CORES" <(cat <<TCL
read_db $res/6_final.odb
write_verilog -include_pwr_gnd $out/rpsw_seq_final_pwr.v
TCL
) > "$out/write_verilog.log" 2>&1 || { cat "$out/write_verilog.log"; exit 1; }
python3 flow/gl_spice.py "$out/rpsw_seq_final_pwr.v" \
  "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" \
  netlist/rpsw_seq_cosim.spice "$out/rpsw_seq_gl.spice"

echo "flow/run.sh: done in $(( $(date +%s) - start )) s on $NUM_CORES cores; results in build/flow/results/sky130hd/rpsw_seq/base"
