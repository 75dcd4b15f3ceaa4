* ddta wire and well loads, estimates; make puts them into the schematic copies, since LVS reads cells/ddta.spice
cest_bp bp vss 20f ; estimate, routing; the well junction is a diode in genshade_core
cest_bm bm vss 20f ; estimate, routing; the well junction is a diode in genshade_core
cest_o1 o1 vss 10f ; estimate
cest_dm dm vss 10f ; estimate
cest_src src vss 10f ; estimate
cest_w w vss 10f ; estimate
cwell_p  ta_in vss 30f   ; estimate, n-well of xin_p and xdeg_p to substrate plus wire
cwell_n  vcm   vss 30f   ; estimate, n-well of xin_n and xdeg_n to substrate plus wire
cw_dr_p  ta_dr_p  vss 5f    ; estimate, wire
cw_dr_n  ta_dr_n  vss 5f    ; estimate, wire
cw_flip  ta_flip  vss 5f    ; estimate, wire
cw_vgate ta_vgate vss 5f    ; estimate, wire
cw_ota   ota   vss 5f    ; estimate, wire

