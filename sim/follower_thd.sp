ddta follower block: x1's follower with a 100 mV peak tone at 1 kHz, THD of w, and its DC offset
.include ../cells/genshade.spice

vsupply vdd 0 dc {vdd}
bibias ibias 0 i=100n*(temper+273.15)/300.15*(1-exp(-max(v(ibias),0)/20m))
xbias ibias ib_dda1 ib_dda2 ib_dda3 ib_dda4 ib_ta1 ib_ta2 vdd 0 bias
xvcm vcm vdd 0 vcm

* x1 as in the filter, w = 2 vcm - ym1. The tone and the TA output are held by sources to ground,
* because their currents would move the vcm divider.
vtone ym1 0 dc {vdd/2} sin({vdd/2} 0.1 1k)
vout ota 0 dc {vdd/2}
xdut vcm vcm ym1 fb fb fb ota ib_dda1 ib_ta1 vcm vdd 0 bp bm ta_src_p ta_src_n vcm ddta
cfb fb 0 20f
cbp bp 0 100f
cbm bm 0 100f

.options gmin=1e-15

.control
save v(fb) v(vcm) v(ym1)
op
let dda_offset_mv = (v(fb) - v(vcm))*1e3
print dda_offset_mv

* 40 ms for the pseudo-resistor bulks to settle, then ten periods
tran 2u 50m 40m
meas tran out_max max v(fb) from=45m to=50m
meas tran out_min min v(fb) from=45m to=50m
meas tran in_max max v(ym1) from=45m to=50m
meas tran in_min min v(ym1) from=45m to=50m
let gain = (out_max - out_min)/(in_max - in_min)
print gain
fourier 1k v(fb)
.endc
.end
