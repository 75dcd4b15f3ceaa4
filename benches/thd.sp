genshade thd: 50 mV peak at the centre found at this corner
.include ../cells/genshade.spice
.include fixture.spice

* v1_shift moves the input's DC level down, which moves v1 (the C1 node) up by the same amount
.param v1_shift=0
vmid mid 0 dc {vdd/2 - v1_shift}
vsig src mid dc 0 sin(0 50m 1k) ac 1
rsource src in 10k
xdut in out vcm ibias ictl_f ictl_q vdd 0 0 out_q genshade
cload out 0 2p

.control
save v(out)
ac dec 400 400 2.5k
meas ac f_centre max_at vm(out)
alter @vsig[sin] = [ 0 50m $&f_centre ]
tran 2u 12m 0 2u
let f0 = 0*time + ac1.f_centre
write thd.raw v(out) f0
.endc
.end
