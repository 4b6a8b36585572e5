#!/usr/bin/env bash
# make esd-sweep (DR10): the esd bench at 0.5, 1, 1.5 and 2 kV with the kit's crossed resistor and capacitor
# corners (res high with cap low, res low with cap high; typical devices, as the kit's hl and lh sections) at
# -40 and 125 C. The sign-off takes res and cap only both high or both low, so these 16 runs are plain ngspice
# decks: the kit's model files as signoff loads them for a corner, with the crossed res and cap parameters, the
# netlisted leaf cells, the extracted pad-switch core (signoff extract, as the sign-off simulates it), and
# benches/esd.sp with its kV set. Prints one line a run; the caller records it.
# usage: records/esd_sweep.sh OUTDIR     (from the project root, after make build and make extract)
set -euo pipefail
[ -s build/extracted/padsw_core.spice ] || { echo "no build/extracted/padsw_core.spice: run make extract first"; exit 1; }
out=${1:?usage: records/esd_sweep.sh OUTDIR}
lib=$PDK_ROOT/sky130A/libs.tech/combined
mkdir -p "$out"
root=$(pwd)
# ngspice's settings as the sign-off's runs have them (HSPICE-compatible parsing, one thread, no progress lines).
printf '%s\n' 'set num_threads=1' 'set ng_nomodcheck' 'set norefvalue' 'set numdgt=10' 'set ngbehavior=hsa' > "$out/.spiceinit"
rm -f "$out/failed.txt"
cases=()
for kv in 0.5 1 1.5 2; do for rc in high:low low:high; do for temp in -40 125; do
  res=${rc%%:*}; cap=${rc##*:}; name=kv${kv}_res${res}_cap${cap}_t${temp}
  {
    echo "esd-sweep: ${kv} kV, res ${res}, cap ${cap}, ${temp} C, typical devices"
    for p in MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1; do echo ".param $p"; done
    for f in continuous/parameters_fet_tt.spice continuous/parameters_res_${res}.spice \
             continuous/parameters_cap_${cap}.spice continuous/models_global.spice continuous/models_fet.spice \
             continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice \
             continuous/models_capacitors.spice corners/tt.spice corners/tt/specialized_cells.spice \
             rescap/res_${res}__cap_${cap}.spice rescap/res_${res}__cap_${cap}__lin.spice; do
      echo ".include $lib/$f"
    done
    echo ".temp $temp"
    for c in build/xschem/*.spice build/extracted/padsw_core.spice; do echo ".include $root/$c"; done
    sed -e "s|^\.param hbm_kv=.*|.param hbm_kv=${kv}|" -e "s|\$ROOT|$root|g" benches/esd.sp
  } > "$out/$name.sp"
  cases+=("$name")
done; done; done
# One ngspice run a case, one thread each, on the cores there are; a run that has not ended in 20 minutes fails.
printf '%s\n' "${cases[@]}" | xargs -P "$(nproc)" -I{} sh -c "cd '$out' && timeout 1200 ngspice -b {}.sp > {}.log 2>&1 || echo 'ngspice failed or timed out: {}' >> failed.txt"
if [ -s "$out/failed.txt" ]; then cat "$out/failed.txt"; exit 1; fi
for name in "${cases[@]}"; do
  figs=$(grep -E '^[a-z_0-9]+ = ' "$out/$name.log" | tr -s ' ' | sed 's/ = /=/' | tr '\n' ' ')
  [ -n "$figs" ] || { echo "no figures in $out/$name.log"; exit 1; }
  echo "$name: $figs"
done
