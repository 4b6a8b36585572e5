#!/usr/bin/env bash
# The wake_vdd bench's post script (see benches/wake_vdd.sp): after the deck's own run (run.sp in the run folder,
# run.log), the runs that it needs next, and the judged figures over all of them. 1 us ramp: run.sp again with the
# clock from tok - 1 us (at least 50 ns, on a clock period) to tok + 3 us. 1 ms ramp: the drawn pad-switch core
# alone (the cells and models of run.sp) on the 1 ms ramp gives the VDD where VDD_OK rises; then run.sp with VDD
# held 10 mV above it. Exits non-zero when a run fails or a figure is missing.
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
tramp=$(param tramp); vcc=$(param vcc)
[[ $tramp =~ $NUM && $vcc =~ $NUM ]] || die "run.sp gives no tramp or vcc"
line='.param phase=1 tck=1 tend=0 vhold=0'
grep -qxF "$line" run.sp || die "run.sp has no phase line"
second() { sed "s/^\.param phase=1 tck=1 tend=0 vhold=0$/.param phase=2 tck=$1 tend=$2 vhold=$3/" run.sp > run2.sp; spice run2.sp run2.log; }

if awk -v r="$tramp" 'BEGIN { exit !(r > 1e-5) }'; then
    # the keeper alone on the ramp: run.sp's models and cells (up to its cells' include), the core with VPP at VDD
    n=$(grep -n '^\.include cells\.spice$' run.sp | head -1 | cut -d: -f1)
    [ -n "$n" ] || die "run.sp has no cells include"
    { head -n "$n" run.sp; cat <<DECK
* the drawn pad-switch core alone: VDD 0 -> 3.6 V in tramp (from 100 ns), VPP at VDD, VCC up, PROG_EN and G1 low
vvdd vdd 0 pwl(0 0 100n 0 {100n + tramp * 3.6 / vdd} 3.6)
vvcc vcc 0 {vcc}
cvo votp 0 4p
xk vdd vdd vcc 0 votp h 0 0 keep_h keep_d vdd_ok padsw_core
.tran {tramp / 2000} {100n + tramp * 3.6 / vdd} 0 {tramp / 2000}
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
    second 50e-9 2000e-9 "$(awk -v v="$vok" 'BEGIN { printf "%.4f", v + 0.01 }')"
    okv=$vok
else
    tok=$(fig tok_ns run.log)
    okv=$(fig vdd_ok_v run.log)
    read -r tck tend < <(awk -v t="$tok" 'BEGIN { c = 50 * int((t - 1000) / 50); if (c < 50) c = 50;
                                                 printf "%.0fe-9 %.0fe-9\n", c, t + 3000 }')
    second "$tck" "$tend" 0
fi
max() { awk -v a="$1" -v b="$2" 'BEGIN { print (a > b) ? a : b }'; }
echo "ready_bad_bits = $(max "$(fig run_ready_bad_bits run.log)" "$(fig run_ready_bad_bits run2.log)")"
echo "bit_errors = $(fig run_bit_errors run2.log)"
echo "ready_end = $(fig run_ready_end run2.log)"
echo "false_programs = $(max "$(fig run_false_programs run.log)" "$(fig run_false_programs run2.log)")"
echo "vdd_ok_v = $okv"
echo "t_ready_ns = $(fig run_t_ready_ns run2.log)"
