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
                                   R_lead 1.47 MOhm                                  C2 90 pF
                                           |                                             |
                                        C1 18 pF                                        vss
                                           |
                                          vss

             +-------------+
      vo --->|   x3 ddta   |----+---------------------------------------------------> out
             | follower w3 |    |     R_S1 10 MOhm
             +-------------+    +-------/\/\/-------+-------> va1 = (1 + A1) vo
                TA3, I = ictl_f  ------------------>+
             +-------------+
      vo --->|   x4 ddta   |----+     R_S2 5 MOhm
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
centre is 1 / (1 + A2), -2.9 dB at the nominal setting at tt (fc bench). Both shadow gains are 1 + A, never
1 - A, so no setting of the control currents can make the filter unstable. With both control
currents at zero the filter falls back to its core, 707 Hz with Q = 2.15 at tt.

Pins
----

Levels are from ``make fc-factors`` on 2026-12-24, an operating point of the filter at the nominal
setting on the schematic copies with the extraction's wire loads as estimates. The table's levels
were not run at the skewed corners, and at sf, 0 C, 0.57 V the bias and control pins sit lower
than at any corner of the table (see below). The SoC sinks every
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
     - Band-pass input. It drives one 1 pF input capacitor of x2 and its small n-well. The
       testbenches drive it from 10 kOhm at VDD/2.
     - DC at VDD/2 (300 / 285 / 315 mV), set by the driving stage, for which vcm is provided
   * - out
     - output
     - Filter output, x3's follower. The testbenches load it with 2 pF.
     - 300.0 / 285.3 / 313.3 mV without mismatch; offset 33.4 mV at 3 sigma (see below)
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
     - 373 / 201 / 566 mV at 2.17 nA (nominal setting)
   * - ictl_q
     - bias
     - Q control current, sunk by the SoC, PTAT. Sets gS2 and so A2.
     - 365 / 194 / 560 mV at 2.6 nA (nominal setting)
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
schematic copies, 2026-12-24), while 1.6 kHz at ss_cold_r_low_c_high takes 31 nA of ictl_f, and ibias sits
at 104 mV at ss_cold. At sf, 0 C and 0.57 V the pins sit lower still. There ibias sits at 53 mV,
and a control pin at 56 mV with 20 nA and 41 mV with 30 nA, below the 50 mV at which the
testbenches' sink gives out (sim/pin_headroom.sp, which ``make tuning-corners`` runs at that
point, typical passives, schematic copies, 2026-12-25). A sink that holds its current only down to 100 mV
therefore loses current there and lowers the centre. Each current sink of the SoC must hold its
current down to the lowest level that its pin reaches at the corners it serves. The testbenches
model each sink as a PTAT current that falls by 1% at 92 mV and gives out below about 50 mV, so
at sf, 0 C, 0.57 V their ibias sink passes 7% less than its setting.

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
     - 0 to 31 nA and 0 to 14 nA, values at 27 C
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

Every figure below comes from the sign-off run of the genshade and ddta configurations in CI's
run of commit 55a91e2 on 2026-12-24 (``signoff run``), with the drawn DDTA extracted in all four positions unless the source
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
     - 977.7 Hz
     - extracted
     - genshade, tt
   * - centre at every corner (fc)
     - 800 to 1200 Hz
     - 806.2 to 1111.2 Hz
     - extracted
     - genshade, ss_cold_r_low_c_high and ff_hot_r_high_c_low (849 Hz at ss_cold, 1121 Hz at ff_hot)
   * - Q drift, 0.8 to 1.6 kHz (q_drift)
     - at most 10%
     - 2.9% (785 to 1769 Hz)
     - extracted
     - genshade, tt
   * - noise, 100 Hz to 10 kHz, over the centre gain
     - at most 300 uVrms
     - 212 uVrms
     - extracted
     - genshade, tt
   * - THD, 50 mV peak at the centre
     - at most 2% (1% stretch)
     - 0.38%
     - extracted
     - genshade, worst at tt
   * - follower phase margin (pm)
     - at least 50 deg
     - 63.5 deg
     - extracted
     - genshade, ff_hot_r_high_c_low, x3
   * - follower phase margin (pm_schematic)
     - at least 50 deg
     - 60.4 deg
     - schematic
     - genshade, ff_hot_r_high_c_low, x3
   * - output offset, 3 sigma
     - within 60 mV
     - 33.4 mV (30 samples)
     - extracted
     - genshade, tt
   * - supply power
     - at most 4 uW
     - 2.13 uW
     - extracted
     - genshade, tt
   * - band-pass function (function_tt, function)
     - 24 dB at tt, 20 dB
     - 25.4 dB, 21.6 dB
     - extracted
     - genshade, tt and ss_cold_r_low_c_high
   * - start-up of out
     - at most 300 ms
     - 171 ms
     - extracted
     - genshade, ss_cold_r_low_c_high
   * - model against transistors, centre (model_fc)
     - within 5%
     - 0.55% (model 1117.3 Hz, transistors 1111.2 Hz)
     - model against extracted
     - genshade, ff_hot_r_high_c_low (0.003% at tt; model bench through signoff sim, 2026-12-25)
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

