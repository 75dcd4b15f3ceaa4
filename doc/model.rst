Real-number model
=================

The model is the biquad of the IP written as a handful of node equations in SystemVerilog with real
variables (model/genshade.sv). It serves the records that are too long for transistors, the tuning
sweep and THD against amplitude, and it is compared with the transistors on the centre frequency at
every corner of the sign-off. Its parameters come from block simulations at the same corner, which
the model bench writes into a parameter file before each run.

Every voltage in the model is the deviation of a net from vcm, so vcm itself is zero and a DC offset
does not appear. The output is out (x3's follower output, fb3).

Equations
---------

Each DDA sees its four inputs through the capacitive dividers onto its bulks and drives its output w
through one pole:

.. math::

   b_p = \beta \, d \, (y_{p1} + y_{p2}) / 2, \qquad b_m = d \, (y_{m1} + y_{m2}) / 2

   \frac{dw}{dt} = 2 \pi f_a \, \big( A \, (b_p - b_m) - k \, w \big)

with the divider gain d, the DDA's DC gain A from bulk difference to w, its open-loop pole f_a, its
balance beta, the gain of the plus side over that of the minus side, and its leak k. The leak is 1
for a DDA whose output stage conducts more than its load returns. x3 and x4 drive their shadow
resistors, and each shadow TA pushes its current back through the resistor into w, a negative
conductance of the TA's g on the follower's output. Where that exceeds the output stage's own
conductance, k is -1 and the open-loop DDA would run away, while the follower, whose loop gain is
far above 1, stays stable. At tt, x4's gain from ym1 in the split connection reads -0.99959 +
0.02222j with TA4 at the nominal ictl_q and -0.99605 + 0.02265j with ictl_q near zero (model bench
deck, 2026-12-25), so the same DDA has k = -1 in the first case and 1 in the second. Every follower closes its
loop through the minus side, so beta scales only what comes in on the plus inputs. x3 and x4, whose
outputs return to both minus inputs, follow vo with a DC gain of beta A d / (1 + A d), which can
exceed 1. At ss_cold x3's beta is 1.008 and its follower gain 1.007, while the other three DDAs sit
near 0.9995 (model bench, 2026-12-24). x3 runs on its own, larger bias, which is why it differs.
The four DDAs are wired as in cells/genshade.spice:

====  ============  =============  ========================
DDA   y_p1, y_p2    y_m1, y_m2     ideal output
====  ============  =============  ========================
x1    0, 0          v_a1, w_1      w_1 = -v_a1
x2    v_1, v_in     v_a2, w_2      w_2 = v_1 + v_in - v_a2
x3    v_o, v_o      w_3, w_3       w_3 = v_o (out)
x4    v_o, v_o      w_4, w_4       w_4 = v_o
====  ============  =============  ========================

Each TA takes its own follower's output on ta_in as its input u and delivers the current

.. math::

   i = s \, F(u) - c_x \frac{du}{dt}, \qquad
   F(u) = g \, (u + a_2 u^2 + a_3 u^3 + a_4 u^4 + a_5 u^5 + a_6 u^6 + a_7 u^7), \quad |u| \le u_{max}

where F is its DC curve, an odd and even polynomial held flat beyond the swept range. TA1 and TA2
run on the bias block, with s = 1. TA3 and TA4 run on the control currents, with s = i_ctl_f / i_ctl3
and i_ctl_q / i_ctl4, where i_ctl3 and i_ctl4 are the control currents at which the curves were
taken. This takes g in proportion to the bias current, as in weak inversion.

c_x is the imaginary part of the TA's small-signal transconductance, which reads g - j omega c_x.
It is 0.53 to 0.58 pF for every TA at every corner, although TA3's g is a third of TA1's, so it is
not scaled with the control currents. At 1 kHz and tt it is a lag of 1.1 degrees in TA1 and TA2
and 3.9 degrees in TA3. Small as it is, it sets Q: on the sf_hot_low_supply set of the model bench,
c_x at zero gives 921.5 Hz and Q 1.73, and the measured c_x 929.7 Hz and Q 1.92, against 929.4 Hz
and Q 1.97 on transistors.

The nodes then obey

.. math::

   c_{v1} \frac{dv_1}{dt} = i_1 - \frac{v_1}{r_{o1}} - \frac{v_1 - v_{c1}}{r_{lead}}, \qquad
   C_1 \frac{dv_{c1}}{dt} = \frac{v_1 - v_{c1}}{r_{lead}}

   (C_2 + c_{vo}) \frac{dv_o}{dt} = i_2 - \frac{v_o}{r_{o2}}

   c_{va1} \frac{dv_{a1}}{dt} = i_3 - \frac{v_{a1}}{r_{o3}} - \frac{v_{a1} - w_3}{R_{S1}}, \qquad
   c_{va2} \frac{dv_{a2}}{dt} = i_4 - \frac{v_{a2}}{r_{o4}} - \frac{v_{a2} - w_4}{R_{S2}}

where TA k's input is w_k. With ideal followers (beta = 1), no TA capacitance, no lead resistor, no
node capacitance and infinite output resistance they reduce to the filter's transfer function, with
A1 = g_3 R_S1 and A2 = g_4 R_S2:

.. math::

   H(s) = \frac{s C_1 g_2}{s^2 C_1 C_2 + s C_1 g_2 (1 + A_2) + g_1 g_2 (1 + A_1)}

The node capacitances hold each DDA input's capacitor as the block benches measure it, with the
other inputs of its side held. x2 is the one DDA whose bulks then move differently in the filter.
Its minus bulk is the mean of va2 and w2, which is (v1 + in) d / 2 in the filter but stands still
when ym1 alone is driven, and its plus bulk takes in as well as v1. Two currents are therefore added:
cc_va2 db_m2/dt into va2, where b_m2 = d (v_a2 + w_2) / 2, and cc_v1 dv_in/dt into v1. Each takes
the rate from the change over the latest step, as the c_x term does. By hand, the first moves va2 by
about -0.04 vo at the centre (1 pF, d near 0.9, R_S2 = 5 MOhm, v1 about 2.7 vo and in quadrature),
which is 2.8% of the damping term (1 + A2) vo. The model's Q read 2.4 to 3.6% under the transistors'
at every corner without it, and sim/model_nodes.py, which compares every block's output on
transistors with the model's prediction from the same inputs, found va2 2.2% low at 1 kHz and 8.2%
low at 2 kHz at ff_hot, while every other block agreed within 0.9% and 0.35 degree at 1 kHz there.

Integration
-----------

The model advances once per rising edge of its sample clock, every 100 ns, and has no other events
or delays. Each state takes one exponential Euler step: its own conductance to ground, or a
follower's own feedback, is integrated exactly over the step while the other terms of its equation
are held. A state with rate a then moves by its right-hand side times (1 - exp(-a h)) / a, which
gives the algebraic solution where a node has no capacitance, so the step stays stable for any node
capacitance, including zero.

The states are stepped in the order of the signal flow, each from the newest values of the others:
vo, then x3 and va1, x4 and va2, x1, the pair v1 and vc1, and x2 last. Holding every state at its
value from the start of the step would put a whole step of delay on each algebraic node, about six
steps around the loop, which lifts Q by about 0.75% at 1 kHz. In the signal-flow order the loop
keeps one step that looks back (vo) and one that looks ahead (C1), and from vin to out the model
adds only half a step of delay, 0.018 degree at 1 kHz and 0.09 degree at 5 kHz.

The c_x term takes du/dt as the follower output's change over its own latest step, divided by the
step, and holds it over the node's step like the other terms. TA2 therefore reads x2's change in the
step before, because x2 is stepped last.

v1 and vc1 are stepped together, exactly, for TA1's current held over the step. The C1 series resistor
couples them with r_lead C1 = 26 us at the design, and with far less in the ideal check, where two
separate steps would charge C1 at the resistor's rate instead of TA1's. Even at 26 us, separate
steps would misplace C1 by about 1.5 h / (r_lead C1), or 0.6%. Where c_v1 is zero, v1 follows vc1
at once, and C1 sees TA1 as a current source behind r_o1 + r_lead.

Oscillator mode
---------------

With osc high, TA4 takes its input with the sign exchanged, so its current is -s F(w_4) + c_x
dw_4/dt, x2's in input reads zero (the pin is parked), and the damping term becomes
C_1 g_2 (1 - A_2). The characteristic equation of the ideal filter is then

.. math::

   s^2 C_1 C_2 + s C_1 g_2 (1 - A_2) + g_1 g_2 (1 + A_1) = 0

so the model oscillates where A_2 = g_4 R_{S2} = 1, at the filter's w_0, and for A_2 above 1 its
envelope grows as exp(sigma t) with sigma = (A_2 - 1) g_2 / (2 C_2), 114 /s for A_2 = 1.1 at the
design's g_2 and C_2.

The amplitude block is a detector that averages |v_1| with the time constant amp_tau, and a
proportional action on TA4's current. Below amp_ref it takes nothing off, and above it TA4 runs
on the share 1 - amp_gain (D - amp_ref) of ictl_q, where D is the detector's level. The loop settles
where that share times A_2 is 1, at D = amp_ref + (1 - 1/A_2) / amp_gain. v_1's peak is pi/2
times D. The model holds no offsets, so v1's DC servo does not appear in it.

Until the block benches measure the amplitude block, its parameters are targets, written in
tests/cases/model_amplitude.params: amp_ref 50 mV, amp_gain 6.6 /V and amp_tau 1 ms, which
settle v_1 at 100 mV peak with ictl_q 10% above A_2 = 1.

``python3 -m model.run startup`` sets ictl_q 10% above A_2 = 1 (``--excess``), rings the filter
with a burst on in at its own centre for that ictl_q until out carries 0.2 mV, the .noise rms
there, raises osc at 5 ms and stops the burst, and measures with meas/oscillation.py the time
from the edge until the envelope of out first reaches 90% of its final amplitude, the growth rate on
the way up (between 2 and 20% of the final amplitude), and the frequency and both amplitudes over
the last tenth of the run. ``--amplitude FILE`` adds the block's parameters to a file that has
none. ``make model-startup`` runs it on the model bench's parameter file of every corner.

genshade_osc_check starts from 0.2 mV on C_2 with the amplitude block off. With ictl_q at A_2 = 1
it takes the frequency from the rising zero crossings of out between 3 and 30 ms and compares it
with the filter's centre at the same control currents, the frequency at which the closed form's
phase passes through zero, to 0.25%. It then repeats the run at A_2 = 1.1 and fits the log of the
half-cycle peaks against time, and the growth rate must exceed the one at A_2 = 1 by the equation's
sigma within 2%. It needs straight TA curves, and ``make model-check`` runs it on model_ideal.params
in both simulators.

Parameter file
--------------

Plain text, one ``name value`` pair a line in SI units, ``#`` to the end of a line is a comment. Every
name below must appear exactly once, and any other name is an error. A value is a plain decimal
number with an optional exponent (``16.2e-12``, never ``16.2p``). Capacitances at the nodes may be
zero, taK_cx may have either sign, and every other value except the curve terms must be above
zero. The model and the runner both stop on a missing, unknown or repeated name and on a value that
does not read as a number, and name the line.

==========================  ======  ========================================================
name                        unit    meaning
==========================  ======  ========================================================
c1, c2                      F       C1 and C2 (9 and 45 MIM units)
c_v1                        F       TA1 output and x2's y_p1 input, at v1
c_vo                        F       TA2 output and the inputs of x3 and x4, at vo
c_va1, c_va2                F       TA3 output and x1's y_m1 input; TA4 output and x2's y_m1 input
cc_v1                       F       share of x2's y_p1 capacitor that in drives onto v1
cc_va2                      F       x2's y_m1 capacitor, which couples x2's minus bulk into va2
r_lead                      Ohm     resistor in series with C1
r_s1, r_s2                  Ohm     R_S1 and R_S2
taK_g                       S       TA K's transconductance at its input's DC level (K = 1 to 4)
taK_a2 ... taK_a7           1/V^n   TA K's curve terms, a_n in 1/V^(n-1)
taK_umax                    V       half width of TA K's fitted range
taK_ro                      Ohm     TA K's output resistance
taK_cx                      F       TA K's c_x, -B / omega of its transconductance g + jB at 1 kHz
ta3_ictl, ta4_ictl          A       control currents at which TA3 and TA4 were characterised
ddaK_div                    1       divider gain from an input to its bulk (K = 1 to 4)
ddaK_gain                   1       DC gain from bulk difference to w
ddaK_pole                   Hz      open-loop pole
ddaK_balance                1       gain of the plus side over that of the minus side
ddaK_leak                   1       1, or -1 where the load returns more than the output stage conducts
amp_ref                     V       amplitude block: detector level at which it starts to act
amp_gain                    1/V     amplitude block: share of TA4's current taken off per volt above amp_ref
amp_tau                     s       amplitude block: averaging time constant of the detector
==========================  ======  ========================================================

The three amplitude block names are given all together or not at all. Only the oscillator with its
amplitude loop closed needs them.

The model bench takes each TA's g and c_x from the real and imaginary parts of its transconductance
at 1 kHz. For the DDAs it simulates a second copy of each in a split connection, with the output
returned to ym2 alone, yp1, yp2 and ym1 each on its own source at the DC level of its filter
position, and the filter's loads on w. With L' = A d / 2 the gains from ym1 and yp1 are

.. math::

   T_m = -\frac{L'}{k + L' + j f / f_a}, \qquad T_p = -\beta \, T_m

so at 1 kHz the real part of -1 / T_m is 1 + k / L', its imaginary part is f / (f_a L'), and
-T_p / T_m is beta. Only the sign of k can be told from these, and the response of the follower in
either connection depends on k / L' alone, so the bench takes k as 1 or -1. The divider gain d comes from the bulk that each follower drives in its filter
connection (b_p over y_p, and for x1 b_m over the mean of ym1 and w), and A = 2 L' / d. No loop is
opened, so a follower gain above 1 is measured like any other. The bench prints each follower's
gain at 1 kHz in its filter connection (x1_gain to x4_gain) beside the gain that these parameters
predict there (x1_model_gain to x4_model_gain). The two agree to 0.02% at every corner.

