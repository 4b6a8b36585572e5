#!/usr/bin/env bash
# Sequencer logic bench and reset test (Icarus), on the RTL and on the routed gate-level netlist. Run from
# anywhere; builds into build/logic/ of the project.
# The bench runs around the macro's real-number model (model/rpsw_model.sv) with the typical corner's parameters
# (tests/cases/model_tt.params). The routed netlist is the flow's (make flow: build/flow/results/.../6_final.v),
# simulated with the kit's cell models (functional, 0.1 ns a cell); it must exist.
# Prints the figures `bench_failures = N` and `reset_unknown_outputs = N` (RTL) and `bench_failures_gl = N` and
# `reset_unknown_outputs_gl = N` (routed netlist); exits non-zero on any failure.
# With --figures (the sign-off's logic bench) it exits non-zero only when a bench could not run or print its
# figure, and leaves the judging of the figures to the sign-off.
set -uo pipefail
figures_only=0
[ "${1:-}" = "--figures" ] && figures_only=1
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
OUT=$ROOT/build/logic
mkdir -p "$OUT"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
CELLS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
RTL=("$ROOT/rtl/rpsw_cg.sv" "$ROOT/rtl/rpsw_seq.sv")
GL=("$ROOT/build/flow/results/sky130hd/rpsw_seq/base/6_final.v")
MODEL=("$ROOT/model/rpsw_model.sv")
PARAMS=$ROOT/tests/cases/model_tt.params
status=0

run_tb() {    # name, figure, suffix (empty: RTL; _gl: routed netlist), design files...
    local tb=$1 fig=$2 sfx=$3; shift 3
    local log=$OUT/$tb$sfx.log defs=() model=()
    [ "$tb" = tb_rpsw_seq ] && model=("${MODEL[@]}")      # the reset test drives Q itself
    [ -n "$sfx" ] && defs=(-DGL -DFUNCTIONAL -DUNIT_DELAY=#0.1 "$CELLS/primitives.v" "$CELLS/sky130_fd_sc_hd.v")
    if ! iverilog -g2012 -Wall -Wno-timescale -Wno-portbind -Wno-implicit-dimensions -o "$OUT/$tb$sfx.vvp" \
         "${defs[@]}" "$@" "${model[@]}" "$ROOT/tests/logic/$tb.sv" > "$OUT/$tb$sfx.compile.log" 2>&1; then
        tail -20 "$OUT/$tb$sfx.compile.log"; echo "$tb$sfx: compile failed"; return 1
    fi
    vvp -n "$OUT/$tb$sfx.vvp" +params="$PARAMS" > "$log" 2>&1
    grep -E '^(FAIL|MONITOR|UNKNOWN)' "$log" | head -20
    grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -1 | sed "s/^/$tb$sfx: /"
    local val
    val=$(sed -n "s/^$fig = \([0-9]*\)$/\1/p" "$log" | tail -1)
    if [ -z "$val" ]; then tail -5 "$log"; echo "$tb$sfx: no $fig line"; return 1; fi
    echo "$fig$sfx = $val"
    [ "$figures_only" -eq 1 ] || [ "$val" -eq 0 ]
}

[ -s "$PARAMS" ] || { echo "no model parameters $PARAMS"; exit 1; }
run_tb tb_rpsw_seq bench_failures        ""    "${RTL[@]}" || status=1
run_tb tb_reset    reset_unknown_outputs ""    "${RTL[@]}" || status=1
if [ -s "${GL[0]}" ]; then
    run_tb tb_rpsw_seq bench_failures        _gl "${GL[@]}" || status=1
    run_tb tb_reset    reset_unknown_outputs _gl "${GL[@]}" || status=1
else
    echo "no routed netlist ${GL[0]}: run make flow first"; status=1
fi
exit $status
