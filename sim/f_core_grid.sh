#!/usr/bin/env bash
# f_core at every process, temperature, supply and passive corner of the operating range, outside sign-off:
# f_core_grid.sh OUTDIR RECORD
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$1 record=$2
mkdir -p "$out"

points=$(for process in tt ss ff sf fs; do
  for temp in 0 27 70; do
    for vdd in 0.57 0.60 0.63; do
      for passives in "typical typical" "low low" "low high" "high low" "high high"; do
        echo "$process $temp $vdd $passives"
      done
    done
  done
done)

# one ngspice process a point, two at a time
echo "$points" | xargs -P 2 -L 1 sh -c '
  "$1/sim/run.sh" "$0/$2_$3_$4_$5_$6" "$1/sim/f_core.sp" "$2" "$3" "$4" "$5" "$6" > "$0/$2_$3_$4_$5_$6.txt" 2>&1 || true
' "$out" "$root"

(
  echo "# run: make f-core-grid, sim/f_core.sp on the schematic copies, commit $(git -C "$root" rev-parse --short HEAD)$(git -C "$root" diff --quiet HEAD || echo " with uncommitted changes") on $(date -u +%F)"
  echo "# f_core is the peak of the sweep with both control pins at 1 fA, read on a grid of 400 points a decade (0.58%)."
  echo "# process temp_c vdd_v res cap f_core_hz"
  status=0
  while read -r process temp vdd res cap; do
    file="$out/${process}_${temp}_${vdd}_${res}_${cap}.txt"
    value=$(awk '$1 == "f_core_hz" { print $3 }' "$file" 2>/dev/null || true)
    if [ -z "$value" ]; then
      echo "$process $temp $vdd $res $cap no figure, see $file"
      status=1
      continue
    fi
    printf "%s %s %s %s %s %.1f\n" "$process" "$temp" "$vdd" "$res" "$cap" "$value"
  done <<< "$points"
  exit $status
) > "$record.new" || { grep 'no figure' "$record.new" >&2; echo "f_core_grid: a point gave no figure" >&2; exit 1; }

# summary
awk '!/^#/ { n++; if (n == 1 || $6 < low) { low = $6; lowest = $1 " " $2 " C " $3 " V res " $4 " cap " $5 }
             if ($6 > high) { high = $6; highest = $1 " " $2 " C " $3 " V res " $4 " cap " $5 }
             if ($6 > 800) above++
             if ($2 == 27 && $3 == 0.60 && $6 > trim_high) { trim_high = $6; trim_worst = $1 " res " $4 " cap " $5 } }
     END { printf "# %d points: %.1f Hz (%s) to %.1f Hz (%s); %d above 800 Hz\n", n, low, lowest, high, highest, above
           printf "# at the trim'"'"'s 27 C and 0.60 V at most %.1f Hz (%s)\n", trim_high, trim_worst }' "$record.new" >> "$record.new"
mv "$record.new" "$record"