Agreement with the transistors
------------------------------

The model bench (``signoff sim signoff/genshade.toml model --corner C``, through ``make
model-params``) was run at each corner of the sign-off on 2026-12-25, on the extracted ddta, with the
model of commit cf0a072. It takes about two to five minutes a corner on a shared machine. The
transistor centre comes from the filter's AC run, the model's from centre() in Icarus, and Verilator
gave the same centre at every corner. The specification's limit is 5%.

=====================  ===================  ===================  ========  =======
corner                 transistors          model                fc error  Q error
=====================  ===================  ===================  ========  =======
tt                     977.7 Hz, Q 2.049    977.7 Hz, Q 2.047    0.003%    -0.09%
ss_cold                872.5 Hz, Q 1.952    872.6 Hz, Q 1.948    0.010%    -0.24%
ff_hot                 1035.6 Hz, Q 2.181   1038.9 Hz, Q 2.188   0.31%     +0.33%
ss_cold_r_low_c_high   806.2 Hz, Q 2.080    806.2 Hz, Q 2.076    0.002%    -0.17%
ff_hot_r_high_c_low    1111.2 Hz, Q 2.071   1117.3 Hz, Q 2.077   0.55%     +0.27%
fs_room                1010.9 Hz, Q 2.046   1013.2 Hz, Q 2.043   0.23%     -0.14%
sf_hot_low_supply      910.1 Hz, Q 2.067    909.6 Hz, Q 2.075    0.05%     +0.39%
=====================  ===================  ===================  ========  =======

