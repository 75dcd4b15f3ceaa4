* amplitude: oscillator amplitude loop on TA4's current and v1's DC servo on TA4's reference
.subckt amplitude out_q v1 osc osc_b vcm vref4 ictl_q ibias vdd vss

* Every current here is a copy of ibias taken with osc high, so the block draws nothing in filter
* mode. Each switch that stays in a path in filter mode sits between mid-rail nodes, where its gate
* at the far rail holds it 0.3 V beyond off, because a plain lvt switch at VGS = 0 leaks 0.2 nA
* at ff, 70 C, which would move TA4's current in filter mode.

* detector bias, 1.4 nA
xcopy_det det_src ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.2 l=16 ad=0.928 as=0.928 pd=6.98 ps=6.98   ; 1.4 nA, a tenth of a bias unit (32/16 self-cascode at 10 nA) by W/L
xcopy_det_on vb osc_b det_src vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch; 0.6 V of gate drive in oscillator mode
xvb_off vb osc_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; holds vb at vss in filter mode; standard nfet, so it does not leak in oscillator mode

* detector reference diode, 7 units
xdet_ref_1 vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; 0.2 nA unit, deep in weak inversion; 32 um2 for about 1.5 mV of mismatch against xdet
xdet_ref_2 vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdet_ref_3 vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdet_ref_4 vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdet_ref_5 vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdet_ref_6 vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdet_ref_7 vb vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit

* out_q coupled onto the detector gate
xin_q_n out_q osc q_cpl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; on-resistance against 3.6 pF well above 10 kHz at ss, 0 C
xin_q_p out_q osc_b q_cpl vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; pfet half of the gate
xc_cpl_1 q_cpl vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF; two units, so the detector gate takes 97% of out_q
xc_cpl_2 q_cpl vg sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF

* The detector gate takes its DC from vb through two back-to-back diodes, whose odd I(V) does not
* rectify the swing. They are tens of GOhm and far slower than start-up, so xreset ties vg to vb
* for the first few ms after the mode edge.
xbias_up vb vb vg vg sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; pseudo-resistor half, own well on vg
xbias_down vg vg vb vb sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; mirror image of xbias_up, own well on vb
xreset vg reset vb vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; tens of MOhm when on, so vg reaches vb well within the reset

* reset timer: 0.13 nA into 1.8 pF passes the inverter's threshold about 2.3 ms after the edge at tt
xcopy_timer timer_src ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; 0.13 nA
xcopy_timer_on timer osc_b timer_src vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch
xtimer_off timer osc_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; empties the timer in filter mode
xc_timer timer vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xreset_p reset timer vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; inverter; small, since the timer ramps through it slowly
xreset_n reset timer vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; inverter
xreset_b_p reset_b reset vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; complement for xresetp
xreset_b_n reset_b reset vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; complement for xresetp

* detector
xdet vavg vg vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit of xdet_ref, 0.2 nA times I0(peak / n Ut) on average

* negative-peak detector bias
xdetp_bias_1 vbp vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit of xdet_ref; eight, so that vbp and its coupling capacitors settle within the reset
xdetp_bias_2 vbp vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdetp_bias_3 vbp vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdetp_bias_4 vbp vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdetp_bias_5 vbp vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdetp_bias_6 vbp vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdetp_bias_7 vbp vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdetp_bias_8 vbp vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xdetp_ref_1 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; pfet unit at 0.2 nA; W/L 1/8 keeps it in weak inversion at ff, 70 C, where a wider unit conducts at VSG = 0
xdetp_ref_2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xdetp_ref_3 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xdetp_ref_4 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xdetp_ref_5 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xdetp_ref_6 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xdetp_ref_7 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xdetp_ref_8 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit

