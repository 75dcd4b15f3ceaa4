genshade power: idle supply power at the nominal setting
.include ../cells/genshade.spice
.include fixture.spice

vsig src 0 dc {vdd/2}
rsource src in 10k
xdut in out vcm ibias ictl_f ictl_q vdd 0 0 out_q genshade
cload out 0 2p

.control
save i(vsupply) v(vdd)
tran 10u 3m
meas tran i_supply avg i(vsupply) from=1m to=3m
meas tran v_supply avg v(vdd) from=1m to=3m
let p_uw = -i_supply*v_supply*1e6
print p_uw
.endc
.end
