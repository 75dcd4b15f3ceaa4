amplitude block alone: its net current into ictl_q against the out_q amplitude, and its leakage in filter mode
.include ../benches/resistor_tc.spice

vsupply vdd 0 dc {vdd}
bibias ibias 0 i=100n*(temper+273.15)/300.15*(1-exp(-max(v(ibias),0)/20m))
xbias ibias ib_dda1 ib_dda2 ib_dda3 ib_dda4 ib_ta1 ib_ta2 vdd 0 bias
vdda1 ib_dda1 0 dc {vdd/2}
vdda2 ib_dda2 0 dc {vdd/2}
vdda3 ib_dda3 0 dc {vdd/2}
vdda4 ib_dda4 0 dc {vdd/2}
vta1 ib_ta1 0 dc {vdd/2}
vta2 ib_ta2 0 dc {vdd/2}

* mode pins, the signals the block sees and TA4's bias pin held near its level in the filter
.param osc_level=1 amp=0.1 f_test=1k v_ictl_q=0.34
vosc osc 0 dc {osc_level*vdd}
voscb osc_b 0 dc {(1-osc_level)*vdd}
vcm vcm 0 dc {vdd/2}
vq out_q 0 dc {vdd/2} sin({vdd/2} {amp} {f_test})
vv1 v1 0 dc {vdd/2}
vq4 ictl_q 0 dc {v_ictl_q}
* the block on its own supply, so that its current can be read apart from the bias cell's
vsupply_block vdd_block 0 dc {vdd}
xamp out_q v1 osc osc_b vcm vref4 ictl_q ibias vdd_block 0 amplitude

.options gmin=1e-15

.control
save i(vq4) i(vsupply_block) i(vcm) i(vq) i(vv1)

* Oscillator mode. The first 8 ms hold the reset and let the average settle, and the net current is
* averaged over the 4 ms after. Positive means the block takes current from TA4.
foreach a 0 0.06 0.08 0.09 0.1 0.11 0.12 0.14
  alterparam amp = $a
  reset
  tran 10u 12m 0 10u
  meas tran i_inj avg i(vq4) from=8m to=12m
  meas tran i_block avg i(vsupply_block) from=8m to=12m
  let amp_mv = $a*1e3
  let net_na = -i_inj*1e9
  let block_supply_na = -i_block*1e9
  print amp_mv net_na block_supply_na
end

* Filter mode: the block draws nothing and loads no node of the filter
alterparam osc_level = 0
alterparam amp = 0.1
reset
op
let ictl_q_leak_pa = i(vq4)*1e12
let vcm_leak_pa = i(vcm)*1e12
let out_q_leak_pa = i(vq)*1e12
let v1_leak_pa = i(vv1)*1e12
let block_supply_pa = -i(vsupply_block)*1e12
print ictl_q_leak_pa vcm_leak_pa out_q_leak_pa v1_leak_pa block_supply_pa
.endc
.end