The project holds a few rows of its own besides these. The centre at the skewed corners is 1011 Hz
at fs_room and 910 Hz at sf_hot_low_supply, and 834 to 1065 Hz at both skewed corners at 0 and
70 C and at 0.57 and 0.63 V, with at least 25.0 dB of band-pass function. THD with v1 moved 50 mV
either way stays at 0.75% or less. The trim rows are given under Trim below.

Typical curves
--------------

Each curve is drawn by ``make datasheet-curves`` from the transistor runs of ``make
datasheet-runs``, which runs each bench with ``signoff sim`` on the genshade configuration, one
corner at a time, with the drawn DDTA extracted. The figures here come from those runs on
2026-12-25 (commit a573b1c), and every picture names its bench, corners and date. The THD curve
comes from the model's record, which was made on 2026-12-24 before C1 and C2 grew and has not
been redrawn. The centres of these runs agree
with the sign-off run to the last digit given above.

.. figure:: curve_ac.png

   Response from the source to out at the nominal setting at the seven corners (bench fc).

The centre spreads from 806 Hz (ss_cold_r_low_c_high) to 1111 Hz (ff_hot_r_high_c_low), and Q
from 1.95 to 2.18. The peak gain is -1.9 to -3.5 dB.

.. figure:: curve_tuning.png

   Q (left) and both control currents (right) against the centre along the Q-hold law at tt,
   ss_cold and ff_hot (bench tuning). The shaded band is 0.8 to 1.6 kHz.

.. figure:: curve_noise.png

   Output noise density at out at tt and the nominal setting (bench noise), as ngspice's .noise
   gives it, and the same density divided by the gain at the centre.

The solid curve is the noise density at out, which is output noise and is not referred to the
input. The noise row integrates it from 100 Hz to 10 kHz and divides the result by the gain at the
centre (0.716, from the same run), which refers it to the input at the centre frequency only. The
dashed curve is the density divided by that same gain, so its integral over the band is the row's
figure. Away from the centre the real input-referred density is higher,
because the gain falls faster than the noise. Over the band the output noise is 152 uVrms, or
212 uVrms over the centre gain. x3 gives 148 uVrms of that figure, x1 119, x2 74 and x4 54, and
the poly resistors and the vcm divider 21 uVrms together. res_xhigh_po makes no body noise in ngspice, so the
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
   real-number model (``make model-tuning``, 2026-12-25, on the model bench's parameters of that
   day).

On the model Q drifts 3.2% along the Q-hold law from 0.8 to 1.6 kHz at tt (1.997 to 2.053), where
the transistor tuning bench gives 3.9%. Most of the rise comes from x2's input capacitor on va2,
whose coupling to x2's moving bulk grows with the centre squared. Below f_core the law asks for
negative gains, so both currents are zero there and the centre stays at f_core. At ff_hot the
model's f_core is 804 Hz, because the model takes the shadow TAs' g in proportion to their control
currents and knows nothing of what they conduct with no control current (see the open items).

.. figure:: ddta_layout.png

   The drawn DDTA, 294 by 152 um.

Control law
-----------

The centre is set by 1 + A1 = (f / f_core)^2, and Q is held by 1 + A2 = (Q_core / Q) sqrt(1 + A1).
A1 and A2 grow almost in proportion to the control currents, because TA3 and TA4 run in weak
inversion. The tuning bench finds f_core and Q_core with both currents off, then trims each pair of
currents until the measured A1 and A2 follow the law for Q = 2, and measures the centre and Q that
result. The table gives the currents at 27 C from the tuning runs of ``make datasheet-runs`` on
2026-12-25 (extracted DDTA, commit a573b1c).

