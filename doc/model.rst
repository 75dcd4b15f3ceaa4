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
or delays. Each state takes one exponential Euler step: its own conductance to ground is integrated
exactly over the step while the currents from the other states are held at their values from the
start of the step. This is first-order accurate like forward Euler, but stays stable for any node
capacitance, including zero, where the node becomes algebraic. At 1 kHz the step adds about 0.02
degree of phase to each state.

Parameter file
--------------

Plain text, one ``name value`` pair a line in SI units, ``#`` to the end of a line is a comment. Every
name below must appear exactly once, and any other name is an error.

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
