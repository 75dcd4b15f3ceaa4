genshade datasheet
==================

genshade is a second-order band-pass filter for the SKY130 analog front end of a biopotential
sensing chip, running from a 0.6 V supply. It is centred at 1 kHz with a Q of 2. At typical
conditions the SoC can retune the centre from 0.8 to 1.6 kHz with two control currents while Q
moves by less than 4%, and the range at the other corners is given with the control law. It is
meant for the team that integrates the front end. The SoC supplies the bias and control currents
as PTAT sinks, drives the input at mid-rail and reads the output at mid-rail.

The filter is a voltage-mode shadow filter, after the one in "0.5 V Multiple-Input
Multiple-Output Differential Difference Transconductance Amplifier and Its Applications to Shadow
Filter and Oscillator" (Khateb et al., IEEE Access, 2023, section II.B). Two DDTA integrators form
a biquad whose transconductances never move. Two more DDTAs sit in the feedback paths as shadow
gain stages, each a follower with a transconductor (TA) driving a res_xhigh_po resistor. The centre
stage (x3, control current ictl_f) scales the loop gain of the integrators and so moves the centre.
The Q stage (x4, ictl_q) scales the damping term to hold Q. Every DDTA has a bulk-driven
differential-difference input stage on pfet_01v8_lvt devices, whose bulks take their signals
through MIM capacitor dividers, a Miller-compensated class-A second stage and a bulk-driven TA with
triode source degeneration.

Block diagram
-------------

::

                vcm   va1                             v1     in    va2
                 |     |                               |      |     |
             +---+-----+---+                      +----+------+-----+----+
             |   x1 ddta   |   TA1, g1            |        x2 ddta       |   TA2, g2
             | follower w1 |-------------> v1     | follower w2          |-------------> vo
             +-------------+               |      +----------------------+               |
                                   R_lead 1.63 MOhm                                  C2 81 pF
                                           |                                             |
                                      C1 16.2 pF                                        vss
                                           |
                                          vss

             +-------------+
      vo --->|   x3 ddta   |----+---------------------------------------------------> out
             | follower w3 |    |     R_S1 10 MOhm
             +-------------+    +-------/\/\/-------+-------> va1 = (1 + A1) vo
                TA3, I = ictl_f  ------------------>+
             +-------------+
      vo --->|   x4 ddta   |----+     R_S2 2.5 MOhm
             | follower w4 |    +-------/\/\/-------+-------> va2 = (1 + A2) vo
             +-------------+                        |
                TA4, I = ictl_q  ------------------>+

      ibias ---> bias: DDA currents of x1 to x4, TA1 and TA2 currents
      vdd ---> vcm divider, 4 x 1 MOhm with 10.8 pF ---> vcm (pin, and the reference of every TA)

x1 follows 2 vcm - va1 and x2 follows v1 + in - va2. Each TA turns its follower's output less vcm
into a current. With A1 = gS1 R_S1 and A2 = gS2 R_S2, where gS1 and gS2 are the TA3 and TA4
transconductances that the control currents set, the response from in to out is

.. math::

   H(s) = \frac{s C_1 g_2}{s^2 C_1 C_2 + s C_1 g_2 (1 + A_2) + g_1 g_2 (1 + A_1)}

so that the centre moves as sqrt(1 + A1) and Q as sqrt(1 + A1) / (1 + A2). The gain at the
centre is 1 / (1 + A2), about -2.2 dB at the nominal setting. Both shadow gains are 1 + A, never
1 - A, so no setting of the control currents can make the filter unstable. With both control
currents at zero the filter falls back to its core, 785 Hz with Q = 2.16 at tt.

Pins
----

Levels are from ``make fc-factors`` on 2026-12-24, an operating point of the filter at the nominal
setting on the schematic copies with the extraction's wire loads as estimates. Pin levels were not
run at the skewed corners. The SoC sinks every
bias and control current from its pin, so the current flows from vdd through the IP and is counted
in the supply power.

