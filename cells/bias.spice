* bias: ibias mirrored to the four DDAs and the two core TAs
.subckt bias ibias ib_dda1 ib_dda2 ib_dda3 ib_dda4 ib_ta1 ib_ta2 vdd vss

* Every pfet on the ibias line, and every nfet of the core TA references, is a self-cascode unit:
* a long lower device under an upper device of 8 times its W/L, with a shared gate. The upper
* device holds the lower one at the same drain voltage in the diode and in each copy, because
* the TA sinks sit 0.2 V lower than their diode at ss, 0 C and 0.3 V higher at ff, 70 C.

* ibias diode, 10 units of 10 nA
xref_p1_top ibias ibias ref_mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device, W/L 8 times the lower one
xref_p1_bot ref_mid1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit; 512 um2 holds each copy ratio to about 0.3%
xref_p2_top ibias ibias ref_mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device
xref_p2_bot ref_mid2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit
xref_p3_top ibias ibias ref_mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device
xref_p3_bot ref_mid3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit
xref_p4_top ibias ibias ref_mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device
xref_p4_bot ref_mid4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit
xref_p5_top ibias ibias ref_mid5 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device
xref_p5_bot ref_mid5 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit
xref_p6_top ibias ibias ref_mid6 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device
xref_p6_bot ref_mid6 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit
xref_p7_top ibias ibias ref_mid7 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device
xref_p7_bot ref_mid7 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit
xref_p8_top ibias ibias ref_mid8 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device
xref_p8_bot ref_mid8 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit
xref_p9_top ibias ibias ref_mid9 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device
xref_p9_bot ref_mid9 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit
xref_p10_top ibias ibias ref_mid10 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device
xref_p10_bot ref_mid10 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit

* copy into the DDA reference, 20 nA
xcopy_p1_top nref ibias copy_mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device of the unit
xcopy_p1_bot copy_mid1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit
xcopy_p2_top nref ibias copy_mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device of the unit
xcopy_p2_bot copy_mid2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit

* copy into the TA reference, 40 nA; both core TAs hang on it, so its error moves the centre alone
xcopy_ta1_top ntaref ibias copy_ta_mid1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device of the unit
xcopy_ta1_bot copy_ta_mid1 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit; four units for 0.4% of the centre
xcopy_ta2_top ntaref ibias copy_ta_mid2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device of the unit
xcopy_ta2_bot copy_ta_mid2 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit
xcopy_ta3_top ntaref ibias copy_ta_mid3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device of the unit
xcopy_ta3_bot copy_ta_mid3 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit
xcopy_ta4_top ntaref ibias copy_ta_mid4 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; upper device of the unit
xcopy_ta4_bot copy_ta_mid4 ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=16 ad=9.28 as=9.28 pd=64.58 ps=64.58   ; 10 nA unit

* DDA reference diode, four units of 5 nA
xref_n1 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit; L=16 against DIBL, because the outputs sit 0.15 V from the diode voltage
xref_n2 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit
xref_n3 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit
xref_n4 nref nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit

* DDA references, three units for x1, six for x2 and x4 and nine for x3
xdda1_n1 ib_dda1 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 15 nA
xdda1_n2 ib_dda1 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda1_n3 ib_dda1 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda2_n1 ib_dda2 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 30 nA; x2's follower delay counts in the filter's centre but not in the oscillator's
xdda2_n2 ib_dda2 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda2_n3 ib_dda2 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda2_n4 ib_dda2 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda2_n5 ib_dda2 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda2_n6 ib_dda2 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda4_n1 ib_dda4 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 30 nA, as x2, for x4's delay
xdda4_n2 ib_dda4 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda4_n3 ib_dda4 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda4_n4 ib_dda4 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda4_n5 ib_dda4 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda4_n6 ib_dda4 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda3_n1 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 45 nA, x3 carries the output load and sets the noise
xdda3_n2 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda3_n3 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda3_n4 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda3_n5 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda3_n6 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda3_n7 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda3_n8 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit
xdda3_n9 ib_dda3 nref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; unit

* TA reference diode, eight units of 5 nA
xtaref_n1_top ntaref ntaref taref_mid1 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; upper device, W/L 8 times the lower one
xtaref_n1_bot taref_mid1 ntaref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit, L=16 for matching
xtaref_n2_top ntaref ntaref taref_mid2 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; upper device
xtaref_n2_bot taref_mid2 ntaref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit
xtaref_n3_top ntaref ntaref taref_mid3 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; upper device
xtaref_n3_bot taref_mid3 ntaref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit
xtaref_n4_top ntaref ntaref taref_mid4 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; upper device
xtaref_n4_bot taref_mid4 ntaref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit
xtaref_n5_top ntaref ntaref taref_mid5 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; upper device
xtaref_n5_bot taref_mid5 ntaref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit
xtaref_n6_top ntaref ntaref taref_mid6 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; upper device
xtaref_n6_bot taref_mid6 ntaref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit
xtaref_n7_top ntaref ntaref taref_mid7 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; upper device
xtaref_n7_bot taref_mid7 ntaref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit
xtaref_n8_top ntaref ntaref taref_mid8 vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58   ; upper device
xtaref_n8_bot taref_mid8 ntaref vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 5 nA unit

