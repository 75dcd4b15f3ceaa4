* vcm: mid-rail reference
.subckt vcm vcm vdd vss

* divider, 150 nA at 0.6 V
xr_top1 vdd top_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=136   ; 1 MOhm unit; four equal units so the ratio tracks
xr_top2 top_mid vcm vss sky130_fd_pr__res_xhigh_po_0p35 l=136   ; 1 MOhm unit
xr_bot1 vcm bot_mid vss sky130_fd_pr__res_xhigh_po_0p35 l=136   ; 1 MOhm unit
xr_bot2 bot_mid vss vss sky130_fd_pr__res_xhigh_po_0p35 l=136   ; 1 MOhm unit

* decoupling
xc_dec1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF unit
xc_dec2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; six units, 10.8 pF, so signal coupled in through the TA wells stays under 1%
xc_dec3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_dec4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_dec5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc_dec6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends vcm