Q now agrees within 0.4% at every corner, where it was 2.4 to 3.6% low before x2's bulk coupling
was added. The centre still sits up to 0.55% high at the hot corners, which has not been traced.
The DDA inputs also draw a conductance at 1 kHz (0.08 to 0.3 nS a pin at sf_hot_low_supply) that
the model leaves out. Without c_x and beta the same bench gave Q 1.74 at tt (12% low), and it could
not derive x3 at ss_cold and ss_cold_r_low_c_high, where a follower gain above 1 left a DDA with one
gain for both sides without a loop gain.

``python3 sim/model_nodes.py RUN_FOLDER`` takes a model bench's run folder and compares each block's
output on transistors with the model's prediction from the same node voltages, at 0.5, 1 and 2 kHz.
At tt every block agrees within 0.1% and 0.07 degree at 1 kHz (run of 2026-12-25 on the folder
above).

Testbenches and runner
----------------------

Every testbench takes the parameter file as ``+params=FILE``, drives vin and reads vout on the
falling clock edge, and writes plain text.

====================  ==========================================================================
testbench             what it does
====================  ==========================================================================
genshade_check        gain and phase at 200 Hz to 5 kHz against the closed form of the linear
                      equations, to 0.25% and 0.25 degree; prints every point, then PASS or ends
                      in $fatal
