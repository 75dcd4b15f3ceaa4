* genshade: shadow band-pass filter, core with follower loops brought out, and the IP

* Lengths of the filter's own poly resistors. ngspice drops res_xhigh_po's temperature coefficient,
* so each length is scaled by rtc, which the benches set from their temperature (benches/resistor_tc.spice).
.param l_rs1=1355 l_rs2=678 l_lead=199 rtc=1

.subckt genshade_core in vcm ibias ictl_f ictl_q vdd vss w1 fb1 w2 fb2 w3 fb3 w4 fb4

* x1: integrator 1, w1 = 2 vcm - va1, TA1 into C1
x1 vcm vcm va1 fb1 w1 fb1 v1 ib_dda1 ib_ta1 vcm vdd vss bp1 bm1 ta_src_p1 ta_src_n1 ddta

* x2: integrator 2, w2 = v1 + in - va2, TA2 into C2
x2 v1 in va2 fb2 w2 fb2 vo ib_dda2 ib_ta2 vcm vdd vss bp2 bm2 ta_src_p2 ta_src_n2 ddta

* x3: centre stage and output follower, va1 = (1 + A1) vo
x3 vo vo fb3 fb3 w3 fb3 va1 ib_dda3 ictl_f vcm vdd vss bp3 bm3 ta_src_p3 ta_src_n3 ddta
xbleed3 ictl_f ta_src_p3 ta_src_n3 vdd vss bleed
xr_s1 va1 fb3 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_rs1*rtc}   ; R_S1, 10 MOhm, so that 1.6 kHz at ss_cold needs about 0.6 uS from TA3, 0.1 V above its pin's sink

* x4: Q stage, va2 = (1 + A2) vo
x4 vo vo fb4 fb4 w4 fb4 va2 ib_dda4 ictl_q vcm vdd vss bp4 bm4 ta_src_p4 ta_src_n4 ddta
xbleed4 ictl_q ta_src_p4 ta_src_n4 vdd vss bleed
xr_s2 va2 fb4 vss sky130_fd_pr__res_xhigh_po_0p35 l={l_rs2*rtc}   ; R_S2, 5 MOhm, half of R_S1 as before

xbias ibias ib_dda1 ib_dda2 ib_dda3 ib_dda4 ib_ta1 ib_ta2 vdd vss bias
xvcm vcm vdd vss vcm

* C1, 10 units of 1.8 pF, and C2, 50 units, so C2/C1 = 5 sets Q_core with matched TAs; ten units
* rather than nine put f_core at most 835 Hz at 27 C and 0.60 V on every process and passive corner,
* 3 sigma of mismatch and 3% below 1 kHz, so that the trim there can reach 1 kHz on every die
xr_lead v1 c1_top vss sky130_fd_pr__res_xhigh_po_0p35 l={l_lead*rtc}   ; 1.47 MOhm; R C1 = 26 us of phase lead cancels the loop delay that lifts Q with the centre
xc1_1 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10 c1_top vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_1 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_2 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_3 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_4 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_5 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_6 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_7 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_8 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_9 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_10 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_11 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_12 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_13 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_14 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_15 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_16 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_17 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_18 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_19 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_20 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_21 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_22 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_23 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_24 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_25 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_26 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_27 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_28 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_29 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_30 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_31 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_32 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_33 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_34 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_35 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_36 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_37 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_38 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_39 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_40 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_41 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_42 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_43 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_44 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_45 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_46 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_47 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_48 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_49 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2_50 vo vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire loads, estimates
cw_v1 v1 vss 20f
cw_vo vo vss 40f
cw_va1 va1 vss 20f
cw_va2 va2 vss 20f
cw_fb1 fb1 vss 20f
cw_fb2 fb2 vss 20f
cw_fb3 fb3 vss 40f
cw_fb4 fb4 vss 20f

* Well junctions to the substrate. One ps2nw diode (anode vss) for each floating n-well net of
* each ddta, with the area and perimeter of the wells drawn on that net in layout/ddta.tcl. They
* carry the junction current only (sim/well_diode.spice), and live here because LVS refuses them.
dwell_bp_1 vss bp1 sky130_fd_pr__model__parasitic__diode_ps2nw area=363.5 pj=226
dwell_bm_1 vss bm1 sky130_fd_pr__model__parasitic__diode_ps2nw area=363.5 pj=226
dwell_yp1_1 vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_yp2_1 vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ym1_1 vss va1 sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ym2_1 vss fb1 sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ta_in_1 vss fb1 sky130_fd_pr__model__parasitic__diode_ps2nw area=200.3 pj=124.9
dwell_vcm_1 vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=239.9 pj=104.3
dwell_bp_2 vss bp2 sky130_fd_pr__model__parasitic__diode_ps2nw area=363.5 pj=226
dwell_bm_2 vss bm2 sky130_fd_pr__model__parasitic__diode_ps2nw area=363.5 pj=226
dwell_yp1_2 vss v1 sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_yp2_2 vss in sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ym1_2 vss va2 sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ym2_2 vss fb2 sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ta_in_2 vss fb2 sky130_fd_pr__model__parasitic__diode_ps2nw area=200.3 pj=124.9
dwell_vcm_2 vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=239.9 pj=104.3
dwell_bp_3 vss bp3 sky130_fd_pr__model__parasitic__diode_ps2nw area=363.5 pj=226
dwell_bm_3 vss bm3 sky130_fd_pr__model__parasitic__diode_ps2nw area=363.5 pj=226
dwell_yp1_3 vss vo sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_yp2_3 vss vo sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ym1_3 vss fb3 sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ym2_3 vss fb3 sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ta_in_3 vss fb3 sky130_fd_pr__model__parasitic__diode_ps2nw area=200.3 pj=124.9
dwell_vcm_3 vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=239.9 pj=104.3
dwell_bp_4 vss bp4 sky130_fd_pr__model__parasitic__diode_ps2nw area=363.5 pj=226
dwell_bm_4 vss bm4 sky130_fd_pr__model__parasitic__diode_ps2nw area=363.5 pj=226
dwell_yp1_4 vss vo sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_yp2_4 vss vo sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ym1_4 vss fb4 sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ym2_4 vss fb4 sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ta_in_4 vss fb4 sky130_fd_pr__model__parasitic__diode_ps2nw area=200.3 pj=124.9
dwell_vcm_4 vss vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=239.9 pj=104.3

.ends genshade_core

* the IP: each follower closed on its own feedback net, out is x3's
.subckt genshade in out vcm ibias ictl_f ictl_q vdd vss
xcore in vcm ibias ictl_f ictl_q vdd vss w1 w1 w2 w2 out out w4 w4 genshade_core
.ends genshade
