#!/usr/bin/env bash
# Sequencer logic bench and reset test (Icarus). Run from anywhere; builds into build/logic/ of the project.
# Prints the figures `bench_failures = N` and `reset_unknown_outputs = N`; exits non-zero on any failure.
# With --figures (the sign-off's logic bench) it exits non-zero only when a bench could not run or print its
# figure, and leaves the judging of the figures to the sign-off.
set -uo pipefail
figures_only=0
[ "${1:-}" = "--figures" ] && figures_only=1
ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
OUT=$ROOT/build/logic
mkdir -p "$OUT"
RTL=("$ROOT/rtl/rpsw_cg.sv" "$ROOT/rtl/rpsw_seq.sv")
status=0

run_tb() {    # name, figure
    local tb=$1 fig=$2 log=$OUT/$1.log
    if ! iverilog -g2012 -Wall -Wno-timescale -o "$OUT/$tb.vvp" "${RTL[@]}" "$ROOT/tests/logic/$tb.sv" \
         > "$OUT/$tb.compile.log" 2>&1; then
        cat "$OUT/$tb.compile.log"; echo "$tb: compile failed"; return 1
    fi
    vvp -n "$OUT/$tb.vvp" > "$log" 2>&1
    grep -E '^(FAIL|MONITOR|UNKNOWN)' "$log" | head -20
    grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log" | tail -1 | sed "s/^/$tb: /"
    local val
    val=$(sed -n "s/^$fig = \([0-9]*\)$/\1/p" "$log" | tail -1)
    if [ -z "$val" ]; then echo "$tb: no $fig line"; return 1; fi
    echo "$fig = $val"
    [ "$figures_only" -eq 1 ] || [ "$val" -eq 0 ]
}

run_tb tb_rpsw_seq bench_failures        || status=1
run_tb tb_reset    reset_unknown_outputs || status=1
exit $status
