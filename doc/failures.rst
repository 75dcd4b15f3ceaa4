Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

TA output resistance makes the integrators lossy
------------------------------------------------
The first whole-filter run at tt gave 22.4 dB for the tone rejection against the 24 dB row, with the 100 Hz side the worse one. The TA's simple mirrors gave an output resistance of 35 to 60 MOhm, so g Ro was about 10. The loss of TA1 puts a zero at go1/(2 pi C1), near 190 Hz, into the numerator of the band-pass, which lifts its low side, and it damps Q as well. The filter's equations need g Ro of 100 or more, which no plain device of the kit reaches at 5 to 20 nA. Every TA mirror device is now a self-cascode unit, and a cross-coupled pair with a feedback ratio of 1/3 (partial positive feedback, as in the source paper's TA) doubles g per unit of output current. g Ro is now 95 to 110 at vcm, and the rejection at tt is 26.1 dB.

Pseudo-resistors rectify at ff_hot
----------------------------------
At ff_hot the whole filter gave no band-pass (1.8 dB of tone rejection), and the x1 follower alone gave 10% THD at 100 mV. Each pseudo-resistor was two lvt devices with both wells on the bulk node, so its current was not an odd function of the voltage across it. In x1 the two minus inputs swing in opposite directions, and the even part of the current rectified into the bulk. At 70 C the 0.5 um devices also fell to about 6 MOhm. Each device now has its well on its own source side, which makes the pair odd, and the devices are 20 um long. The x1 follower's THD at 100 mV fell to 0.08% at ff_hot, and the filter works there.

Followers too slow for the loop delay
-------------------------------------
With one Miller capacitor sized for x3 (2.6 pF load, twice the feedback factor), x1 and x2 reached only 23 kHz of unity gain, about 7 us of delay each in the integrator loop. The Q drift over the tuning range was 14.5%. The class-A stage now carries 23 units (345 nA) with a gain device of L = 0.5 um, Cc is 0.2 pF with a 1.2 MOhm nulling resistor, and the tail has 9 units. x1 and x2 reach 85 to 89 kHz at tt and x3 keeps 53 deg, and the Q drift fell to 6.6%.

Loop delay lifts Q with the centre
----------------------------------
With the faster followers and the revised TA, the Q along the tuning law still rose from 2.01 at 0.8 kHz to 2.38 at 1.6 kHz (12.6% against the 10% row). The loop x3, R_S1, x1, TA1, x2, TA2 holds about 15 us of delay: R_S1 into the 1.1 pF of va1 (4.4 us), the two TA poles near 70 kHz (4.6 us), and the x1 and x2 followers (3.8 us). Each microsecond lowers 1/Q by w0 times it. A 0.9 MOhm res_xhigh_po in series with C1 gives the first integrator a zero at 1/(R C1), and its 15 us of lead cancels the delay at every setting, because both terms scale with w0. The drift is now 0.5%.

Tuning range short of 1.6 kHz
-----------------------------
With R_S1 at 2 MOhm, 1.6 kHz needs A1 = 4, so TA3 would need 2 uS, and its g peaks at 1.9 uS near 100 nA. The sweep stopped at 1.23 kHz. R_S1 is now 4 MOhm, so 1.6 kHz needs 1.0 uS (36 nA), and the sweep reaches 1.74 kHz.

Bias copies drift with VDS at the corners
-----------------------------------------
At ss_cold the core TA currents came out 5 to 10% low and at ff_hot 5 to 9% high. The bias mirrors are in weak inversion with outputs that sit 0.15 to 0.3 V from their diode voltages, and DIBL moved the copies. The pfet units are now 16/8 and the nfet units 8/16, which brought the error to about 3%. The centre at ss_cold rose from 705 to 730 Hz with this alone.

The simulator's gmin loaded the bulks
-------------------------------------
The filter benches ran with ngspice's default gmin, 1 pS across every junction, while the pseudo-resistors that set each bulk reach 100 GOhm and more (10 pS) at ss_cold. Only the bulk operating-point run set gmin lower. Reading the op point at ss_cold showed x1's two bulks 17 mV apart in their DC errors (60 and 43 mV), which gave the DDA about 40 mV of systematic output offset and put out 22 mV from VDD/2 with no mismatch. Every bench now takes gmin = 1 fS from the fixture. After the change out sits 6.7 mV from VDD/2 at ss_cold, the offset at tt fell from 37.7 to 30.8 mV at 3 sigma, start-up at ss_cold fell from 500 ms to 5.3 ms, and start-up at tt rose from 187 to 225 ms. The THD with the input 50 mV low rose to 2.00% at ss_cold with low resistors and high capacitors, which misses its row.