+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| setting | tt                       | ss_cold                  | ff_hot                   |
|         +--------+--------+--------+--------+--------+--------+--------+--------+--------+
| (Hz)    | centre | ictl_f | ictl_q | centre | ictl_f | ictl_q | centre | ictl_f | ictl_q |
|         | (Hz)   | (nA)   | (nA)   | (Hz)   | (nA)   | (nA)   | (Hz)   | (nA)   | (nA)   |
+=========+========+========+========+========+========+========+========+========+========+
| 780     | 785    | 0.51   | 0.90   | 784    | 1.32   | 1.44   | -      | -      | -      |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 800     | 806    | 0.66   | 1.05   | 805    | 1.51   | 1.60   | 817    | 0.12   | 1.04   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 900     | 910    | 1.53   | 1.84   | 910    | 2.60   | 2.40   | 910    | 0.97   | 1.84   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1000    | 1014   | 2.55   | 2.65   | 1015   | 3.88   | 3.24   | 1013   | 1.93   | 2.75   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1100    | 1119   | 3.73   | 3.49   | 1122   | 5.40   | 4.11   | 1116   | 3.01   | 3.67   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1200    | 1225   | 5.08   | 4.35   | 1230   | 7.19   | 5.01   | 1220   | 4.23   | 4.62   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1300    | 1332   | 6.59   | 5.23   | 1340   | 9.30   | 5.95   | 1325   | 5.60   | 5.59   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1400    | 1439   | 8.29   | 6.13   | 1451   | 11.82  | 6.92   | 1430   | 7.12   | 6.57   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1500    | 1548   | 10.18  | 7.04   | 1564   | 14.89  | 7.92   | 1536   | 8.80   | 7.57   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1600    | 1658   | 12.28  | 7.96   | 1678   | 18.80  | 8.97   | 1642   | 10.66  | 8.58   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+
| 1700    | 1769   | 14.60  | 8.90   | 1791   | 23.98  | 10.06  | 1750   | 12.68  | 9.61   |
+---------+--------+--------+--------+--------+--------+--------+--------+--------+--------+

The setting is the centre that the bench's law aims at. Where a setting lies below 1.01 f_core
the bench aims at 1.01 f_core instead, so at ff_hot the 800 Hz setting aims at 811 Hz and the
780 Hz setting, which would repeat it, is left out. The table is printed by ``python3
doc/curves.py --tables`` from the same runs. Along the law the centres land from 0.6% to 5.4%
above their settings at tt and ss_cold. Q stays between 2.10 and 2.18 at tt and between 2.08 and
2.10 at ss_cold, and the Q drift row reads 2.9% at tt over 0.8 to 1.6 kHz.

