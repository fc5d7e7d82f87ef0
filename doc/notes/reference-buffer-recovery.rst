VCMI pushed up by the reset's integrating capacitors
====================================================

An early VCMI buffer had a PMOS pair of 4 um by 2 um (one unit on the tap side, three on the output side) and a
7.5 uA tail. On a 1 us supply ramp VCMI was not within 5 mV of VREF/2 when the power-up reset released.

Cause. While rst is high, every integrating capacitor sits between a summing node held at VCMI and an output held
at VCMO. As VCMO rises by 1.65 V, the charge for those capacitors (about 6 pF over both integrators) flows into
VCMI and lifts it to about 0.77 V. The small pair was in moderate inversion, so 0.17 V of input still left the
output device with half the tail current, and VCMI came back with a time constant of about 0.2 us instead of
slewing. A scratch power-up run of ``bias`` (tt, lp = 0, eight ``tgate`` reset switches with Ci of 2.4 and
0.6 pF a side) read VCMI 22 mV high at 1.6 us and still 6 mV high when rst fell at 1.87 us.

Fix. The pair is now 20 um by 1 um a unit, wide enough for weak inversion, with a 10 uA tail, and its NMOS mirror
is 8 um by 2 um a unit. Both followers stay ratioed 1:3, so the VCMI buffer sinks three times its tail current and
the VCMO buffer sources three times its own. The same scratch run then read VCMI within 5 mV at 1.70 us and the
release at 1.88 us. Over the four corners and both modes VCMI entered the band 0.11 to 0.40 us before the release.
