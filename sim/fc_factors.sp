genshade centre factors: core TA g, its bias, A1 and A2, follower gains and capacitance, fc by formula beside the AC peak
.include ../cells/genshade.spice
.include ../benches/fixture.spice

* the filter at the nominal setting
vsig src 0 dc {vdd/2} ac 1
rsource src in 10k
xdut in vcm ibias ictl_f ictl_q vdd 0 w1 w1 w2 w2 out out w4 w4 0 out_q genshade_core
cload out 0 2p

* Replica of the core TA bias and of TA1 and TA2 on their own vcm divider, each TA driven on
* ta_in against it. Each output is held at VDD/2 by a source to ground, so that the output
* current, which the source measures, stays off the divider.
bibias_r ibias_r 0 i=ibias_nom*(temper+273.15)/300.15*(1-exp(-max(v(ibias_r),0)/20m))
xbias_r ibias_r dda1_r dda2_r dda3_r dda4_r ta1_r ta2_r vdd 0 bias
xvcm_r vcm_r vdd 0 vcm
vib_ta1 ta1_r ta1_x dc 0
vib_ta2 ta2_r ta2_x dc 0
vdrive_1 in1_r vcm_r dc 0 ac 1
vdrive_2 in2_r vcm_r dc 0 ac 1
vout_1 ota1_r 0 dc {vdd/2}
vout_2 ota2_r 0 dc {vdd/2}
xta1_r vcm_r vcm_r w1_r w1_r w1_r in1_r ota1_r dda1_r ta1_x vcm_r vdd 0 bp1_r bm1_r ta_src_p1_r ta_src_n1_r vcm_r ddta
xta2_r vcm_r vcm_r w2_r w2_r w2_r in2_r ota2_r dda2_r ta2_x vcm_r vdd 0 bp2_r bm2_r ta_src_p2_r ta_src_n2_r vcm_r ddta
cbp1_r bp1_r 0 100f
cbm1_r bm1_r 0 100f
cbp2_r bp2_r 0 100f
cbm2_r bm2_r 0 100f

* one 30 um MIM unit, as in C1 and C2
vcap cap_top 0 dc 0 ac 1
xcap_unit cap_top 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.control
save v(out) v(in) v(vcm) v(xdut.va1) v(xdut.va2) v(xdut.vo) v(xdut.v1) v(w1) v(w2) v(w4) v(ibias) v(ictl_f) v(ictl_q)
save v(vdd) v(xbias_r.vshunt) i(vib_ta1) i(vib_ta2) i(vout_1) i(vout_2) i(vcap) v(ta1_r) v(ta2_r)

op
let ib_ta1_na = -i(vib_ta1)*1e9
let ib_ta2_na = -i(vib_ta2)*1e9
let vds_ta1_mv = v(ta1_r)*1e3
let v_ibias_mv = v(ibias)*1e3
let v_ictl_f_mv = v(ictl_f)*1e3
let v_ictl_q_mv = v(ictl_q)*1e3
let v_vcm_mv = v(vcm)*1e3
let v_out_mv = v(out)*1e3
let shunt_well_mv = (v(vdd) - v(xbias_r.vshunt))*1e3
print shunt_well_mv ib_ta1_na ib_ta2_na vds_ta1_mv v_ibias_mv v_ictl_f_mv v_ictl_q_mv v_vcm_mv v_out_mv

* shadow gains at 100 Hz, as the tuning bench reads them
ac lin 1 100 100
let a1 = real(v(xdut.va1)/v(xdut.vo)) - 1
let a2 = real(v(xdut.va2)/v(xdut.vo)) - 1
let g1_ns = abs(i(vout_1))*1e9
let g2_ns = abs(i(vout_2))*1e9
let c_unit_pf = imag(i(vcap))/(2*pi*100)*(-1e12)
print a1 a2 g1_ns g2_ns c_unit_pf
set a1 = $&a1
set g1_ns = $&g1_ns
set g2_ns = $&g2_ns
set c_unit_pf = $&c_unit_pf

* follower gains at 1 kHz
ac lin 1 1k 1k
let gain_x1 = abs(v(w1)/(2*v(vcm) - v(xdut.va1)))
let gain_x2 = abs(v(w2)/(v(xdut.v1) + v(in) - v(xdut.va2)))
let gain_x3 = abs(v(out)/v(xdut.vo))
let gain_x4 = abs(v(w4)/v(xdut.vo))
print gain_x1 gain_x2 gain_x3 gain_x4
set gain_x1 = $&gain_x1
set gain_x2 = $&gain_x2

* centre: w0^2 = g1 g2 (1 + A1) / (C1 C2), with C1 and C2 as 10 and 50 units; the second figure
* also takes the x1 and x2 follower gains into the loop
ac dec 4000 500 2k
let c1 = 10*$c_unit_pf*1e-12
let c2 = 50*$c_unit_pf*1e-12
let fc_formula_hz = sqrt($g1_ns*$g2_ns*1e-18*(1 + $a1)/(c1*c2))/(2*pi)
let fc_followers_hz = fc_formula_hz*sqrt($gain_x1*$gain_x2)
meas ac fc_bench_hz max_at vm(out)
print fc_formula_hz fc_followers_hz fc_bench_hz
.endc
.end
