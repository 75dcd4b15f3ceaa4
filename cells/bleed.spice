* bleed: takes the off current of a shadow TA's tails away, so that its g follows its control pin down to zero
.subckt bleed ib_ta ta_src_p ta_src_n vdd vss

* Near zero pin current the TA reference xref runs at VSD = VSG of a few Ut and carries its
* saturated current less a reverse part, while the tails at full VSD carry all of it. xrev, with
* source and gate on ib_ta, carries about that reverse part, and its copies come off each tail.
* Its current is also drawn through xref, so the copies must take twice the tails' 4 x ratio; the
* kit's lvt pfet gives xrev less body effect than its subthreshold slope, so fewer are needed.
xrev       rev ib_ta ib_ta vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=8 ad=8.7 as=8.7 pd=60.58 ps=60.58   ; L of xref; 7 copies of 30/8 take 6.6 times xref's reverse part from each tail, which holds A1 within 0.01 at zero at ff and fs, 70 C
xrev_diode rev rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; standard nfet, whose own off current stays far below xrev's

* tail copies, seven units each
xbleed_p_1 ta_src_p rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit of xrev_diode
xbleed_p_2 ta_src_p rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_p_3 ta_src_p rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_p_4 ta_src_p rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_p_5 ta_src_p rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_p_6 ta_src_p rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_p_7 ta_src_p rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_n_1 ta_src_n rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_n_2 ta_src_n rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_n_3 ta_src_n rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_n_4 ta_src_n rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_n_5 ta_src_n rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_n_6 ta_src_n rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xbleed_n_7 ta_src_n rev vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit

* wire loads, estimates for the block placed beside its ddta
cw_src_p ta_src_p vss 10f
cw_src_n ta_src_n vss 10f
cw_ib_ta ib_ta vss 10f
cw_rev   rev vss 5f

.ends bleed
