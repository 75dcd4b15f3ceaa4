genshade noise: output noise from 100 Hz to 10 kHz over the gain at the centre
.include ../cells/genshade.spice
.include fixture.spice

vsig src 0 dc {vdd/2} ac 1
rsource src in 10k
* the core with each follower closed on its own net, so the resistor nodes are one level down
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 0 out_q genshade_core
cload out 0 2p

* res_xhigh_po makes no body noise in .noise, so each poly resistor gets the 4kT/R of a plain
* resistor of its value, carried in by a noiseless current-controlled source. The values follow
* cells/genshade.spice (R_S1 10 MOhm, R_S2 2.5 MOhm, the 1.47 MOhm lead resistor on C1, each scaled
* by rtc) and the vcm divider's Thevenin resistance (1 MOhm). The DDAs' 1.2 MOhm nulling resistors are left out:
* each sits in series with 0.2 pF, and by hand its noise refers to the DDA input as under
* 10 nV/sqrt(Hz) at 10 kHz.
rnoise_s1 nn_s1 0 {10meg*rtc}
vnoise_s1 nn_s1 0 dc 0
fnoise_s1 xdut.va1 out vnoise_s1 1
rnoise_lead nn_lead 0 {1.47meg*rtc}
vnoise_lead nn_lead 0 dc 0
fnoise_lead xdut.v1 xdut.c1_top vnoise_lead 1
rnoise_s2 nn_s2 0 {2.5meg*rtc}
vnoise_s2 nn_s2 0 dc 0
fnoise_s2 xdut.va2 w4 vnoise_s2 1
rnoise_vcm nn_vcm 0 1meg
vnoise_vcm nn_vcm 0 dc 0
fnoise_vcm vcm 0 vnoise_vcm 1

.control
ac dec 400 400 2.5k
set appendwrite
write noise.raw v(out)

* a points-per-summary value makes ngspice list every device's integrated noise
noise v(out) vsig dec 50 100 10k 1
setplot noise1
write noise.raw onoise_spectrum
setplot noise2
write noise.raw
.endc
.end
