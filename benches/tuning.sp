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

* TA transconductance per nA of control current and R_S, from the TA block bench and the kit at tt
set gm_per_amp = 29.6
set r_s = 2.0e6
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
let f_core_hz = f_core
print f_core_hz q_core
set f_core = $&f_core
set q_core = $&q_core

* 1 + A1 = (f / f_core)^2 and 1 + A2 = (Q_core / Q) sqrt(1 + A1), each A = gS R_S
foreach f_set 780 800 900 1000 1200 1400 1600 1700
  let a1 = ($f_set/$f_core)^2 - 1
  let a2 = ($q_core/$q_target)*sqrt(1 + a1) - 1
  let i_f = a1/($gm_per_amp*$r_s)
  let i_q = a2/($gm_per_amp*$r_s)
  if i_f < 1e-12
    let i_f = 1e-12
  end
  if i_q < 1e-12
    let i_q = 1e-12
  end
  let ictl_f_na_$f_set = i_f*1e9
  let ictl_q_na_$f_set = i_q*1e9
  print ictl_f_na_$f_set ictl_q_na_$f_set
  alterparam ictl_f_nom = $&i_f
  alterparam ictl_q_nom = $&i_q
  reset
  ac dec 200 100 10k
  write tuning.raw v(out)
end
.endc
.end
