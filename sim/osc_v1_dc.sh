#!/usr/bin/env bash
# v1's DC level in oscillator mode over 30 fixed mismatch seeds at tt: osc_v1_dc.sh OUTDIR
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
"$root/sim/seed_stats.sh" "${1:-$root/build/review/osc_v1_dc}" "$root/sim/osc_v1_dc.sp" v1_mv v1_mid_mv