.. list-table::
   :header-rows: 1
   :widths: 10 12 40 38

   * - pin
     - direction
     - function
     - level at tt / ss_cold / ff_hot
   * - in
     - input
     - Band-pass input. It drives one 1 pF input capacitor of x2 and its small n-well through
       an nfet switch (0.27 MOhm at tt) that opens in oscillator mode. The testbenches drive it
       from 10 kOhm at VDD/2.
     - DC at VDD/2 (300 / 285 / 315 mV), set by the driving stage, for which vcm is provided
   * - out
     - output
     - Filter output, x3's follower. The testbenches load it with 2 pF.
     - 300.0 / 285.0 / 312.4 mV without mismatch; offset 37.3 mV at 3 sigma (see below)
   * - vcm
     - output
     - VDD/2 reference for the driving stage. 1 MOhm source resistance with 10.8 pF, so it must
       not be loaded with DC current.
     - 300.0 / 285.0 / 315.3 mV
   * - ibias
     - bias
     - Bias current, sunk by the SoC: 100 nA at 27 C, proportional to absolute temperature.
     - 270 / 104 / 466 mV
   * - ictl_f
     - bias
     - Centre control current, sunk by the SoC, PTAT. Sets gS1 and so A1.
     - 396 / 222 / 593 mV at 1.23 nA (nominal setting)
   * - ictl_q
     - bias
     - Q control current, sunk by the SoC, PTAT. Sets gS2 and so A2.
     - 376 / 204 / 576 mV at 2.0 nA (nominal setting)
   * - osc
     - input, digital
     - Mode: vss for the filter, vdd for the oscillator, which runs at the filter's centre. It
       drives the gates of the mode switches (about 4 pF) and an inverter.
     - 0 or vdd, static
   * - out_q
     - output
     - x2's follower output in oscillator mode, in quadrature with out. Open in filter mode,
       where it is held only by the switch's leakage to x2's output.
     - about VDD/2 in oscillator mode
   * - vdd
     - supply
     - 0.6 V supply.
     - 0.57 to 0.63 V
   * - vss
     - supply
     - Ground. C1, C2 and the vcm decoupling return to it.
     - 0 V

The control pins sit lowest at high current and low temperature. At ss, 0 C, 0.57 V with both
control currents at 20 nA they sit 108 mV above vss, and at 30 nA 89 mV (``make tuning-corners``,
schematic copies), while the top of the sweep at ss_cold takes 17.5 nA of ictl_f, and ibias sits
at 104 mV at ss_cold. Each current sink of the SoC must therefore hold its current with 100 mV
across it. The testbenches model each
sink as a PTAT current that falls by 1% at 92 mV and gives out below about 50 mV.

Currents are quoted by their value at 27 C throughout this document. At 0 C a PTAT pin carries
0.91 times that value and at 70 C 1.14 times.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - condition
     - range
     - note
   * - supply vdd
     - 0.57 to 0.63 V
     - 0.60 V typical
   * - temperature
     - 0 to 70 C
     -
   * - ibias
     - 100 nA at 27 C, PTAT
     -
   * - ictl_f, ictl_q
     - 0 to 17.5 nA and 0 to 9.1 nA, values at 27 C
     - see the control law below
   * - input DC level
     - VDD/2
     - from vcm or an equal reference
   * - input signal
     - up to 50 mV peak at the centre
     - the THD row's amplitude
   * - source resistance at in
     - 10 kOhm
     - as in the testbenches
   * - load at out
     - 2 pF
     - as in the testbenches

The corners of sign-off are tt (0.60 V, 27 C), ss_cold (ss, 0.57 V, 0 C, resistors and capacitors
high), ff_hot (ff, 0.63 V, 70 C, resistors and capacitors low), the passive crossings
ss_cold_r_low_c_high and ff_hot_r_high_c_low, and the skewed corners fs_room (fs, 0.60 V, 27 C)
and sf_hot_low_supply (sf, 0.57 V, 70 C).

Signed-off figures
------------------

