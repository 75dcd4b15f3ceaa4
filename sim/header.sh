#!/usr/bin/env bash
# Kit model header for runs outside sign-off: header.sh PROCESS TEMP VDD [RES CAP] [SEED]
# RES and CAP are typical, high or low each; a SEED turns on mismatch.
set -euo pipefail
process=$1 temp=$2 vdd=$3 res=${4:-typical} cap=${5:-typical} seed=${6:-}
kit="$PDK_ROOT/sky130A/libs.tech/combined"
root=$(cd "$(dirname "$0")/.." && pwd)

short() { case $1 in typical) echo nom ;; high|low) echo "$1" ;; *) echo "header.sh: res and cap are typical, high or low, not '$1'" >&2; exit 2 ;; esac; }
res_short=$(short "$res")
cap_short=$(short "$cap")
[ -f "$kit/corners/$process.spice" ] || { echo "header.sh: no process corner '$process' in the kit" >&2; exit 2; }
if [ "$res" = typical ] || [ "$cap" = typical ]; then
  [ "$res" = "$cap" ] || { echo "header.sh: the kit pairs a typical resistor only with a typical capacitor" >&2; exit 2; }
  rescap=res_typical__cap_typical
else
  rescap=res_${res}__cap_${cap}
fi

mismatch=0
[ -n "$seed" ] && mismatch=1

cat <<HEADER
.param MC_MM_SWITCH=$mismatch
.param MC_PR_SWITCH=0
.param corner_factor=1
.param process_mc_factor=1
.param mismatch_factor=1
.include $kit/continuous/parameters_fet_$process.spice
.include $kit/continuous/parameters_res_$res_short.spice
.include $kit/continuous/parameters_cap_$cap_short.spice
.include $kit/continuous/models_global.spice
.include $kit/continuous/models_fet.spice
.include $kit/continuous/models_bjt.spice
.include $kit/continuous/models_diodes.spice
.include $kit/continuous/models_resistors.spice
.include $kit/continuous/models_capacitors.spice
.include $kit/corners/$process.spice
.include $kit/corners/$process/specialized_cells.spice
.include $kit/rescap/$rescap.spice
.include $kit/rescap/${rescap}__lin.spice
.include $root/sim/well_diode.spice
.include $PDK_ROOT/sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice
.option seed=${seed:-1}
.temp $temp
.param vdd=$vdd
HEADER
