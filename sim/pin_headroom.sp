genshade pin headroom: voltage left at the control pins for the SoC's current sinks
.include ../cells/genshade.spice
.include ../benches/fixture.spice

vsig src 0 dc {vdd/2}
rsource src in 10k
xdut in out vcm ibias ictl_f ictl_q vdd 0 0 out_q genshade
cload out 0 2p

.control
save v(ibias) v(ictl_f) v(ictl_q)
op
let v_ibias_mv = v(ibias)*1e3
print v_ibias_mv

* both control currents at each value (named at 27 C, PTAT like the pins)
foreach ictl 5 10 20 30 40 50 60
  let current = $ictl*1e-9
  set current = $&current
  alterparam ictl_f_nom = $current
  alterparam ictl_q_nom = $current
  reset
  op
  let v_ictl_f_mv_$ictl = v(ictl_f)*1e3
  let v_ictl_q_mv_$ictl = v(ictl_q)*1e3
  print v_ictl_f_mv_$ictl v_ictl_q_mv_$ictl
end
.endc
.end
