genshade oscillator start-up: from the mode edge, or from the oscillator-mode operating point with a defined seed
.include ../cells/genshade.spice
.include ../benches/fixture.spice

* edge=1: filter mode until 1 ms, then osc rises. edge=0: oscillator mode from its operating point,
* seeded at 20 us by 10 fC into out (i_seed for 10 us), which starts out near 0.3 mV peak, the size
* of the filter's own noise there
.param edge=0 i_seed=1n
vosc osc 0 dc {vdd*(1-edge)} pwl(0 {vdd*(1-edge)} 1m {vdd*(1-edge)} 1.01m {vdd})
iseed 0 out dc 0 pulse(0 {i_seed*(1-edge)} 20u 1u 1u 10u)
vsig src 0 dc {vdd/2}
rsource src in 10k
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 osc out_q genshade_core
cload out 0 2p
cload_q out_q 0 2p

.control
* the oscillator's setting at tt: ictl_q at A2 = 1.15 in filter mode (13.47 nA, osc_wave)
alterparam ictl_q_nom = 13.47n
reset
save v(out) v(out_q) v(xdut.v1) v(vdd) i(vsupply) v(xdut.vref4) v(ictl_q)
tran 5u 50m 0 5u
write osc.raw
.endc
.end
