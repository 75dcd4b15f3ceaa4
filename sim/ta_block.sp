ddta TA block: g over +-150 mV of input, output resistance, input offset, on the core TA bias
.include ../cells/genshade.spice

vsupply vdd 0 dc {vdd}
bibias ibias 0 i=100n*(temper+273.15)/300.15*(1-exp(-max(v(ibias),0)/20m))
xbias ibias ib_dda1 ib_dda2 ib_dda3 ib_dda4 ib_ta1 ib_ta2 vdd 0 bias
xvcm vcm vdd 0 vcm

* TA1 driven on ta_in against vcm, its output held at VDD/2 + vout by a source to ground so that its
* current stays off the vcm divider; the DDA closed as a follower at vcm
vdrive ta_in vcm dc 0
vhold hold 0 dc {vdd/2}
vout ota hold dc 0
xdut vcm vcm w w w ta_in ota ib_dda1 ib_ta1 vcm vdd 0 bp bm ta_src_p ta_src_n vcm ddta
cbp bp 0 100f
cbm bm 0 100f

* TA2 as TA1's load on the bias, output at vcm
vout_2 ota_2 0 dc {vdd/2}
xload vcm vcm w_2 w_2 w_2 vcm ota_2 ib_dda2 ib_ta2 vcm vdd 0 bp_2 bm_2 ta_src_p_2 ta_src_n_2 vcm ddta
cbp_2 bp_2 0 100f
cbm_2 bm_2 0 100f

.options gmin=1e-15

.control
save i(vout)

* g at zero input, and the input offset from the output current there
dc vdrive -2m 2m 1m
let g_zero = (i(vout)[4] - i(vout)[0])/4m
let ta_offset_mv = -i(vout)[2]/g_zero*1e3
let g_ns = abs(g_zero)*1e9
print g_ns ta_offset_mv
set g_zero = $&g_zero

* g against input, as a share of g at zero
dc vdrive -0.16 0.16 2m
let g_input = deriv(i(vout))
let g_rel = g_input/$g_zero
meas dc g_rel_m150 find g_rel at=-0.15
meas dc g_rel_m100 find g_rel at=-0.1
meas dc g_rel_m50 find g_rel at=-0.05
meas dc g_rel_p50 find g_rel at=0.05
meas dc g_rel_p100 find g_rel at=0.1
meas dc g_rel_p150 find g_rel at=0.15
meas dc g_rel_min min g_rel from=-0.15 to=0.15
meas dc g_rel_max max g_rel from=-0.15 to=0.15

* output resistance at zero input, output moved 50 mV either way
dc vout -0.05 0.05 10m
let i_out = i(vout)
let go = (i_out[10] - i_out[0])/0.1
let ro_mohm = abs(1/go)*1e-6
let g_ro = abs($g_zero/go)
print ro_mohm g_ro
.endc
.end
