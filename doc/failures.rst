Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

TA output resistance makes the integrators lossy
------------------------------------------------
The first whole-filter run at tt gave 22.4 dB for the tone rejection against the 24 dB row, with the 100 Hz side the worse one. The TA's simple mirrors give an output resistance of 35 to 60 MOhm, so g Ro is about 10. The loss of TA1 puts a zero at go1/(2 pi C1), near 190 Hz, into the numerator of the band-pass, which lifts its low side. The filter's equations need g Ro of at least 100. The TA mirrors are being revised (open).

Pseudo-resistors rectify at ff_hot
----------------------------------
At ff_hot the whole filter gave no band-pass (1.8 dB of tone rejection), and the x1 follower alone gave 10% THD at 100 mV. Each pseudo-resistor was two lvt devices with both wells on the bulk node, so its current was not an odd function of the voltage across it. In x1 the two minus inputs swing in opposite directions, and the even part of the current rectified into the bulk. At 70 C the 0.5 um devices also fell to about 6 MOhm. Each device now has its well on its own source side, which makes the pair odd, and the devices are 20 um long. The x1 follower's THD at 100 mV fell to 0.08% at ff_hot, and the filter works there.

Followers too slow for the loop delay
-------------------------------------
With one Miller capacitor sized for x3 (2.6 pF load, twice the feedback factor), x1 and x2 reached only 23 kHz of unity gain, about 7 us of delay each in the integrator loop. The Q drift over the tuning range was 14.5%. The class-A stage now carries 23 units (345 nA) with a gain device of L = 0.5 um, Cc is 0.2 pF with a 1.2 MOhm nulling resistor, and the tail has 9 units. x1 and x2 reach 85 to 89 kHz at tt and x3 keeps 53 deg, and the Q drift fell to 6.6%.
