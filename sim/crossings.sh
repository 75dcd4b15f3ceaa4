#!/usr/bin/env bash
# The shortest filter benches at the crossings that the specification's ranges allow, outside sign-off
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/crossings}
mkdir -p "$out"

# name process temp vdd res cap
crossings="
ss_cold_rc_low      ss  0 0.57 low  low
ss_cold_r_low_c_high ss 0 0.57 low  high
ff_hot_lowv         ff 70 0.57 low  low
ff_hot_rc_high      ff 70 0.63 high high
ff_hot_r_high_c_low ff 70 0.63 high low
ss_hot_lowv         ss 70 0.57 typical typical
sf_typ              sf 27 0.60 typical typical
fs_typ              fs 27 0.60 typical typical
sf_cold_lowv        sf  0 0.57 typical typical
sf_cold_highv       sf  0 0.63 typical typical
sf_hot_lowv         sf 70 0.57 typical typical
sf_hot_highv        sf 70 0.63 typical typical
fs_cold_lowv        fs  0 0.57 typical typical
fs_cold_highv       fs  0 0.63 typical typical
fs_hot_lowv         fs 70 0.57 typical typical
fs_hot_highv        fs 70 0.63 typical typical
"

declare -A options=(
  [fc]=""
  [pm]="--loops 4 --gain-at 1e4"
  [tone]="--pass 1000 --stop 100 10000 --base 100 --settle 6e-3"
)

status=0
while read -r name process temp vdd res cap; do
  [ -n "$name" ] || continue
  echo "== $name ($process, $temp C, $vdd V, res $res, cap $cap)"
  for bench in fc pm tone; do
    dir="$out/$name/$bench"
    if "$root/sim/run.sh" "$dir" "$root/benches/$bench.sp" "$process" "$temp" "$vdd" "$res" "$cap" > /dev/null; then
      (cd "$root" && python3 -m meas "$bench" "$dir/$bench.raw" ${options[$bench]}) \
        | tee "$dir/figures.txt" | grep -E '^(fc_hz|q|pm_min_deg|ugf_min_hz|worst_loop|rejection_db) ' || status=1
    else
      status=1
    fi
  done
  "$root/sim/run.sh" "$out/$name/f_core" "$root/sim/f_core.sp" "$process" "$temp" "$vdd" "$res" "$cap" \
    | grep -E '^(f_core_hz|a1_zero|a2_zero) ' || status=1
  "$root/sim/run.sh" "$out/$name/bulk_op" "$root/sim/bulk_op.sp" "$process" "$temp" "$vdd" "$res" "$cap" \
    | awk '{ v = $3 + 0; if (v < 0) v = -v } /bulk_error/ { errors++ } /vsb_dda/ { sources++ }
           /bulk_error/ && v > worst_error { worst_error = v }
           /vsb_dda/ && $3 + 0 > worst_vsb { worst_vsb = $3 + 0 }
           END { if (errors == 0 || sources == 0) { print "bulk_op: no figures" > "/dev/stderr"; exit 1 }
                 printf "bulk_error_worst_mv = %.2f\nvsb_dda_worst_mv = %.1f\n", worst_error, worst_vsb }' || status=1
done <<< "$crossings"
exit $status
