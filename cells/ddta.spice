* ddta: multiple-input bulk-driven DDA with a Miller class-A stage, and a bulk-driven TA
.subckt ddta yp1 yp2 ym1 ym2 w ta_in ota ib_dda ib_ta vcm vdd vss bp bm ta_src_p ta_src_n ta_ref

* DDA bias reference
xbias_diode ib_dda ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; unit at ib_dda, 15 nA in x1, x2 and x4 and 45 nA in x3; L=4 for mirror accuracy

* DDA tail, 9 units
xtail_1 src ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 9 x ib_dda, 135 nA (405 nA in x3), sets the pair gm for the x1 crossover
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

* Pseudo-resistor bias. Each terminal of a pseudo-resistor gets a copy shifted down by the VSG
* of a replica diode carrying about 0.2 pA, and every pseudo device takes its gate from the copy
* of its own source side, so I(V) stays odd. A pseudo device then carries the replica current,
* and R is about UT / (2 I), some tens of GOhm, where the gate at VGS = 0 spread R over
* four decades of corners. Where the pfets are fast and hot, the replica runs out of VSG and R
* falls to its VGS = 0 value (0.5 GOhm at ff_hot).
xps_source ps_ref ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; ib_dda / 100 for the replica sinks, 150 pA in x1, x2 and x4 and 450 pA in x3
xps_diode ps_ref ps_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=84 l=5 ad=24.36 as=24.36 pd=168.58 ps=168.58 ; W/L 800 times a sink, so each sink carries about 0.2 pA (0.6 pA in x3)
xshift_bp g_bp g_bp bp bp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica of a pseudo device, own well on bp
xshift_bm g_bm g_bm bm bm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica of a pseudo device, own well on bm
xshift_yp1 g_yp1 g_yp1 yp1 yp1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica of a pseudo device, own well on yp1
xshift_yp2 g_yp2 g_yp2 yp2 yp2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica of a pseudo device, own well on yp2
xshift_ym1 g_ym1 g_ym1 ym1 ym1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica of a pseudo device, own well on ym1
xshift_ym2 g_ym2 g_ym2 ym2 ym2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; replica of a pseudo device, own well on ym2
xshift_sink_bp g_bp ps_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink unit, 1/800 of xps_diode by W/L
xshift_sink_bm g_bm ps_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink unit, 1/800 of xps_diode by W/L
xshift_sink_yp1 g_yp1 ps_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink unit, 1/800 of xps_diode by W/L
xshift_sink_yp2 g_yp2 ps_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink unit, 1/800 of xps_diode by W/L
xshift_sink_ym1 g_ym1 ps_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink unit, 1/800 of xps_diode by W/L
xshift_sink_ym2 g_ym2 ps_ref vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; sink unit, 1/800 of xps_diode by W/L

* Every pseudo-resistor is two devices with each well tied to its own source side, so I(V) is odd.
* The x1 minus inputs swing in opposite directions, and an odd characteristic leaves bm unrectified.
xpseudo_yp1_a yp1 g_bp bp bp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=20, longest lvt bin, for R where the replica runs out of VSG; same as xshift_bp
xpseudo_yp1_b bp g_yp1 yp1 yp1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror image of xpseudo_yp1_a, own well on yp1
xpseudo_yp2_a yp2 g_bp bp bp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=20, longest lvt bin, for R where the replica runs out of VSG; same as xshift_bp
xpseudo_yp2_b bp g_yp2 yp2 yp2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror image of xpseudo_yp2_a, own well on yp2
xpseudo_ym1_a ym1 g_bm bm bm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=20, longest lvt bin, for R where the replica runs out of VSG; same as xshift_bm
xpseudo_ym1_b bm g_ym1 ym1 ym1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror image of xpseudo_ym1_a, own well on ym1
xpseudo_ym2_a ym2 g_bm bm bm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; L=20, longest lvt bin, for R where the replica runs out of VSG; same as xshift_bm
xpseudo_ym2_b bm g_ym2 ym2 ym2 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror image of xpseudo_ym2_a, own well on ym2

* Pair gate lift. The pair gates sit on an nfet diode fed by a pfet at VSG = vdd/2, which is
* near vss when the pfets are slow or the nfets fast, and about 0.17 V at fs. It lifts src there,
* where o1 sits high and src low, and the pair would otherwise fall into triode.
xlift_source vlift vcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.1 nA at tt, follows pfet strength
xlift_diode vlift vlift vss vss sky130_fd_pr__nfet_01v8_lvt w=108 l=4 ad=31.32 as=31.32 pd=216.58 ps=216.58 ; vlift 60 mV at tt, 20 mV at ss_cold, 170 mV at fs