Every figure below comes from the sign-off run of the genshade and ddta configurations on
2026-12-24 (``signoff run``), with the drawn DDTA extracted in all four positions unless the source
says otherwise. The worst value over the corners of the row is given with the corner where it was
found. Rows that are not met are listed under open items.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 12 28

   * - row
     - limit
     - figure
     - source
     - where (run of 2026-12-24)
   * - centre at tt (fc_tt)
     - 950 to 1050 Hz
     - 973.6 Hz
     - extracted
     - genshade, tt
   * - centre at every corner (fc)
     - 800 to 1200 Hz
     - 802.3 to 1198.9 Hz
     - extracted
     - genshade, ss_cold_r_low_c_high and ff_hot_r_high_c_low (849 Hz at ss_cold, 1121 Hz at ff_hot)
   * - Q drift, 0.8 to 1.6 kHz (q_drift)
     - at most 10%
     - 3.9% (790 to 1764 Hz)
     - extracted
     - genshade, tt
   * - noise, 100 Hz to 10 kHz, over the centre gain
     - at most 300 uVrms
     - 209 uVrms
     - extracted
     - genshade, tt
   * - THD, 50 mV peak at the centre
     - at most 2% (1% stretch)
     - 0.33%
     - extracted
     - genshade, worst at tt
   * - follower phase margin (pm)
     - at least 50 deg
     - 63.4 deg
     - extracted
     - genshade, ff_hot_r_high_c_low, x3
   * - follower phase margin (pm_schematic)
     - at least 50 deg
     - 60.3 deg
     - schematic
     - genshade, ff_hot_r_high_c_low, x3
   * - output offset, 3 sigma
     - within 60 mV
     - 37.3 mV (30 samples)
     - extracted
     - genshade, tt
   * - supply power
     - at most 4 uW
     - 2.09 uW
     - extracted
     - genshade, tt
   * - band-pass function (function_tt, function)
     - 24 dB at tt, 20 dB
     - 25.2 dB, 21.4 dB
     - extracted
     - genshade, tt and ss_cold_r_low_c_high
   * - start-up of out
     - at most 300 ms
     - 128 ms
     - extracted
     - genshade, ss_cold_r_low_c_high
   * - model against transistors, centre (model_fc)
     - within 5%
     - 0.86% (model 1209.2 Hz, transistors 1198.9 Hz)
     - model against extracted
     - genshade, ff_hot_r_high_c_low (0.09% at tt, at most 0.53% elsewhere)
   * - DDTA follower phase margin (follower_pm)
     - at least 50 deg
     - 64.9 / 69.0 / 65.3 deg
     - extracted
     - ddta, tt / ss_cold / ff_hot
   * - DRC and LVS of the DDTA
     - zero errors, match
     - clean in Magic and KLayout, 125 devices matched
     - layout
     - ddta

The project holds a few rows of its own besides these. The centre at the skewed corners is 1022 Hz at fs_room and
929 Hz at sf_hot_low_supply, with at least 24.9 dB of band-pass function there. THD with v1 moved
50 mV either way stays at 0.70% or less.

Typical curves
--------------

Each curve is drawn by ``make datasheet-curves`` from the transistor runs of ``make
datasheet-runs``, which runs each bench with ``signoff sim`` on the genshade configuration, one
corner at a time, with the drawn DDTA extracted. The figures here come from those runs on
2026-12-24, and every picture names its bench, corners and date. The centres of these runs agree
with the sign-off run to the last digit given above.

.. figure:: curve_ac.png

   Response from the source to out at the nominal setting at the seven corners (bench fc).

The centre spreads from 802 Hz (ss_cold_r_low_c_high) to 1199 Hz (ff_hot_r_high_c_low), and Q
from 1.93 to 2.10. The peak gain is -1.6 to -2.8 dB.

.. figure:: curve_tuning.png

   Q (left) and both control currents (right) against the centre along the Q-hold law at tt,
   ss_cold and ff_hot (bench tuning). The shaded band is 0.8 to 1.6 kHz.

.. figure:: curve_noise.png

   Output noise density at out at tt and the nominal setting (bench noise), as ngspice's .noise
   gives it, and the same density divided by the gain at the centre.

The solid curve is the noise density at out, which is output noise and is not referred to the
input. The noise row integrates it from 100 Hz to 10 kHz and divides the result by the gain at the
centre (0.777, from the same run), which refers it to the input at the centre frequency only. The
dashed curve is the density divided by that same gain, so its integral over the band is the row's
figure. Away from the centre the real input-referred density is higher,
because the gain falls faster than the noise. Over the band the output noise is 163 uVrms, or
209 uVrms over the centre gain. x1 and x3 give about 133 uVrms each of that figure, x2 75 and x4
49, and the poly resistors 23 uVrms together. res_xhigh_po makes no body noise in ngspice, so the
bench adds each poly resistor's 4kT/R itself.

