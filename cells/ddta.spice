* ddta: multiple-input bulk-driven DDA with a Miller class-A stage, and a bulk-driven TA
.subckt ddta yp1 yp2 ym1 ym2 w ta_in ota ib_dda ib_ta vcm vdd vss

* DDA bias reference
xbias_diode ib_dda ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit at ib_dda (15 nA), L=4 for mirror accuracy

* DDA tail, 9 units
xtail_1 src ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 9 x ib_dda = 135 nA, sets the pair gm for the x1 crossover
xtail_2 src ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit, same as xbias_diode
xtail_3 src ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit, same as xbias_diode
xtail_4 src ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit, same as xbias_diode
xtail_5 src ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit, same as xbias_diode
xtail_6 src ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit, same as xbias_diode
xtail_7 src ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit, same as xbias_diode
xtail_8 src ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit, same as xbias_diode
xtail_9 src ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; tail unit, same as xbias_diode

* DDA plus input divider
xcap_yp1 bp yp1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF, large against the pair bulk capacitance
xcap_yp2 bp yp2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF, matches xcap_yp1

* DDA minus input divider
xcap_ym1 bm ym1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF, matches xcap_yp1
xcap_ym2 bm ym2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 ; 1 pF, matches xcap_yp1

* Every pseudo-resistor is two devices with each well tied to its own source side, so I(V) is odd.
* The x1 minus inputs swing in opposite directions, and an odd characteristic leaves bm unrectified.
xpseudo_yp1_a yp1 bp bp bp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=20, longest lvt bin, for R at ff_hot
xpseudo_yp1_b bp yp1 yp1 yp1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror image of xpseudo_yp1_a, own well on yp1
xpseudo_yp2_a yp2 bp bp bp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=20, longest lvt bin, for R at ff_hot
xpseudo_yp2_b bp yp2 yp2 yp2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror image of xpseudo_yp2_a, own well on yp2
xpseudo_ym1_a ym1 bm bm bm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=20, longest lvt bin, for R at ff_hot
xpseudo_ym1_b bm ym1 ym1 ym1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror image of xpseudo_ym1_a, own well on ym1
xpseudo_ym2_a ym2 bm bm bm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=20, longest lvt bin, for R at ff_hot
xpseudo_ym2_b bm ym2 ym2 ym2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror image of xpseudo_ym2_a, own well on ym2

* DDA bulk-driven pair, two units a side for a common-centroid layout (ABBA)
xpair_p_a o1 vss src bp sky130_fd_pr__pfet_01v8_lvt w=8.5 l=7 ad=2.465 as=2.465 pd=17.58 ps=17.58 ; 67 nA; W/L from pair VDS at ff_hot against tail VDS at ss_cold, area for offset
xpair_p_b o1 vss src bp sky130_fd_pr__pfet_01v8_lvt w=8.5 l=7 ad=2.465 as=2.465 pd=17.58 ps=17.58 ; unit of the pair
xpair_m_a dm vss src bm sky130_fd_pr__pfet_01v8_lvt w=8.5 l=7 ad=2.465 as=2.465 pd=17.58 ps=17.58 ; unit of the pair
xpair_m_b dm vss src bm sky130_fd_pr__pfet_01v8_lvt w=8.5 l=7 ad=2.465 as=2.465 pd=17.58 ps=17.58 ; unit of the pair

* DDA mirror load
xload_m dm dm vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 ; 67 nA; W/L from the pair VDS at ff_hot, area from the x1 offset
xload_p o1 dm vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=240.6 ps=240.6 ; matches xload_m

* DDA class-A stage
xgain w o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=300 l=0.5 ad=87 as=87 pd=600.6 ps=600.6 ; 345 nA; L=0.5 keeps its gate small on o1 for the x3 margin
xsource_1 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 23 x ib_dda = 345 nA, gm for the x3 load
xsource_2 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_3 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_4 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_5 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_6 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_7 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_8 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_9 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_10 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_11 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_12 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_13 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_14 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_15 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_16 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_17 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_18 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_19 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_20 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_21 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_22 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode
xsource_23 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; class-A unit, same as xbias_diode

* DDA Miller compensation
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 0.2 pF, set by the x3 phase margin
xnull cz w vss sky130_fd_pr__res_xhigh_po_0p35 l=160 ; about 1.18 MOhm, zero placed for the x3 margin

* TA bias reference
xref     ib_ta ib_ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; ib_ta (6.5 nA at tt); W/L 2 keeps ib_ta at 0.12 V or more at ss_cold for the sink outside

* TA tails
xtail_p  ta_src_p ib_ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; 12.7 nA at 0.12 V VSD; 256 um2 keeps the tail share of the offset near 1 mV
xtail_n  ta_src_n ib_ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; matched to xtail_p

* The pair gates sit on ib_ta rather than vss. The tail VSD is then the difference of two
* pfet_01v8_lvt gate drives and holds 0.11 to 0.13 V at every corner, and the sources
* ride about 0.17 V above the input wells, which raises gmb/I to about 7 per volt.
xin_p    ta_dr_p  ib_ta ta_src_p ta_in sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; 12.7 nA; W/L 16 sets the tail VSD, 64 um2 for 4 mV offset share per device
xin_n    ta_dr_n  ib_ta ta_src_n vcm   sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58  ; matched to xin_p

* TA triode degeneration, bulks on the input wells
xdeg_p   ta_src_n ib_ta ta_src_p ta_in sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; k = 0.5 of xin_p for the lowest HD3
xdeg_n   ta_src_p ib_ta ta_src_n vcm   sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; k = 0.5 of xin_n

* TA sink mirror, ta_in side, 1:3
xdiode_p ta_dr_p ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; 12.7 nA; lvt and W/L 2 leave 0.12 V VDS on xin_p at ss_cold
xsink_1  ota  ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; unit of the 1:3 output sink
xsink_2  ota  ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; unit of the 1:3 output sink
xsink_3  ota  ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; unit of the 1:3 output sink

* TA flip, vcm side
xdiode_n ta_dr_n ta_dr_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; matched to xdiode_p
xflip_n  ta_flip ta_dr_n vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=3 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; 12.7 nA into the pfet flip
xflip_p  ta_flip ta_flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; 12.7 nA; W/L 4 keeps xflip_n above 0.13 V VDS at ss_cold

* TA source mirror, 1:3
xta_source_1 ota ta_flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; unit of the 1:3 output source
xta_source_2 ota ta_flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; unit of the 1:3 output source
xta_source_3 ota ta_flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; unit of the 1:3 output source

* wire and well loads, estimates
cest_bp bp vss 100f ; estimate: n-well to substrate and routing
cest_bm bm vss 100f ; estimate: n-well to substrate and routing
cest_o1 o1 vss 10f ; estimate
cest_dm dm vss 10f ; estimate
cest_src src vss 10f ; estimate
cest_w w vss 10f ; estimate
cwell_p  ta_in vss 30f   ; estimate, n-well of xin_p and xdeg_p to substrate plus wire
cwell_n  vcm   vss 30f   ; estimate, n-well of xin_n and xdeg_n to substrate plus wire
cw_dr_p  ta_dr_p  vss 5f    ; estimate, wire
cw_dr_n  ta_dr_n  vss 5f    ; estimate, wire
cw_flip  ta_flip  vss 5f    ; estimate, wire
cw_ota   ota   vss 5f    ; estimate, wire

.ends ddta
