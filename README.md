# genshade

genshade is a 0.6 V band-pass filter IP for the SKY130 analog front end of a biopotential sensing chip. It is centred at 1 kHz with a design Q of 2, and at typical conditions the centre can be retuned from 0.8 to 1.6 kHz without moving Q. Two DDTA integrators form a biquad whose transconductances never move. Two more DDTAs, each loaded by a res_xhigh_po resistor, sit in the feedback paths as shadow gain stages: the centre stage (x3, control current ictl_f) scales the integrator loop gain, and the Q stage (x4, ictl_q) scales the damping term. Every DDTA is built on the multiple-input bulk-driven MOS technique, so the signals reach the bulks of pfet_01v8_lvt devices through MIM capacitor dividers.

```
               vcm   va1                     v1   in   va2
                |     |                       |    |    |
              +-yp1---ym1--+  g1   +----+   +-yp1--yp2--ym1-+  g2   +----+
              |  x1 ddta   |--TA-->| C1 |-v1| x2 ddta       |--TA-->| C2 |--- vo
              |  w1->fb1   |       +----+   | w2->fb2       |       +----+
              +------------+                +---------------+
   vo --+--> x3 ddta (centre stage): w3 -> fb3 = out;  TA3 (I = ictl_f) into R_S1 tied to fb3:  va1 = (1 + A1) vo
        +--> x4 ddta (Q stage):      w4 -> fb4;        TA4 (I = ictl_q) into R_S2 tied to fb4:  va2 = (1 + A2) vo
```

H(s) = s C1 g2 / (s^2 C1 C2 + s C1 g2 (1 + A2) + g1 g2 (1 + A1)), with A1 = gS1 R_S1 and A2 = gS2 R_S2.

## Results

The filter runs on transistors with the drawn and extracted DDTA in all four positions. Every figure below comes from `signoff run signoff/genshade.toml` and `signoff run signoff/ddta.toml` in CI's run of commit 55a91e2 (a clean clone, 2026-12-24), and says where its worst value was found. pm_schematic judges the schematic with the extraction's wire loads as estimates; every other filter row is on the extracted ddta. Rows that are not met stand in signoff/pending with their reason.

| row | limit | figure (extracted unless said) | worst at |
|---|---|---|---|
| fc_tt | 950 to 1050 Hz | 977.7 Hz | tt |
| fc | 800 to 1200 Hz | 806.2 to 1111.2 Hz (872 at ss_cold, 1036 at ff_hot) | the passive crossings |
| q_drift | at most 10% | 2.9% (785 to 1769 Hz) | tt |
| noise | at most 300 uVrms | 212 uVrms | tt |
| thd | at most 2% (1% stretch) | 0.38% | tt |
| pm | at least 50 deg | 63.5 deg | ff_hot_r_high_c_low, x3 |
| pm_schematic | at least 50 deg | 60.4 deg | ff_hot_r_high_c_low, x3 |
| offset | within 60 mV, 3 sigma | 33.4 mV (30 samples) | tt |
| power | at most 4 uW | 2.13 uW | tt |
| function_tt, function | 24 dB, 20 dB | 25.4 dB, 21.6 dB | tt, ss_cold_r_low_c_high |
| startup | at most 300 ms | 171 ms | ss_cold_r_low_c_high |
| model_fc | within 5% | 0.55% (model 1117.3 Hz against 1111.2 Hz; 0.003% at tt; signoff sim of the model bench, 2026-12-25) | ff_hot_r_high_c_low |
| follower_pm (ddta) | at least 50 deg | 64.9 / 69.0 / 65.3 deg | tt / ss_cold / ff_hot |
| DRC, LVS (ddta) | zero errors, match | clean in Magic and KLayout, 125 devices matched | |

[The datasheet](doc/datasheet.rst) gives the pins, operating conditions, these figures with their runs, typical curves and the control law.

