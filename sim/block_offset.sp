ddta block offsets: a DDA's output offset and a TA's input offset, on the core TA bias
.include ../cells/genshade.spice

vsupply vdd 0 dc {vdd}
bibias ibias 0 i=100n*(temper+273.15)/300.15*(1-exp(-max(v(ibias),0)/20m))
xbias ibias ib_dda1 ib_dda2 ib_dda3 ib_dda4 ib_ta1 ib_ta2 vdd 0 bias
xvcm vcm vdd 0 vcm

* x1 as in the filter with its minus input at vcm, and its TA output held at VDD/2
vdrive ym1 vcm dc 0
vout ota 0 dc {vdd/2}
xdut vcm vcm ym1 fb fb fb ota ib_dda1 ib_ta1 vcm vdd 0 bp bm ta_src_p ta_src_n vcm ddta
cfb fb 0 20f
cbp bp 0 100f
cbm bm 0 100f

* a second ddta whose TA input sits at vcm and whose output is held at VDD/2, for the TA offset
vdrive_2 ta_in_2 vcm dc 0
vout_2 ota_2 0 dc {vdd/2}
xdut_2 vcm vcm w_2 w_2 w_2 ta_in_2 ota_2 ib_dda2 ib_ta2 vcm vdd 0 bp_2 bm_2 ta_src_p_2 ta_src_n_2 vcm ddta
cbp_2 bp_2 0 100f
cbm_2 bm_2 0 100f

.options gmin=1e-15

.control
save v(fb) v(vcm) i(vout_2)
op
let dda_offset_mv = (v(fb) - v(vcm))*1e3
print dda_offset_mv
let i_zero = i(vout_2)
set i_zero = $&i_zero

dc vdrive_2 -1m 1m 1m
let g = (i(vout_2)[2] - i(vout_2)[0])/2m
let ta_offset_mv = -$i_zero/g*1e3
print ta_offset_mv
.endc
.end
