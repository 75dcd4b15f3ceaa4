genshade f_core: centre with both control pins sinking 1 fA
.include ../cells/genshade.spice
.include ../benches/fixture.spice

vsig src 0 dc {vdd/2} ac 1
rsource src in 10k
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 0 out_q genshade_core
cload out 0 2p

.control
save v(out) v(xdut.va1) v(xdut.va2) v(xdut.vo) v(vdd) v(ictl_f) v(ictl_q)
alterparam ictl_f_nom = 1f
alterparam ictl_q_nom = 1f
reset

op
let pin_f_below_vdd_mv = (v(vdd) - v(ictl_f))*1e3
let pin_q_below_vdd_mv = (v(vdd) - v(ictl_q))*1e3
print pin_f_below_vdd_mv pin_q_below_vdd_mv

ac lin 1 100 100
let a1_zero = real(v(xdut.va1)/v(xdut.vo)) - 1
let a2_zero = real(v(xdut.va2)/v(xdut.vo)) - 1
print a1_zero a2_zero

ac dec 400 200 3k
meas ac f_core_hz max_at vm(out)
.endc
.end