* DDA bulk-driven pair, two units a side for a common-centroid layout (ABBA)
xpair_p_a o1 vlift src bp sky130_fd_pr__pfet_01v8_lvt w=8.5 l=7 ad=2.465 as=2.465 pd=17.58 ps=17.58 ; 67 nA; W/L 1.2 limits the source-junction forward bias at slow corners, 59.5 um2 for offset
xpair_p_b o1 vlift src bp sky130_fd_pr__pfet_01v8_lvt w=8.5 l=7 ad=2.465 as=2.465 pd=17.58 ps=17.58 ; unit of the pair
xpair_m_a dm vlift src bm sky130_fd_pr__pfet_01v8_lvt w=8.5 l=7 ad=2.465 as=2.465 pd=17.58 ps=17.58 ; unit of the pair
xpair_m_b dm vlift src bm sky130_fd_pr__pfet_01v8_lvt w=8.5 l=7 ad=2.465 as=2.465 pd=17.58 ps=17.58 ; unit of the pair

* DDA mirror load
xload_m dm dm vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6 ; 67 nA; W/L 240 for pair VSD at fs and ff_hot; L=0.5 as xgain, so o1 = dm at every skew
xload_p o1 dm vss vss sky130_fd_pr__nfet_01v8_lvt w=120 l=0.5 ad=34.8 as=34.8 pd=240.6 ps=240.6 ; matches xload_m

* DDA class-A stage
xgain w o1 vss vss sky130_fd_pr__nfet_01v8_lvt w=600 l=0.5 ad=174 as=174 pd=1201 ps=1201 ; 345 nA; W/L five times xload_m at the same L, for its 5.1 times the current
xsource_1 w ib_dda vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 23 x ib_dda, 345 nA (1.04 uA in x3), gm for the x3 load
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
xcc o1 cz sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF, 55 deg for x3 at ss, 0 C, 0.57 V with low R and C
xnull cz w vss sky130_fd_pr__res_xhigh_po_0p35 l=220 ; about 1.6 MOhm, zero placed for the x3 margin

* TA bias reference
xref       ib_ta ib_ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58     ; ib_ta (4.8 nA at 27 C in TA1, TA2); W/L 4 keeps a control pin 0.1 V above vss at 20 nA at ss, 0 C

* TA tails
xtail_p    ta_src_p ib_ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 ad=37.12 as=37.12 pd=256.58 ps=256.58   ; 4 x ib_ta; L=8 for tail ro at 0.1 V VSD
xtail_n    ta_src_n ib_ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=128 l=8 ad=37.12 as=37.12 pd=256.58 ps=256.58   ; matched to xtail_p

* The pair gates get their own copy of the ib_ta level (ta_vgate). Tied straight to ib_ta,
* the gate-to-bulk capacitance of xin_p couples ta_in into the tail gates, and that
* modulation gives 0.8% HD2 in quadrature at 1 kHz.
xgate_copy ta_gate_n ib_ta vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58     ; 3.2 nA at tt, 0.7 of xref
xgate_diode ta_gate_n ta_gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 3.2 nA
xgate_sink ta_vgate ta_gate_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58    ; 3.2 nA, matched to xgate_diode
xgate_ref  ta_vgate ta_vgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; 3.2 nA; at twice xgate_copy's density, so ta_vgate sits below ib_ta and the tails keep 0.1 V

* TA input pair, bulk-driven
xin_p      ta_dr_p ta_vgate ta_src_p ta_in sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 20 nA; W/L 16 sets the tail VSD, 64 um2 for matching
xin_n      ta_dr_n ta_vgate ta_src_n ta_ref sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; matched to xin_p

* Triode degeneration, k = 0.5 in total, split 12 to 20 on purpose. Only ta_in moves,
* so the curvature of gmb against bulk voltage gives HD2, and the wider device on the
* reference well cancels most of it.
xdeg_p     ta_src_n ta_vgate ta_src_p ta_in sky130_fd_pr__pfet_01v8_lvt w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 12 of the 32 um of degeneration, for HD2 cancellation
xdeg_n     ta_src_p ta_vgate ta_src_n ta_ref sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 20 of the 32 um of degeneration, for HD2 cancellation

* Every nfet mirror device below is one self-cascode unit: an 8/1 upper device over a
* 2/2 lower device with a shared gate. The aspect ratio of 8 between them holds the
* lower device in triode at 50 to 60 mV and multiplies the ro of the upper one.
* Units are repeated instances, placed common-centroid per mirror.

