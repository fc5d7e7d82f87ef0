Summing-node common mode while running
======================================

The project's row ``ref_settle`` asks that, from the end of the modulator bench's 1 us supply ramp, VCMI stay
within 5 mV of VREF/2, VCMO within 20 mV of VDD/2 and the summing-node common mode of OTA1 and OTA2 within
5 mV of VCMI, read 1 ns before every clock edge. The reference buffers meet their part; the summing nodes do
not, so the bench prints the whole record as a lower bound and the row stays in ``signoff/pending``.

Measured
--------

A scratch run of the modulator bench at tt in fast mode on commit 1367e94 (extracted ``integ1``) read, in the
steady state: VCMI within 0.4 mV and VCMO within 2.4 mV, both settled about 3 us after the ramp; OTA1's summing
common mode 6 to 8 mV below VCMI at the end of p2 and 39 mV below it at the end of p1; OTA2's 10 mV above VCMI
at the end of p2 and 8 mV above it at the end of p1.

A second scratch run, of the offset deck with the schematic ``integ1``, the nominal models (no mismatch), tt
and 30 clocks after the warm-up, read as means over the last six clocks:

===========  ==============  ==============  ==============  ==============
Instant      OTA1 summing    OTA2 summing    integ1 output   integ2 output
             CM - VCMI, mV   CM - VCMI, mV   CM - VCMO, mV   CM - VCMO, mV
===========  ==============  ==============  ==============  ==============
end of p1    +11.1           -22.8           +11.0           -9.5
end of p2    -4.4            -15.8           -9.0            -15.8
===========  ==============  ==============  ==============  ==============

Cause
-----

OTA1's summing node has no DC path in p1: it hangs on Ci1 from the output. So its common mode follows the
output common mode from one phase to the other, and the 20 mV step of integ1's output common mode between p2
and p1 reappears at the summing node. The step comes from CMFB1. When p2 ends, the NMOS of the switch between
the refresh capacitor and ``cmc`` (1 um by 0.45 um; its PMOS is nearly off with ``cmc`` at 0.80 V) puts its
channel charge, about 3 fC, on ``cmc``; the loop then moves the output common mode until ``cmc`` is back,
which shifts the output by that charge over the two sense capacitors (2 x 8 um x 8 um), some 15 to 30 mV, for
the whole of p1. In p2 the refresh capacitor is joined again and takes most of it back.

At the end of p2 the summing node shares charge with Cs1's top plate, which p1 returned to VCMI, so in the
steady state it sits at VCMI plus the charge that the summing switches inject over Cs1. At 0.6 V only the
NMOS of each ``tgate`` conducts, so each opening leaves a negative charge: the -4 to -8 mV of OTA1.

OTA2's Cs2 samples integ1's output in p1 and VCMO in p2, so the step of integ1's output common mode between
the phases goes through Cs2 / (Cs2 + Ca2) = 2/3 to OTA2's summing node, on top of the same two effects in
its own CMFB and switches.

Mend, not made yet
------------------

In CMFB1 and CMFB2: the ``cmc`` switch as an NMOS alone at about 0.6 um with a half-size dummy on ``cmc``
clocked by p2b, and larger sense capacitors, to bring the step below 2 mV; on the summing plates of both
integrators, half-size dummies clocked by the complementary phase. Each changes ``layout/integ1.tcl`` as well,
so each needs the balance test, DRC and LVS again.

Attempt 1, schematic only
-------------------------

A scratch run of the same offset deck with a changed copy of CMFB's netlist in both integrators (the ``cmc``
switch an NMOS of 0.6 um by 0.45 um with no PMOS, and an NMOS dummy of 0.3 um by 0.45 um on ``cmc`` clocked by
p2b for each side) read OTA1's summing common mode at +0.5 mV in p1 and -4.4 mV in p2 (integ1's output
+2.5 and -6.7 mV), and OTA2's at -26.6 and -10.5 mV. The dummy cuts integ1's step between the phases from
20 to 9 mV, but OTA2 stays far off, and OTA1's p2 level is the summing switches' injection, which this
attempt does not touch. Not taken into the cell or the layout yet.
