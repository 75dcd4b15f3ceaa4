genshade model blocks: TA curves and output admittance, DDA followers in their filter positions and split, C1, C2 and the resistors
.include fixture.spice

* The model bench puts .param lines for the passives, the wells and the wire loads in front of this
* body, read from the device lines of cells/genshade.spice, so that those values have one source.

* one ddta with the well junctions that genshade_core gives each instance, and its tail nodes out
.subckt ddta_site yp1 yp2 ym1 ym2 w ta_in ota ib_dda ib_ta vcm vdd vss bp bm ta_src_p ta_src_n ta_ref
xdda yp1 yp2 ym1 ym2 w ta_in ota ib_dda ib_ta vcm vdd vss bp bm ta_src_p ta_src_n ta_ref ddta
dwell_bp vss bp sky130_fd_pr__model__parasitic__diode_ps2nw area={well_bp_area} pj={well_bp_pj}
dwell_bm vss bm sky130_fd_pr__model__parasitic__diode_ps2nw area={well_bm_area} pj={well_bm_pj}
dwell_yp1 vss yp1 sky130_fd_pr__model__parasitic__diode_ps2nw area={well_yp1_area} pj={well_yp1_pj}
dwell_yp2 vss yp2 sky130_fd_pr__model__parasitic__diode_ps2nw area={well_yp2_area} pj={well_yp2_pj}
dwell_ym1 vss ym1 sky130_fd_pr__model__parasitic__diode_ps2nw area={well_ym1_area} pj={well_ym1_pj}
dwell_ym2 vss ym2 sky130_fd_pr__model__parasitic__diode_ps2nw area={well_ym2_area} pj={well_ym2_pj}
dwell_ta_in vss ta_in sky130_fd_pr__model__parasitic__diode_ps2nw area={well_ta_in_area} pj={well_ta_in_pj}
dwell_ta_ref vss ta_ref sky130_fd_pr__model__parasitic__diode_ps2nw area={well_ta_ref_area} pj={well_ta_ref_pj}
.ends ddta_site

* TA curves: four ddta on the filter's bias, TA3 and TA4 on the fixture's control sinks. Each DDA
* is a follower at vcm wired as in its position, every ta_in hangs on one swept source, and each
* TA output is held at vcm by a source that reads its current. The holds and drives take vcm
* through a copy (ehold_ta), so that no signal current reaches the vcm divider.
* The sweep is a slow ramp up and back down, because a DC sweep falls back to gmin stepping at
* every point here (3.5 minutes at tt). The two ramps are averaged, which cancels the current
* that charges the TA's input-side capacitance (about 50 pA at 100 V/s).
xbias_ta ibias ib_dda1_ta ib_dda2_ta ib_dda3_ta ib_dda4_ta ib_ta1 ib_ta2 vdd 0 bias
xvcm_ta vcm_ta vdd 0 vcm
ehold_ta hold_ta 0 vcm_ta 0 1
vdrive ta_in hold_ta dc 0 ac 1 pwl(0 0 1m -0.25 2m -0.25 12m 0.25 13m 0.25 23m -0.25)
vsense_f ictl_f_ta ictl_f dc 0
vsense_q ictl_q_ta ictl_q dc 0

xta1 vcm_ta vcm_ta hold_ta w1_ta w1_ta ta_in ota1 ib_dda1_ta ib_ta1 vcm_ta vdd 0 bp1_ta bm1_ta src_p1_ta src_n1_ta vcm_ta ddta_site
xta2 hold_ta hold_ta hold_ta w2_ta w2_ta ta_in ota2 ib_dda2_ta ib_ta2 vcm_ta vdd 0 bp2_ta bm2_ta src_p2_ta src_n2_ta vcm_ta ddta_site
xta3 hold_ta hold_ta w3_ta w3_ta w3_ta ta_in ota3 ib_dda3_ta ictl_f_ta vcm_ta vdd 0 bp3_ta bm3_ta src_p3_ta src_n3_ta vcm_ta ddta_site
xta3_bleed ictl_f_ta src_p3_ta src_n3_ta vdd 0 bleed
xta4 hold_ta hold_ta w4_ta w4_ta w4_ta ta_in ota4 ib_dda4_ta ictl_q_ta vcm_ta vdd 0 bp4_ta bm4_ta src_p4_ta src_n4_ta vcm_ta ddta_site
xta4_bleed ictl_q_ta src_p4_ta src_n4_ta vdd 0 bleed
vout1 ota1 hold_ta dc 0 ac 0
vout2 ota2 hold_ta dc 0 ac 0
vout3 ota3 hold_ta dc 0 ac 0
vout4 ota4 hold_ta dc 0 ac 0