* TA mirror input, ta_in side (3 units)
xdiode_p1_top ta_dr_p ta_dr_p ta_mid_dp1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, upper device of the unit
xdiode_p1_bot ta_mid_dp1 ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 5 nA, lower device; its 4 um2 sets unit matching
xdiode_p2_top ta_dr_p ta_dr_p ta_mid_dp2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, unit
xdiode_p2_bot ta_mid_dp2 ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 5 nA, unit
xdiode_p3_top ta_dr_p ta_dr_p ta_mid_dp3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, unit
xdiode_p3_bot ta_mid_dp3 ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 5 nA, unit

* TA mirror input, reference side (3 units)
xdiode_n1_top ta_dr_n ta_dr_n ta_mid_dn1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, unit
xdiode_n1_bot ta_mid_dn1 ta_dr_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 5 nA, unit
xdiode_n2_top ta_dr_n ta_dr_n ta_mid_dn2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, unit
xdiode_n2_bot ta_mid_dn2 ta_dr_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 5 nA, unit
xdiode_n3_top ta_dr_n ta_dr_n ta_mid_dn3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, unit
xdiode_n3_bot ta_mid_dn3 ta_dr_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; 5 nA, unit

* Partial positive feedback, one unit per side against three diode units (a ratio of 1/3), as in
* the source paper's TA. It doubles g per nA of output current and so doubles g Ro.
xppf_p_top ta_dr_p ta_dr_n ta_mid_pp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; 5 nA, a feedback ratio of 1/3 against the three diode units
xppf_p_bot ta_mid_pp ta_dr_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; 5 nA, unit
xppf_n_top ta_dr_n ta_dr_p ta_mid_pn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58      ; 5 nA, matched to xppf_p
xppf_n_bot ta_mid_pn ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58      ; 5 nA, unit

* TA output sink, 4 units (4/3 of the diode current)
xsink_1_top ota ta_dr_p ta_mid_s1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; 5 nA, unit of the 20 nA sink
xsink_1_bot ta_mid_s1 ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; 5 nA, unit
xsink_2_top ota ta_dr_p ta_mid_s2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; 5 nA, unit
xsink_2_bot ta_mid_s2 ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; 5 nA, unit
xsink_3_top ota ta_dr_p ta_mid_s3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; 5 nA, unit
xsink_3_bot ta_mid_s3 ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; 5 nA, unit
xsink_4_top ota ta_dr_p ta_mid_s4 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58     ; 5 nA, unit
xsink_4_bot ta_mid_s4 ta_dr_p vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58     ; 5 nA, unit

* TA flip, reference side, 3 units (1:1 of the diode current)
xflip_n1_top ta_flip ta_dr_n ta_mid_fn1 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 5 nA, unit
xflip_n1_bot ta_mid_fn1 ta_dr_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 5 nA, unit
xflip_n2_top ta_flip ta_dr_n ta_mid_fn2 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 5 nA, unit
xflip_n2_bot ta_mid_fn2 ta_dr_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 5 nA, unit
xflip_n3_top ta_flip ta_dr_n ta_mid_fn3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; 5 nA, unit
xflip_n3_bot ta_mid_fn3 ta_dr_n vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 5 nA, unit

* The pfet units are a 16/0.5 upper device over an 8/4 lower device (ratio 16, about 70 mV
* on the lower device). The lower device's W/L of 2 keeps xflip_n out of triode at ss_cold
* up to 30 nA of ib_ta, which the centre stage needs for 1.6 kHz there.

* TA flip diode, 3 units
xflip_p1_top ta_flip ta_flip ta_mid_fp1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 nA, upper device of the unit
xflip_p1_bot ta_mid_fp1 ta_flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, lower device; 32 um2 for pfet matching
xflip_p2_top ta_flip ta_flip ta_mid_fp2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 nA, unit
xflip_p2_bot ta_mid_fp2 ta_flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, unit
xflip_p3_top ta_flip ta_flip ta_mid_fp3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 nA, unit
xflip_p3_bot ta_mid_fp3 ta_flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, unit

* TA output source, 4 units
xsource_1_top ota ta_flip ta_mid_so1 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 nA, unit of the 20 nA source
xsource_1_bot ta_mid_so1 ta_flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, unit
xsource_2_top ota ta_flip ta_mid_so2 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 nA, unit
xsource_2_bot ta_mid_so2 ta_flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, unit
xsource_3_top ota ta_flip ta_mid_so3 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 nA, unit
xsource_3_bot ta_mid_so3 ta_flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, unit
xsource_4_top ota ta_flip ta_mid_so4 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 5 nA, unit
xsource_4_bot ta_mid_so4 ta_flip vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA, unit

.ends ddta