The range reached at each corner is given below (``make tuning-corners``, extracted DDTA,
2026-12-24; f_core and Q_core from the trim bench's runs). The bottom of each sweep lies 1% above
f_core, so at the two hot ff corners the sweep does not reach 0.8 kHz, and the top of every sweep
passes 1.6 kHz. The centre cannot go below f_core, and f_core lies above 800 Hz at 65 of the 225
points of process, temperature, supply and passives (``make f-core-grid``, schematic copies,
2026-12-25). These are 63 of the 90 points with low capacitors, on every process but sf, and fs
at 70 C with typical passives at 0.60 and 0.63 V. The centre cannot reach 0.8 kHz at any of them.
The highest f_core is 931 Hz, on fs at 70 C and 0.63 V with high resistors and low capacitors.

.. list-table::
   :header-rows: 1
   :widths: 24 22 22 32

   * - corner
     - f_core, Q_core (both currents off)
     - centres reached
     - ictl_f at 1.6 kHz
   * - tt
     - 707 Hz, 2.15
     - 785 to 1769 Hz
     - 12.3 nA
   * - ss_cold
     - 609 Hz, 2.09
     - 784 to 1791 Hz
     - 18.8 nA
   * - ff_hot
     - 803 Hz, 2.25
     - 817 to 1750 Hz
     - 10.7 nA
   * - ss_cold_r_low_c_high
     - 607 Hz, 2.16
     - 780 to 1723 Hz
     - 31.0 nA
   * - ff_hot_r_high_c_low
     - 804 Hz, 2.20
     - 818 to 1769 Hz
     - 7.8 nA
   * - fs_room
     - 734 Hz, 2.18
     - 789 to 1778 Hz
     - 11.5 nA
   * - sf_hot_low_supply
     - 671 Hz, 2.16
     - 791 to 1776 Hz
     - 15.3 nA

With no control current a shadow TA's reference diode runs at VSD = VSG near zero and carries
almost nothing, while its tails, at the same VSG but full VSD, carry the pfet_01v8_lvt's off
current, about 0.2 nA a square at ff and 70 C against 1.5 pA at tt. Left alone, this gave A1 =
0.22 and A2 = 0.11 at ff_hot with both pins at 1 fA, and the centre there could not be brought
below about 995 Hz. A bleed block beside each shadow TA copies the reference's missing reverse
current with a pfet whose source and gate sit on the reference node, and takes seven nfet copies
of it from each tail. With both pins at 1 fA, A1 and A2 now stay within 0.012 of zero at every
corner and crossing of the operating range. The bleed is sized for a pin with no current, and at
70 C on fast pfets it takes a little more than the tails' excess once the pin carries current: at
1.08 nA on ff, 70 C with high resistors A1 reads 0.39, against 0.47 on tt at 70 C
(sim/shadow_gain.sp, schematic).

Trim
----

Every die is trimmed once at test, at 27 C and 0.60 V, and the SoC then holds ictl_f and ictl_q as
PTAT sinks at the values found, as it does ibias. The test program needs only the centre and Q at
out, and runs these steps:

1. Set both control currents to zero and measure the centre and Q, which are f_core and Q_core.
2. Set ictl_f and ictl_q from the control law for 1 kHz and Q = 2, with the shadow stages' gains
   per nA at 27 C on tt: A1 = 0.41 per nA of ictl_f and A2 = 0.20 per nA of ictl_q.
3. Measure the centre and Q, and correct both currents. ictl_f scales with f^2 - f_core^2. A2 is
   read as Q_core (fc / f_core) / Q - 1 and scaled by the Q that the corrected centre will give
   over 2.
4. Repeat step 3 until the centre is within 0.2% of 1 kHz and Q within 0.2% of 2, at most three
   times, and store both settings.

At every corner these steps take three or four settings after the core and land within 0.073% of
1 kHz, with Q 1.999 to 2.004 (``make trim-pins``, doc/records/trim_pins.txt, commit 55a91e2).
One pA of ictl_f moves the centre by at most 0.0125%, and one pA of ictl_q moves Q by at most
0.014%, so a 20 pA step leaves both within about 0.14% of the exact setting. The trim needs up to
5.3 nA of ictl_f and 5.5 nA of ictl_q, and 1.6 kHz at ss_cold_r_low_c_high needs 31 nA of ictl_f,
so an 11-bit control DAC of 20 pA steps serves the trim and the tuning range.

The trim rows judge the trim bench, which sets the first currents from the stage gains inside the
filter and corrects each current once. The table gives its result at each corner's own
temperature and supply, and the drift of a die trimmed at 27 C and 0.60 V and then run at the
corner on the same PTAT currents (trim and trim_drift benches through ``signoff sim``, extracted
DDTA, 2026-12-24, on the circuit of commit 94eb254). The drift includes the resistors' temperature
coefficient.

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
     - 2.000
     - 2.415
     - 2.994
     - +0.25
     - 2.000
   * - ss_cold
     - 1003.4
     - +0.34
     - 2.007
     - 3.708
     - 3.493
     - -2.38
     - 2.003
   * - ff_hot
     - 1000.6
     - +0.06
     - 1.986
     - 1.804
     - 3.018
     - -2.87
     - 2.005
   * - ss_cold_r_low_c_high
     - 1003.3
     - +0.33
     - 2.006
     - 5.345
     - 5.478
     - -2.68
     - 2.008
   * - ff_hot_r_high_c_low
     - 1000.4
     - +0.04
     - 1.984
     - 1.342
     - 2.100
     - -3.80
     - 2.007
   * - fs_room
     - 1001.8
     - +0.18
     - 1.998
     - 2.078
     - 2.703
     - +0.18
     - 1.998
   * - sf_hot_low_supply
     - 1002.4
     - +0.24
     - 1.998
     - 3.241
     - 3.782
     - -0.05
     - 2.014

Every corner trims, because the centre with both currents off lies at 607 to 804 Hz (the trim
bench's f_core). At the seven corners of sign-off the drift stays within 3% except at
ff_hot_r_high_c_low, where the centre falls 3.8% at 70 C. There the trim asks for A1 = 0.51, and
on the same pin currents at 70 C A1 reads 0.39: R_S1 is 10% lower, and the bleed blocks take a
little more than the shadow TAs' off current once the pins carry current (see the control law).
The cold corners run 2.4 to 2.7% low.

At several crossings of supply and temperature that the seven corners leave out the drift is
larger (``make trim-crossings``, doc/records/trim_crossings.txt, each corner's process and
passives at 0 and 70 C with 0.57 and 0.63 V, extracted DDTA, 2026-12-25). The centre falls 4.7%
on ff at 70 C and 0.57 V with low resistors and capacitors and 5.5% with high resistors and low
capacitors, and 8.3% on sf at 0 C and 0.57 V, where the ibias pin's headroom adds to it (see
Pins). It rises 5.5% on fs at 0 C and 0.63 V, and 2.7 to 3.2% on tt, ss and ff at 0 C and
0.63 V. Q stays at 1.96 to 2.05.

Mismatch spreads the untrimmed filter. Over the 30 fixed seeds at tt the centre at the nominal
setting has a sigma of 3.87% (885 to 1060 Hz) and Q 4.97% (``make mismatch-fc``). After the trim
every one of the 60 samples at the two passive crossings lies within 0.41% of 1 kHz with Q 1.972
to 2.009. f_core spreads from 546 to 650 Hz over the samples at ss_cold_r_low_c_high and from
741 to 857 Hz at ff_hot_r_high_c_low (``make trim-mismatch``, doc/records/trim_mismatch.txt,
commit 94eb254).

Area and power
--------------

The supply power is 2.13 uW at tt (sign-off run, power bench), 3.5 uA from 0.6 V, which includes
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
     - 89.5 mV at 3 sigma at tt against 50 mV. v1 takes the offsets of x2, TA2, x4 and TA4 that the
       loop does not force onto out. Halving them needs about four times the area of the DDA pair,
       its load and the TA's input and mirror devices. THD with v1 moved 50 mV either way is met.
   * - bulk DC error (bulk_error)
     - 46.8 mV at sf_hot_low_supply against 10 mV, and under 3.9 mV at every other corner. At 70 C and
       0.57 V with slow pMOS the pair's source junctions carry more current than the
       pseudo-resistors, so every bulk sits high.
   * - follower gain (follower_gain)
     - 0.941 at sf_hot_low_supply against 0.97, for the same reason, and 0.948 to 0.969 at fs_room,
       the fast corners and tt, where the slower extracted follower adds phase lag at 1 kHz.
   * - start-up of the bulks (startup_bulk)
     - 335 ms at ss_cold_r_low_c_high against 300 ms. The bulks are set by pseudo-resistors of
       tens of GOhm. out itself settles in 171 ms there.
   * - crossings
     - On the schematic copies at the crossings of the operating range the bulks sit 36 to 47 mV
       high at 70 C on slow pfets (sf and ss), as under bulk_error (``make crossings``). The
       centre, the band-pass function and the margins are met at every crossing.
   * - shadow gains over the corners
     - A1 and A2 at the nominal setting move by -35 / +17% and -29 / +16% from typical against the
       plan's 15% (``make fc-factors``). R_S1's corner and temperature coefficient alone move A1 by
       more than that, because the PTAT pin currents hold the TAs' g but nothing holds the
       resistor. The trim takes out what is there at 27 C.
   * - drift after trim (drift_fc)
     - -3.8% at ff_hot_r_high_c_low against 3%, the worst of the seven corners. R_S1 is 10% lower
       at 70 C, and the bleed blocks take a little more than the shadow TAs' off current once the
       pins carry current, so A1 falls from 0.51 to 0.39 on the currents of the 27 C trim. At the
       crossings of supply and temperature that the corners leave out the drift is larger, -8.3
       to +5.5% (``make trim-crossings``).
   * - spread from mismatch (fc_mismatch, q_mismatch)
     - 3.87% and 4.97% sigma at tt against 1.5% and 2%. The TA's nfet mirror units gave 3.9% of
       the centre and 3.6% of Q in the last split, and larger units slow the TA in proportion
       (doc/design_review.rst).
   * - oscillator mode
     - Built and judged on its own line (commit 38076e1). There every oscillator row but
       osc_amplitude (120.9 against 120 mV at ss_cold_r_low_c_high) was met at every corner, and
       filter mode lost THD with v1 shifted at ss_cold and the trim's zero-current operating point
       at the cold corners. It is not placed in this netlist, so the pins osc and
       out_q are not yet part of this IP (doc/failures.rst).
