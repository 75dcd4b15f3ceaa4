genshade oscillator mode: v1's DC level against vcm and against VDD/2 at the operating point
.include ../cells/genshade.spice
.include ../benches/fixture.spice

vosc osc 0 dc {vdd}
vsig src 0 dc {vdd/2}
rsource src in 10k
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 osc out_q genshade_core
cload out 0 2p
cload_q out_q 0 2p

.control
* the oscillator's setting at tt: ictl_q at A2 = 1.15 in filter mode (13.47 nA, osc_wave)
alterparam ictl_q_nom = 13.47n
reset
op
let v1_mv = (v(xdut.v1) - v(vcm))*1e3
let v1_mid_mv = (v(xdut.v1) - v(vdd)/2)*1e3
let vref4_mv = (v(xdut.vref4) - v(vcm))*1e3
print v1_mv v1_mid_mv vref4_mv
.endc
.end
