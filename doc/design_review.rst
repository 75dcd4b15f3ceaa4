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
     - R_S1 at 10 MOhm and a wider TA reference for pin headroom; the range is stated per corner.
     - ``make tuning-corners``.
     - 781 to 1779 Hz at ss_cold, 995 to 1577 Hz at ff_hot (schematic). 0.8 kHz cannot be reached at ff_hot, where f_core lies above it.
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
     - 57.9 mV at 3 sigma, 63.1 mV with the bound, against 60 mV: listed in signoff/pending. With f_core at 785 Hz, 1 + A1 is near 1 there.
   * - W9
     - Follower margins were thin before extraction.
     - minor
     - Cc 0.3 pF with a 1.6 MOhm nulling resistor.
     - Rows pm, pm_schematic and follower_pm; ``make crossings``.
     - 60.3 deg on the schematic, 63.4 deg extracted, 59.1 deg at the worst crossing (schematic).

Review of the second stage
--------------------------

The plan's second stage (trim and oscillator mode) was reviewed by hand analysis and a small linear model, and the review of the last landings added two findings measured on the project's own decks. The findings that concern the oscillator mode (S1, S2, S4, S5) belong to that mode and are not built yet. The last column gives what each test or run gave on 2026-12-24.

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
   * - S7
     - ``make typical`` failed in a fresh clone, because it did not build the drawn ddta, and CI skipped the curve script's test, because it did not install matplotlib.
     - serious
     - The typical target builds the layout, and .ci/run installs matplotlib.
     - ``make typical`` in a fresh clone, and CI's pytest line.
     - See the README's set-up section for the run.

