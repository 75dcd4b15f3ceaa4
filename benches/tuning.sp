genshade tuning: centre and Q along the Q-hold law, from below 0.8 kHz to above 1.6 kHz
.include ../cells/genshade.spice
.include fixture.spice

vsig src 0 dc {vdd/2} ac 1
rsource src in 10k
xdut in out vcm ibias ictl_f ictl_q vdd 0 genshade
cload out 0 2p

.control
save v(out)
set appendwrite

* 770 Hz
alterparam ictl_f_nom = 7.4n
alterparam ictl_q_nom = 17.9n
reset
ac dec 100 200 5k
write tuning.raw v(out)

* 800 Hz
alterparam ictl_f_nom = 17.3n
alterparam ictl_q_nom = 23.2n
reset
ac dec 100 200 5k
write tuning.raw v(out)

* 900 Hz
alterparam ictl_f_nom = 53.1n
alterparam ictl_q_nom = 40.8n
reset
ac dec 100 200 5k
write tuning.raw v(out)

* 1000 Hz
alterparam ictl_f_nom = 93.2n
alterparam ictl_q_nom = 58.4n
reset
ac dec 100 200 5k
write tuning.raw v(out)

* 1200 Hz
alterparam ictl_f_nom = 186n
alterparam ictl_q_nom = 93.6n
reset
ac dec 100 200 5k
write tuning.raw v(out)

* 1400 Hz
alterparam ictl_f_nom = 296n
alterparam ictl_q_nom = 129n
reset
ac dec 100 200 5k
write tuning.raw v(out)

* 1600 Hz
alterparam ictl_f_nom = 422n
alterparam ictl_q_nom = 164n
reset
ac dec 100 200 5k
write tuning.raw v(out)

* 1650 Hz
alterparam ictl_f_nom = 456n
alterparam ictl_q_nom = 173n
reset
ac dec 100 200 5k
write tuning.raw v(out)

.endc
.end