.. figure:: curve_thd.png

   THD at the centre against input amplitude at the seven corners, on the real-number model with
   the transistor thd bench at 50 mV beside it (``make model-thd``, 2026-12-24).

THD against amplitude comes from the real-number model (``make model-thd``), at the model's own
centre at the nominal setting. At 50 mV the model gives 0.06 to 0.25% and the transistors 0.14 to
0.33%, so the model reads low, by a factor of 3.2 at sf_hot_low_supply at worst. It carries the
large-signal curves of the four TAs but takes the followers as linear (doc/model.rst describes the
model). THD stays under 2% to about
100 mV at tt, ss_cold and fs_room, and to about 80 mV at ff_hot. Above about 120 mV TA2's input
leaves the range over which its curve was fitted, where the model holds TA2's current flat, so the
figures at 150 and 200 mV rest on that clamp.

.. figure:: model_tuning.png

   Centre and Q along the Q-hold law from 0.5 to 2 kHz at tt, ss_cold and ff_hot, on the
   real-number model (``make model-tuning``, 2026-12-24).

On the model the Q-hold law holds Q within 0.4% from 0.8 to 1.6 kHz at tt, where the transistor
tuning bench gives 3.9%. Below f_core the law asks for negative gains, so both currents are zero
there and the centre stays at f_core. At ff_hot the model's f_core is 895 Hz, 9.5% under the
transistors' 989 Hz, because the model takes the shadow TAs' g in proportion to their control
currents and knows nothing of their leakage at that corner (see the open items).

.. figure:: ddta_layout.png

   The drawn DDTA, 294 by 152 um.

Control law
-----------

The centre is set by 1 + A1 = (f / f_core)^2, and Q is held by 1 + A2 = (Q_core / Q) sqrt(1 + A1).
A1 and A2 grow almost in proportion to the control currents, because TA3 and TA4 run in weak
inversion. The tuning bench finds f_core and Q_core with both currents off, then trims each pair of
currents until the measured A1 and A2 follow the law for Q = 2, and measures the centre and Q that
result. The table gives the currents at 27 C from the tuning runs of ``make datasheet-runs`` on
2026-12-24 (extracted DDTA).

+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| setting | tt                       | ss_cold                  | ff_hot                   |
|         +--------+--------+--------+--------+--------+--------+--------+--------+--------+
| (Hz)    | centre | ictl_f | ictl_q | centre | ictl_f | ictl_q | centre | ictl_f | ictl_q |
|         | (Hz)   | (nA)   | (nA)   | (Hz)   | (nA)   | (nA)   | (Hz)   | (nA)   | (nA)   |
+=========+========+========+========+========+========+========+========+========+========+
| 780     | 790    | 0.05   | 0.44   | 781    | 0.69   | 0.97   | 995    | 0.00   | 0.56   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 800     | 799    | 0.09   | 0.48   | 801    | 0.85   | 1.12   | 995    | 0.00   | 0.56   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 900     | 907    | 0.75   | 1.17   | 905    | 1.74   | 1.87   | 995    | 0.00   | 0.56   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1000    | 1011   | 1.53   | 1.88   | 1010   | 2.80   | 2.66   | 995    | 0.00   | 0.57   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1100    | 1116   | 2.45   | 2.61   | 1116   | 4.03   | 3.48   | 1018   | 0.23   | 1.37   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1200    | 1221   | 3.49   | 3.37   | 1223   | 5.47   | 4.33   | 1100   | 1.03   | 2.12   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1300    | 1328   | 4.66   | 4.14   | 1331   | 7.15   | 5.21   | 1194   | 1.88   | 2.84   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1400    | 1435   | 5.96   | 4.92   | 1441   | 9.10   | 6.12   | 1289   | 2.75   | 3.56   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1500    | 1544   | 7.42   | 5.73   | 1552   | 11.39  | 7.07   | 1385   | 3.69   | 4.29   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1600    | 1653   | 9.02   | 6.54   | 1665   | 14.14  | 8.04   | 1481   | 4.71   | 5.03   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1700    | 1764   | 10.78  | 7.37   | 1779   | 17.52  | 9.06   | 1577   | 5.81   | 5.77   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+

