genshade fc: AC response at the nominal setting
.include ../cells/genshade.spice
.include fixture.spice

vsig src 0 dc {vdd/2} ac 1
rsource src in 10k
xdut in out vcm ibias ictl_f ictl_q vdd 0 0 out_q genshade
cload out 0 2p

.control
save v(out)
ac dec 100 10 100k
write fc.raw v(out)
.endc
.end
