* testbench fixture: supply, PTAT pin currents, output load, resistor temperature coefficient
.include resistor_tc.spice
.param ibias_nom=100n ictl_f_nom=2.31n ictl_q_nom=5.2n

* the startup bench rewrites the PWL into a ramp; elsewhere it is flat
vsupply vdd 0 dc {vdd} pwl(0 {vdd} 10u {vdd})

* the SoC sinks PTAT currents from the bias pins; each sink gives out below 50 mV as a real one would
bibias ibias 0 i=ibias_nom*(temper+273.15)/300.15*(1-exp(-max(v(ibias),0)/20m))
bictl_f ictl_f 0 i=ictl_f_nom*(temper+273.15)/300.15*(1-exp(-max(v(ictl_f),0)/20m))
bictl_q ictl_q 0 i=ictl_q_nom*(temper+273.15)/300.15*(1-exp(-max(v(ictl_q),0)/20m))

* The pseudo-resistors across the input capacitors reach 100 GOhm and more (10 pS), and the
* simulator's default gmin of 1 pS across every junction would load the bulks; 1 fS keeps it
* four decades below them.
.options gmin=1e-15
