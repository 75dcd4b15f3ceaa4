genshade trim: the filter with control sinks that benches/trim.py sets between analyses
.include ../cells/genshade.spice
.include fixture.spice

vsig src 0 dc {vdd/2} ac 1
rsource src in 10k
* the core with each follower closed on its own net, so that va1, va2 and vo are one level down
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 0 out_q genshade_core
cload out 0 2p

* The control sinks follow the fixture's law, but take their current at 27 C in nA from a
* source that alter can change, because alterparam would need a reset that reloads the models.
.param ictl_f_nom=0 ictl_q_nom=0
vset_f set_f 0 dc 2.17
vset_q set_q 0 dc 2.6
btrim_f ictl_f 0 i=v(set_f)*1e-9*(temper+273.15)/300.15*(1-exp(-max(v(ictl_f),0)/20m))
btrim_q ictl_q 0 i=v(set_q)*1e-9*(temper+273.15)/300.15*(1-exp(-max(v(ictl_q),0)/20m))
.end
