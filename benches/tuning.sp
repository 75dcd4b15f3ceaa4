genshade tuning: centre and Q along the Q-hold law, from below 0.8 kHz to above 1.6 kHz
.include ../cells/genshade.spice
.include fixture.spice

vsig src 0 dc {vdd/2} ac 1
rsource src in 10k
* the core with each follower closed on its own net, so that va1, va2 and vo are one level down
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 0 out_q genshade_core
cload out 0 2p

.control
save v(out) v(xdut.va1) v(xdut.va2) v(xdut.vo)
set appendwrite
set q_target = 2

* the core alone, both control currents off, gives f_core and Q_core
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

* The law is 1 + A1 = (f / f_core)^2 and 1 + A2 = (Q_core / Q) sqrt(1 + A1). Each setting
* measures va1/vo and va2/vo at 100 Hz and scales its control current until both gains hold,
* because the shadow TA's g is not quite proportional to its current.
* A setting below f_core cannot be reached, so the lowest one goes to 1% above f_core instead,
* which still lies below 0.8 kHz wherever f_core lies 1% below it. Where it does not, the lowest
* setting would repeat the 800 Hz one, and is left out.
foreach f_set 780 800 900 1000 1100 1200 1300 1400 1500 1600 1700
  let f_target = $f_set
  if f_target < 1.01*$f_core
    let f_target = 1.01*$f_core
    let f_next = 800
    if f_target >= f_next
      if $f_set < 800
        continue
      end
    end
  end
  let a1 = (f_target/$f_core)^2 - 1
  let a2 = ($q_core/$q_target)*sqrt(1 + a1) - 1
  set a1 = $&a1
  set a2 = $&a2
  let i_f = $a1/3.5e8
  let i_q = $a2/3.5e8
  set i_f = $&i_f
  set i_q = $&i_q
  repeat 4
    alterparam ictl_f_nom = $i_f
    alterparam ictl_q_nom = $i_q
    reset
    ac lin 1 100 100
    let a1_now = real(v(xdut.va1)/v(xdut.vo)) - 1
    let a2_now = real(v(xdut.va2)/v(xdut.vo)) - 1
    let i_f = $i_f*$a1/a1_now
    let i_q = $i_q*$a2/a2_now
    set i_f = $&i_f
    set i_q = $&i_q
  end
  alterparam ictl_f_nom = $i_f
  alterparam ictl_q_nom = $i_q
  reset
  ac dec 200 100 10k
  write tuning.raw v(out)
  let ictl_f_na_$f_set = $i_f*1e9
  let ictl_q_na_$f_set = $i_q*1e9
  let a1_$f_set = real(v(xdut.va1)[0]/v(xdut.vo)[0]) - 1
  print ictl_f_na_$f_set ictl_q_na_$f_set a1_$f_set
end
.endc
.end
