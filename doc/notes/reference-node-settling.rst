Reference nodes settle after the warm-up
========================================

VCMI and VCMO come from 230 kOhm dividers with 4.7 pF each. From a cold start under the clocked load they take
far longer to reach VREF/2 and VDD/2 than the warm-up cycles of three benches allow.

A scratch run of the modulator deck of the clean-clone CI of commit 7f7d40a (tt, lp = 0, dcin = +0.5, 12 us,
reltol 1e-4 to 3 us and 1e-3 after, ``v(xsdm.vcmi)`` and ``v(xsdm.vcmo)`` saved, each point below the mean over
two clock periods) gave:

=========  ========  ========
Time, us   VCMI, V   VCMO, V
=========  ========  ========
2          0.953     1.103
3          0.903     1.321
4          0.877     1.441
6          0.786     1.553
8          0.714     1.596
10         0.665     1.618
12         0.637     1.629
=========  ========  ========

VCMI falls towards 0.6 V with a time constant of about 3 us, and VCMO rises towards 1.65 V a little faster. A
second scratch run, of the ``settle1`` deck at tt and ss_cold in fast mode, read VCMI at 0.91 and 0.85 V and VCMO
at 1.36 and 1.02 V when its step came, 3.2 us after the supply began to rise.

What it touches. ``settle1`` applies its step after 16 cycles (3.2 us in fast mode) and ``offset`` measures from
12.5 cycles (2.4 us), so both see OTA1's input common mode some 0.3 V above its running level. The modulator's
fast-mode window starts 7.25 us in, while VCMI is still about 0.13 V high; in low-power mode it starts at 26 us.
The common mode carries no differential charge, so the bitstream rows should move little, but the settling and
offset figures were taken at an operating point that the running circuit leaves within some 10 us.

Mended. The bias block now drives VCMI and VCMO through small buffers, and a power-up reset holds every summing
node of both integrators at VCMI and every integrator output at VCMO until a timer in the bias releases it. In a
scratch modulator run at tt in fast mode on commit 1367e94, VCMI was within 0.4 mV of VREF/2 and VCMO within
2.4 mV of VDD/2 about 3 us after the end of the supply ramp, and the offset and settling benches now count their
warm-up from the reset's release. The summing nodes' common mode while running is another matter, open in the
note "Summing-node common mode while running".