genshade_ac           vout / vin at the frequencies of ``+freqs=FILE``, written to ``+out=FILE``
                      as frequency, real and imaginary part; ``+base=HZ`` drives them all at
                      once, ``+amplitude``, ``+settle``, ``+ictl_f`` and ``+ictl_q`` are optional
genshade_thd          a sine of ``+amplitude`` at ``+freq``, then time and vout over 10 periods at
                      256 points a period, to ``+out=FILE``
genshade_osc_check    the oscillator mode with the amplitude block off against the filter's centre
                      and the characteristic equation's growth rate (see Oscillator mode); prints
                      both, then PASS or ends in $fatal
genshade_osc          start-up: a burst of ``+burst`` volts at ``+burst_freq`` on in until ``+edge``,
                      where osc rises and ``+seed`` volts are added on C2, then time, osc, out and
                      out_q every ``+every`` steps until ``+stop``, to ``+out=FILE``;
                      ``+amp_enable=0`` leaves the amplitude block off
====================  ==========================================================================

The control currents default to ta3_ictl and ta4_ictl, the setting at which the curves were taken.
The closed form in genshade_check takes every linear term of the equations (follower gains, poles
and balance, TA capacitance, node capacitances, output resistances and the C1 series resistor), with
g - j omega c_x for each TA, so it needs straight TA curves and refuses any other file. It has been
seen to fail on copies of the model with TA4's sign swapped (133% off at 1 kHz on
model_ideal.params), with C2 doubled (55% off), with the sign of c_x swapped (17% off at 1 kHz on
model_design.params) and with x3's balance left out (1.3% off at 1.4 kHz on model_design.params).

