#!/usr/bin/env bash
# Figures of one deck over the 30 fixed mismatch seeds at tt: seed_stats.sh OUTDIR DECK FIGURE...
# Each FIGURE is a name the deck prints in mV (ending in _mv); the samples go to OUTDIR/samples.txt.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$1 deck=$2; shift 2
mkdir -p "$out"

for seed in $(seq 1 30); do
  "$root/sim/run.sh" "$out/seed_$seed" "$deck" tt 27 0.60 typical typical "$seed" \
    | awk -v seed="$seed" -v names="$*" '{ value[$1] = $3 }
        END { n = split(names, name, " "); line = seed; for (i = 1; i <= n; i++) line = line " " value[name[i]]; print line }'
done > "$out/samples.txt"

awk -v names="$*" '
  BEGIN { k = split(names, name, " ") }
  { n++; for (i = 1; i <= k; i++) { x = $(i + 1); s[i] += x; s2[i] += x*x
      if (n == 1 || x > hi[i]) hi[i] = x; if (n == 1 || x < lo[i]) lo[i] = x } }
  END { printf "samples = %d\n", n
        for (i = 1; i <= k; i++) { stem = name[i]; sub(/_mv$/, "", stem)
          mean = s[i]/n; sigma = sqrt((s2[i] - s[i]*s[i]/n)/(n - 1))
          printf "%s_mean_mv = %.3f\n%s_sigma_mv = %.3f\n%s_3sigma_mv = %.3f\n", stem, mean, stem, sigma, stem, 3*sigma
          printf "%s_min_mv = %.3f\n%s_max_mv = %.3f\n", stem, lo[i], stem, hi[i] } }' "$out/samples.txt"
