genshade mode switches: on-resistance and off conductance of each switch of the mode cell, and the parking level

vsupply vdd 0 dc {vdd}
vosc osc 0 dc 0

* every net of the cell held by its own source, so that each switch's current is read alone
vfb4 fb4 0 dc {vdd/2}
vvcm vcm 0 dc {vdd/2}
vvref4 vref4 0 dc {vdd/2}
vin in 0 dc {vdd/2}
vfb2 fb2 0 dc {vdd/2}
vta_in4 ta_in4 0 dc {vdd/2}
vta_ref4 ta_ref4 0 dc {vdd/2}
vin2 in2 0 dc {vdd/2}
vout_q out_q 0 dc {vdd/2}
xdut osc oscb fb4 vcm vref4 ta_in4 ta_ref4 in in2 fb2 out_q c2_osc vdd 0 mode

* a second cell whose in2 is left open, for the parking level
xprobe osc probe_oscb probe_fb4 probe_vcm probe_vref4 probe_ta_in4 probe_ta_ref4 probe_in probe_in2 probe_fb2 probe_out_q probe_c2_osc vdd 0 mode
cprobe probe_in2 0 1p
cunit c2_osc 0 1.8p
cprobe_unit probe_c2_osc 0 1.8p

.options gmin=1e-15

.control
op
let mid = v(vdd)/2
let plus_1m = mid + 1m
let plus_50m = mid + 50m
set vdd_v = $&v(vdd)
set mid = $&mid
set plus_1m = $&plus_1m
set plus_50m = $&plus_50m

* on-resistance: 1 mV across every closed switch, in kOhm
alter vfb4 dc = $plus_1m
alter vvcm dc = $plus_1m
alter vvref4 dc = $plus_1m
alter vin dc = $plus_1m
alter vfb2 dc = $plus_1m
op
let ron_fb4_in_kohm = 1m/(i(vta_in4))/1k
echo "ron_fb4_in_kohm = $&ron_fb4_in_kohm"
let ron_vcm_ref_kohm = 1m/(i(vta_ref4))/1k
echo "ron_vcm_ref_kohm = $&ron_vcm_ref_kohm"
let ron_in_pin_kohm = 1m/(i(vin2))/1k
echo "ron_in_pin_kohm = $&ron_in_pin_kohm"
alter vosc dc = $vdd_v
op
let ron_fb4_ref_kohm = 1m/(i(vta_ref4))/1k
echo "ron_fb4_ref_kohm = $&ron_fb4_ref_kohm"
let ron_vref4_in_kohm = 1m/(i(vta_in4))/1k
echo "ron_vref4_in_kohm = $&ron_vref4_in_kohm"
let ron_out_q_kohm = 1m/(i(vout_q))/1k
echo "ron_out_q_kohm = $&ron_out_q_kohm"
let park_error_mv = (v(xprobe.park) - $mid)*1e3
echo "park_error_mv = $&park_error_mv"
let i_osc_supply_na = -i(vsupply)*1e9
echo "i_osc_supply_na = $&i_osc_supply_na"

* Off conductance: 50 mV on the signal side of each open switch, in nS, as the change of the
* current into the net behind it over a run with every net at mid-rail, so that junction
* leakage to the substrate drops out
foreach mode 0 1
  if $mode = 0
    alter vosc dc = 0
  else
    alter vosc dc = $vdd_v
  end
  alter vfb4 dc = $mid
  alter vvcm dc = $mid
  alter vvref4 dc = $mid
  alter vin dc = $mid
  alter vfb2 dc = $mid
  alter vta_in4 dc = $mid
  alter vta_ref4 dc = $mid
  op
  let base_ta_in4 = i(vta_in4)
  let base_ta_ref4 = i(vta_ref4)
  let base_vref4 = i(vvref4)
  let base_vcm = i(vvcm)
  let base_in2 = i(vin2)
  let base_out_q = i(vout_q)
  set base_ta_in4 = $&base_ta_in4
  set base_ta_ref4 = $&base_ta_ref4
  set base_vref4 = $&base_vref4
  set base_vcm = $&base_vcm
  set base_in2 = $&base_in2
  set base_out_q = $&base_out_q
  alter vfb4 dc = $plus_50m
  alter vfb2 dc = $plus_50m
  alter vin dc = $plus_50m
  if $mode = 0
    alter vta_in4 dc = $plus_50m
    op
    let goff_fb4_ref_ns = (i(vta_ref4) - $base_ta_ref4)/50m*1e9
    echo "goff_fb4_ref_ns = $&goff_fb4_ref_ns"
    let goff_vref4_in_ns = -(i(vvref4) - $base_vref4)/50m*1e9
    echo "goff_vref4_in_ns = $&goff_vref4_in_ns"
    let goff_out_q_ns = (i(vout_q) - $base_out_q)/50m*1e9
    echo "goff_out_q_ns = $&goff_out_q_ns"
  else
    alter vta_ref4 dc = $plus_50m
    op
    let goff_fb4_in_ns = (i(vta_in4) - $base_ta_in4)/50m*1e9
    echo "goff_fb4_in_ns = $&goff_fb4_in_ns"
    let goff_vcm_ref_ns = -(i(vvcm) - $base_vcm)/50m*1e9
    echo "goff_vcm_ref_ns = $&goff_vcm_ref_ns"
    let goff_in_pin_ns = (i(vin2) - $base_in2)/50m*1e9
    echo "goff_in_pin_ns = $&goff_in_pin_ns"
  end
end
.endc
.end