model/run.py builds and runs both simulators (``python3 -m model.run
build|check|osc-check|centre|thd|startup``), and ``python3 -m model.run linear`` solves the linear
equations without a simulator (model/linear.py),
and the model bench imports it as ``model.run``. centre() drives 18 tones from 200 Hz to 6 kHz
together, finds the peak, and then drives about a dozen tones from fc / (1 + 1/Q) to
fc (1 + 1/Q) together, settled for eight envelope time constants (2Q / w0), for meas.centre.
Every failure raises ModelError, and the command exits non-zero. ``make model`` builds both
simulators into build/model/, and ``make model-check`` runs genshade_check in both on the three
linear sets in tests/cases/ and genshade_osc_check on model_ideal.params.

Results
-------

The figures below come from runs on 2026-12-24 of ``make model-check``, of ``python3 -m
model.run centre`` and ``thd`` in both simulators, and of the closed form of the linear equations
on a dense grid (analytic). Icarus and Verilator gave the same digits in every case, so one
column holds both. model_tt.params is the design set with curved TAs (slope 8 to 11% down at
150 mV), so its analytic centre is the small-signal one.

==============  ====================  ==================  ============  =======
parameter file  worst check error     analytic centre     model centre  model Q
==============  ====================  ==================  ============  =======
model_ideal     0.041%, 0.089 deg     995.49 Hz, Q 1.956  995.57 Hz     1.957
model_lead      0.039%, 0.088 deg     980.19 Hz, Q 1.454  980.28 Hz     1.455
model_design    0.206%, 0.102 deg     985.93 Hz, Q 1.658  985.73 Hz     1.656
model_tt        not run (curved TAs)  988.38 Hz, Q 1.743  988.16 Hz     1.740
==============  ====================  ==================  ============  =======

The largest phase errors are the half step of delay at 5 kHz. model_design, with follower poles
near 300 kHz, node capacitances and TA capacitance, shows what the first-order step costs: 0.21% of
gain at the peak, and 0.02% on the centre. The same check with a 200 ns step gave 0.40%, and with
500 ns 0.92%, both over its 0.25%, so the step stays at 100 ns.

The ideal set with both capacitors scaled puts the centre at 300.009 Hz for 300 Hz and 3000.73 Hz
for 3 kHz, and with ictl_f at 31 nA at 2997.9 Hz for 2997.6 Hz (Q 5.9), in Verilator.

