Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

TA output resistance makes the integrators lossy
------------------------------------------------
The first whole-filter run at tt gave 22.4 dB for the tone rejection against the 24 dB row, with the 100 Hz side the worse one. The TA's simple mirrors gave an output resistance of 35 to 60 MOhm, so g Ro was about 10. The loss of TA1 puts a zero at go1/(2 pi C1), near 190 Hz, into the numerator of the band-pass, which lifts its low side, and it damps Q as well. The filter's equations need g Ro of 100 or more, which no plain device of the kit reaches at 5 to 20 nA. Every TA mirror device is now a self-cascode unit, and a cross-coupled pair with a feedback ratio of 1/3 (partial positive feedback, as in the source paper's TA) doubles g per unit of output current. g Ro is now 95 to 110 at vcm, and the rejection at tt is 26.1 dB.

Pseudo-resistors rectify at ff_hot
----------------------------------
At ff_hot the whole filter gave no band-pass (1.8 dB of tone rejection), and the x1 follower alone gave 10% THD at 100 mV. Each pseudo-resistor was two lvt devices with both wells on the bulk node, so its current was not an odd function of the voltage across it. In x1 the two minus inputs swing in opposite directions, and the even part of the current rectified into the bulk. At 70 C the 0.5 um devices also fell to about 6 MOhm. Each device now has its well on its own source side, which makes the pair odd, and the devices are 20 um long. The x1 follower's THD at 100 mV fell to 0.08% at ff_hot, and the filter works there.

Followers too slow for the loop delay
-------------------------------------
With one Miller capacitor sized for x3 (2.6 pF load, twice the feedback factor), x1 and x2 reached only 23 kHz of unity gain, about 7 us of delay each in the integrator loop. The Q drift over the tuning range was 14.5%. The class-A stage now carries 23 units (345 nA) with a gain device of L = 0.5 um, Cc is 0.2 pF with a 1.2 MOhm nulling resistor, and the tail has 9 units. x1 and x2 reach 85 to 89 kHz at tt and x3 keeps 53 deg, and the Q drift fell to 6.6%.

Loop delay lifts Q with the centre
----------------------------------
With the faster followers and the revised TA, the Q along the tuning law still rose from 2.01 at 0.8 kHz to 2.38 at 1.6 kHz (12.6% against the 10% row). The loop x3, R_S1, x1, TA1, x2, TA2 holds about 15 us of delay: R_S1 into the 1.1 pF of va1 (4.4 us), the two TA poles near 70 kHz (4.6 us), and the x1 and x2 followers (3.8 us). Each microsecond lowers 1/Q by w0 times it. A 0.9 MOhm res_xhigh_po in series with C1 gives the first integrator a zero at 1/(R C1), and its 15 us of lead cancels the delay at every setting, because both terms scale with w0. The drift is now 0.5%.

Tuning range short of 1.6 kHz
-----------------------------
With R_S1 at 2 MOhm, 1.6 kHz needs A1 = 4, so TA3 would need 2 uS, and its g peaks at 1.9 uS near 100 nA. The sweep stopped at 1.23 kHz. R_S1 is now 4 MOhm, so 1.6 kHz needs 1.0 uS (36 nA), and the sweep reaches 1.74 kHz.

Bias copies drift with VDS at the corners
-----------------------------------------
At ss_cold the core TA currents came out 5 to 10% low and at ff_hot 5 to 9% high. The bias mirrors are in weak inversion with outputs that sit 0.15 to 0.3 V from their diode voltages, and DIBL moved the copies. The pfet units are now 16/8 and the nfet units 8/16, which brought the error to about 3%. The centre at ss_cold rose from 705 to 730 Hz with this alone.

The simulator's gmin loaded the bulks
-------------------------------------
The filter benches ran with ngspice's default gmin, 1 pS across every junction, while the pseudo-resistors that set each bulk reach 100 GOhm and more (10 pS) at ss_cold. Only the bulk operating-point run set gmin lower. Reading the op point at ss_cold showed x1's two bulks 17 mV apart in their DC errors (60 and 43 mV), which gave the DDA about 40 mV of systematic output offset and put out 22 mV from VDD/2 with no mismatch. Every bench now takes gmin = 1 fS from the fixture. After the change out sits 6.7 mV from VDD/2 at ss_cold, the offset at tt fell from 37.7 to 30.8 mV at 3 sigma, start-up at ss_cold fell from 500 ms to 5.3 ms, and start-up at tt rose from 187 to 225 ms. The THD with the input 50 mV low rose to 2.00% at ss_cold with low resistors and high capacitors, which misses its row.

Bias copies lost their share at ss_cold
---------------------------------------
At ss_cold the core TA currents came out 6.7% low: the plain nfet copy of ibias sat at 0.116 V of VDS against 0.337 V on its diode. Every pfet on the ibias line and every core TA reference is now a self-cascode unit, so each copy sits at its diode's drain voltage, and the copy error fell from -7.1 / +6.6% to about 1%.

Core TA g drifts with temperature
---------------------------------
With the copies mended, the core TA's g per unit of PTAT current still rose about 11% from 0 to 70 C, from the body factor of its bulk-driven pair (process moves it under 1%). Each core TA sink is now shared with a shunt pfet whose well sits a PTAT voltage below vdd, so the shunt's share grows with the same body factor. Three levels for that well were tried before the one that stands. A self-cascode mid node and a low-density follower on the ibias line both gave sub-PTAT levels (149 to 168 mV and 197 to 223 mV from 0 to 70 C) and corrected process only. A common-gate stack at 0.1 nA was pulled down at 70 C by the shunt wells' forward junction current. The level now comes from a VGS difference in weak inversion at 1 nA, with L = 4 against DIBL (L = 2 over-corrected by 16% at ff, 70 C). The core g now moves -3.3 / +1.7% over the corners.

1.6 kHz out of reach at ss_cold
-------------------------------
TA3's g stalled near 0.5 uS at ss_cold because its flip device went into triode and the ictl_f pin fell below the 50 mV its sink needs. The pfet mirror units' lower devices are now 8/4, the TA reference is W/L 4, and R_S1 is 10 MOhm, so 1.6 kHz needs about 23 nA at ss_cold with the pin about 0.1 V above vss. R_S1 at 14 MOhm was tried and dropped: the Q drift at tt rose to 4.3% and the tuning trim diverged at ss_cold.

The filter latched at fs
------------------------
At fs, 27 C the filter sat with vo near vdd. x1's class-A device (L = 0.5) needed 27 mV more gate drive than its mirror load (L = 1) gave, and the pair had only 20 to 30 mV of VSD left. The load and the class-A device are now at one length with their W/L doubled, and the pair gates sit on a lift node (about 60 mV at tt, 20 mV at ss_cold, 170 mV at fs) that raises the pair's sources where the nfets are fast. Weaker pairs were tried first: 8.5/14 left fc at 843 Hz at fs, and 4.25/14 reached 906 Hz but raised the noise to 250 uVrms.

The bulks did not follow their inputs
-------------------------------------
With each pseudo-resistor at VGS = 0 its resistance spread over four decades of corners, from 20 TOhm at ss_cold (where the pair's forward source junction lifted every bulk by 52 to 71 mV) to about 0.5 GOhm at ff_hot (where x2 followed at 0.82 at 100 Hz). Each pseudo-resistor gate now takes a copy of its own source side shifted down by a replica diode at about 0.2 pA, which holds R near UT / (2 I), tens of GOhm. The bulk error is now under 4 mV at every corner of the configuration. A replica current of 1.5 pA was tried twice: with 0.84/20 devices it cut the bulk errors to 2.5 mV but let x2 lose its 100 Hz gain, and with 0.42/20 devices on the merged circuit it gave 27 mV of bulk error at ss_cold with the input shifted and 19 mV at sf, 70 C. At sf and ss, 70 C, 0.57 V the pair's source junctions are forward-biased by 130 to 160 mV and carry 3 to 5 pA each, more than the replica current, so the bulks still sit 43 to 47 mV high there.

The stronger pair cost x3 its margin
------------------------------------
After the fs fix, x3 fell to 50.4 deg at ss, 0 C, 0.57 V with resistors and capacitors low. Cc is now 0.3 pF and the nulling resistor 1.6 MOhm, which gives 60.9 deg there.

Loop delay after the follower changes
-------------------------------------
With the new DDA and the 10 MOhm R_S1, the Q along the tuning law rose from 2.08 at 0.8 kHz to 2.17 at 1.6 kHz (4.4%). The series resistor on C1 went from 1.37 to 1.63 MOhm (26 us of lead), and the drift fell to 0.14%.

The centre balance after the follower fix
-----------------------------------------
Once the followers held their gain at ff_hot, the centre there rose by about 5%, and the passive crossings spread from 820 to 1225 Hz. The resistors move the centre through sqrt(1 + A1), so a smaller A1 at the nominal setting makes them count for less. The core TA sinks went up 12% (f_core 767 Hz at tt, A1 0.63), which brought the spread to 811 to 1190 Hz.

Layout
------
The first LVS found xsource_a's gate and well floating, because via boxes centred off the grid were rounded to 0.255 um and lost their cut. Every via pad is now centred on the grid. The first DRC run found vdd wells 0.67 um apart (wells of one net now overlap), top-plate via3 1.0 um from a MIM bottom plate (moved to 2.0 um), and stubs of one net too close (bridged). A first layout fault, the pair's wells merged by closing their gap, moved the placement so that two stubs collided and the build stopped before LVS; it was replaced by the well-tap slip. The TA mirror's 8 um devices were first drawn as two 4 um fingers, which falls in another model bin and moved the extracted filter's centre by 2.5%; they are now single 8 um fingers.

The model's first integration rule
----------------------------------
Holding every state at its value from the start of the step put a whole step of delay on each node without capacitance, about six steps around the loop, which by estimate lifts Q by 0.75% at 1 kHz. The states are now stepped in signal-flow order, each from the newest values of the others, and v1 and the C1 node are stepped together exactly, because two separate steps charge C1 at the series resistor's rate when that resistor is small. Coarser steps were tried in Verilator against the self-check's 0.25%: 200 ns gave 0.36%, 500 ns 0.83% and 1 us 1.41%, so the step stays at 100 ns.

The model was slow in Icarus
----------------------------
An AC testbench that called $sin on every step for 18 tones took about 466 us a step (87 s for the coarse sweep). The tones are now phasor recurrences, and the drive and the DFT are taken every 8th step with vin interpolated between, about 25 us a step. A DFT window one sample short read 0.06% off the peak until it was fixed. Icarus read "\r" in a string literal as a plain r, which turned r_lead into _lead, so whitespace is now tested by character code.

The model bench's TA sweep
--------------------------
A DC sweep of the TA input fell back to gmin stepping at every point and took 9.5 minutes at tt. It is now a slow ramp up and back down, averaged, about 10 s, because a one-way ramp read 53 pA off the DC curve from charging about 0.5 pF on the input side. x1's divider gain read at 100 Hz came out as 1.33, because x1's plus inputs carry no signal and ym1 + w is nearly zero, so it is read at 1 kHz (0.886, against 0.884 to 0.888 for x2 to x4).

x3's follower gain above 1 at ss_cold
-------------------------------------
At ss_cold and ss_cold_r_low_c_high x3 follows vo with a gain of 1.0069 at 100 Hz in its filter connection (1.0089 at 1 kHz in the filter), though its loop gain of about 340 alone would give 0.9971. The model's first DDA, one gain on the difference of two equal dividers, can only give L / (1 + L), so the model bench derived no x3 there and model_fc was not measured at those two corners. Removing R_S1 from x3's output, an ideal vcm and x3 driven alone all read 1.0066, so the cause lies inside the DDA. A split copy of each DDA (ym2 on w, the other three inputs driven apart) shows x3's plus side 0.8% stronger than its minus side there. The model now carries each DDA's side balance, and model_fc reads 0.09% and 0.05% at the two corners.

The model's Q was 12% low
-------------------------
The first model gave Q 1.74 against 1.99 on transistors at tt, with the centre 0.85% low. Each TA's transconductance has an imaginary part of about -3.5 nA per volt at 1 kHz (0.56 pF, independent of bias), a lag of 1.1 degrees for TA1 and TA2 and 3.8 degrees for TA3, which the static curve left out. The model now subtracts that capacitance times the rate of the TA's input, and reads 974.5 Hz and Q 1.93 at tt. Q stays 2.4 to 3.6% under the transistors' at every corner, and the cause has not been traced. The DDA inputs' conductance (0.08 to 0.3 nS at 1 kHz), which the model leaves out, moves Q by -0.4% in a linear solve, the wrong way.

The centre's spread did not come from the shunt split
-----------------------------------------------------
The review of the first whole circuits put the centre's 4.6% spread (sigma/mean over the 30 seeds at tt) on the core TA bias, reading each TA's 4.8 nA as the difference of a 49 nA sink and a 44 nA shunt. The shunt and the ddta's TA reference are two diodes on one node, though, so they divide the sink in a fixed ratio and each passes its mismatch on in proportion. ``make mismatch-split`` (mismatch in one group of devices at a time, schematic) gave the sink 0.27% of the centre and the shunt devices 0.48%, while the TA's nfet mirror units gave 3.9% and the bias chain and the shunt's well bias 2.6% together, both common to TA1 and TA2. The bias fix went to the common chain and the well bias, and the shunt split stays.

Larger bias devices moved the temperature compensation
------------------------------------------------------
The first larger well bias made the well diode, its sink and the follower's source stacks of four devices in series, each with the W/L of the old single device. vshunt rose from 173 to 194 mV at tt and by less at ff_hot, and the core TA current fell to 3.6 nA, because a stack's current and voltage do not follow a single device's over the corners. A shunt of two devices in series left its lower device without most of its body factor and let the core g rise 8% at ff_hot. With a wider single sink and a stacked source the currents still drifted differently, and the centre read 799.5 Hz at ss_cold_r_low_c_high (extracted). A follower at twice the current left the core TA current 2% low at ff_hot, because the shunt wells' junction current at 70 C, which adds to the follower's, then counts for half as much. The shunt is one device again, and the well diode, its sinks and the follower's sources are repeated copies of the old single devices, which keeps vshunt within 2 mV of the old figures at tt, ss_cold and ff_hot.

Larger TA mirror units slowed the TA
------------------------------------
The TA's nfet mirror units (an 8/1 device over a 2/2 device) set most of the spread, so we tried larger lower devices at the same W/L on the schematic at tt. At 4/4 the TA's g fell from 185 to 151 nS and its bandwidth from 60 to 42 kHz, and at 8/8 with pfet units of 12/6 the filter's centre fell from 988 to 680 Hz and Q rose from 1.94 to 2.37. The units run in weak inversion, where the area that halves their mismatch doubles the capacitance of the mirror nodes, so the sizes were left as they are (see the design review, mismatch of the centre and Q).

The first bleed took too little from the tails
----------------------------------------------
The shadow TAs' bleed block (cells/bleed.spice) was first sized from a sweep that scaled the width of one bleed device per tail against a 4/4 diode, where 6.2 times a 32/8 replica balanced A1 at zero. Built as six 4/4 units a tail on a 33/8 replica, it left A1 at 0.115 and 0.121 and A2 at 0.065 and 0.068 at fs, 70 C (0.57 and 0.63 V) and A1 at 0.035 at ff_hot_r_high_c_low, with both control pins at 1 fA (sim/f_core.sp on the schematic). A 25 um nfet does not scale from the 4 um unit in the kit's binned model, and the replica's width is not worth the same as a copy, because xrev's current is drawn through xref as well and lifts its VSG, which shrinks the reverse part to be taken. Swept again in whole units, six copies of 36/8 still left 0.073 at fs, 70 C, eight copies of 26/8 went to -0.043, and seven copies of 30/8 hold A1 and A2 within 0.012 at every point of ``make crossings`` and of the configuration's corners.

A bleed inside the ddta starved the core TAs
--------------------------------------------
The first cure for the shadow TAs' off current put the bleed devices inside the ddta, so every one of the four TAs carried them. The core TAs run at 4.8 nA, where the bleed's share at fs, 70 C is large, and with seven copies of a 28/8 replica the centre fell to 430 Hz there with f_core at 375 Hz (schematic). A replica of 32/8 with four copies a tail left A1 at 0.54 with both pins off at fs, 70 C and 0.19 at ff, 70 C, because xrev's current is drawn through xref and the kit's lvt pfet has less body effect than its subthreshold slope, so the ideal count is near eight copies, not four. The bleed is now a block of its own (cells/bleed.spice) on the two shadow TAs only, and the ddta brings out the tails' source nodes.

Nine units of C1 left the core too fast for the trim
----------------------------------------------------
With the bleed in place the shadow gains read within 0.012 of zero with both pins off, but the core itself sat at 880 to 915 Hz at ff and fs, 70 C, at 900 Hz on ff_hot_r_high_c_low and at 874 Hz on ss, 0 C with low resistors and capacitors (sim/f_core.sp on the schematic), above the 840 Hz that 3 sigma of the centre's mismatch (4.33%) and 3% leave below 1 kHz. C1 and C2 went from 9 and 45 units to 10 and 50, which keeps their ratio, the series resistor on C1 from 1.63 to 1.47 MOhm, which keeps its 26 us, and the nominal currents from 1.23 and 2.0 nA to 2.17 and 2.6 nA, which keep the centre and Q at the nominal setting. The core now lies at 619 to 825 Hz at every point that ``make crossings`` and ``make fc-factors`` run, and the nominal setting at 826 to 1118 Hz.

The bleed takes too much once the pin carries current
-----------------------------------------------------
The bleed is sized for a pin with no current, where the TA reference runs at VSD near zero. With current on the pin the tails carry less excess than the bleed takes: at 1.08 nA (27 C) on ff, 70 C, 0.63 V with high resistors, A1 reads 0.594 without the bleed, 0.393 with it and 0.469 on tt (sim/shadow_gain.sp, schematic). Trimmed at 27 C, the centre then falls by 3.80% at 70 C on ff_hot_r_high_c_low, where the larger capacitors ask for A1 = 0.51 (-2.93% with nine units of C1 and A1 = 0.24). drift_fc is pending there.

The model bench stopped at x4 once ictl_q rose
----------------------------------------------
After the nominal currents moved to 2.17 and 2.6 nA, the model bench stopped at tt, ss_cold and ss_cold_r_low_c_high, because x4's split copy read a gain from ym1 of -0.99959 + 0.02222j at tt, whose magnitude is above 1 and which a one-pole follower cannot give. TA4 pushes its current back through R_S2 into x4's output, a negative conductance of TA4's g on w4, and at the new current it exceeds the conductance of x4's output stage. With ictl_q near zero the same split copy read -0.99605 + 0.02265j. Each DDA in the model now has a leak, 1 or -1, in place of the fixed 1 on its output, and the bench takes its sign from the split copy. The follower stays stable because its loop gain is far above 1.

The model's Q was low by x2's bulk coupling
-------------------------------------------
The model's Q sat 2.4 to 3.6% under the transistors' at every corner. sim/model_nodes.py compares each block's output on transistors with the model's prediction from the same node voltages, and at ff_hot it found va2 2.2% low at 1 kHz and 8.2% low at 2 kHz, growing as f squared, while every other block agreed within 0.9%. x2's ym1 capacitor sits between va2 and x2's minus bulk, which follows (v1 + in) d / 2 in the filter but stands still in the block bench that measured the capacitor, so the model left out a current of the capacitor times the bulk's rate into va2. It takes about 2.8% off the damping term. The model now adds that current, and the like one from in onto v1 through x2's plus bulk, and at tt its Q reads 2.0467 against 2.0486 on transistors.

The start-up seed decayed before the mode edge
----------------------------------------------
The first start-up runs of the model put the 0.2 mV seed on C2 at time zero and raised osc at 1 ms. In that millisecond the filter damped the seed by exp(-1.6), and the start-up read 64 ms where the growth rate gives 45 ms. The seed is now rung up by a burst on in that the mode edge ends, as the osc_startup bench does on transistors, and the start-up on model_ideal.params reads 44.8 ms against 44.7 ms from the growth rate.

The oscillator runs 3% under the filter's centre
------------------------------------------------
The plan budgets the oscillator within 1% of the filter's centre at the same control currents. On the model bench's parameters of 2026-12-25 the model's linear equations put it 2.65 to 3.55% under the centre at every corner (``python3 -m model.run linear``), and it sustains at A2 = 0.876 to 0.975 rather than at 1. The transistors agree: benches/osc.sp, run through sim/run.sh on the schematic at tt on 2026-12-25 with genshade_core's x4 and x2 inputs switched by ideal controlled sources in place of the mode cell, gave 962.3 Hz against the filter's 993.0 Hz (-3.09%). At tt, setting the va2 node's capacitance, TA4's c_x and x2's bulk coupling to zero in the model halves the gap to -1.65%, so the damping path's delay is about half of it and the rest lies in the followers and the main loop. Row osc_match will not be met until the damping path is made faster or the oscillator is trimmed against its own count with a known offset; the mode cell and its sizing are where this is decided.

The mode edge took most of the seed away on transistors
-------------------------------------------------------
benches/osc_startup.sp, run for 40 ms on the extracted ddta at tt on 2026-12-25 with genshade_core's x4 and x2 inputs switched by ideal controlled sources in place of the mode cell, rang out to 0.204 mV before the edge, but the oscillation after it started from about 0.026 mV and grew at 153 /s at the ictl_q of 5.84 nA that the stage gain gives for A2 = 1.1 (the model, at its own A2 = 1.1, grows at 170 /s). At that rate the start-up to 90% of 38 mV at out would take about 47 ms against the 50 ms row. The model keeps the whole seed across the edge, so the loss comes from the switching itself, most likely the step that TA4's input takes when it moves from fb4 to its mirror about vcm, whose kick adds to the ringing with a phase that the burst does not control. The transistor start-up figure therefore depends on the mode cell's switching, and the model's start-up figures are optimistic by ln(8) / 153 /s, about 14 ms, until the switch is known.


Placing the mode cell and the amplitude block weakened filter mode at the cold corners
-----------------------------------------------------------------------------------------
The oscillator mode was built and placed in genshade_core on a line of its own, merged into this
history without its files (commits 38076e1 for the circuit and dd865a7 for its documents). That
line has:

* the mode cell, with TA4's inputs exchanged, x2's in parked, two of C2's fifty units opened and
  out_q switched to x2's follower;
* the ddta's own TA reference port;
* R_S2 at 2.5 MOhm with twice TA4's current, and x2 and x4 at 30 nA of DDA current;
* the amplitude block, with v1's DC servo on TA4's reference;
* the oscillator's benches and rows;
* the model's open C2 units.

``.ci/run`` on a clean clone of 38076e1 (2026-12-25) met every oscillator row at every corner except
osc_amplitude, where v1's peak read 120.9 mV at ss_cold_r_low_c_high against 120 mV:

* osc_match: -0.15 to -0.92%;
* osc_phase: 90.5 to 91.8 deg;
* v1's peak 91 to 120.9 mV, and its DC error plus peak at most 128 mV;
* osc_thd: at most 1.53%, which misses the 1% stretch at ff_hot and ss_cold_r_low_c_high;
* power_osc: 2.87 uW;
* osc_startup: 13.8 ms on transistors at tt, and osc_startup_model 19 to 48 ms;
* model_osc_frequency: within 0.33%.

The same run found filter mode weaker than on this netlist:

* thd_v1_shifted read 4.25% at ss_cold with in 50 mV above mid-rail, against 0.75% at worst
  before. The nfet switch from the in pin to x2 (200 um) has only 0.24 V of gate drive there, and
  its resistance moves with the signal. Two switches of 800 um gave 1.83% in one run.
* The trim bench's first operating point, with both control currents at zero, settled at
  ss_cold with vo at vss and out at 41 mV, so the trim failed there and on 8 of the 30 seeds at
  ss_cold_r_low_c_high. The right operating point exists: a nodeset at mid-rail finds it. Either
  of the amplitude block's connections to ictl_q, left out, let the solver find it, but not once
  the input switch was widened. Whether a die can settle there has not been decided.
* follower_gain read 0.865 for x2 at 100 Hz at sf_hot_low_supply with in 50 mV off mid-rail
  (0.941 before). The amplitude block and the input switch's width do not change it. Its cause
  has not been found.
* Planted fault ta4_same_both_modes was not counted as caught, because the osc bench stops with no
  resonance instead of giving a figure.
* damping_from_va1, which is caught by trim_q, was not counted either, because trim_q failed
  without it.

The filter on this netlist is therefore the one of commit 79376c9. The oscillator mode waits in
signoff/pending until it is placed without those losses.

make typical failed in a fresh clone once the mismatch rows came
----------------------------------------------------------------
fc_mismatch and q_mismatch judge the fc bench over the 30 seeds, so ``make typical``, which runs the
fc bench at tt, ran the seeds too. Both rows are pending, and a missed row makes signoff sim exit
1, so the README's main command ended in an error in a fresh clone (commit d4c4eb9, 2026-12-25)
after printing every figure. The typical target now runs the typical die without mismatch
(--samples 0), which exits 0, and the rows over the seeds are judged by ``make test``.