* out_q coupled onto the negative-peak detector gate
xc_cplp_1 q_cpl vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF; as xc_cpl
xc_cplp_2 q_cpl vgp sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xbiasp_up vbp vbp vgp vgp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xbias_up
xbiasp_down vgp vgp vbp vbp sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; as xbias_down
xresetp_n vgp reset vbp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; reset at ss, 0 C, where vbp sits 0.15 V up
xresetp_p vgp reset_b vbp vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; reset at ff, 70 C; W/L 1/48, because a 1/1 device leaked enough there when off to pull vgp 38 mV from vbp

* The negative-peak detector adds its current to xdet's through one fast mirror. Detecting both
* peaks moves the ripple on vavg from f to 2f, where it no longer beats with vo at TA4 into
* second harmonic at out_q.
xdetp vdetp vgp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit of xdetp_ref, 0.2 nA at rest
xdetp_diode vdetp vdetp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit of xdet_ref; its pole lies near 5 kHz, well above 2f
xdetp_copy vavg vdetp vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58   ; 3/2 into the average, which balances the two peaks' ripple at f on vavg to within 4 mV at tt, ss, 0 C and ff, 70 C

* average of the detector current, 7 units
xavg_off vavg osc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; holds the mirror off in filter mode; standard pfet, no leakage when off
xavg_1 vavg vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; W/L 1/8: small enough to stay in weak inversion at ff, 70 C (25 pA at VSG = 0), large enough to leave xdet 0.15 V at ss, 0 C
xavg_2 vavg vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xavg_3 vavg vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xavg_4 vavg vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xavg_5 vavg vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xavg_6 vavg vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xavg_7 vavg vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xc_avg_1 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF; twelve units put the averaging pole a few hundred Hz down, below 2f at every setting
xc_avg_2 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_avg_3 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_avg_4 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_avg_5 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_avg_6 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_avg_7 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_avg_8 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_avg_9 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_avg_10 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_avg_11 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_avg_12 vavg vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF

* proportional injection into ictl_q, 5 units (5/7 of the average)
xinj_1 inj vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit of xavg
xinj_2 inj vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xinj_3 inj vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xinj_4 inj vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xinj_5 inj vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xinj_on_n inj osc ictl_q vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; switch for ictl_q down to 0.15 V at ss, 0 C; off by ictl_q's own level in filter mode
xinj_on_p ictl_q osc_b inj vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; switch for ictl_q up to 0.55 V at ff, 70 C, where inj rises near vdd; W/L 1/48, because a 2/1 device leaked 0.5 to 1.8 nA there in filter mode
xinj_hold inj osc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; holds inj at vdd in filter mode, where it would float; standard pfet, off in oscillator mode

* Integral path. xint integrates a seventh of the average against a fixed share of vb and adds
* its output to the injection through vi, so the average, and with it the amplitude, ends at the
* share's level whatever the SoC's margin on ictl_q and TA4's gain at the corner. The proportional
* path alone left v1 at 78 to 129 mV over the corners. xclamp holds xint no lower than the level
* at which xint_out carries an eighth of the clamp current, because a bare integrator wound down to
* vss during start-up and came back 20 ms late.
xint_copy xint vavg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit of xavg, a seventh of the average
xint_ref xint vb vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=8 ad=1.218 as=1.218 pd=9.28 ps=9.28   ; 1.05 units of xdet_ref; sets v1 near 100 mV at 27 C (1.3 units gave 122 mV at tt and 124 mV on ss_cold_r_low_c_high, 1.1 units 110 and 121 mV, osc_wave)
xint_off xint osc_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; empties the integrator in filter mode
xc_int_1 xint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF; ten units keep the integral path slower than the proportional one, so the loop stays damped
xc_int_2 xint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_int_3 xint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_int_4 xint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_int_5 xint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_int_6 xint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_int_7 xint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_int_8 xint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_int_9 xint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_int_10 xint vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xint_out vi xint vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; integral current, an eighth of xclamp_low's at the clamp
xint_diode vi vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit of xavg
xint_inj_1 inj vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; three units into the injection
xint_inj_2 inj vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit
xint_inj_3 inj vi vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; unit

