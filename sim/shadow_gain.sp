genshade shadow gains: A1 and A2 at the control currents of a trim at ff_hot_r_high_c_low
.include ../cells/genshade.spice
.include ../benches/fixture.spice

* The currents are the 27 C values that the trim bench set at ff_hot_r_high_c_low (1.15 and 3.40 nA);
* the fixture's PTAT law scales them to the run's temperature, as the drift bench does.
vsig src 0 dc {vdd/2} ac 1
rsource src in 10k
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 0 out_q genshade_core
cload out 0 2p

.control
alterparam ictl_f_nom = 1.15n
alterparam ictl_q_nom = 3.40n
reset
op
ac lin 1 100 100
let a1_set = real(v(xdut.va1)/v(xdut.vo)) - 1
let a2_set = real(v(xdut.va2)/v(xdut.vo)) - 1
print a1_set a2_set
.endc
.end
