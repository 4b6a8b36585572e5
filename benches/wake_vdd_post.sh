#!/usr/bin/env bash
# The wake_vdd bench's post script (see benches/wake_vdd.sp): after the deck's own short run (it leaves run.sp in
# the run folder), the drawn pad-switch core alone on the ramp (the models and cells of run.sp) gives the VDD where
# VDD_OK first rises; then run.sp again with VDD held 10 mV above it (at most the corner's vdd) for 2 us. Prints
# the judged figures of that run; exits non-zero when a run fails or a figure is missing.
set -euo pipefail
: "${SIGNOFF_DIR:?}"
cd "$SIGNOFF_DIR"
NUM='^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$'
die() { echo "wake_vdd_post: $*" >&2; exit 1; }
fig() {   # the value of figure $1 in log $2, checked to be a number
    local v
    v=$(sed -n "s/^$1 = \(.*\)$/\1/p" "$2" | tail -1)
    [[ $v =~ $NUM ]] || die "$2 gives no number for $1"
    echo "$v"
}
spice() {   # run deck $1, log $2; any error in the log fails
    ngspice -b "$1" > "$2" 2>&1 || { tail -20 "$2" >&2; die "$1: ngspice failed"; }
    if grep -qE '^Error|ERROR|time reversal' "$2"; then grep -E '^Error|ERROR|time reversal' "$2" | head >&2; die "$1 failed"; fi
}
param() { sed -n "s/^\.param $1=\(.*\)$/\1/p" run.sp | tail -1; }
tramp=$(param tramp); vcc=$(param vcc); vdd=$(param vdd)
[[ $tramp =~ $NUM && $vcc =~ $NUM && $vdd =~ $NUM ]] || die "run.sp gives no tramp, vcc or vdd"

# run 2: the core alone, VDD 0 -> 3.6 V at the ramp's rate (from 100 ns), VPP at VDD, VCC up, PROG_EN and G1 low
n=$(grep -n '^\.include cells\.spice$' run.sp | head -1 | cut -d: -f1)
[ -n "$n" ] || die "run.sp has no cells include"
{ head -n "$n" run.sp; cat <<DECK
vvdd vdd 0 pwl(0 0 100n 0 {100n + tramp * 3.6 / vdd} 3.6)
vvcc vcc 0 {vcc}
cvo votp 0 4p
xk vdd vdd vcc 0 votp h 0 0 keep_h keep_d vdd_ok padsw_core
.tran {tramp / 2000} {100n + tramp * 3.6 / vdd + 3u} 0 {tramp / 2000}
.control
run
meas tran tok when v(vdd_ok)=$(awk -v c="$vcc" 'BEGIN { print c / 2 }') rise=1
meas tran vok find v(vdd) at=tok
echo "keeper_vdd_ok_v = \$&vok"
.endc
.end
DECK
} > keeper.sp
spice keeper.sp keeper.log
vok=$(fig keeper_vdd_ok_v keeper.log)

# run 3: the deck with VDD held 10 mV above it
vhold=$(awk -v v="$vok" -v d="$vdd" 'BEGIN { h = v + 0.01; if (h > d) h = d; printf "%.4f", h }')
grep -qxF '.param phase=1 vhold=0' run.sp || die "run.sp has no phase line"
sed "s/^\.param phase=1 vhold=0$/.param phase=2 vhold=$vhold/" run.sp > run3.sp
spice run3.sp run3.log

echo "ready_bad_bits = $(fig run_ready_bad_bits run3.log)"
echo "bit_errors = $(fig run_bit_errors run3.log)"
echo "ready_end = $(fig run_ready_end run3.log)"
echo "false_programs = $(fig run_false_programs run3.log)"
echo "vdd_ok_v = $vok"
echo "vdd_held_v = $vhold"
echo "t_ready_ns = $(fig run_t_ready_ns run3.log)"
