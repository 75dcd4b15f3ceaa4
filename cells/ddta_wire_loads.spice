* ddta wire and well loads, estimates from the extraction of the drawn ddta (each net's total); make puts them into the schematic copies, since LVS reads cells/ddta.spice
cest_bp bp vss 223f ; estimate, wells of the pair, pseudo devices and replica, and routing
cest_bm bm vss 225f ; estimate, as cest_bp
cest_o1 o1 vss 131f ; estimate
cest_dm dm vss 62f ; estimate
cest_src src vss 40f ; estimate
cest_w w vss 138f ; estimate
cwell_p  ta_in vss 47f   ; estimate, n-well of xin_p and xdeg_p to substrate plus wire
cwell_n  ta_ref vss 52f  ; estimate, n-well of xin_n and xdeg_n to substrate plus wire
cw_dr_p  ta_dr_p  vss 83f    ; estimate
cw_dr_n  ta_dr_n  vss 77f    ; estimate
cw_flip  ta_flip  vss 106f    ; estimate
cw_vgate ta_vgate vss 71f    ; estimate
cw_ota   ota   vss 49f    ; estimate
cw_vlift vlift vss 107f    ; estimate
cw_ps_ref ps_ref vss 100f    ; estimate