* core TA sinks; TA1 and TA2 must match because g1/g2 sets Q_core
xta1_top ib_ta1 ntaref ta1_mid vss sky130_fd_pr__nfet_01v8_lvt w=178.8 l=2 ad=51.852 as=51.852 pd=358.18 ps=358.18   ; upper device, 9.7 units by width
xta1_bot ta1_mid ntaref vss vss sky130_fd_pr__nfet_01v8_lvt w=89.4 l=16 ad=25.926 as=25.926 pd=179.38 ps=179.38   ; 49 nA, 9.7 units, sets the centre through the shunt split
xta2_top ib_ta2 ntaref ta2_mid vss sky130_fd_pr__nfet_01v8_lvt w=178.8 l=2 ad=51.852 as=51.852 pd=358.18 ps=358.18   ; upper device, the same as xta1_top
xta2_bot ta2_mid ntaref vss vss sky130_fd_pr__nfet_01v8_lvt w=89.4 l=16 ad=25.926 as=25.926 pd=179.38 ps=179.38   ; 49 nA, the same as xta1_bot

* The core TA's g per unit of current rises about 11% from 0 to 70 C with the body factor of its
* bulk-driven pair. Each sink is shared between the ddta's TA reference and a shunt pfet whose
* well is forward-biased by a PTAT voltage, so the shunt's share grows with the same body factor
* and the TA gets about 5% more than PTAT at 0 C and 6 to 10% less at 70 C. The shunt and the
* reference are two diodes on one node, so they split the sink in a fixed ratio and each takes its
* mismatch into ib_ta in proportion. A shunt made of two devices in series lost its body factor in
* the lower device and let the core g rise 8% at ff_hot, so it stays one device.
xshunt1 ib_ta1 ib_ta1 vdd vshunt sky130_fd_pr__pfet_01v8_lvt w=112 l=8 ad=32.48 as=32.48 pd=224.58 ps=224.58   ; takes 44 of the 49 nA; L=8 as in the ddta's TA reference
xshunt2 ib_ta2 ib_ta2 vdd vshunt sky130_fd_pr__pfet_01v8_lvt w=112 l=8 ad=32.48 as=32.48 pd=224.58 ps=224.58   ; the same as xshunt1

* Shunt well bias, vshunt = vdd - n Ut ln(ratio), about 0.17 V at 27 C. The follower runs at a
* density about 90 times below the well diode's; its own well sits on its source. The forward
* junction current of the shunt wells (tens of pA at 70 C) adds to its 1.7 nA, and the compensation
* at 70 C counts on that share, so a follower at twice the current left ib_ta 2% low at ff_hot.
* An error in vshunt moves both core TAs together, so the diode, its sinks and the follower's
* sources are repeated units. The sinks and sources stay narrow single devices, because wider
* or stacked ones change the currents' drift over the corners and with it the compensation.
xwell_sink_1 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA, one sink for each diode unit
xwell_sink_2 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_3 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_4 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_5 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_6 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_7 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_8 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_9 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_10 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_11 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_12 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_13 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_14 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_15 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_sink_16 well_gate nref vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.7 nA unit
xwell_diode_1 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA at 0.35 nA per square, weak inversion; 16 units for 512 um2 at the follower's L
xwell_diode_2 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_3 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_4 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_5 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_6 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_7 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_8 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_9 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_10 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_11 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_12 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_13 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_14 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_15 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_diode_16 well_gate well_gate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.7 nA unit
xwell_source_1 vshunt ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.8 nA, one for each follower unit
xwell_source_2 vshunt ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.6 l=16 ad=0.464 as=0.464 pd=3.78 ps=3.78   ; 0.8 nA unit
xwell_follower_1 vss well_gate vshunt vshunt sky130_fd_pr__pfet_01v8_lvt w=800 l=4 ad=232 as=232 pd=1600.58 ps=1600.58   ; 0.8 nA; W/L 400 in all, split at the model's 1 mm width limit; L=4 against DIBL
xwell_follower_2 vss well_gate vshunt vshunt sky130_fd_pr__pfet_01v8_lvt w=800 l=4 ad=232 as=232 pd=1600.58 ps=1600.58   ; 0.8 nA unit

.ends bias
