#!/usr/bin/env bash
# DDA and TA offsets of one ddta over 30 fixed mismatch seeds at tt: block_offsets.sh OUTDIR
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/review/block_offsets}
mkdir -p "$out"

for seed in $(seq 1 30); do
  "$root/sim/run.sh" "$out/seed_$seed" "$root/sim/block_offset.sp" tt 27 0.60 typical typical "$seed" \
    | awk -v seed="$seed" '{ value[$1] = $3 } END { printf "%d %s %s\n", seed, value["dda_offset_mv"], value["ta_offset_mv"] }'
done > "$out/samples.txt"

awk '{ n++; dda += $2; dda2 += $2*$2; ta += $3; ta2 += $3*$3 }
  END { printf "samples = %d\n", n
        printf "dda_offset_mean_mv = %.3f\ndda_offset_sigma_mv = %.3f\n", dda/n, sqrt((dda2 - dda*dda/n)/(n - 1))
        printf "ta_offset_mean_mv = %.3f\nta_offset_sigma_mv = %.3f\n", ta/n, sqrt((ta2 - ta*ta/n)/(n - 1)) }' "$out/samples.txt"
