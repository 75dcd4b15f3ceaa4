genshade offset: DC output offset, out - VDD/2
.include ../cells/genshade.spice
.include fixture.spice

vsig src 0 dc {vdd/2}
rsource src in 10k
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 0 out_q genshade_core
cload out 0 2p

.control
op
let vos_mv = (v(out) - v(vdd)/2)*1e3
let v1_mv = (v(xdut.v1) - v(vdd)/2)*1e3
print vos_mv v1_mv
.endc
.end