* integrator clamp: a follower whose gate sits one follower VGS above xint_out's gate at 0.23 nA
xcopy_clamp clamp_src ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; 0.23 nA
xcopy_clamp_on clamp_top osc_b clamp_src vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch
xclamp_high clamp_top clamp_top clamp_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; replica of xclamp
xclamp_low clamp_mid clamp_mid vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; eight times xint_out
xclamp vdd clamp_top xint vss sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; sources into xint only when it falls below the clamp

* Sink from ictl_q, 6 units of xdet_ref; three of them offset the integral path, so that it can act
* both ways. The switch sits under the units and is a standard nfet: a switch on ictl_q itself leaked
* several nA at ff, 70 C in filter mode, where ictl_q sits 0.54 V up, and took Q from 2.00 to 1.60.
xsink_on sink_low osc vss vss sky130_fd_pr__nfet_01v8 w=50 l=0.5 ad=14.5 as=14.5 pd=100.58 ps=100.58   ; W/L 100 at the full supply of gate drive drops under 1 mV at 1.5 nA at ss, 0 C; off at VGS = 0 in filter mode
xsink_hold sink_low osc vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; holds the units' sources at vdd in filter mode, which leaves them reverse-biased; a floating node there stopped the operating point converging at ss, 0 C
xsink_1 ictl_q vb sink_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit of xdet_ref
xsink_2 ictl_q vb sink_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xsink_3 ictl_q vb sink_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xsink_4 ictl_q vb sink_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xsink_5 ictl_q vb sink_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit
xsink_6 ictl_q vb sink_low vss sky130_fd_pr__nfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; unit

* servo tail
xcopy_servo servo_tail ibias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; 0.23 nA; TA4's bulk junctions on vref4 take 33 pA at ff, 70 C, which costs about 20 mV of error there
xcopy_servo_on servo_src osc_b servo_tail vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; switch

* v1 into the servo
xin_v1_n v1 osc v1_servo vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; the servo input is a gate, so any on-resistance will do
xin_v1_p v1 osc_b v1_servo vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; pfet half of the gate

* Servo pair, gate-driven, each well on the tail. Both drains fold onto nfet diodes, because at
* ff, 70 C the pair's sources sit only 0.25 V up and a plain mirror load left vref4 no room.
xservo_in servo_a v1_servo servo_src servo_src sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.12 nA; W/L 2 leaves the pair 0.1 V at ff, 70 C and the tail 36 mV at ss, 0 C; 32 um2 for offset
xservo_ref servo_d vcm servo_src servo_src sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matched to xservo_in
xservo_a servo_a servo_a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; 0.12 nA; 64 um2 for offset
xservo_diode servo_d servo_d vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; matched to xservo_a

* servo output, I(xservo_in) - I(xservo_ref) into vref4
xservo_sink vref4 servo_d vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; copy of xservo_diode
xservo_fold servo_p servo_a vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; copy of xservo_a
xservo_p_diode servo_p servo_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; L=16 holds its copy's leakage into vcm in filter mode to pA
xservo_p_out vref4 servo_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; matched to xservo_p_diode

* servo integrator, 18 pF
xc_servo_1 vref4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF; ten units keep the servo's unity gain near 20 Hz, far below the oscillation
xc_servo_2 vref4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_servo_3 vref4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_servo_4 vref4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_servo_5 vref4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_servo_6 vref4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_servo_7 vref4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_servo_8 vref4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_servo_9 vref4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF
xc_servo_10 vref4 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30   ; 1.8 pF

* vref4 rests on vcm in filter mode, so the servo starts from zero at the edge
xpreset_n vref4 osc_b vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; small, so its leakage in oscillator mode stays at pA against the servo's 0.23 nA
xpreset_p vref4 osc vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42   ; pfet half of the gate

.ends amplitude