The setting is the centre that the bench's law aims at. Where a setting lies below 1.01 f_core
the bench aims at 1.01 f_core instead, so the lowest rows at tt and ff_hot repeat a centre. The
table is printed by ``python3 doc/curves.py --tables`` from the same runs. Along the law the
centres land from 0.3% below to 4.6% above their settings at tt and ss_cold. Q stays between 2.05
and 2.18 at tt and between 2.10 and 2.13 at ss_cold, and the Q drift row reads 3.9% at tt over 0.8
to 1.6 kHz.

The range reached at each corner is:

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 42

   * - corner
     - f_core, Q_core (both currents off)
     - centres reached
     - limit
   * - tt
     - 785 Hz, 2.16
     - 790 to 1764 Hz
     - both ends of the sweep
   * - ss_cold
     - 676 Hz, 2.11
     - 781 to 1779 Hz
     - both ends of the sweep, where 1.6 kHz takes 14.1 nA of ictl_f
   * - ff_hot
     - 989 Hz, 2.32
     - 995 to 1577 Hz
     - the bottom is set by the IP, the top by the sweep

At ff_hot the centre cannot be brought below about 995 Hz. With ictl_f trimmed down to 4 fA, A1
still reads 0.217 there, so TA3 keeps some transconductance with no control current. With both
pins sinking 1 fA, each pin sits within 0.04 mV of vdd at ff_hot, so the TA's reference diode runs
near VSD = 0 and carries only the pin's current. Its tails, at the same VSG of about zero but with
130 mV of VSD, carry the pfet_01v8_lvt's off current, about 0.2 nA a square at ff and 70 C against
1.5 pA at tt, and give A1 = 0.22 and A2 = 0.11. No size of the reference cures this, because at
sf and 0 C the same device needs 0.52 V of VSG to carry 4.7 nA at W/L = 1. The bench takes the
centre with both currents off as the core with A1 = 0, so at ff_hot its law asks for too little A1
at each setting, and its last setting ends at 1577 Hz with only 5.8 nA of ictl_f, against the
17.5 nA that ss_cold reaches. A sweep to higher currents at ff_hot has not been run, so the top of
the range there is not known.

Trim
----

Every die is trimmed once at test, at 27 C and 0.60 V, and the SoC then holds ictl_f and ictl_q as
PTAT sinks at the values found, as it does ibias. The test program needs only the centre and Q at
out, and runs these steps:

1. Set both control currents to zero and measure the centre and Q, which are f_core and Q_core.
2. Set ictl_f and ictl_q from the control law for 1 kHz and Q = 2, with the shadow stages' gains
   per nA at 27 C on tt: A1 = 0.41 per nA of ictl_f and A2 = 0.092 per nA of ictl_q.
3. Measure the centre and Q, and correct both currents. ictl_f scales with f^2 - f_core^2. A2 is
   read as Q_core (fc / f_core) / Q - 1 and scaled by the Q that the corrected centre will give
   over 2.
4. Repeat step 3 until the centre is within 0.2% of 1 kHz and Q within 0.2% of 2, at most three
   times, and store both settings.

At six corners these steps take three or four settings after the core and land within 0.043% of
1 kHz, with Q 1.999 to 2.003 (``make trim-pins``, doc/records/trim_pins.txt, commit 3bb4389).
One pA of ictl_f moves the centre by at most 0.013%, and one pA of ictl_q moves Q by at most
0.014%, so a 20 pA step leaves both within about 0.14% of the exact setting. The trim needs up to
3.6 nA of ictl_f and 4.2 nA of ictl_q, and 1.6 kHz at ss_cold needs about 14 nA of ictl_f, so a
10-bit control DAC of 20 pA steps serves the trim and the tuning range.

The trim rows judge the trim bench, which sets the first currents from the stage gains inside the
filter and corrects each current once. The table gives its result at each corner's own
temperature and supply, and the drift of a die trimmed at 27 C and 0.60 V and then run at the
corner on the same PTAT currents (trim and trim_drift benches through ``signoff sim``, extracted
DDTA, 2026-12-24, commit efb7426). The drift includes the resistors' temperature coefficient.

