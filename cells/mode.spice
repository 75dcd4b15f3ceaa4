* mode: filter or oscillator, set by osc (vdd selects the oscillator)
.subckt mode osc oscb fb4 vcm vref4 ta_in4 ta_ref4 in in2 fb2 out_q c2_osc vdd vss

* Every switch but the parking divider's sits at mid-rail with 0.3 V of gate drive. A pfet there
* would help the lvt nfet at ss, 0 C, but it leaks 24 nS at ff, 70 C and 88 nS at fs, 70 C from
* fb4 into the TA input that is held at vcm, and vcm's 1 Mohm would pass that on as a few percent
* of vo. So every switch on TA4 and on x2's input is an nfet alone, bulk on vss, and only out_q,
* which carries no reference, has a pfet beside its nfet.

* osc complement, also the amplitude block's switch drive
xinv_p oscb osc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; about 4 pF of switch gates, with no timing to meet; L=1 for its off current at ff, 70 C
xinv_n oscb osc vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as xinv_p

* TA4 signal input: fb4 to ta_in4 in filter mode, to ta_ref4 in oscillator mode. An lvt nfet's
* resistance at mid-rail goes as 1/W whatever its L, and its junctions grow with W, so beyond 400 um
* the delay into TA4's input stops falling (1.2 us at ss, 0 C, 0.02 us at ff, 70 C).
xfb4_in ta_in4 oscb fb4 vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6   ; 1.4 Mohm at ss, 0 C, 0.14 Mohm at tt
xfb4_ref ta_ref4 osc fb4 vss sky130_fd_pr__nfet_01v8_lvt w=400 l=0.5 ad=116 as=116 pd=800.6 ps=800.6   ; as xfb4_in

* TA4 reference: vcm to ta_ref4 in filter mode, vref4 to ta_in4 in oscillator mode. Open, they
* keep the signal on the TA inputs out of vcm and vref4.
xvcm_ref ta_ref4 oscb vcm vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6   ; 0.3 Mohm at tt, below vcm's own 1 Mohm, so that signal the TA couples into its reference well stays as small as before
xvref4_in ta_in4 osc vref4 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6   ; as xvcm_ref

* x2's in input: the pin in filter mode, the parking node in oscillator mode
xin_pin in2 oscb in vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6   ; 2.6 Mohm with 1 pF of x2's input is a pole at 60 kHz at ss, 0 C; 0.3 Mohm at tt, 70 nV/rtHz
xin_park in2 osc park vss sky130_fd_pr__nfet_01v8_lvt w=50 l=0.5 ad=14.5 as=14.5 pd=100.6 ps=100.6   ; holds a DC level only

* The parked input must not sit on vcm: its 1 pF carries x2's bulk signal, and through vcm's
* 1 Mohm that would reach TA1, TA2 and x1 and pull the frequency. It sits on a divider of its own
* instead, the vcm cell's units, switched off in filter mode. There the signal only reaches x2's
* plus input, a small damping term that the amplitude loop takes up.
xpark_on_p park_top oscb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58   ; full gate drive, but a slow pfet at 0 C needs W/L 80 to keep park within 2 mV of mid-rail
xr_park_top1 park_top park_mid_top vss sky130_fd_pr__res_xhigh_po_0p35 l=136   ; 1 Mohm unit as in the vcm cell; 150 nA in all, oscillator mode only
xr_park_top2 park_mid_top park vss sky130_fd_pr__res_xhigh_po_0p35 l=136   ; 1 Mohm unit
xr_park_bot1 park park_mid_bot vss sky130_fd_pr__res_xhigh_po_0p35 l=136   ; 1 Mohm unit
xr_park_bot2 park_mid_bot park_bot vss sky130_fd_pr__res_xhigh_po_0p35 l=136   ; 1 Mohm unit
xpark_on_n park_bot osc vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; full gate drive; a small share of the 2 Mohm below park at every corner

* out_q: x2's follower output in oscillator mode, open in filter mode so that the pin's 2 pF
* stays off x2; 0.3 Mohm into 2 pF is 0.3 degrees at 1.6 kHz at ss, 0 C
xout_q_n out_q osc fb2 vss sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=400.6 ps=400.6   ; 2.6 Mohm at ss, 0 C
xout_q_p out_q oscb fb2 fb2 sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 ad=24.4 as=24.4 pd=168.6 ps=168.6   ; 0.25 Mohm at ss, 0 C; well on fb2, whose junction to the substrate genshade_core carries

* The delays left on the damping path still put the oscillator about 2% below the filter's centre
* at 1 kHz, so the oscillator runs with two of C2's 50 units open, which lifts it by 2%. The switch
* sits on the units' bottom plate at vss, where it has the full gate drive.
xc2_unit c2_osc oscb vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58   ; tens of kOhm with 3.6 pF, a pole far above 1 MHz

* wire loads, estimates
cw_osc osc vss 20f
cw_oscb oscb vss 30f
cw_ta_in4 ta_in4 vss 20f
cw_ta_ref4 ta_ref4 vss 20f
cw_in2 in2 vss 20f
cw_park park vss 10f
cw_out_q out_q vss 20f

.ends mode
