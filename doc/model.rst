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

   \frac{dw}{dt} = 2 \pi f_a \, \big( A \, (b_p - b_m) - w \big)

with the divider gain d, the DDA's DC gain A from bulk difference to w, its open-loop pole f_a, and
its balance beta, the gain of the plus side over that of the minus side. Every follower closes its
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
==========================  ======  ========================================================

The model bench takes each TA's g and c_x from the real and imaginary parts of its transconductance
at 1 kHz. For the DDAs it simulates a second copy of each in a split connection, with the output
returned to ym2 alone, yp1, yp2 and ym1 each on its own source at the DC level of its filter
position, and the filter's loads on w. With L' = A d / 2 the gains from ym1 and yp1 are

.. math::

   T_m = -\frac{L'}{1 + L' + j f / f_a}, \qquad T_p = -\beta \, T_m

so at 1 kHz the real part of -1 / T_m is 1 + 1 / L', its imaginary part is f / (f_a L'), and
-T_p / T_m is beta. The divider gain d comes from the bulk that each follower drives in its filter
connection (b_p over y_p, and for x1 b_m over the mean of ym1 and w), and A = 2 L' / d. No loop is
opened, so a follower gain above 1 is measured like any other. The bench prints each follower's
gain at 1 kHz in its filter connection (x1_gain to x4_gain) beside the gain that these parameters
predict there (x1_model_gain to x4_model_gain). The two agree to 0.02% at every corner.

Agreement with the transistors
------------------------------

The model bench (``signoff sim signoff/genshade.toml model --corner C``) was run at each corner of
the sign-off on 2026-12-24, on the extracted ddta. It takes about 95 s a corner. The transistor
centre comes from the filter's AC run, the model's from centre() in Icarus, and Verilator gave the
same centre at every corner. The specification's limit is 5%.

=====================  ===================  ===================  ========
corner                 transistors          model                fc error
=====================  ===================  ===================  ========
tt                     973.6 Hz, Q 1.992    974.5 Hz, Q 1.928    0.09%
ss_cold                849.4 Hz, Q 1.928    850.2 Hz, Q 1.858    0.09%
ff_hot                 1120.8 Hz, Q 2.100   1126.7 Hz, Q 2.049   0.52%
ss_cold_r_low_c_high   802.3 Hz, Q 2.047    802.8 Hz, Q 1.992    0.05%
ff_hot_r_high_c_low    1198.9 Hz, Q 1.971   1209.2 Hz, Q 1.902   0.86%
fs_room                1022.4 Hz, Q 1.990   1025.8 Hz, Q 1.924   0.33%
sf_hot_low_supply      929.4 Hz, Q 1.968    929.7 Hz, Q 1.917    0.04%
=====================  ===================  ===================  ========

The model's Q is still 2.4 to 3.6% below the transistors' at every corner, and its centre sits up
to 0.9% high at the hot corners. Neither has been traced. The DDA inputs also draw a conductance
at 1 kHz (0.08 to 0.3 nS a pin at sf_hot_low_supply) that the model leaves out, but in the closed
form it moves Q by only 0.4% there, and in the wrong direction. Without c_x and beta the same bench
gave Q 1.74 at tt (12% low), and it could not derive x3 at ss_cold and ss_cold_r_low_c_high, where a
follower gain above 1 left a DDA with one gain for both sides without a loop gain.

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
====================  ==========================================================================

The control currents default to ta3_ictl and ta4_ictl, the setting at which the curves were taken.
The closed form in genshade_check takes every linear term of the equations (follower gains, poles
and balance, TA capacitance, node capacitances, output resistances and the C1 series resistor), with
g - j omega c_x for each TA, so it needs straight TA curves and refuses any other file. It has been
seen to fail on copies of the model with TA4's sign swapped (133% off at 1 kHz on
model_ideal.params), with C2 doubled (55% off), with the sign of c_x swapped (17% off at 1 kHz on
model_design.params) and with x3's balance left out (1.3% off at 1.4 kHz on model_design.params).

model/run.py builds and runs both simulators (``python3 -m model.run build|check|centre|thd``),
and the model bench imports it as ``model.run``. centre() drives 18 tones from 200 Hz to 6 kHz
together, finds the peak, and then drives about a dozen tones from fc / (1 + 1/Q) to
fc (1 + 1/Q) together, settled for eight envelope time constants (2Q / w0), for meas.centre.
Every failure raises ModelError, and the command exits non-zero. ``make model`` builds both
simulators into build/model/, and ``make model-check`` runs genshade_check in both on the three
linear sets in tests/cases/.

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
