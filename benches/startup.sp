genshade startup: out against its DC operating point after a 10 us supply ramp
.include ../cells/genshade.spice
.include fixture.spice

vsig src 0 dc {vdd/2}
rsource src in 10k
xdut in out vcm ibias ictl_f ictl_q vdd 0 genshade
cload out 0 2p

.control
save v(out) v(vdd)
op
let out_dc = v(out)
let vdd_final = v(vdd)
alter @vsupply[pwl] = [ 0 0 10u $&vdd_final ]
tran 10u 600m 0 200u uic
let err = abs(v(out) - op1.out_dc)
meas tran t_last when err=10m cross=last
let settle_ms = t_last*1e3
print settle_ms
.endc
.end
