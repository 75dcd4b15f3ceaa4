* bias: ibias mirrored to the four DDAs and the two core TAs
.subckt bias ibias ib_dda1 ib_dda2 ib_dda3 ib_dda4 ib_ta1 ib_ta2 vdd vss

* ibias diode, 10 units of 10 nA
xref_p1 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; 10 nA unit; W/L of 20 in all; L=8 so the copies lose under 3% to their lower VSD
xref_p2 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_p3 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_p4 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_p5 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_p6 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_p7 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_p8 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_p9 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
xref_p10 ibias ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* copy into the nfet reference, 20 nA
xcopy_p1 nref ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; 10 nA
xcopy_p2 nref ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; 10 nA

* nfet reference diode, four units of 5 nA
xref_n1 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit; L=16 against DIBL, because the outputs sit 0.15 V from the diode voltage
xref_n2 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_n3 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xref_n4 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* DDA references, three units each and nine for x3
xdda1_n1 ib_dda1 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 15 nA
xdda1_n2 ib_dda1 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda1_n3 ib_dda1 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda2_n1 ib_dda2 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 15 nA
xdda2_n2 ib_dda2 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda2_n3 ib_dda2 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda4_n1 ib_dda4 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 15 nA
xdda4_n2 ib_dda4 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda4_n3 ib_dda4 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda3_n1 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 45 nA, x3 carries the output load and sets the noise
xdda3_n2 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda3_n3 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda3_n4 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda3_n5 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda3_n6 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda3_n7 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda3_n8 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdda3_n9 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58

* core TA references; TA1 and TA2 must match because g1/g2 sets Q_core
xta1_n1 ib_ta1 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=16 ad=2.03 as=2.03 pd=14.58 ps=14.58   ; 4.4 nA, 7/8 of a unit by width, for f_core near 0.72 kHz
xta2_n1 ib_ta2 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=16 ad=2.03 as=2.03 pd=14.58 ps=14.58   ; 4.4 nA, the same as xta1_n1

.ends bias
