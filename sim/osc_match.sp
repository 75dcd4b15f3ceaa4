genshade osc_match: oscillation frequency against the filter's centre at the same ictl_f, at 0.8, 1 and 1.6 kHz
.include ../cells/genshade.spice
.include ../benches/fixture.spice

* in drives the filter; in oscillator mode, where in is parked, a source in x1's follower loop
* excites the same poles. The mode and both drives are parameters, because reset, which every
* new control current needs, puts back what alter has changed.
.param osc_level=0 drive_in=1 drive_loop=0
vsig src 0 dc {vdd/2} ac {drive_in}
rsource src in 10k
vinj fb1 w1 dc 0 ac {drive_loop}
vosc osc 0 dc {osc_level}
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 fb1 w2 w2 out out w4 w4 osc out_q genshade_core
cload out 0 2p
cload_q out_q 0 2p

.control
save v(out) v(xdut.va1) v(xdut.va2) v(xdut.vo) v(vdd)
set q_target = 2

* f_core and Q_core with both control currents off, as in the tuning bench
alterparam ictl_f_nom = 1p
alterparam ictl_q_nom = 1p
reset
ac dec 200 100 10k
meas ac f_core max_at vm(out)
meas ac peak max vm(out)
let edge = peak/sqrt(2)
meas ac f_low when vm(out)=edge rise=1
meas ac f_high when vm(out)=edge fall=1
let q_core = f_core/(f_high - f_low)
set f_core = $&f_core
set q_core = $&q_core
op
let vdd_v = v(vdd)
set vdd_v = $&vdd_v

foreach f_set 800 1000 1600

  * filter mode: ictl_f and ictl_q from the Q-hold law, as in the tuning bench
  alterparam osc_level = 0
  alterparam drive_in = 1
  alterparam drive_loop = 0
  * a setting below the core's own centre is taken 1% above it instead, as in the tuning bench
  let f_target = $f_set
  if f_target < 1.01*$f_core
    let f_target = 1.01*$f_core
  end
  let a1 = (f_target/$f_core)^2 - 1
  let a2 = ($q_core/$q_target)*sqrt(1 + a1) - 1
  set a1 = $&a1
  set a2 = $&a2
  let i_f = $a1/3.5e8
  let i_q = $a2/3.5e8
  set i_f = $&i_f
  set i_q = $&i_q
  alterparam ictl_f_nom = $i_f
  alterparam ictl_q_nom = $i_q
  reset
  ac lin 1 100 100
  let a2_first = real(v(xdut.va2)/v(xdut.vo)) - 1
  let i_f = $i_f*$a1/(real(v(xdut.va1)/v(xdut.vo)) - 1)
  set i_f = $&i_f
  set a2_first = $&a2_first

  * A2 per ampere from a second current, because the shadow TA's g near zero current
  * leaves a small offset
  let i_probe = 1/3.5e8
  set i_probe = $&i_probe
  alterparam ictl_q_nom = $i_probe
  reset
  ac lin 1 100 100
  let a2_per_amp = (real(v(xdut.va2)/v(xdut.vo)) - 1 - $a2_first)/($i_probe - $i_q)
  set a2_per_amp = $&a2_per_amp
  let i_q = $i_q + ($a2 - $a2_first)/a2_per_amp
  set i_q_first = $i_q
  set i_q = $&i_q
  alterparam ictl_f_nom = $i_f
  alterparam ictl_q_nom = $i_q
  reset
  ac dec 100 300 3k
  meas ac f_rough max_at vm(out)
  let f_start = 0.985*f_rough
  let f_stop = 1.015*f_rough
  set f_start = $&f_start
  set f_stop = $&f_stop
  ac lin 201 $f_start $f_stop
  meas ac f_filter max_at vm(out)
  set f_filter = $&f_filter
  let a2_filter = real(v(xdut.va2)[0]/v(xdut.vo)[0]) - 1
  set a2_filter = $&a2_filter

  * Oscillator mode at the same ictl_f, with ictl_q set for A2 near 0.9 and then 0.95, below
  * its sustaining value, from the gain per ampere read in filter mode. A2 is read again as
  * 1 - real(va2/vo) in each sweep. The pole pair's frequency moves linearly with 1 - A2
  * through the delay term, so the two peaks are taken on to A2 = 1.
  alterparam osc_level = $vdd_v
  alterparam drive_in = 0
  alterparam drive_loop = 1
  let f_start = 0.92*$f_filter
  let f_stop = 1.08*$f_filter
  set f_start = $&f_start
  set f_stop = $&f_stop
  foreach step 1 2
    let i_q = $i_q_first + (0.85 + 0.05*$step - $a2_first)/$a2_per_amp
    set i_q = $&i_q
    alterparam ictl_q_nom = $i_q
    reset
    ac lin 161 $f_start $f_stop
    meas ac f_rough max_at vm(out)
    let f_low = 0.997*f_rough
    let f_high = 1.003*f_rough
    set f_low = $&f_low
    set f_high = $&f_high
    ac lin 121 $f_low $f_high
    meas ac f_peak max_at vm(out)
    let a2_osc = 1 - real(v(xdut.va2)[0]/v(xdut.vo)[0])
    set f_peak_$step = $&f_peak
    set a2_osc_$step = $&a2_osc
    set ictl_q_osc = $i_q
  end
  let slope = ($f_peak_2 - $f_peak_1)/($a2_osc_2 - $a2_osc_1)
  let f_osc = $f_peak_2 + slope*(1 - $a2_osc_2)
  let match_pct = (f_osc/$f_filter - 1)*100
  let ictl_f_na = $i_f*1e9
  let ictl_q_osc_na = $ictl_q_osc*1e9
  echo "f_filter_hz_$f_set = $f_filter"
  echo "f_osc_hz_$f_set = $&f_osc"
  echo "match_pct_$f_set = $&match_pct"
  echo "ictl_f_na_$f_set = $&ictl_f_na"
  echo "ictl_q_osc_na_$f_set = $&ictl_q_osc_na"
  echo "a2_filter_$f_set = $a2_filter"
  echo "a2_osc_low_$f_set = $a2_osc_1"
  echo "a2_osc_high_$f_set = $a2_osc_2"
  echo "f_osc_hz_${f_set}_low = $f_peak_1"
  echo "f_osc_hz_${f_set}_high = $f_peak_2"
end
.endc
.end
