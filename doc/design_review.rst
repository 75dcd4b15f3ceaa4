Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through it by hand (headroom, range, stability and start-up at the worst corner, budgets, CPU time) and reported only faults they could show. A second reading of the plan added two more cases (R1 and R2 below). Each case has its test or run, and the last column says what that run gave on the schematic on 2026-12-24.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - what it gave
   * - 1
     - The kit's pfet_01v8 cannot carry the pair current at 0.6 V: with the gate at vss and source and bulk at 0.3 V, W/L = 10 carries 19 fA at tt, 0.6 fA at ss_cold and 1.2 pA at ff_hot, so the wells would have to be forward-biased by VDD/2.
     - serious
     - Every bulk-driven pair and every gate-driven pMOS is pfet_01v8_lvt, the low-threshold flavour of the same 1.8 V pMOS, each in its own n-well (42 nA, 1.1 nA and 0.86 uA in the same conditions).
     - ``make input-device``; ``make bulk-op`` prints each input device's source-to-bulk voltage and each bulk's DC error against the mean of its inputs.
     - Source above bulk at most 133 mV (DDA) and 180 mV (TA) at tt, 174 mV at ss_cold, 20 mV at ff_hot. Bulk DC error 7 mV at tt, 71 mV at ss_cold, 0.2 mV at ff_hot, against the 10 mV target: missed at ss_cold. While a DDA's inputs sit together the error is nearly common-mode (x1 at ss_cold: 54.8 mV plus, 51.9 mV minus), and out sits 6.7 mV from VDD/2 at ss_cold without mismatch (offset bench run outside CI). But at ss_cold the bulks stay near 0.34 V whatever their inputs, so where the two inputs of one side sit apart the error turns differential: with in 50 mV low (ss, 0 C, 0.57 V, low resistors, high capacitors), x2's plus bulk is 5 mV from the mean of its inputs and its minus bulk 53 mV (see R1). Not mended yet.
   * - 2
     - x3's noise reaches out unfiltered, and the first noise budget did not close (about 515 uVrms with each DDTA at 3 uV/sqrt(Hz)).
     - serious
     - x3 runs at three times the others' bias. The mirror loads are sized for low gm against the pair.
     - The noise bench (row noise), which prints each block's integrated share beside the total.
     - 208 uVrms at tt (row 300). Shares: x3 139, x1 124, x2 78, x4 48, vcm divider 11, R_S1 11, R_S2 5, the C1 series resistor 3 uVrms. The x3 share is still above the plan's target of 0.6 uV/sqrt(Hz).
   * - 3
     - Loop delays lower 1/Q by w0 times the delay, so Q rises with the centre.
     - serious
     - The followers were sped up (85 to 105 kHz for x1 and x2, 340 kHz for x3 at tt), and a 0.9 MOhm resistor in series with C1 adds 15 us of lead that cancels the remaining delay (R_S1 into va1, the TA poles near 70 kHz, the followers) at every setting, because both scale with w0. The tuning bench keeps the plain Q-hold law.
     - The tuning bench (rows q_drift, tuning_low, tuning_high); the pm bench prints each follower's unity-gain frequency.
     - Q from 2.022 to 2.033 between 787 and 1741 Hz, a drift of 0.47% (row 10%).
   * - 4
     - The first tone bench could not tell a band-pass from a low-pass with the same poles.
     - serious
     - The tone bench adds a 100 Hz tone and reports the smaller of the two ratios.
     - The tone bench (rows function_tt, function) and the planted fault input_on_x1, which wires in to x1's spare plus input.
     - 26.1 dB at tt. The fault fails function_tt, as it must.
   * - 5
     - The stability benches had nowhere to open the follower loops.
     - serious
     - genshade_core brings out each follower's output w_k and its feedback net fb_k, which carries its minus inputs, the TA input, R_S and out. genshade ties them.
     - The pm and pm_schematic benches open each loop between w_k and fb_k by a double injection and print all four margins.
     - Worst 54.5 deg (x3 at tt), 58.0 at ss_cold, 63.4 at ff_hot. At the crossing ss, 0 C, 0.57 V with low resistors and capacitors x3 has 48.9 deg.
   * - 6
     - Start-up at ss_cold is slow, because the pseudo-resistors reach hundreds of GOhm.
     - serious
     - The row is 300 ms, with a design target of 150 ms. A power-on fast-settle across the pseudo-resistors is the fix if the row is missed. It is not built, because the row is met.
     - The startup bench at every corner (row startup).
     - 225 ms at tt, 5.3 ms at ss_cold, 2.5 ms at ff_hot and 171 ms at ss_cold with low resistors and high capacitors: met, but above the 150 ms target at tt. The row judges out only: at ss_cold x1's plus bulk is still 81 mV from its operating point at 600 ms, while out stays within 10 mV of its own from 5.3 ms on (a run of the startup deck with the bulk probed, outside CI).
   * - 7
     - The largest junction forward bias is at a corner that CI does not run (slow pMOS, 70 C, 0.57 V).
     - minor
     - ss and sf at 70 C and 0.57 V were added to the runs outside CI.
     - ``make bulk-op`` and ``make crossings`` at those points.
     - Source above bulk 98 mV (ss) and 104 mV (sf). The bulk DC error reaches 73 mV (ss) and 110 mV (sf), against 10 mV: missed, common-mode as under finding 1.
   * - 8
     - x3's follower, with the heaviest load and twice the loop gain, has the least phase margin.
     - minor
     - Cc (0.2 pF) and its 1.2 MOhm nulling resistor are sized for x3, and its class-A stage carries 1 uA.
     - The pm bench's x3 margin at every corner.
     - x3 is the worst loop at every corner: 54.5 / 58.0 / 63.4 deg at tt / ss_cold / ff_hot.
   * - 9
     - The output offset approaches its row at the 0.8 kHz setting, where 1 + A1 is near 1.
     - minor
     - Larger pair and mirror devices in x1 and TA1 (x1 offset sigma 14 mV, TA 13.5 mV by block benches).
     - The offset bench (row offset) and ``make offset-low``, the same 30 samples at the 0.8 kHz setting.
     - 30.8 mV at the nominal setting and 46.7 mV at 0.8 kHz (3 sigma, row 60): met.
   * - R1
     - Mismatch offset collects on v1 (the C1 node), where no locked row sees it, and can push TA1 out of its linear range.
     - serious
     - Not fixed yet. The project row v1_offset holds v1 to 50 mV at 3 sigma (TA1 keeps g within 5% over 150 mV, and v1 swings 100 mV peak at a 50 mV input), and thd_v1_shifted runs THD at every corner with v1 moved 50 mV either way.
     - The offset bench prints v1; rows v1_offset and thd_v1_shifted.
     - The case holds: v1 is 103 mV at 3 sigma at tt (92.9 mV at 0.8 kHz); without mismatch it sits 4 mV from VDD/2 at tt, 3.5 mV at ss_cold and 12 mV at ff_hot. THD with the input 50 mV low reaches 2.00% at ss_cold with low resistors and high capacitors and 1.87% at ss_cold, and 3.9% at ss_cold with the input 110 mV low. At that crossing (a run of the thd deck with internal probes, outside CI) the input's shift does not move v1 by 50 mV but by 147 mV, because x2's bulks do not follow their inputs (finding 1), and at 0.51 V peak TA1's pfet output source is left with 60 mV. v1_offset and thd_v1_shifted are pending.
   * - R2
     - Resistors and capacitors move independently, but every corner moves them together, which hides the worst centre frequency.
     - serious
     - Not fixed yet. Two corners were added to the configuration, ss at 0 C and 0.57 V with low resistors and high capacitors, and ff at 70 C and 0.63 V with high resistors and low capacitors, and the project row fc_passive_crossings holds the centre there to 800 to 1200 Hz.
     - The fc bench at those corners (rows fc, fc_passive_crossings).
     - The case holds: 743 Hz and 1240 Hz. Pending.

