Oscillator amplitude loop and v1's DC servo
============================================

In oscillator mode the damping term of the core is C1 g2 (1 - A2), so the oscillation grows while
A2 is above 1 and dies while it is below. Nothing in the core limits it before v1 leaves its linear
range, because TA4 sees only vo, which is 2.2 to 5.1 times smaller than v1. The amplitude block
(cells/amplitude.spice) measures the swing of out_q, which is v1 once the amplitude has settled, and
moves TA4's current through ictl_q until A2 holds the swing at its set level. The same block holds
v1's DC level at vcm with a slow servo on TA4's reference input, vref4. In filter mode every current
of the block is off and every switch that touches a filter node is open.

We act on TA4's current rather than on a resistor or a capacitor, because A2 = gS2 R_S2 follows the
current almost in proportion in weak inversion, ictl_q is already a high-impedance bias node, and a
current added to or taken from it changes nothing else in the core.

Loop
----

Two exponential detectors see out_q through 3.6 pF each. An nfet (xdet) conducts on the positive
peaks and a pfet (xdetp) on the negative ones, each resting at 0.2 nA, so their average current is
about 0.2 nA times I0(A / n Ut) each, where A is the peak at the gate and I0 the modified Bessel
function. With two detectors the ripple of the average lies at 2f, where it does not beat with vo
at TA4 into second harmonic at out_q. The sum charges a pfet diode with 21.6 pF (vavg), which
averages it.

Two paths act on ictl_q from vavg:

* a proportional path, five copies of a seventh of the average injected into ictl_q, less six units
  of the detector bias sunk from it. At rest it sinks about 1 nA more than it injects, which speeds
  the start-up.
* an integral path, in which xint integrates a seventh of the average against 1.05 units of the
  detector bias and feeds its output back into the injection. It brings the average, and with it
  the amplitude, to the same level whatever the margin the SoC puts on ictl_q and whatever TA4's gain
  at the corner. A clamp holds xint just below the level where its output starts to conduct, so that
  it does not wind down to vss while the oscillation grows.

More injection means less current in TA4, a lower A2 and a falling amplitude. The amplitude set by
the integral path is proportional to n Ut, which the corners' spread of v1 (92 to 111 mV) shows
together with the mirrors' drift.

The detector gates take their DC levels from their bias diodes through back-to-back pseudo-resistors,
which are tens of GOhm. A timer (0.13 nA into 1.8 pF and two inverters) ties each gate to its bias
for about 2.3 ms after the mode edge, so the coupling capacitors start from the right charge.

Servo
-----

In oscillator mode v1's DC level is A2 Vos(TA4) - Vos(TA2) - Vos(x2) away from vcm, and vref4 moves it
by A2 times its own shift. A pfet pair at 0.23 nA compares v1 with vcm, and its folded output charges
18 pF on vref4. Its unity gain lies near 20 Hz, far below the oscillation, and vref4 rests on vcm in
filter mode, so the servo starts from zero at the edge. The servo must also supply the junction
current that TA4's bulk-driven input takes from vref4 (33 pA at ff, 70 C), which costs about 20 mV of
error there.

Ports
-----

================  =========  ====================================================================
port              direction  function
================  =========  ====================================================================
out_q             input      x2's follower output (w2), the swing that the detectors measure
v1                input      the C1 node, the servo's input
osc, osc_b        input      mode and its complement from the mode cell; osc high is oscillator mode
vcm               input      the servo's reference
vref4             output     TA4's reference input in oscillator mode
ictl_q            in/out     TA4's bias node, where the block adds and takes current
ibias             input      the bias cell's diode node; the block copies it with its own devices
vdd, vss          supply
================  =========  ====================================================================

genshade_core instantiates it as

::

   * amplitude loop and v1's DC servo, active in oscillator mode
   xamp w2 v1 osc osc_b vcm vref4 ictl_q ibias vdd vss amplitude

with osc_b from the mode cell, and vref4 on TA4's reference side in oscillator mode (in place of the
tie to vcm). The configuration's cell lists and sim/run.sh need the cell amplitude beside bias, vcm
and bleed.

Operation
---------

The SoC sets ictl_q for A2 = 1.15 in filter mode, where the block is off (about 13.5 nA at tt with
R_S2 at 2.5 MOhm). 5% was too little at the cold corners, where the parked input and the bulks'
coupling add damping in oscillator mode (doc/failures.rst). The block adds its own margin at the
edge, because its sink exceeds its injection while the swing is small, and the integral path takes
the SoC's margin back as the swing grows.

Checks
------

=======================  ================================================================  =============
deck                     what it runs                                                      run as
=======================  ================================================================  =============
sim/amplitude_block.sp   the block alone: net current into ictl_q against the swing, and   committed
                         its leakage into ictl_q, vcm, out_q and v1 in filter mode
sim/osc_startup.sp       start-up from the oscillator-mode operating point with a seed     sim/run.sh
                         of 10 fC into out (edge=0), or from the mode edge (edge=1), with
                         sim/osc_measure.py for the amplitudes, THD, phase, v1's DC level,
                         power and start-up time
sim/osc_step.sp          the same, with a 5% step of TA4's current at 45 ms                sim/run.sh
sim/osc_v1_dc.sp         v1's DC level at the oscillator-mode operating point, over the   make osc-v1-dc
                         30 seeds by sim/osc_v1_dc.sh
=======================  ================================================================  =============

These decks run through sim/run.sh on the schematic ddta with its wire loads, with the block in
genshade_core. The oscillator's rows are judged by the benches benches/osc.sp, osc_wave.sp and
osc_startup.sp through signoff on the extracted ddta. The figures in doc/failures.rst that name an
earlier circuit were taken on a scratch copy of the core in oscillator mode, before the mode cell
and the block were placed in genshade_core.
