#!/usr/bin/env bash
# DDA and TA offsets of one ddta over 30 fixed mismatch seeds at tt: block_offsets.sh OUTDIR
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
"$root/sim/seed_stats.sh" "${1:-$root/build/review/block_offsets}" "$root/sim/block_offset.sp" dda_offset_mv ta_offset_mv
