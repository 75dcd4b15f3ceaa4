genshade oscillator at 1.6 kHz: osc_wave with ictl_f set for a 1.6 kHz centre, for the worst seed on the cold crossing (S2)
.include ../cells/genshade.spice
.include ../benches/fixture.spice

* The oscillation starts as in osc_startup, from a burst on in that rings the filter at its centre
* before the mode edge, but thirty times larger, so that v1 starts some 20 dB under its final
* amplitude and the amplitude loop has settled 35 ms after the edge; the last 10 ms are measured. A
* start from .ic on C1 and C2 was tried first: the nodes it leaves free (the bulks' coupling
* capacitors, the block's averages) start away from the limit cycle, v1 leapt to about 190 mV, and
* the amplitude loop then held the oscillator off for longer than the run. A burst ten times larger
* again shifted the bulks' DC levels at ss_cold and set the amplitude loop ringing. After the edge
* in is held at VDD/2 through its source resistance, as the SoC leaves it in oscillator mode.
.param f_burst=1k edge=3m osc_before=0
vmid mid 0 dc {vdd/2} ac 1
bburst burst mid v=time < {edge} ? 6m*sin(2*3.14159265*{f_burst}*time) : 0
rsource burst in 10k
vosc osc 0 dc {osc_before*vdd} pwl(0 {osc_before*vdd} {edge} {osc_before*vdd} {edge + 1u} {vdd})
* the AC drive of the stage-gain search is vmid's, through in in filter mode
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 osc out_q genshade_core
cload out 0 2p
cload_q out_q 0 2p

.control
save v(out) v(out_q) v(osc) v(xdut.v1) v(vdd) i(vsupply) v(xdut.va1) v(xdut.va2) v(xdut.vo)

* ictl_f for a filter centre near 1.6 kHz at ss, 0 C, 0.57 V with low resistors and high capacitors:
* 22 nA put the centre at 1585 Hz on seed 17 (an AC run of the same circuit through sim/run.sh)
set i_f = 22.5n
alterparam ictl_f_nom = $i_f
let ictl_f_na = $i_f*1e9
print ictl_f_na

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
tran 5u 45m 0 5u
write osc_wave.raw v(out) v(out_q) v(xdut.v1) v(vdd)
meas tran i_supply avg i(vsupply) from=35m to=45m
meas tran v_supply avg v(vdd) from=35m to=45m
let p_osc_uw = -i_supply*v_supply*1e6
print p_osc_uw
.endc
.end
