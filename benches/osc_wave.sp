genshade osc_wave: about ten periods of the oscillator from near its final amplitude, for phase, amplitude, THD and power
.include ../cells/genshade.spice
.include fixture.spice

* in is held at VDD/2 through its source resistance, as the SoC leaves it in oscillator mode
.param osc_on=1
vsig src 0 dc {vdd/2}
rsource src in 10k
vosc osc 0 dc {osc_on*vdd}
* a current into out_q drives the loop for the stage gain, in is parked in oscillator mode
iprobe 0 out_q dc 0 ac 1n
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 osc out_q genshade_core
cload out 0 2p
cload_q out_q 0 2p

* Start near the final amplitude: vo at its peak of about 37 mV (v1's 100 mV over the ratio of 2.7
* at 1 kHz) and C1 at its zero crossing, as the quadrature pair sits at that instant.
.ic v(xdut.vo)={vdd/2 + 37m} v(xdut.c1_top)={vdd/2} v(xdut.v1)={vdd/2}

.control
save v(out) v(out_q) v(xdut.v1) v(vdd) i(vsupply) v(xdut.va2) v(xdut.vo)

* ictl_q 10% above A2 = 1, from the stage gain va2/vo = 1 - A2 at 100 Hz, as the SoC sets it
set a2_target = 1.1
set i_q = 5n
repeat 6
  alterparam ictl_q_nom = $i_q
  reset
  ac lin 1 100 100
  let a2_now = 1 - real(v(xdut.va2)/v(xdut.vo))
  let i_q = $i_q*$a2_target/a2_now
  set i_q = $&i_q
end
alterparam ictl_q_nom = $i_q
reset
let ictl_q_osc_na = $i_q*1e9
print ictl_q_osc_na

tran 2u 10.5m 0 2u
write osc_wave.raw v(out) v(out_q) v(xdut.v1) v(vdd)
meas tran i_supply avg i(vsupply) from=2m to=10.5m
meas tran v_supply avg v(vdd) from=2m to=10.5m
let p_osc_uw = -i_supply*v_supply*1e6
print p_osc_uw
.endc
.end
