genshade osc_startup: the oscillator's start-up from a seed the size of the output noise, to 90% of its final amplitude
.include ../cells/genshade.spice
.include fixture.spice

* A transient holds no noise, so the oscillation needs a defined seed. A burst on in through its
* source resistance rings the filter at its centre to about 0.2 mV at out, the .noise rms there
* (the gain at the centre is about one half at the oscillator's ictl_q). The burst stops at the
* mode edge, where in is parked.
.param f_burst=1k edge=3m osc_before=0
vmid mid 0 dc {vdd/2} ac 1
bburst burst mid v=time < {edge} ? 0.4m*sin(2*3.14159265*{f_burst}*time) : 0
rsource burst in 10k
vosc osc 0 dc {osc_before*vdd} pwl(0 {osc_before*vdd} {edge} {osc_before*vdd} {edge + 1u} {vdd})
* the AC drive of the stage-gain search is vmid's, through in in filter mode
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 osc out_q genshade_core
cload out 0 2p
cload_q out_q 0 2p

.control
save v(out) v(out_q) v(osc) v(xdut.va2) v(xdut.vo)

* ictl_q as the SoC sets it for the oscillator: A2 = 1.15 in filter mode, where the amplitude block
* is off and va2/vo = 1 + A2 at 100 Hz. The parked input and the bulk coupling add damping in oscillator
* mode (most at ss_cold, where 5% above A2 = 1 did not sustain), and the block
* takes the rest back as the swing grows.
set a2_target = 1.15
set i_q = 10n
repeat 6
  alterparam ictl_q_nom = $i_q
  reset
  ac lin 1 100 100
  let a2_now = real(v(xdut.va2)/v(xdut.vo)) - 1
  let i_q = $i_q*$a2_target/a2_now
  set i_q = $&i_q
end
alterparam ictl_q_nom = $i_q
alterparam osc_before = 0
reset
let ictl_q_osc_na = $i_q*1e9
print ictl_q_osc_na

* the filter's centre at the same currents sets the burst
ac dec 200 300 3k
meas ac f_centre max_at vm(out)
alterparam f_burst = $&f_centre
reset
tran 5u 70m 0 5u
write osc_startup.raw v(out) v(out_q) v(osc)
.endc
.end