The crossings were run once outside CI with ``make crossings`` (fc, pm and the bulk operating point at nine points). Besides the cases above, the fs corner at 27 C gives no band-pass at all: the filter latches with vo near vdd, because x1's class-A device needs 27 mV more gate drive there than its mirror load gives, so x1 cannot pull its output below vcm. This is listed as pending and is not mended yet.

res_xhigh_po loses its temperature coefficient in ngspice (about -2.5e-3 per K on the body). The figures in the table above were taken without it. Since the second stage every bench puts it back (S3 below).

Review of the first whole circuit
---------------------------------

The first whole filter on transistors was reviewed by reading its netlists, benches and sign-off run, by reading its waveforms at each corner, and by short runs that split the centre into its factors. The last column gives what each test or run gave on 2026-12-24, on the extracted ddta unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - what it gave
   * - W1
     - The centre spread from 744 to 1240 Hz. The core g moved -13.2 / +12.5%, as much as the capacitors.
     - serious
     - Self-cascode copies of ibias at their diodes' drain voltages, a PTAT-biased shunt beside each core TA reference against the pair's body-factor drift, and a smaller A1 (0.51) at the nominal setting so that the resistors move the centre less.
     - Rows fc, fc_passive_crossings, fc_skew and function; ``make fc-factors``.
     - 802.3 to 1198.9 Hz over all seven corners, met by 0.3% and 0.1%. The core g moves -3.7 / +1.0% (fc-factors, schematic).
   * - W2
     - The bulks did not follow their inputs: 52 to 71 mV high at 0 C, follower gain 0.82 at 100 Hz at ff_hot. The wells' junctions to the substrate were not modelled.
     - serious
     - Pseudo-resistor gates from replica level shifts at about 0.2 pA. A ps2nw diode for each floating well in genshade_core, with the drawn areas.
     - Bench bulk, rows bulk_error and follower_gain at the input's DC level and 50 mV either side.
     - Bulk error under 4 mV at every corner but sf_hot_low_supply (47 mV, the pair's forward source junctions at 70 C and 0.57 V). Follower gain 0.973 at the cold corners, 0.941 to 0.969 elsewhere. Both pending.
   * - W3
     - The filter latched at fs, 27 C.
     - serious
     - Class-A device and DDA load at one length, the pair gates on a lift node.
     - Corners fs_room and sf_hot_low_supply with rows fc_skew and function_skew; ``make crossings``.
     - 1022 and 929 Hz, 25.9 and 25.0 dB. No point of make crossings latches.
   * - W4
     - The start-up bench passed a latch.
     - serious
     - The figure comes from the measurement package, which needs the error within 10 mV over the last 10% of the run and the operating point within 60 mV of VDD/2, and gives the slowest bulk's settling too.
     - tests/test_settle.py and tests/test_cli.py (a latch that passed through the band, a waveform that never settles, a latched operating point); rows startup and startup_bulk.
     - The old fs latch read as unmet. out settles in 128 ms at worst; the slowest bulk takes 327 ms at ss_cold_r_low_c_high (pending).
   * - W5
     - The Q-drift figure dropped the top of the range.
     - serious
     - Q interpolated at exactly 0.8 and 1.6 kHz; a sweep with no setting beyond an end or fewer than five inside fails.
     - tests/test_settle.py and tests/test_cli.py; row q_drift.
     - 3.9% over eleven settings from 790 to 1764 Hz.
   * - W6
     - The range of retuning held at tt only.
     - serious
     - R_S1 at 10 MOhm and a wider TA reference for pin headroom, a bleed block on each shadow TA that takes its tails' off current, and C1 and C2 at 10 and 50 units; the range is stated per corner.
     - ``make tuning-corners``.
     - 780 to 1723 Hz at ss_cold_r_low_c_high, 817 to 1750 Hz at ff_hot, 785 to 1769 Hz at tt (extracted ddta). 0.8 kHz cannot be reached at the two hot ff corners, where f_core lies at 803 and 804 Hz.
   * - W7
     - Documented block figures came from benches that were not in the project.
     - serious
     - The block benches are make targets.
     - ``make ddta-blocks`` at tt (schematic).
     - TA g within +0.2 / -8.6% over +-150 mV (the old "5%" did not hold), output resistance 617 MOhm (g Ro 114), x1 follower THD 0.029% at 100 mV, offset sigma 8.5 mV (DDA) and 12.9 mV (TA) over 30 seeds.
   * - W8
     - The offset at the 0.8 kHz setting rested on 30 samples.
     - minor
     - 200 samples with the 95% upper bound on sigma.
     - ``make offset-low``.
     - 48.1 mV at 3 sigma and 52.4 mV with the bound, against 60 mV (2026-12-24, at 0.66 and 1.05 nA after C1 and C2 grew). It was 57.9 and 63.1 mV with f_core at 785 Hz, where 1 + A1 was near 1 at 0.8 kHz.
   * - W9
     - Follower margins were thin before extraction.
     - minor
     - Cc 0.3 pF with a 1.6 MOhm nulling resistor.
     - Rows pm, pm_schematic and follower_pm; ``make crossings``.
     - 60.3 deg on the schematic, 63.4 deg extracted, 59.1 deg at the worst crossing (schematic).

Review of the second stage
--------------------------

The plan's second stage (trim and oscillator mode) was reviewed by hand analysis and a small linear model, and the review of the last landings added three findings measured on the project's own decks. The findings that concern the oscillator mode (S1, S2, S4, S5) belong to that mode and are not built yet. The last column gives what each test or run gave on 2026-12-24, and S8's on 2026-12-25.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 18 18

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - test or run
     - what it gave
   * - S3
     - ngspice drops res_xhigh_po's temperature coefficient, so a drift figure after trim would leave out about -2% of fc and +3% of Q at 70 C.
     - serious
     - The filter's resistor lengths are parameters scaled by rtc, and every bench sets rtc from its own temperature with the kit's tc1 = -2.47e-3 and tc2 = 2.7e-6 per K around 25 C (benches/resistor_tc.spice, through the fixture). The netlist that LVS reads is untouched. The ddta's nulling resistor and the vcm divider keep their 25 C value. The divider's four equal units hold their ratio. Scaling the nulling resistor to its 70 C value moved x3's margin from 60.4 to 61.3 deg at ff_hot_r_high_c_low (pm_schematic, one run on a scratch copy of the schematic), so leaving it out errs on the safe side there.
     - ``make resistor-tc`` (doc/records/resistor_tc.txt), and every row, which is now judged with the coefficient.
     - R_S1 10.63, 9.94 and 8.94 MOhm at 0, 27 and 70 C, R_S2 5.32, 4.98 and 4.47 MOhm, the C1 series resistor 1.73, 1.62 and 1.46 MOhm. At ff_hot the centre moved from 1120.8 to 1097.4 Hz and Q from 2.100 to 2.140 (fc bench, extracted ddta), and model_fc from 0.53% to 0.42%.
   * - S6
     - The centre spread by 4.6 to 4.8% sigma from mismatch, each core TA was read as the remainder of a 49 nA sink after a 44 nA shunt, and at ff_hot the centre could not be trimmed below about 995 Hz.
     - serious
     - The shunt and the TA reference are diodes on one node and split the sink in a fixed ratio, so the tenfold count does not hold (see below). The bias chain got four times the area in each unit. The spread that is left comes from the TA's nfet mirror units, whose larger sizes slow the TA in proportion, so they are unchanged and the rows stay pending. The floor at ff_hot was the shadow TAs' tails carrying the lvt pfet's off current at VSG = 0. A bleed block beside each shadow TA (cells/bleed.spice) now takes it, and C1 and C2 grew from 9 and 45 to 10 and 50 units, so the core lies at most 835 Hz at the trim's 27 C and 0.60 V on every process and passive corner.
     - Rows fc_mismatch and q_mismatch, ``make mismatch-split``, the trim rows on the 30 seeds at both passive crossings (trim_fc_mismatch and trim_q_mismatch, ``make trim-mismatch``).
     - The centre's sigma went from 5.04 to 4.33% with the bias change and to 3.87% with the larger capacitors, and Q's from 4.64 to 4.78% and 4.97% (extracted ddta). f_core lies at 619 to 825 Hz at the points of ``make crossings`` and ``make fc-factors``, and at 551 to 931 Hz over the 225 points of ``make f-core-grid`` (schematic, 2026-12-25). Every one of the 60 samples trims within 0.41% with Q 1.972 to 2.009 (doc/records/trim_mismatch.txt); before the bleed, 18 of 30 at ff_hot_r_high_c_low could not be trimmed.
   * - S7
     - ``make typical`` failed in a fresh clone, because it did not build the drawn ddta, and CI skipped the curve script's test, because it did not install matplotlib.
     - serious
     - The typical target builds the layout, and .ci/run installs matplotlib.
     - ``make typical`` in a fresh clone, and CI's pytest line.
     - See the README's set-up section for the run.
   * - S8
     - Sink compliance, 0.8 kHz reach and drift after trim were stated for the whole range from a few points.
     - minor
     - Stated where each holds.
     - ``make f-core-grid``, ``make trim-crossings``, ``make tuning-corners``
     - Drift -8.3 to +5.5%, f_core up to 931 Hz.

Mismatch of the centre and Q
----------------------------

The centre goes as sqrt(g1 g2 (1 + A1) / (C1 C2)) and Q as sqrt(g1 C2 (1 + A1) / (g2 C1)) / (1 + A2). An error common to g1 and g2 therefore moves the centre alone, an error of one core TA moves the centre and Q by half its size each, and the shadow gains add a sixth of A1's error to both and a quarter of A2's to Q. The rows fc_mismatch and q_mismatch hold sigma/mean over the 30 seeds at tt to 1.5% and 2% (judged as the ratios 0.015 and 0.02).

The kit draws one threshold offset for each MOS, with sigma A / sqrt(W L), where A is 5.456 mV um for nfet_01v8_lvt and 10.89 mV um for pfet_01v8_lvt (the matching constants of the kit's models_global.spice). Nothing else is drawn for these devices. Every current that sets a g runs in weak inversion, where an offset dV moves the current by dV / (n Ut), about 3% per mV at 27 C. A self-cascode unit takes about 8/9 of its lower device's offset and 1/9 of its upper device's.

``make mismatch-split`` reruns the fc deck on the schematic with the kit's mismatch on in one group of devices at a time and every random draw in place, so the groups' shares add roughly in squares to the whole (4.65% against 5.05% before this change). The table gives each group's sigma/mean in % over the 30 seeds at tt, before and after the bias change below. The ddta was not changed, so its groups have one figure. The whole filter on the extracted ddta (``make mismatch-fc``) went from 5.04% to 4.33% for the centre and from 4.64% to 4.78% for Q.

.. list-table::
   :header-rows: 1
   :widths: 22 30 10 9 9 9 9

   * - group
     - devices (lower device of a unit)
     - sigma Vt, mV
     - fc before
     - Q before
     - fc after
     - Q after
   * - whole filter (schematic)
     -
     -
     - 4.65
     - 4.65
     - 4.13
     - 4.65
   * - ibias diode
     - 10 units, 16/8, now 32/16
     - 0.96, now 0.48
     - 0.62
     - 0.17
     - 0.32
     - 0.24
   * - copy into the TA reference
     - 1 unit, now 4 units of 32/16
     - 0.96, now 0.48
     - 1.45
     - 0.16
     - 0.44
     - 0.24
   * - TA reference diode (nfet)
     - 2 units, now 8 units of 8/16
     - 0.48
     - 0.68
     - 0.16
     - 0.44
     - 0.24
   * - core TA sinks
     - 89.4/16
     - 0.14
     - 0.27
     - 0.31
     - 0.27
     - 0.31
   * - shunts
     - 112/8
     - 0.36
     - 0.48
     - 0.41
     - 0.41
     - 0.58
   * - shunt well bias
     - diode 8/4, now 16 of them; its sink 1.6/16, now 16; the follower's source 1.6/8, now two of 1.6/16
     - 1.92, 1.08, 3.04 each
     - 1.23, 0.80, 1.27
     - 0.16 each
     - 0.73
     - 0.24
   * - TA nfet mirror units, x1 and x2
     - 8/1 over 2/2, 16 units a TA
     - 2.73
     - 3.92
     - 3.58
     - 3.91
     - 3.64
   * - of which the 8/1 upper devices
     -
     - 1.93
     -
     -
     - 0.34
     - 0.45
   * - TA pfet mirror units, x1 and x2
     - 16/0.5 over 8/4, 7 units a TA
     - 1.92
     - 0.80
     - 0.93
     - 0.75
     - 0.89
   * - TA pair and degeneration, x1 and x2
     - 32/2, 12/2 and 20/2
     - 1.36
     - 0.89
     - 0.73
     -
     -
   * - TA reference and tails, x1 and x2
     - 32/8 and 128/8
     - 0.68
     - 0.42
     - 0.42
     -
     -
   * - every TA device of x3 and x4
     -
     -
     - 0.96
     - 1.78
     -
     -
   * - DDAs
     -
     -
     - 0.15
     - 0.50
     -
     -
   * - DDA bias in the bias block
     -
     -
     - 0.29
     - 0.20
     -
     -
   * - capacitors and resistors alone
     -
     -
     - 0.08
     - 0.16
     -
     -

The bias had 2.86% of the centre and 0.62% of Q, nearly all of it common to TA1 and TA2, and now has 1.30% and 0.60%. The first review read each core TA's 4.8 nA as the difference of a 49 nA sink and a 44 nA shunt, with both errors multiplied ten times. The shunt and the ddta's TA reference are diodes on one node, though, so they divide the sink in a fixed ratio: the sink's 0.4% error reaches ib_ta as 0.43%, and the shunt's 0.36 mV reaches it as 0.6 to 0.7%. The shunt split stays, with its temperature compensation. The common chain got four times the area in every ibias unit, four copy units in place of one and eight TA reference units in place of two. The well bias reaches both TAs through vshunt, where 10 mV moves ib_ta by about 9% by estimate, and its three small devices gave 1.2, 0.8 and 1.3% of the centre. It now has repeated copies of its old devices, which keep vshunt's drift over the corners. Larger or stacked well-bias devices moved the compensation (doc/failures.rst). The core g moves -3.7 / +0.75% over the corners (``make fc-factors``, schematic) against -3.7 / +1.0% before.

The spread that is left comes from the TA's nfet mirror units, 3.9% of the centre and 3.6% of Q. Each lower device of 2/2 has 2.73 mV, about 7% of its 5 nA, and the partial positive feedback makes g about 0.8 times as sensitive as one unit. Meeting both rows needs about 0.7% from these units, about 30 times their area. In weak inversion that area is 30 times the capacitance on the mirror nodes at the same current, and the schematic showed the cost (TA1 alone at tt, then the filter): at 4/4 the TA's g fell from 185 to 151 nS and its bandwidth from 60 to 42 kHz, and at 8/8 (with pfet units of 12/6) the centre fell from 988 to 680 Hz and Q rose from 1.94 to 2.37. The mirror units were therefore left as they are. A fix has to raise the current through the mirror units without raising g, for example a tail current several times larger with the triode degeneration set to hold g, so that larger units keep today's bandwidth. That touches the TA's tails, reference and degeneration, and is not done. fc_mismatch and q_mismatch stand in signoff/pending.
