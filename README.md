# genshade

genshade is a 0.6 V band-pass filter IP for the SKY130 analog front end of a biopotential sensing chip. It is centred at 1 kHz with a design Q of 2, and the centre can be retuned from 0.8 to 1.6 kHz without moving Q. Two DDTA integrators form a biquad whose transconductances never move. Two more DDTAs, each loaded by a res_xhigh_po resistor, sit in the feedback paths as shadow gain stages: the centre stage (x3, control current ictl_f) scales the integrator loop gain, and the Q stage (x4, ictl_q) scales the damping term. Every DDTA is built on the multiple-input bulk-driven MOS technique, so the signals reach the bulks of pfet_01v8_lvt devices through MIM capacitor dividers.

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

The whole filter is on transistors as a schematic with junction areas and estimated wire loads; no block is drawn yet. Every figure below comes from `signoff run signoff/genshade.toml` on 2026-12-24 (configuration genshade, kind models), and the corner column names where the worst value was found. Rows that are not met stand in signoff/pending with their reason.

| row | limit | figure | corner |
|---|---|---|---|
| centre frequency, typical (fc_tt) | 950 to 1050 Hz | 1011 Hz | tt |
| centre frequency, every corner (fc) | 800 to 1200 Hz | 744 Hz, not met (799 Hz at ss_cold, 1147 Hz at ff_hot) | ss_cold, low R, high C |
| Q drift, 0.8 to 1.6 kHz (q_drift) | at most 10% | 0.45% | tt |
| tuning range (tuning_low, tuning_high) | 0.8 and 1.6 kHz reached | 787 Hz to 1741 Hz | tt |
| input-referred noise, 100 Hz to 10 kHz (noise) | at most 300 uVrms | 208 uVrms | tt |
| THD at 50 mV peak (thd) | at most 2% (1% stretch) | 1.12% | ff_hot |
| follower phase margin (pm, pm_schematic) | at least 50 deg | 54.5 deg | tt, x3 |
| output offset, 3 sigma (offset) | within 60 mV | 30.8 mV | tt, 30 samples |
| supply power (power) | at most 4 uW | 2.12 uW | tt |
| band-pass function, typical (function_tt) | at least 24 dB | 26.1 dB | tt |
| band-pass function, every corner (function) | at least 20 dB | 19.5 dB, not met (21.3 dB at ss_cold) | ss_cold, low R, high C |
| start-up to 10 mV (startup) | at most 300 ms | 225 ms (171 ms at ss_cold with low R and high C, 5.3 ms at ss_cold) | tt |
| model against transistors (model_fc) | within 5% | no model yet | |

The project adds three rows of its own. fc_passive_crossings holds the centre to 800 to 1200 Hz with the resistors and capacitors at opposite corners (744 and 1240 Hz, not met). v1_offset holds the DC level of the C1 node to 50 mV at 3 sigma (103 mV, not met). thd_v1_shifted repeats the THD run with the input's DC level moved 50 mV either way, which moves v1 the other way (2.00% at ss_cold with low R and high C, not met).

## Set-up

Two commands do everything on a fresh machine with the tools below on PATH:

```
make typical    # the filter at the typical corner: fc, tone, thd, noise and power, with their figures
make test       # the extractor tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages (numpy, pytest) and checks the tools first, then calls `make test`.

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command. signoff judges every row of the specification over the corners and mismatch, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.

## Design

The nominal setting puts the centre at 1 kHz with Q = 2. The figures below were read at tt from the tuning bench (which measures f_core and Q_core with both control currents off, and A1 and A2 as va1/vo and va2/vo) and from the kit's device values.

| quantity | value |
|---|---|
| f_core, Q_core (control currents off) | 716 Hz, 2.08 |
| C1, C2 | 16.2 pF, 81 pF (9 and 45 units of 1.8 pF, so C2/C1 = 5 exactly) |
| g1, g2 (core TAs at 4.4 nA each) | about 0.17 uS |
| R_S1, R_S2 | 4 MOhm, 2 MOhm (res_xhigh_po) |
| resistor in series with C1 | 0.9 MOhm (R C1 = 15 us) |
| A1, A2 at 1 kHz | 0.95, 0.45 |
| ictl_f, ictl_q at 1 kHz (27 C, PTAT) | 6.6 nA, 6.2 nA |
| ictl_f, ictl_q at 0.8 and 1.6 kHz | 1.6 and 2.1 nA, 36 and 20 nA |

The Q-hold law is 1 + A2 = (Q_core / Q) sqrt(1 + A1), with 1 + A1 = (f / f_core)^2. We keep the loop delay out of it with a resistor in series with C1. The loop x3, R_S1, x1, TA1, x2, TA2 holds about 15 us of delay, which would lift Q with the centre, and R C1 gives the same amount of phase lead. Both scale with w0, so the law holds over the whole range.

Current at tt, from the design values (the power bench measures 3.53 uA in all):

| block | current |
|---|---|
| x1, x2, x4 DDA (15 nA reference, 135 nA tail, 345 nA class A) | 0.50 uA each |
| x3 DDA (three times the others' bias, for its 2 pF load and its noise) | 1.49 uA |
| TA1, TA2 (core, 4.4 nA reference) | 76 nA each |
| TA3, TA4 (shadow, at the nominal control currents) | about 110 nA each |
| bias (ibias 100 nA and its 20 nA copy) | 0.12 uA |
| vcm divider | 0.15 uA |

### Devices

The specification names pfet_01v8 for the bulk-driven devices. We use pfet_01v8_lvt, the low-threshold flavour of the same 1.8 V pMOS, each in its own n-well. With its gate at vss and source and bulk at 0.3 V, a pfet_01v8 of W/L = 10 carries 19 fA at tt, 0.6 fA at ss_cold and 1.2 pA at ff_hot, where the lvt device carries 42 nA, 1.1 nA and 0.86 uA (`make input-device`). A bulk-driven pair on the standard device would need its wells forward-biased by the whole of VDD/2.

Every MOS has its junction areas, matched devices are repeated instances of one unit, and the wire-load estimates sit in one group at the end of each netlist. The pseudo-resistors reach 100 GOhm and more, so the benches set ngspice's gmin to 1 fS (benches/fixture.spice); its default of 1 pS across every junction loads the bulks and moved the offset, v1 and start-up figures. res_xhigh_po has no temperature coefficient and no body noise in ngspice, so the noise bench adds each poly resistor's 4kT/R itself through a noiseless controlled source, and the missing coefficient (about -2.5e-3 per K on R_S1 and R_S2) is left out of the corner figures, as noted in doc/design_review.rst.

### Runs outside CI

| target | what it runs |
|---|---|
| `make input-device` | pfet_01v8 against pfet_01v8_lvt at tt, ss_cold and ff_hot |
| `make bulk-op` | source-to-bulk voltage of every input device and each bulk's DC error, at the corners and the hot crossings |
| `make offset-low` | the offset bench at the 0.8 kHz setting, 30 samples |
| `make crossings` | fc, pm and the bulk operating point at the crossings of the specification's ranges |

They use `sim/run.sh`, which puts the kit's model header for any corner in front of a bench deck and runs ngspice once, because sign-off only runs the corners of its configuration.

### Benches

Each bench is a plain ngspice deck in benches/ that feeds the IP from {vdd}, drives in through 10 kOhm at VDD/2, loads out with 2 pF and sinks PTAT currents from ibias (100 nA at 27 C), ictl_f and ictl_q (benches/fixture.spice). The measurements on the raw files are the `meas` package (`python3 -m meas COMMAND`), which the tests in tests/ cover.

| bench | what it does | figures |
|---|---|---|
| fc | AC at the nominal setting | fc_hz, q |
| tuning | measures f_core and Q_core, then sets eight control pairs along the Q-hold law from 780 Hz to 1.7 kHz, each trimmed until va1/vo and va2/vo give the law's A1 and A2 | fc_min_hz, fc_max_hz, q_drift_pct |
| noise | .noise with each poly resistor's thermal noise added, over the centre gain | vn_in_uv and each block's share |
| thd | finds the centre at its own corner, then a 50 mV peak tone there | thd_pct |
| tone | 20 mV each at 100 Hz, 1 kHz and 10 kHz | rejection_db |
| pm, pm_schematic | opens each follower between w_k and fb_k with a voltage and a current injection | pm1_deg to pm4_deg, ugf and loop gain at 10 kHz, pm_min_deg |
| offset | DC with mismatch, 30 fixed seeds at tt | vos_mv, v1_mv |
| power | idle transient, every current from vdd | p_uw |
| startup | 10 us supply ramp from zero, 600 ms | settle_ms |

pm_schematic simulates build/schematic/ddta_schematic.spice, a copy of the ddta schematic under another name that `make schematic` writes, so it keeps judging the schematic once the ddta has a layout. The noise, offset and tuning benches instantiate genshade_core with each w_k tied to its fb_k in the deck, which is the same circuit as genshade. They do so because sign-off rewrites a probe two levels down (xdut.xcore.va1) into the flattened name of an extracted cell, so their probes and noise sources must sit one level down.
