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

The design is a first cut on transistors (schematic with estimated wire loads). Figures are from `signoff run signoff/genshade.toml` on the schematic, run on 2026-12-24; the worst corner is named.

| row | limit | figure | where |
|---|---|---|---|
| centre frequency, typical (fc_tt) | 950 to 1050 Hz | 1013 Hz | tt |
| supply power (power) | at most 4 uW | 1.70 uW | tt |
| phase margin (pm, pm_schematic) | at least 50 deg | 51.5 deg | tt, x3 |
| output offset, 3 sigma (offset) | within 60 mV | 47.9 mV | tt, 30 samples |
| THD at 50 mV (thd) | at most 2% | 1.67% | tt |
| band-pass function, typical (function_tt) | at least 24 dB | 22.4 dB, not met | tt |
| noise (noise) | at most 300 uVrms | 335 uVrms, not met | tt |

Every row that is not met stands in signoff/pending with its reason.

## Set-up

Two commands do everything on a fresh machine with the tools below on PATH:

```
make typical    # the filter at the typical corner: fc, tone, thd, noise and power, with their figures
make test       # the extractor tests, then signoff run on every configuration in signoff/
```

`.ci/run` installs the Python packages (numpy, pytest) and checks the tools first, then calls `make test`.

The project needs ngspice 45, the SKY130 kit under `$PDK_ROOT`, Python 3 with numpy and pytest, GNU make, and `signoff`, the sign-off command. signoff judges every row of the specification over the corners and mismatch, and its last line is the verdict: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints.
