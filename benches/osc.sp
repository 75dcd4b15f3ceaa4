genshade osc: the filter's centre with osc low, then the oscillator's frequency by AC in oscillator mode with A2 held near 1
.include ../cells/genshade.spice
.include fixture.spice

* osc_on selects the mode, and the AC drive with it: in filter mode the input, in oscillator mode,
* where in is parked, a current into out_q, which x2's follower turns into a drive of TA2
.param osc_on=0
vsig src 0 dc {vdd/2} ac {1 - osc_on}
rsource src in 10k
vosc osc 0 dc {osc_on*vdd}
iprobe 0 out_q dc 0 ac {osc_on*1n}
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 osc out_q genshade_core
cload out 0 2p
cload_q out_q 0 2p

.control
save v(out) v(xdut.va2) v(xdut.vo)
set appendwrite

* filter mode at the fixture's currents
ac dec 400 300 3k
write osc.raw v(out)
meas ac fc_peak max_at vm(out)
set fc_peak = $&fc_peak

* Oscillator mode at the same ictl_f. In this mode va2 = (1 - A2) vo, so A2 comes from the stage
* gain at the filter's centre (at 100 Hz v1's DC servo, whose unity gain lies near 20 Hz, still
* adds to it through vref4), and ictl_q is scaled on it as the tuning bench does until A2 = 0.95. The loop
* sustains within a few percent of A2 = 1 (0.92 at tt on the model), so it is then a resonance of
* high Q, and the AC peak is its frequency whichever side of sustaining A2 lies.
alterparam osc_on = 1
set a2_target = 0.95
set i_q = 8n
repeat 6
  alterparam ictl_q_nom = $i_q
  reset
  ac lin 1 $fc_peak $fc_peak
  let a2_now = 1 - real(v(xdut.va2)/v(xdut.vo))
  let i_q = $i_q*$a2_target/a2_now
  set i_q = $&i_q
end
alterparam ictl_q_nom = $i_q
reset
ac lin 1 $fc_peak $fc_peak
let a2_osc = 1 - real(v(xdut.va2)/v(xdut.vo))
let ictl_q_osc_na = $i_q*1e9
print a2_osc ictl_q_osc_na
let f_low = 0.9*$fc_peak
let f_high = 1.1*$fc_peak
ac lin 2001 $&f_low $&f_high
write osc.raw v(out)
.endc
.end
