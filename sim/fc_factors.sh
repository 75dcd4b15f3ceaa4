#!/usr/bin/env bash
# Centre-frequency factors at the corners of the configuration: fc_factors.sh OUTDIR
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/review/fc_factors}
mkdir -p "$out"

# name process temp vdd res cap
corners="
tt                   tt 27 0.60 typical typical
ss_cold              ss  0 0.57 high    high
ff_hot               ff 70 0.63 low     low
ss_cold_r_low_c_high ss  0 0.57 low     high
ff_hot_r_high_c_low  ff 70 0.63 high    low
fs_cold_low_supply   fs  0 0.57 typical typical
fs_cold_high_supply  fs  0 0.63 typical typical
fs_hot_low_supply    fs 70 0.57 typical typical
fs_hot_high_supply   fs 70 0.63 typical typical
sf_cold_low_supply   sf  0 0.57 typical typical
sf_cold_high_supply  sf  0 0.63 typical typical
sf_hot_low_supply    sf 70 0.57 typical typical
sf_hot_high_supply   sf 70 0.63 typical typical
"

printf '%-21s %7s %7s %7s %6s %6s %6s %6s %6s %6s %7s %8s %8s %8s %8s\n' corner g1_ns g2_ns ib_ta1 a1 a2 x1 x2 x3 x4 c_pf fc_form fc_foll fc_bench f_core
while read -r name process temp vdd res cap; do
  [ -n "$name" ] || continue
  "$root/sim/run.sh" "$out/$name" "$root/sim/fc_factors.sp" "$process" "$temp" "$vdd" "$res" "$cap" > "$out/$name.txt"
  "$root/sim/run.sh" "$out/${name}_f_core" "$root/sim/f_core.sp" "$process" "$temp" "$vdd" "$res" "$cap" >> "$out/$name.txt"
  awk -v name="$name" '{ value[$1] = $3 }
    END { printf "%-21s %7.1f %7.1f %7.2f %6.3f %6.3f %6.3f %6.3f %6.3f %6.3f %7.3f %8.1f %8.1f %8.1f %8.1f\n", name,
          value["g1_ns"], value["g2_ns"], value["ib_ta1_na"], value["a1"], value["a2"], value["gain_x1"], value["gain_x2"],
          value["gain_x3"], value["gain_x4"], value["c_unit_pf"], value["fc_formula_hz"], value["fc_followers_hz"],
          value["fc_bench_hz"], value["f_core_hz"] }' "$out/$name.txt"
done <<< "$corners"
