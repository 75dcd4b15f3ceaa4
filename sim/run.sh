#!/usr/bin/env bash
# One bench deck at one corner outside sign-off: run.sh OUTDIR DECK PROCESS TEMP VDD [RES CAP] [SEED]
set -euo pipefail
out=$1 deck=$2; shift 2
root=$(cd "$(dirname "$0")/.." && pwd)
deck_dir=$(cd "$(dirname "$deck")" && pwd)
mkdir -p "$out"

{
  head -n 1 "$deck"
  "$root/sim/header.sh" "$@"
  [ -f "$root/build/schematic/ddta.spice" ] || { echo "run.sh: run make schematic first" >&2; exit 1; }
  echo ".include $root/build/schematic/ddta.spice"
  for cell in bias vcm bleed mode amplitude; do echo ".include $root/cells/$cell.spice"; done
  tail -n +2 "$deck" | sed -E "s|^\.include +([^/].*)$|.include $deck_dir/\1|"
} > "$out/run.sp"

cp "$root/sim/spiceinit" "$out/.spiceinit"
(cd "$out" && ngspice -b run.sp > run.log 2>&1) || { echo "run.sh: ngspice failed, see $out/run.log" >&2; exit 1; }
if grep -qE '^(Error|ERROR)' "$out/run.log"; then
  echo "run.sh: ngspice reported an error, see $out/run.log" >&2
  exit 1
fi
grep -E '^[a-z_0-9]+ += +[-+0-9.eE]+' "$out/run.log" || true
