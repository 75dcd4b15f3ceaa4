#!/usr/bin/env bash
# THD with v1 moved by its measured 3-sigma offset both ways, at every corner: thd_v1_offset.sh OUTDIR RECORD CORNER...
set -euo pipefail
out=$1 record=$2; shift 2
config=signoff/genshade.toml
rm -rf "$out"
mkdir -p "$out"

# v1's 3-sigma limits about its mean, from the offset bench's 30 fixed seeds at tt. A sample that
# misses row v1_offset makes signoff sim exit 1, so the spread decides.
signoff sim "$config" offset --corner tt --samples 30 --out "$out/offset" > "$out/offset.log" 2>&1 || true
python3 -m meas spread --figure v1_mv "$out"/offset/spec/offset/tt_sample_*/run.log > "$out/spread.txt"
low=$(awk '$1 == "v1_mv_low_3sigma" { print $3 / 1000 }' "$out/spread.txt")
high=$(awk '$1 == "v1_mv_high_3sigma" { print $3 / 1000 }' "$out/spread.txt")
[ -n "$low" ] && [ -n "$high" ] || { echo "thd_v1_offset.sh: no 3-sigma limits in $out/spread.txt" >&2; exit 1; }

# thd.sp moves v1 up by v1_shift
{
  echo "# run: make thd-v1-offset, signoff sim $config thd at v1_shift = $low and $high V (v1's 3-sigma limits over 30 seeds at tt, offset bench), extracted ddta, commit $(git rev-parse --short HEAD) on $(date -u +%F)"
  echo "# corner v1_shift_v thd_pct"
} > "$record.new"
status=0
for corner in "$@"; do
  for shift in "$low" "$high"; do
    run="$out/thd/$corner/$shift"
    mkdir -p "$out/thd/$corner"
    signoff sim "$config" thd --corner "$corner" --at "v1_shift=$shift" --out "$run" > "$run.log" 2>&1 || true
    figure=$(grep -ho '^thd_pct = [-0-9.e+]*' "$run"/spec/thd/*/post.log 2>/dev/null | awk '{ print $3 }')
    if [ -z "$figure" ]; then
      echo "thd_v1_offset.sh: no thd_pct at $corner, v1_shift = $shift, see $run.log" >&2
      status=1
      figure=missing
    fi
    echo "$corner $shift $figure" | tee -a "$record.new"
  done
done
[ $status -eq 0 ] || { rm -f "$record.new"; exit 1; }
mv "$record.new" "$record"