.. list-table::
   :header-rows: 1
   :widths: 24 11 9 9 10 10 13 9

   * - corner
     - centre (Hz)
     - error (%)
     - Q
     - ictl_f (nA)
     - ictl_q (nA)
     - drift (%)
     - drift Q
   * - tt
     - 1002.5
     - +0.25
     - 1.998
     - 1.443
     - 2.195
     - +0.25
     - 1.998
   * - ss_cold
     - 1003.2
     - +0.32
     - 2.005
     - 2.483
     - 2.687
     - -2.18
     - 2.003
   * - ff_hot
     - 1000.3
     - +0.03
     - 2.010
     - 0.183
     - 1.565
     - +4.24
     - 2.065
   * - ss_cold_r_low_c_high
     - 1003.0
     - +0.30
     - 2.003
     - 3.568
     - 4.227
     - -2.39
     - 2.006
   * - ff_hot_r_high_c_low
     - not trimmed
     -
     -
     -
     -
     - +6.83
     - 2.070
   * - fs_room
     - 999.4
     - -0.06
     - 1.998
     - 1.049
     - 1.807
     - -0.06
     - 1.998
   * - sf_hot_low_supply
     - 1002.3
     - +0.23
     - 1.996
     - 2.061
     - 2.847
     - +0.23
     - 2.009

At ff_hot_r_high_c_low the centre with both currents off is already 1013.8 Hz at 70 C, so no
setting reaches 1 kHz at that corner's own temperature. The same die trimmed at 27 C reaches
1001.3 Hz, and then runs 6.8% high at 70 C. At the hot ff corners the shadow TAs' tails carry the
lvt pfet's off current with no control current (see the control law), and that current grows
with temperature, so A1 rises on the same pin current. The cold corners run about 2.3% low,
within the drift row's 3%.

Mismatch spreads the untrimmed filter. Over the 30 fixed seeds at tt the centre at the nominal
setting has a sigma of 4.33% (905 to 1063 Hz) and Q 4.78% (``make mismatch-fc``). At
ss_cold_r_low_c_high f_core spreads by 4.4% sigma (621 to 734 Hz). After the trim every one of the 30 samples at ss_cold_r_low_c_high lies within 0.26 to 0.34% of
1 kHz, with Q 2.000 to 2.006. At ff_hot_r_high_c_low 18 samples cannot be trimmed at 70 C,
because their f_core lies at 1001.9 to 1088.0 Hz, and the other 12 land within 0.24% with Q 2.002
to 2.025 (``make trim-mismatch``, doc/records/trim_mismatch.txt).

Area and power
--------------

The supply power is 2.09 uW at tt (sign-off run, power bench), 3.5 uA from 0.6 V, which includes
the bias and control currents that the SoC sinks from the pins.

Only the DDTA is drawn, so the area of the whole IP is an estimate. We took each part's footprint
from the drawn DDTA or from the generator cells of the kit, and allowed for wiring as below.

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - part
     - basis of the estimate
     - area (um2)
   * - four DDTAs
     - drawn, 294 by 152 um each
     - 178 200
   * - C1 and C2, 54 MIM units
     - the generator's 30 by 30 um unit is 31.9 by 30.4 um, placed at 2 um spacing as in the DDTA
     - 59 200
   * - R_S1, R_S2 and the C1 series resistor
     - 2254 um of res_xhigh_po_0p35 in segments of about 100 um on the 2 um pitch of the DDTA's
       resistor, with 5.7 um of end per segment
     - 4 800
   * - bias
     - 16 850 um2 of gate area, times 1.4 for the generator's footprint (1.2 to 1.4 times the gate
       area for the larger devices of the drawn DDTA), times 2 for wells, taps and wiring
     - 47 000
   * - vcm
     - six MIM units and 544 um of res_xhigh_po_0p35, as above
     - 7 800
   * - total
     -
     - about 297 000

