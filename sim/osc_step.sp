genshade oscillator amplitude loop: envelope step response to a 5% step of ictl_q after start-up
.include ../cells/genshade.spice
.include ../benches/fixture.spice

* Start-up as in the start-up deck, then a step of TA4 current; the envelope of out_q after 45 ms
* shows the loop's own response and its margin
.param edge=0 i_seed=1n i_step=0.67n
vosc osc 0 dc {vdd*(1-edge)} pwl(0 {vdd*(1-edge)} 1m {vdd*(1-edge)} 1.01m {vdd})
iseed 0 out dc 0 pulse(0 {i_seed*(1-edge)} 20u 1u 1u 10u)
* 5% more sink on ictl_q at 45 ms, once the amplitude has settled
istep ictl_q 0 dc 0 pulse(0 {i_step} 45m 10u 10u 1)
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
tran 5u 70m 0 5u
write osc.raw
.endc
.end
