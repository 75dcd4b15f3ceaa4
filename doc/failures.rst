Design failures
===============

Each entry is a failure met while designing, with its cause and the fix.

TA output resistance makes the integrators lossy
------------------------------------------------
The first whole-filter run at tt gave 22.4 dB for the tone rejection against the 24 dB row, with the 100 Hz side the worse one. The TA's simple mirrors give an output resistance of 35 to 60 MOhm, so g Ro is about 10. The loss of TA1 puts a zero at go1/(2 pi C1), near 190 Hz, into the numerator of the band-pass, which lifts its low side. The filter's equations need g Ro of at least 100. The TA mirrors are being revised (open).

Pseudo-resistors leak at ff_hot
-------------------------------
At ff_hot the whole filter gives no band-pass (1.8 dB of tone rejection). The lvt pseudo-resistors across the 1 pF input capacitors fall to about 6 MOhm at 70 C, so the input dividers stop working near 26 kHz and the bulks follow the DC path instead of the capacitors. The pseudo-resistor devices are being revised (open).