* Followers on their own bias and vcm, each in its filter connection with its real load
bibias_f ibias_f 0 i=ibias_nom*(temper+273.15)/300.15*(1-exp(-max(v(ibias_f),0)/20m))
bictl_f_f ictl_f_f 0 i=ictl_f_nom*(temper+273.15)/300.15*(1-exp(-max(v(ictl_f_f),0)/20m))
bictl_q_f ictl_q_f 0 i=ictl_q_nom*(temper+273.15)/300.15*(1-exp(-max(v(ictl_q_f),0)/20m))
xbias_f ibias_f ib_dda1_f ib_dda2_f ib_dda3_f ib_dda4_f ib_ta1_f ib_ta2_f vdd 0 bias
xvcm_f vcm_f vdd 0 vcm
ehold_f hold_f 0 vcm_f 0 1

* x1: plus inputs at vcm, ym1 driven, ym2 and ta_in on w; TA1 held at vcm
vx1_ym1 x1_ym1 hold_f dc 0 ac 1
xf1 vcm_f vcm_f x1_ym1 x1_w x1_w x1_w x1_ota ib_dda1_f ib_ta1_f vcm_f vdd 0 x1_bp x1_bm x1_src_p x1_src_n vcm_f ddta_site
vx1_ota x1_ota hold_f dc 0
cx1_w x1_w 0 {cw_fb1}

* x2: yp1, yp2 and ym1 driven, ym2 and ta_in on w; TA2 held at vcm
vx2_yp1 x2_yp1 hold_f dc 0 ac 1
vx2_yp2 x2_yp2 hold_f dc 0 ac 0
vx2_ym1 x2_ym1 hold_f dc 0 ac 0
xf2 x2_yp1 x2_yp2 x2_ym1 x2_w x2_w x2_w x2_ota ib_dda2_f ib_ta2_f vcm_f vdd 0 x2_bp x2_bm x2_src_p x2_src_n vcm_f ddta_site
vx2_ota x2_ota hold_f dc 0
cx2_w x2_w 0 {cw_fb2}

* x3: both plus inputs driven, both minus inputs and ta_in on w; TA3 into R_S1 back to w, out pin load
vx3_yp x3_yp hold_f dc 0 ac 1
xf3 x3_yp x3_yp x3_w x3_w x3_w x3_w x3_ota ib_dda3_f ictl_f_f vcm_f vdd 0 x3_bp x3_bm x3_src_p x3_src_n vcm_f ddta_site
xf3_bleed ictl_f_f x3_src_p x3_src_n vdd 0 bleed
xx3_rs x3_ota x3_w 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rs1*rtc}
cx3_out x3_w 0 2p
cx3_w x3_w 0 {cw_fb3}

* x4: as x3, with R_S2 and no pin
vx4_yp x4_yp hold_f dc 0 ac 1
xf4 x4_yp x4_yp x4_w x4_w x4_w x4_w x4_ota ib_dda4_f ictl_q_f vcm_f vdd 0 x4_bp x4_bm x4_src_p x4_src_n vcm_f ddta_site
xf4_bleed ictl_q_f x4_src_p x4_src_n vdd 0 bleed
xx4_rs x4_ota x4_w 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rs2*rtc}
cx4_w x4_w 0 {cw_fb4}

* Split followers: a second copy of each DDA, fed back through ym2 alone, with yp1, yp2 and ym1
* each on its own source at its filter DC level and the filter's loads on w. The gains from ym1
* and yp1 give each DDA's loop gain, pole and side balance without opening a loop.
bibias_s ibias_s 0 i=ibias_nom*(temper+273.15)/300.15*(1-exp(-max(v(ibias_s),0)/20m))
bictl_f_s ictl_f_s 0 i=ictl_f_nom*(temper+273.15)/300.15*(1-exp(-max(v(ictl_f_s),0)/20m))
bictl_q_s ictl_q_s 0 i=ictl_q_nom*(temper+273.15)/300.15*(1-exp(-max(v(ictl_q_s),0)/20m))
xbias_s ibias_s ib_dda1_s ib_dda2_s ib_dda3_s ib_dda4_s ib_ta1_s ib_ta2_s vdd 0 bias
xvcm_s vcm_s vdd 0 vcm
ehold_s hold_s 0 vcm_s 0 1

vs1_yp1 s1_yp1 hold_s dc 0 ac 1
vs1_yp2 s1_yp2 hold_s dc 0 ac 0
vs1_ym1 s1_ym1 hold_s dc 0 ac 0
xs1 s1_yp1 s1_yp2 s1_ym1 s1_w s1_w s1_w s1_ota ib_dda1_s ib_ta1_s vcm_s vdd 0 s1_bp s1_bm s1_src_p s1_src_n vcm_s ddta_site
vs1_ota s1_ota hold_s dc 0
cs1_w s1_w 0 {cw_fb1}

