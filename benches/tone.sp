genshade tone: 20 mV each at 100 Hz, 1 kHz and 10 kHz together
.include ../cells/genshade.spice
.include fixture.spice

vmid mid 0 dc {vdd/2}
vtone_low t1 mid dc 0 sin(0 20m 100)
vtone_centre t2 t1 dc 0 sin(0 20m 1k)
vtone_high src t2 dc 0 sin(0 20m 10k)
rsource src in 10k
xdut in out vcm ibias ictl_f ictl_q vdd 0 0 out_q genshade
cload out 0 2p

.control
save v(out)
tran 2u 26m 0 1.5u
write tone.raw v(out)
.endc
.end
