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

   b_p = d \, (y_{p1} + y_{p2}) / 2, \qquad b_m = d \, (y_{m1} + y_{m2}) / 2

   \frac{dw}{dt} = 2 \pi f_a \, \big( A \, (b_p - b_m) - w \big)

with the divider gain d, the DDA's DC gain A from bulk difference to w, and its open-loop pole f_a.
The four DDAs are wired as in cells/genshade.spice:

====  ============  =============  ========================
DDA   y_p1, y_p2    y_m1, y_m2     ideal output
====  ============  =============  ========================
x1    0, 0          v_a1, w_1      w_1 = -v_a1
x2    v_1, v_in     v_a2, w_2      w_2 = v_1 + v_in - v_a2
x3    v_o, v_o      w_3, w_3       w_3 = v_o (out)
x4    v_o, v_o      w_4, w_4       w_4 = v_o
====  ============  =============  ========================

Each TA takes its own follower's output on ta_in and delivers a current that follows its DC curve,
an odd and even polynomial in its input u held flat beyond the swept range:

.. math::

   F(u) = g \, (u + a_2 u^2 + a_3 u^3 + a_4 u^4 + a_5 u^5 + a_6 u^6 + a_7 u^7), \qquad |u| \le u_{max}

TA1 and TA2 run on the bias block. TA3 and TA4 run on the control currents, and their curves are
scaled by i_ctl_f / i_ctl3 and i_ctl_q / i_ctl4, where i_ctl3 and i_ctl4 are the control currents at
which the curves were taken. This takes g in proportion to the bias current, as in weak inversion.

The nodes then obey

.. math::

   c_{v1} \frac{dv_1}{dt} = F_1(w_1) - \frac{v_1}{r_{o1}} - \frac{v_1 - v_{c1}}{r_{lead}}, \qquad
   C_1 \frac{dv_{c1}}{dt} = \frac{v_1 - v_{c1}}{r_{lead}}

   (C_2 + c_{vo}) \frac{dv_o}{dt} = F_2(w_2) - \frac{v_o}{r_{o2}}

   c_{va1} \frac{dv_{a1}}{dt} = F_3(w_3) - \frac{v_{a1}}{r_{o3}} - \frac{v_{a1} - w_3}{R_{S1}}, \qquad
   c_{va2} \frac{dv_{a2}}{dt} = F_4(w_4) - \frac{v_{a2}}{r_{o4}} - \frac{v_{a2} - w_4}{R_{S2}}

With ideal followers, no lead resistor, no node capacitance and infinite output resistance they
reduce to the filter's transfer function, with A1 = g_3 R_S1 and A2 = g_4 R_S2:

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

v1 and vc1 are stepped together, exactly, for TA1's current held over the step. The lead resistor
couples them with r_lead C1 = 26 us at the design, and with far less in the ideal check, where two
separate steps would charge C1 at the resistor's rate instead of TA1's. Even at 26 us, separate
steps would misplace C1 by about 1.5 h / (r_lead C1), or 0.6%. Where c_v1 is zero, v1 follows vc1
at once, and C1 sees TA1 as a current source behind r_o1 + r_lead.

Parameter file
--------------

Plain text, one ``name value`` pair a line in SI units, ``#`` to the end of a line is a comment. Every
name below must appear exactly once, and any other name is an error. A value is a plain decimal
number with an optional exponent (``16.2e-12``, never ``16.2p``). Capacitances at the nodes may be
zero, and every other value except the curve terms must be above zero. The model and the runner
both stop on a missing, unknown or repeated name and on a value that does not read as a number,
and name the line.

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
ta3_ictl, ta4_ictl          A       control currents at which TA3 and TA4 were characterised
ddaK_div                    1       divider gain from an input to its bulk (K = 1 to 4)
ddaK_gain                   1       DC gain from bulk difference to w
ddaK_pole                   Hz      open-loop pole
==========================  ======  ========================================================

The model bench derives each DDA's gain and pole from its follower in its own position. For x1 and
x2 the follower's loop gain is L = A d / 2, for x3 and x4 it is L = A d, and the measured follower
gain T and closed-loop pole f_c give L = T / (1 - T) and f_a = f_c / (1 + L).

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
The closed form in genshade_check takes every linear term of the equations (follower gains and
poles, node capacitances, output resistances and the lead resistor), so it needs straight TA
curves and refuses any other file. It has been seen to fail on a copy of the model with TA4's sign
swapped (133% off at 1 kHz on model_ideal.params) and on one with C2 doubled (55% off).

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
model_design    0.187%, 0.098 deg     968.96 Hz, Q 1.524  968.73 Hz     1.522
model_tt        not run (curved TAs)  971.63 Hz, Q 1.594  971.43 Hz     1.592
==============  ====================  ==================  ============  =======

The largest phase errors are the half step of delay at 5 kHz. model_design, with follower poles
near 300 kHz and node capacitances, shows what the first-order step costs: 0.19% of gain at the
peak, and 0.02% on the centre. The same check with a 200 ns step gave 0.36%, and with 500 ns
0.83%, both over its 0.25%, so the step stays at 100 ns.

The ideal set with both capacitors scaled puts the centre at 300.008 Hz for 300 Hz and 3000.73 Hz
for 3 kHz, and with ictl_f at 31 nA at 2997.9 Hz for 2997.6 Hz (Q 5.9), in Verilator.

=================================================  ==========  ==========
run (model_tt unless named)                        Icarus      Verilator
=================================================  ==========  ==========
centre()                                           13.4 s      0.6 s
centre() on model_ideal scaled to 300 Hz           20.7 s      0.6 s
thd(1 kHz, 50 mV), 0.155%                          9.6 s       0.6 s
build of the three testbenches                     0.4 s       35 s
genshade_check on one file                         20 s        0.5 s
=================================================  ==========  ==========

Icarus spends about 20 us on each 100 ns step, so a centre near 1 kHz costs it 35 ms of model
time: 18 ms for the coarse sweep and about 17 ms for the fine one. The Icarus times were taken
with one other simulation running on the machine.