vs2_yp1 s2_yp1 hold_s dc 0 ac 1
vs2_yp2 s2_yp2 hold_s dc 0 ac 0
vs2_ym1 s2_ym1 hold_s dc 0 ac 0
xs2 s2_yp1 s2_yp2 s2_ym1 s2_w s2_w s2_w s2_ota ib_dda2_s ib_ta2_s vcm_s vdd 0 s2_bp s2_bm s2_src_p s2_src_n vcm_s ddta_site
vs2_ota s2_ota hold_s dc 0
cs2_w s2_w 0 {cw_fb2}

vs3_yp1 s3_yp1 hold_s dc 0 ac 1
vs3_yp2 s3_yp2 hold_s dc 0 ac 0
vs3_ym1 s3_ym1 hold_s dc 0 ac 0
xs3 s3_yp1 s3_yp2 s3_ym1 s3_w s3_w s3_w s3_ota ib_dda3_s ictl_f_s vcm_s vdd 0 s3_bp s3_bm s3_src_p s3_src_n vcm_s ddta_site
xs3_bleed ictl_f_s s3_src_p s3_src_n vdd 0 bleed
xs3_rs s3_ota s3_w 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rs1*rtc}
cs3_out s3_w 0 2p
cs3_w s3_w 0 {cw_fb3}

vs4_yp1 s4_yp1 hold_s dc 0 ac 1
vs4_yp2 s4_yp2 hold_s dc 0 ac 0
vs4_ym1 s4_ym1 hold_s dc 0 ac 0
xs4 s4_yp1 s4_yp2 s4_ym1 s4_w s4_w s4_w s4_ota ib_dda4_s ictl_q_s vcm_s vdd 0 s4_bp s4_bm s4_src_p s4_src_n vcm_s ddta_site
xs4_bleed ictl_q_s s4_src_p s4_src_n vdd 0 bleed
xs4_rs s4_ota s4_w 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rs2*rtc}
cs4_w s4_w 0 {cw_fb4}

* One MIM unit of C1 and C2, and each resistor, at vcm. The resistors' lengths are scaled by rtc,
* which the fixture sets from the temperature, as in the filter.
vcap cap_top hold_f dc 0 ac 1
xcap_unit cap_top 0 sky130_fd_pr__cap_mim_m3_1 w={mim_w} l={mim_l}
vlead lead_a hold_f dc 0 ac 1
xr_lead lead_a lead_b 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_lead*rtc}
vlead_end lead_b hold_f dc 0
vrs1 rs1_a hold_f dc 0 ac 1
xr_s1 rs1_a rs1_b 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rs1*rtc}
vrs1_end rs1_b hold_f dc 0
vrs2 rs2_a hold_f dc 0 ac 1
xr_s2 rs2_a rs2_b 0 sky130_fd_pr__res_xhigh_po_0p35 l={l_rs2*rtc}
vrs2_end rs2_b hold_f dc 0

.control
save i(vsense_f) i(vsense_q) i(vout1) i(vout2) i(vout3) i(vout4) v(ta_in) v(hold_ta)
save v(x1_ym1) v(x1_w) v(x1_bp) v(x1_bm) v(x2_yp1) v(x2_ym1) v(x2_w) v(x2_bp) v(x2_bm) v(x3_yp) v(x3_w) v(x3_bp) v(x3_bm)
save v(x4_yp) v(x4_w) v(x4_bp) v(x4_bm) v(hold_f) i(vx1_ym1) i(vx2_yp1) i(vx2_ym1) i(vx3_yp) i(vx4_yp)
save i(vcap) i(vlead_end) i(vrs1_end) i(vrs2_end)
save v(hold_s) v(s1_yp1) v(s1_ym1) v(s1_w) v(s2_yp1) v(s2_ym1) v(s2_w) v(s3_yp1) v(s3_ym1) v(s3_w)
save v(s4_yp1) v(s4_ym1) v(s4_w)

op
write model_op.raw

* inputs: TA inputs, follower drives, split followers' yp1, passives
ac lin 10 100 1k
write model_inputs.raw

* outputs: TA outputs, x2's minus input, split followers' ym1
alter vdrive acmag=0
alter vx1_ym1 acmag=0
alter vx2_yp1 acmag=0
alter vx3_yp acmag=0
alter vx4_yp acmag=0
alter vcap acmag=0
alter vlead acmag=0
alter vrs1 acmag=0
alter vrs2 acmag=0
alter vs1_yp1 acmag=0
alter vs2_yp1 acmag=0
alter vs3_yp1 acmag=0
alter vs4_yp1 acmag=0
alter vs1_ym1 acmag=1
alter vs2_ym1 acmag=1
alter vs3_ym1 acmag=1
alter vs4_ym1 acmag=1
alter vout1 acmag=1
alter vout2 acmag=1
alter vout3 acmag=1
alter vout4 acmag=1
alter vx2_ym1 acmag=1
ac lin 10 100 1k
write model_outputs.raw

* TA curves
tran 50u 23m 0 50u
write model_curves.raw i(vout1) i(vout2) i(vout3) i(vout4) v(ta_in) v(hold_ta)
.endc
.end