=================================================  ==========  ==========
run (model_tt unless named)                        Icarus      Verilator
=================================================  ==========  ==========
centre()                                           12.2 s      0.6 s
centre() on model_ideal scaled to 300 Hz           24.4 s      0.6 s
thd(1 kHz, 50 mV), 0.186%                          9.3 s       0.5 s
build of the three testbenches                     0.4 s       23 s
genshade_check on model_design                     23 s        0.6 s
=================================================  ==========  ==========

Icarus spends about 20 us on each 100 ns step, so a centre near 1 kHz costs it 35 ms of model
time: 18 ms for the coarse sweep and about 17 ms for the fine one. The Icarus times were taken
with one other simulation running on the machine.

Oscillator results
------------------

genshade_osc_check on model_ideal.params (``make model-check``, 2026-12-25, both simulators gave the
same digits) puts the oscillator at A2 = 1 at 995.491 Hz against the filter's 995.491 Hz, and grows
at 114.196 /s at A2 = 1.1 against 114.198 /s from the equation. On model_lead.params the C1 series
resistor's lead alone pulls the oscillator 0.250% under the filter's centre, and on
model_design.params the damping path's delays pull it 1.13% under, so the check is run on the ideal
set. The start-up on model_ideal.params with the target amplitude block reads 44.7 ms, the time that
114.2 /s takes from 0.2 mV to 90% of the final 36.5 mV at out, and v1 settles at 100.5 mV peak.

The transistor filter's own parameters tell a different story. On the model bench's parameter files
of 2026-12-25 the oscillator runs 2.65 to 3.55% under the filter's centre at every corner, and it
sustains at A2 = 0.876 to 0.975, not at 1 (``python3 -m model.run linear``). At tt, setting c_va2,
TA4's c_x and cc_va2 to zero brings the gap from -3.14% to -1.65%, so half of it is the damping
path's delay and the rest lies in the followers and the main loop. Because the sustaining A2 lies
under 1, ictl_q set 10% above A2 = 1 starts every corner faster than the equation's (A2 - 1) g2 /
(2 C2) says, and the proportional block then settles v1 above 100 mV.

``make model-startup`` (doc/records/model_startup.txt, 2026-12-25, commit 05ff300, Verilator)
gives, with ictl_q 10% above A2 = 1, a burst that rings out to 0.2 mV before the edge and the
target amplitude block:

=====================  ==========  ========  ===========  ==========  ========  ===========  ==========
corner                 start-up    growth    oscillator   filter      gap       v1 (out_q)   out
=====================  ==========  ========  ===========  ==========  ========  ===========  ==========
tt                     30.8 ms     170 /s    943.0 Hz     977.7 Hz    -3.55%    115.2 mV     38.2 mV
ss_cold                49.7 ms     102 /s    839.0 Hz     872.6 Hz    -3.85%    104.7 mV     33.7 mV
ff_hot                 21.8 ms     246 /s    999.4 Hz     1038.9 Hz   -3.80%    124.2 mV     44.0 mV
ss_cold_r_low_c_high   40.0 ms     130 /s    780.8 Hz     806.2 Hz    -3.15%    112.3 mV     38.7 mV
ff_hot_r_high_c_low    22.7 ms     232 /s    1067.7 Hz    1117.3 Hz   -4.44%    121.4 mV     40.3 mV
fs_room                29.8 ms     174 /s    973.8 Hz     1013.2 Hz   -3.89%    114.2 mV     38.1 mV
sf_hot_low_supply      32.2 ms     163 /s    876.2 Hz     909.6 Hz    -3.67%    114.9 mV     39.0 mV
=====================  ==========  ========  ===========  ==========  ========  ===========  ==========

The filter column is the model's own centre from the model bench. The growth rates follow the
equation with the sustaining A2 in place of 1: at tt, 1000 /s times 1.1 - 0.923 is 177 /s against
170 /s measured. The gap at 100 mV is 0.3 to 1.2% wider than the linear one, which we put down to
TA2's g falling with amplitude (v1 is TA2's input), without a separate run. With
the target block's figures v1 rises above 120 mV at ff_hot and ff_hot_r_high_c_low, and ss_cold
starts in 49.7 ms against 50 ms, so both depend on the amplitude block that is built.

