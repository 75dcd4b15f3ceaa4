genshade follower: the drawn ddta as x3's follower with its centre-stage load, loop opened between w and fb by a double injection
.include ../cells/vcm.spice
.include resistor_tc.spice

vsupply vdd 0 dc {vdd}

* x3's PTAT sinks: ib_dda from the bias block, ib_ta the centre control current at its nominal value
bib_dda ib_dda 0 i=45n*(temper+273.15)/300.15*(1-exp(-max(v(ib_dda),0)/20m))
bib_ta ib_ta 0 i=2.78n*(temper+273.15)/300.15*(1-exp(-max(v(ib_ta),0)/20m))

* 1 fS keeps gmin four decades below the pseudo-resistors on the bulks
.options gmin=1e-15

xvcm vcm vdd 0 vcm
vsig src 0 dc {vdd/2}
rsource src vo 10k

* x3 as in genshade_core, with w brought out
xdut vo vo fb fb w fb va1 ib_dda ib_ta vcm vdd 0 bp bm ta_src_p ta_src_n vcm ddta
xr_s1 va1 fb 0 sky130_fd_pr__res_xhigh_po_0p35 l={1355*rtc}  ; R_S1 of cells/genshade.spice, 10 MOhm
cload fb 0 2p                                          ; out pin
cw_fb fb 0 40f                                         ; wire estimate of the level above
cw_va1 va1 0 20f                                       ; wire estimate of the level above

* x1's minus input on va1: its two input units on its bm bulk, the second on fb1 (at vcm), and its
* pseudo-resistors at VGS = 0, which only hold x1_bm at DC, far below the loop's crossover
xx1_cap_ym1 x1_bm va1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xx1_cap_ym2 x1_bm vcm sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xx1_pseudo_ym1_a va1 x1_bm x1_bm x1_bm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx1_pseudo_ym1_b x1_bm va1 va1 va1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx1_pseudo_ym2_a vcm x1_bm x1_bm x1_bm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xx1_pseudo_ym2_b x1_bm vcm vcm vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* x3's well junctions to the substrate, with the n-well areas and perimeters of the drawn ddta
* (every well of one net summed; bp and bm take two pair units, two pseudo devices and a replica)
dwell_bp 0 bp sky130_fd_pr__model__parasitic__diode_ps2nw area=363.5 pj=226.0
dwell_bm 0 bm sky130_fd_pr__model__parasitic__diode_ps2nw area=363.5 pj=226.0
dwell_yp1 0 vo sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_yp2 0 vo sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ym1 0 fb sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ym2 0 fb sky130_fd_pr__model__parasitic__diode_ps2nw area=114.6 pj=98.3
dwell_ta_in 0 fb sky130_fd_pr__model__parasitic__diode_ps2nw area=200.3 pj=124.9
dwell_ta_ref 0 vcm sky130_fd_pr__model__parasitic__diode_ps2nw area=239.9 pj=104.3

* loop break, closed at DC through the series source
vinj fb w dc 0 ac 0
iinj 0 w dc 0 ac 0

.control
save v(w) v(fb) i(vinj)

* voltage injection gives tv = -v(w)/v(fb), current injection ti = i_w/i_fb
alter vinj acmag=1
ac dec 50 10k 100meg
let tv = -v(w)/v(fb)
alter vinj acmag=0
alter iinj acmag=1
ac dec 50 10k 100meg
let ti = (1 + i(vinj))/(-i(vinj))

let tv1 = ac1.tv
let ti1 = ti
write pm.raw tv1 ti1
.endc
.end