The project adds rows of its own. fc_passive_crossings holds the centre at the passive crossings (met, as under fc), fc_skew and function_skew hold it at fs_room and sf_hot_low_supply (1011 and 910 Hz, at least 25.0 dB), fc_skew_ends repeats the centre at both skewed corners at 0 and 70 C and at 0.57 and 0.63 V (834 to 1065 Hz), and function_skew_ends the band-pass function at fs_room at those four points (at least 25.2 dB). thd_v1_shifted repeats THD with v1 moved 50 mV either way (0.75% worst, ff_hot). Until v1_offset is met, `make thd-v1-offset` moves v1 by its measured 3-sigma limits instead (-92 and +85 mV, 30 seeds at tt) at every corner: THD was 1.55% at worst (ff_hot, v1 low), under the 2% row but not the 1% stretch (doc/records/thd_v1_offset.txt, commit 67f165d, on the circuit before the bleed and the larger capacitors; not run since). bulk_error (at most 10 mV) is under 3.9 mV at every corner but sf_hot_low_supply, where it is 46.8 mV, and follower_gain (at least 0.97) reaches 0.941 there and 0.948 to 0.953 at the fast and skewed corners: both are not met. startup_bulk holds the slowest DDA bulk to 300 ms and reads 335 ms at ss_cold_r_low_c_high (not met). v1_offset holds the C1 node to 50 mV at 3 sigma and reads 89.5 mV (not met). fc_mismatch and q_mismatch hold sigma/mean of the centre and Q over the 30 seeds at tt to 1.5% and 2%, and read 3.87% and 4.97% (not met).

The trim rows hold the part after its trim at test (see Trim below). trim_fc (within 1% of 1 kHz) and trim_q (1.9 to 2.1) judge the trim at the corner itself, drift_fc (within 3%) and drift_q judge a trim at 27 C and 0.60 V run at the corner's temperature and supply, and trim_fc_mismatch and trim_q_mismatch repeat the trim on the 30 fixed seeds at both passive crossings. The trimmed centre lies within 0.34% of 1 kHz with Q 1.984 to 2.007 at every corner, and every one of the 60 mismatch samples within 0.41% with Q 1.972 to 2.009. drift_q is met at every corner (1.998 to 2.014). After a trim at 27 C the centre moves by -3.80% at ff_hot_r_high_c_low, so drift_fc is not met there, by -2.87% at ff_hot, by -2.38% and -2.68% at the cold corners, and by at most 0.26% at tt, fs_room and sf_hot_low_supply. At the crossings of supply and temperature that the corners leave out it moves by -8.3 to +5.5% (`make trim-crossings`, doc/records/trim_crossings.txt).

The centre at the nominal setting is met at the passive crossings by 0.8% at the low end (806.2 Hz) and 7% at the top (1111.2 Hz). The capacitors alone take a ratio of 1.27 of the 1.5 that the row allows, the resistors and TA3 move sqrt(1 + A1) by another 2.4% between the two crossings (A1 is 0.76 and 0.84 there, `make fc-factors`, schematic), the core TA's g moves 4.6% from ss_cold to ff_hot, and the followers the rest, so the low end has little left.

![drawn ddta](doc/ddta_layout.png)

The drawn DDTA is 294 by 152 um (44 542 um2), with 2879 fF of extracted wiring and well capacitance. The bulk-driven pair is placed ABBA, each unit in its own n-well tied to bp or bm, and the four 1 pF input MIMs sit in the order bp, bm, bm, bp. The DDA load is a common-centroid row between dummies. In the TA, the input devices and the vcm-side degeneration are split in halves around the ta_in-side degeneration, so all four share one centroid, and the nfet and pfet mirror units are common-centroid with a dummy at each end. Each pseudo-resistor device and its gate-shift replica sit in their own wells on their own terminals.

## Set-up

Two commands do everything on a fresh machine with the tools below on PATH:

```
make typical    # the filter at the typical corner without mismatch: fc, tone, thd, noise and power, with their figures
make test       # the measurement tests, the model's self-check, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages (numpy, pytest, matplotlib) and checks the tools first, then calls `make test`. The whole run took 28 min 36 s on 8 cores in a run of `.ci/run` on a clean clone of commit d4c4eb9 with an empty HOME and nothing else running (2026-12-25), with the trim rows, the 60 mismatch trims and four planted faults. The spec check took 1043 s of it and the faults 338 s. `make typical` took 4 min 6 s in a fresh clone of the same commit, with the layout, and the rows over the 30 mismatch seeds are left to `make test`.

The project needs ngspice 45, Magic, netgen, KLayout, Icarus Verilog 13 and Verilator 5 (for the real-number model), the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command. signoff judges every row of the specification over the corners and mismatch, and DRC, LVS and extraction of the drawn DDTA, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. `make layout` draws the DDTA from layout/ddta.tcl into build/layout/.

The datasheet's curves are redrawn by `make datasheet-runs` (the fc, noise and tuning benches through `signoff sim`, about 10 minutes) and then `make datasheet-curves`, which needs matplotlib for Python 3 as well. CI runs neither.

## Design

The nominal setting puts the centre at 974 Hz with Q = 2.0 (extracted, tt). The figures below come from the trim and tuning benches at tt on the extracted ddta (signoff sim, 2026-12-24) and from `make fc-factors`.

| quantity | value |
|---|---|
| f_core, Q_core (control currents off) | 707 Hz, 2.15 |
| C1, C2 | 18 pF, 90 pF (10 and 50 units of 1.8 pF, so C2/C1 = 5 exactly) |
| g1, g2 (core TAs, 4.8 nA each) | 185 nS |
| R_S1, R_S2 | 10 MOhm, 5 MOhm (res_xhigh_po) |
| resistor in series with C1 | 1.47 MOhm (R C1 = 26 us) |
| A1, A2 at the nominal setting | 0.87, 0.52 (fc-factors, schematic) |
| ictl_f, ictl_q at the nominal setting (27 C, PTAT) | 2.17 nA, 2.6 nA |
| ictl_f, ictl_q at 0.8 kHz and at 1.6 kHz | 0.66 and 1.05 nA, and 12.3 and 8.0 nA |

The Q-hold law is 1 + A2 = (Q_core / Q) sqrt(1 + A1), with 1 + A1 = (f / f_core)^2. The loop x3, R_S1, x1, TA1, x2, TA2 holds delay that would lift Q with the centre, and the resistor in series with C1 gives the same amount of phase lead. Both scale with w0, so the law holds over the whole range.

The range of retuning depends on the corner (`make tuning-corners`, the tuning bench at the seven corners on the extracted ddta, 2026-12-24): 785 to 1769 Hz at tt, 784 to 1791 Hz at ss_cold, 780 to 1723 Hz at ss_cold_r_low_c_high, 789 to 1778 Hz at fs_room, 791 to 1776 Hz at sf_hot_low_supply, 817 to 1750 Hz at ff_hot and 818 to 1769 Hz at ff_hot_r_high_c_low. The bottom of each sweep lies 1% above f_core, so at the two hot ff corners it does not reach 0.8 kHz, and the top reaches 1.6 kHz everywhere. The centre cannot go below f_core, which lies above 800 Hz at 65 of the 225 points of process, temperature, supply and passives (`make f-core-grid`, schematic copies, 2026-12-25), most of them with low capacitors, so the centre cannot reach 0.8 kHz there. 1.6 kHz takes 31 nA of ictl_f at ss_cold_r_low_c_high and 18.8 nA at ss_cold. At ss, 0 C, 0.57 V a control pin sits 108 mV above vss at 20 nA and 89 mV at 30 nA, above the 50 mV at which its sink gives out, but at sf, 0 C, 0.57 V it sits at 41 mV with 30 nA and ibias at 53 mV (doc/datasheet.rst, Pins).

With both control currents off, the centre must lie at least 3 sigma of mismatch and 3% below 1 kHz at every corner and crossing, so that the trim can reach 1 kHz on every die. With the centre's sigma at 4.33%, as measured before the change below, that is 840 Hz (854 Hz with today's 3.87%). At zero pin current the shadow TA's reference diode xref runs at VSD = VSG near zero and carries almost nothing, while its tails xtail_p and xtail_n, at the same VSG but full VSD, carry the pfet_01v8_lvt's off current (about 0.2 nA a square at ff, 70 C, 1.5 pA at tt). Without a cure A1 read 0.19 and A2 0.10 at ff_hot with both pins off, and the centre there could not be brought below about 995 Hz. The bleed block (cells/bleed.spice), one beside each shadow TA, copies xref's missing reverse part with xrev, a pfet with its source and gate on the TA's reference node, and takes seven nfet copies of it from each tail. With both pins at 1 fA, A1 and A2 now stay within 0.012 of zero at every corner and crossing (sim/f_core.sp on the schematic). The core itself lay at 880 to 915 Hz at ff and fs, 70 C, so C1 and C2 went from 9 and 45 units to 10 and 50, and f_core now lies at 619 to 825 Hz at the points that `make crossings` and `make fc-factors` run. Over all 225 points of `make f-core-grid` (schematic copies, 2026-12-25) it lies at 551 to 931 Hz. At the trim's 27 C and 0.60 V it stays at or below 835 Hz on every process and passive corner (fs with high resistors and low capacitors), under the 854 Hz that the trim needs. It does not stay under 854 Hz with fs and low capacitors at 0 C and 0.63 V (864 Hz) or at 70 C (895 to 931 Hz). The bleed is sized for a pin with no current, and takes a little more than the tails' excess once the pin carries current at 70 C on fast pfets, which lowers A1 there (see drift_fc in signoff/pending).

Each core TA's reference shares a 49 nA sink with a shunt pfet whose well sits a PTAT voltage (vshunt, about 0.17 V at 27 C) below vdd. The two are diodes on one node, so they split the sink in a fixed ratio, about 4.8 nA to the TA at 27 C, and the shunt's share grows with the same body factor that raises the bulk-driven pair's g per unit of current. The core g then moves -3.7 / +0.75% over the corners (`make fc-factors`, schematic). Every copy of ibias that sets a g is a self-cascode unit at its diode's drain voltage. Both core TAs hang on one chain (the ibias diode, a copy of four units and the TA reference diode) and on vshunt, so an error there moves the centre alone. That chain's units have 512 um2 each, and vshunt comes from 16 well diodes and their sinks and two follower sources, all repeated copies of single devices, because larger or stacked devices changed the compensation over the corners.

Each pseudo-resistor takes its gate from a copy of its own source side shifted by a replica diode at about 0.2 pA, so its resistance stays at tens of GOhm over the corners. The DDA pair's gates sit on a lift node that raises the sources where the nfets are fast, which keeps the pair out of triode at fs. The class-A device and the DDA load share one length, so their ratio holds across skew.

Mismatch moves the centre too. `make mismatch-fc` (30 samples at tt on the extracted ddta, the run that rows fc_mismatch and q_mismatch judge) gives fc 981.8 Hz mean with 38.0 Hz sigma (3.87%, 885 to 1060 Hz) and Q 2.067 with 0.103 sigma (4.97%), against 1.5% and 2%, so both rows are pending (2026-12-24, after C1 and C2 grew; 4.33% and 4.78% before). `make mismatch-split` turns the kit's mismatch on in one group of devices at a time on the schematic. Before C1 and C2 grew, the TA's nfet mirror units (2/2 lower devices) give 3.9% of the centre and 3.6% of Q, the bias 1.3% and 0.6% (2.9% and 0.6% before its change), the pfet mirror units 0.75% and 0.89%, and the shadow TAs 1.0% and 1.8%. Larger mirror units slow the TA in proportion, so the mirror is left as it is; doc/design_review.rst (mismatch of the centre and Q) has the arithmetic.

### Trim

Every die is trimmed once at test, at 27 C and 0.60 V. The SoC holds ibias, ictl_f and ictl_q as PTAT sinks, so a current set at 27 C scales with absolute temperature afterwards. The test program needs only the centre and Q at out (an AC sweep on the tester), and runs these steps:

1. Set ictl_f and ictl_q to zero and measure the centre and Q. These are f_core and Q_core.
2. Take the Q-hold law's 1 + A1 = (1 kHz / f_core)^2 and 1 + A2 = (Q_core / 2) sqrt(1 + A1), and set ictl_f = A1 / 0.41 nA^-1 and ictl_q = A2 / 0.20 nA^-1, the shadow stages' gains per nA at 27 C on tt.
3. Measure the centre fc and Q. Scale ictl_f by (1 kHz^2 - f_core^2) / (fc^2 - f_core^2). Read 1 + A2 as Q_core (fc / f_core) / Q, ask for it times Q (1 kHz / fc) / 2, and scale ictl_q in proportion to A2.
4. Repeat step 3 until the centre lies within 0.2% of 1 kHz and Q within 0.2% of 2, at most three times, and store both settings.

`make trim-pins` runs these steps at every corner (benches/trim.py --pins, trim_at_pins in meas/trim.py). They take three settings after the core at six corners and four at ff_hot, and land within 0.073% of 1 kHz with Q 1.999 to 2.004 at every corner (doc/records/trim_pins.txt, commit 55a91e2).

One pA of ictl_f moves the centre by at most 0.0125% (ff_hot_r_high_c_low), and one pA of ictl_q moves Q by at most 0.014%, from the stage gains in the trim runs. A current step of 20 pA therefore leaves the centre within 0.13% and Q within 0.14% of the exact setting. The trim needs up to 5.3 nA of ictl_f and 5.5 nA of ictl_q (ss_cold_r_low_c_high), and the tuning range needs 31 nA of ictl_f for 1.6 kHz there, so an 11-bit control DAC with 20 pA steps (41 nA full scale) serves both.

The rows trim_fc and trim_q judge the trim bench (benches/trim.py), which does the same with one difference in the first setting. It reads the stage gains va1/vo and va2/vo at 100 Hz, which only a simulation can reach, finds the law's A1 and A2 with them, and then corrects each current once from the centre and Q:

1. With both control currents at 1 fA, the centre and Q give f_core and Q_core, and the stage gains give A1_core and A2_core, which are not zero at ff_hot.
2. The law gives A1 and A2 for 1 kHz and Q = 2. Where the stages leak, it scales their own gains, 1 + A1 = (1 + A1_core)(f / f_core)^2 and 1 + A2 = (1 + A2_core)(Q_core / Q) sqrt((1 + A1) / (1 + A1_core)), which is the plain law when both are zero.
3. Starting from the fixture's nominal currents, each current is scaled on a straight line through the stage's gain at zero current until both gains lie within 0.1% of the law's, for at most six settings.
4. ictl_f is corrected once from the centre of that setting, with f^2 - f_core^2 taken as proportional to it, and ictl_q once from its Q, with 1 + A2 scaled by the Q that the corrected centre will give over 2. The law alone lands Q about 6% high on transistors (2.128 at 1012.5 Hz at tt), and the correction brings it to 2.000.

A run fails when f_core already lies above 1 kHz, or when the ictl_f pin ends below the 50 mV at which its sink gives out. A dead ictl_q pin is left to the Q rows, because the fixture's sink gives out there as a real one would. The search is in meas/trim.py and the law in meas/law.py.

The bench keeps one ngspice process in pipe mode for a whole trim and sets the currents with alter on two sources that scale the fixture's sink law, because alterparam would need a reset, which parses the models again, for every setting. The drift bench (trim_drift, the same script with --drift) trims on a copy of the corner's header set to 27 C and 0.60 V, then starts a second process at the corner itself with the same two currents. Both processes draw the same mismatch from the run's seed, and each takes rtc for its own temperature from the fixture.

The coefficient matters to the drift. Trimmed at 27 C on tt, the centre reads +1.32% at 0 C and -0.36% at 70 C with it, and -0.53% and +2.60% without it, and Q reads 1.991 and 2.031 with it against 2.021 and 1.984 without (`make trim-drift`, doc/records/trim_drift.txt, commit ba6d67d). At 70 C the coefficient takes 2.9% off the centre and adds 2.3% to Q.

### Devices

The specification names pfet_01v8 for the bulk-driven devices. We use pfet_01v8_lvt, the low-threshold flavour of the same 1.8 V pMOS, each in its own n-well. With its gate at vss and source and bulk at 0.3 V, a pfet_01v8 of W/L = 10 carries 19 fA at tt, 0.6 fA at ss_cold and 1.2 pA at ff_hot, where the lvt device carries 42 nA, 1.1 nA and 0.86 uA (`make input-device`). A bulk-driven pair on the standard device would need its wells forward-biased by the whole of VDD/2.

Every MOS has its junction areas, and matched devices are repeated instances of one unit. The ddta's schematic (cells/ddta.spice) holds no ideal element, because LVS reads it; its wire and well loads, taken from the extraction, sit in cells/ddta_wire_loads.spice, which `make schematic` puts into the schematic copies. Each floating n-well's junction to the substrate is a ps2nw diode in genshade_core with the drawn well's area, carrying the junction current only (sim/well_diode.spice sets its capacitance multipliers to zero, because the extraction already holds the wells' capacitance). The pseudo-resistors reach tens of GOhm, so the benches set ngspice's gmin to 1 fS (benches/fixture.spice). res_xhigh_po has no body noise in ngspice, so the noise bench adds each poly resistor's 4kT/R itself through a noiseless controlled source. ngspice also drops its temperature coefficient, so R_S1, R_S2 and the C1 series resistor take their lengths from parameters in cells/genshade.spice scaled by rtc, which every bench sets from its temperature with the kit's coefficient (benches/resistor_tc.spice, included by the fixture), so every row is judged with it. The ddta's nulling resistor and the vcm divider keep their 25 C value, because the ddta's netlist is the one LVS reads and the divider's ratio does not move. `make resistor-tc` prints each value at 0, 27 and 70 C (doc/records/resistor_tc.txt): R_S1 is 10.63, 9.94 and 8.94 MOhm.

### Oscillator mode (not placed)

The quadrature oscillator mode has been built and judged on a line of its own. It is merged into this history without its files; the circuit is at commit 38076e1 and its documents at dd865a7 (`git show 38076e1:cells/mode.spice`, `git show dd865a7:doc/amplitude.rst`). That line has:

- a mode cell that exchanges TA4's inputs, parks x2's in, opens two of C2's fifty units and switches out_q to x2's follower;
- the ddta's own TA reference port;
- R_S2 at 2.5 MOhm with twice TA4's current;
- an amplitude block of two exponential detectors on out_q acting on ictl_q, with v1's DC servo on TA4's reference;
- the oscillator's benches and rows;
- the model's open C2 units.

`.ci/run` on a clean clone of 38076e1 (2026-12-25, 48 min 38 s on 8 cores, with other simulations on the machine) met every oscillator row at every corner but one: v1's peak read 120.9 mV at ss_cold_r_low_c_high against osc_amplitude's 120 mV, a miss that line listed as pending. The 1% THD stretch was missed at two corners.

| row | figure |
|---|---|
| osc_match | -0.15 to -0.92% |
| osc_phase | 90.5 to 91.8 deg |
| osc_amplitude | v1's peak 91 to 120.9 mV (120.9 misses the 120 mV limit, at ss_cold_r_low_c_high) |
| osc_v1_excursion | DC error plus peak at most 128 mV |
| osc_thd | at most 1.53% (1.47 and 1.53% miss the 1% stretch) |
| power_osc | 2.87 uW at tt |
| osc_startup | 13.8 ms on transistors at tt |
| osc_startup_model | 19 to 48 ms on the model |
| model_osc_frequency | within 0.33% |

The same run found filter mode weaker at the cold corners (doc/failures.rst), so this netlist stays the filter of 79376c9 and the mode waits in signoff/pending:

- THD with v1 shifted rose to 4.25% at ss_cold, through the input switch;
- the trim's zero-current operating point failed at ss_cold and on 8 of 30 seeds at ss_cold_r_low_c_high;
- x2's follower gain fell to 0.865 at sf_hot_low_supply.

The oscillator benches in benches/ and the model's oscillator mode in this tree are the earlier versions, written against the mode cell's interface before the cell was placed; none of them is in signoff/genshade.toml.

### Real-number model

model/genshade.sv is the biquad as node equations on real variables, stepped by exponential Euler on a 100 ns sample clock (doc/model.rst). Each DDA is a one-pole amplifier on its two divided bulk signals, with its own plus-side balance, and each TA is its DC curve as an odd and even polynomial to order 7, less its input-to-output capacitance times the rate of its input. x2's input capacitors carry the current of its moving bulks into va2 and v1. The model has the oscillator mode as well: TA4's inputs exchanged, in parked, and the amplitude block as a detector averaging |v1| that takes TA4's current down in proportion. The model bench measures every parameter on the blocks at the corner, never through the filter's netlist, so a wiring slip in cells/genshade.spice moves the transistors but not the model, which the fault rs1_to_vcm_model shows (74.5% on model_fc at tt). `make model-check` compares the model with the closed-form response in both simulators to 0.25% and 0.25 degree, and its oscillator mode with the filter's centre (0.25%) and the characteristic equation's growth rate (2%).

On the model bench's runs of 2026-12-25 (`make model-params`, commit cf0a072) the model's centre lies within 0.003% of the transistors' at tt and 0.55% at worst (ff_hot_r_high_c_low), and its Q within 0.4% at every corner (2.047 against 2.049 at tt). Q was 2.4 to 3.6% low until x2's bulk coupling went in (doc/failures.rst). In oscillator mode the same parameters put the oscillator 2.65 to 3.55% under the filter's centre at every corner, sustaining at A2 = 0.876 to 0.975, and the start-up from 0.2 mV at out with ictl_q 10% above A2 = 1 takes 21.8 to 49.7 ms (doc/records/model_startup.txt, on the amplitude block's target figures). Along the Q-hold law the model's Q now drifts 3.2% from 0.8 to 1.6 kHz at tt, against 3.9% on transistors and 0.4% on the model before the bulk coupling, whose term grows with the centre squared (doc/records/model_tuning.txt, 2026-12-25). The records model_thd.txt and model_speed.txt were made before the bulk coupling: THD at 50 mV reads 0.06 to 0.25% against 0.14 to 0.33% on transistors, and one THD point takes 0.4 s in Verilator and 20 s in Icarus against 91 s on transistors.

ngspice's raw files are read by meas/raw.py rather than spicelib's RawRead, because RawRead 1.6.4 read a two-plot file whose first plot was cut short without an error.

### Runs outside CI

| target | what it runs |
|---|---|
| `make input-device` | pfet_01v8 against pfet_01v8_lvt at tt, ss_cold and ff_hot |
| `make bulk-op` | source-to-bulk voltage of every input device and each bulk's DC error, at the corners and the hot crossings |
| `make crossings` | fc, pm, tone and the bulk operating point at the crossings of the specification's ranges |
| `make fc-factors` | g1, g2, ib_ta1, A1, A2, the follower gains and the unit capacitance at the five corners and at fs and sf at both ends of temperature and supply, with fc from the formula beside the bench's, and f_core |
| `make tuning-corners` | the tuning bench at the seven corners of the configuration, and the bias and control pins' voltage at ss, 0 C, 0.57 V and at sf, 0 C, 0.57 V |
| `make f-core-grid` | f_core with both control pins off at every process, temperature (0, 27, 70 C), supply (0.57, 0.60, 0.63 V) and passive corner, 225 points on the schematic copies, into doc/records/f_core_grid.txt |
| `make ddta-blocks` | the ddta's block benches: TA g over +-150 mV and its output resistance, the x1 follower's THD at 100 mV, the DDA's and TA's offset sigma over 30 seeds, TA g against its bias |
| `make resistor-tc` | R_S1, R_S2, the C1 series resistor, the ddta's nulling resistor and a vcm divider unit at 0, 27 and 70 C with the coefficient the benches put back, into doc/records/resistor_tc.txt |
| `make thd-v1-offset` | THD at every corner with v1 moved by its 3-sigma limits from the offset bench's 30 seeds, into doc/records/thd_v1_offset.txt |
| `make trim-drift` | the drift bench at tt, trimmed at 27 C and run at 0 and 70 C, with the resistors' temperature coefficient and without it, into doc/records/trim_drift.txt |
| `make trim-crossings` | the drift bench on each corner's process and passives, trimmed at 27 C and 0.60 V and run at 0 and 70 C with 0.57 and 0.63 V, into doc/records/trim_crossings.txt |
| `make trim-pins` | the trim from out alone, as a test program runs it, at every corner, into doc/records/trim_pins.txt |
| `make trim-mismatch` | the trim bench on the 30 fixed seeds at both passive crossings, sample by sample with the CPU time of each, into doc/records/trim_mismatch.txt |
| `make offset-low` | the offset bench at the 0.8 kHz setting, 200 samples, with the 95% upper bound on sigma |
| `make mismatch-fc` | fc and Q over the 30 fixed seeds at tt |
| `make mismatch-split` | the same spread on the schematic with mismatch in one group of devices at a time, each group's share of fc and Q (about 30 minutes) |
| `make doc/ddta_layout.png` | the picture of the drawn DDTA |
| `make model-params` | the model bench at the seven corners, one at a time, leaving each model.params in build/records/model (needs `make schematic layout model`) |
| `make model-startup` | on the parameters of `make model-params`, the oscillator's start-up on the model at every corner and its linear frequency and sustaining A2, into doc/records/model_startup.txt |
| `make model-tuning` | on the parameters of `make model-params`, the model's centre and Q along the Q-hold law from 0.5 to 2 kHz at tt, ss_cold and ff_hot, into doc/records/model_tuning.txt and doc/model_tuning.png |
| `make model-thd` | THD against input amplitude on the model at its centre at the seven corners, beside the thd bench's 50 mV figure, into doc/records/model_thd.txt and doc/curve_thd.png |
| `make model-speed` | one THD point at tt timed on the model in Icarus and Verilator and on transistors, into doc/records/model_speed.txt |

They use `sim/run.sh`, which puts the kit's model header for any corner in front of a bench deck and runs ngspice once on the schematic copies, or `signoff sim`, because sign-off only runs the corners of its configuration.

### Benches

Each bench is a plain ngspice deck in benches/ that feeds the IP from {vdd}, drives in through 10 kOhm at VDD/2, loads out with 2 pF and sinks PTAT currents from ibias (100 nA at 27 C), ictl_f and ictl_q (benches/fixture.spice). The measurements on the raw files are the `meas` package (`python3 -m meas COMMAND`), which the tests in tests/ cover.

| bench | what it does | figures |
|---|---|---|
| fc | AC at the nominal setting | fc_hz, q |
| tuning | measures f_core and Q_core, then sets eleven control pairs along the Q-hold law from 780 Hz (or just above f_core) to 1.7 kHz, each trimmed until va1/vo and va2/vo give the law's A1 and A2; Q is interpolated at exactly 0.8 and 1.6 kHz | fc_min_hz, fc_max_hz, q_drift_pct |
| noise | .noise with each poly resistor's thermal noise added, over the centre gain | vn_in_uv and each block's share |
| thd | finds the centre at its own corner, then a 50 mV peak tone there | thd_pct |
| tone | 20 mV each at 100 Hz, 1 kHz and 10 kHz | rejection_db |
| pm, pm_schematic | opens each follower between w_k and fb_k with a voltage and a current injection | pm1_deg to pm4_deg, ugf and loop gain at 10 kHz, pm_min_deg |
| offset | DC with mismatch, 30 fixed seeds at tt | vos_mv, v1_mv |
| power | idle transient, every current from vdd | p_uw |
| startup | 10 us supply ramp from zero, 600 ms; out and each DDA bulk must end within 10 mV of their operating point over the last 10% of the run, and out's operating point within 60 mV of VDD/2 | settle_ms, bulk_settle_ms |
| bulk | DC error of each DDA bulk against the mean of its inputs, and each follower's error at 100 Hz and 1 kHz over its largest input, with the input's DC level at and 50 mV off mid-rail | error_mv, gain_min |
| follower (ddta configuration) | the extracted DDTA alone as a follower with x3's load and well junctions, opened by a double injection | pm_deg |
| model | a command (benches/model.py): block benches at the corner write the real-number model's parameters, the model finds its centre in Icarus and in Verilator (which must agree to 0.1%), and the transistor filter's AC gives its own | fc_error_pct, model_fc_hz, transistors_fc_hz, model_q |
| trim | a command (benches/trim.py): f_core and Q_core with both control currents off, the Q-hold law for 1 kHz and Q = 2, then ictl_f corrected once from the centre and ictl_q from Q | fc_error_pct, fc_hz, q, ictl_f_na, ictl_q_na, and each pin's voltage |
| trim_drift | the same command with --drift: the trim at 27 C and 0.60 V on the corner's process and passives, then the corner's own temperature and supply on the same pin currents | drift_error_pct, drift_q, and the trim's own figures |

pm_schematic simulates build/schematic/ddta_schematic.spice, a copy of the ddta schematic under another name that `make schematic` writes, so it keeps judging the schematic once the ddta has a layout. The noise, offset and tuning benches instantiate genshade_core with each w_k tied to its fb_k in the deck, which is the same circuit as genshade. They do so because sign-off rewrites a probe two levels down (xdut.xcore.va1) into the flattened name of an extracted cell, so their probes and noise sources must sit one level down.