The blocks come to about 0.30 mm2. With 15% more for the wiring between them and the MIM array's
own routing, we expect about 0.34 mm2. The bias line is the least certain. In the drawn DDTA the
devices cover only 30% of the outline, and the rest goes to the wells of separate nets and two
routing channels, so a drawn bias block can come out larger than the factor of two allows.

Devices
-------

The specification names pfet_01v8 for the bulk-driven devices. We use pfet_01v8_lvt, the
low-threshold flavour of the same 1.8 V pMOS, each in its own n-well. With its gate at vss and
source and bulk at 0.3 V, a pfet_01v8 of W/L = 10 carries 19 fA at tt, 0.6 fA at ss_cold and 1.2 pA
at ff_hot, where the lvt device carries 42 nA, 1.1 nA and 0.86 uA (``make input-device``). A
bulk-driven pair on the standard device would need its wells forward-biased by the whole of VDD/2,
and at 70 C that junction's conductance would swamp the input capacitors.

The capacitors are cap_mim_m3_1 and the resistors res_xhigh_po_0p35. ngspice drops the resistors'
temperature coefficient (about -2.5e-3 per K), so the benches put it back for R_S1, R_S2 and the C1
series resistor (10.6% low at 70 C and 6.3% high at 0 C, ``make resistor-tc``). Each figure here
names the run that made it, and runs dated before the coefficient was put back leave it out.

Open items
----------

These rows and parts are not met or not built yet. Each stays listed until it is.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - item
     - state
   * - DC level of the C1 node (v1_offset)
     - 92 mV at 3 sigma at tt against 50 mV. v1 takes the offsets of x2, TA2, x4 and TA4 that the
       loop does not force onto out. Halving them needs about four times the area of the DDA pair,
       its load and the TA's input and mirror devices. THD with v1 moved 50 mV either way is met.
   * - bulk DC error (bulk_error)
     - 47 mV at sf_hot_low_supply against 10 mV, and under 4 mV at every other corner. At 70 C and
       0.57 V with slow pMOS the pair's source junctions carry more current than the
       pseudo-resistors, so every bulk sits high.
   * - follower gain (follower_gain)
     - 0.941 at sf_hot_low_supply against 0.97, for the same reason, and 0.948 to 0.969 at fs_room,
       ff_hot and tt, where the slower extracted follower adds phase lag at 1 kHz.
   * - start-up of the bulks (startup_bulk)
     - 327 ms at ss_cold_r_low_c_high against 300 ms. The bulks are set by pseudo-resistors of
       tens of GOhm. out itself settles in 128 ms there.
   * - offset at the 0.8 kHz setting
     - 57.9 mV at 3 sigma over 200 samples, 63.1 mV with the 95% upper bound on sigma, against
       60 mV (``make offset-low``). At 0.8 kHz 1 + A1 is close to 1 and divides none of the offset
       away.
   * - crossings
     - On the schematic copies the centre reaches 1206 Hz at ff, 70 C, 0.63 V with resistors high
       and capacitors low (``make crossings``). The extracted filter, which the rows judge, gives
       1198.9 Hz there.
   * - tuning range at ff_hot
     - The centre cannot be brought below about 995 Hz at ff_hot, because the shadow TAs' tails
       carry the lvt pfet's off current with no control current, so A1 stays at 0.217. The tuning
       bench counts that A1 as part of the core, so its sweep ends at 1577 Hz there with 5.8 nA of
       ictl_f. The top of the range at ff_hot is not known (see the control law).
   * - trim at ff_hot_r_high_c_low (trim_fc, trim_q, trim_fc_mismatch, trim_q_mismatch)
     - The centre with both currents off is 1013.8 Hz at that corner's 70 C, and 18 of 30 mismatch
       samples lie above 1 kHz there too, so the trim at the corner itself cannot reach 1 kHz. The
       other corners and samples trim within 0.34%.
   * - drift after trim (drift_fc)
     - +6.8% at ff_hot_r_high_c_low and +4.2% at ff_hot against 3%, from the same off current,
       which grows with temperature.
   * - spread from mismatch (fc_mismatch, q_mismatch)
     - 4.33% and 4.78% sigma at tt against 1.5% and 2%. The TA's nfet mirror units give 3.9% of
       the centre and 3.6% of Q, and larger units slow the TA in proportion
       (doc/design_review.rst).
