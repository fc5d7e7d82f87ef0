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

Mend, not found yet
-------------------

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

The three attempts below are scratch runs of the same deck (offset deck, schematic ``integ1``, nominal models,
tt, fast mode, 30 clocks after the warm-up, means of the last six clocks), each a changed copy of the netlists
outside the project. None is taken into a cell or the layout. Figures are the summing-node common mode minus
VCMI in mV, at the end of p1 / the end of p2.

Attempt 2, dummies on the summing plates
----------------------------------------

With attempt 1's CMFB in both integrators, half-size complementary dummies of the ``tgate`` (an NMOS of 1.5 um
and a PMOS of 4 um, source and drain on the node, gates on the opposite phase) were put on Cs's top plate for
the p1 switch, on the summing node for the p2 switch, or both:

==============================================  ==============  ==============
Copy                                            OTA1            OTA2
==============================================  ==============  ==============
attempt 1 alone                                 +0.5 / -4.4     -26.5 / -10.5
dummy on the summing node                       -10.3 / -11.4   -33.9 / -15.6
dummy on the top plate                          -0.5 / -6.4     -27.8 / -12.7
both                                            -11.1 / -13.3   -35.1 / -17.7
both, and a third on the top plate for p2       -15.1 / -16.6   -34.6 / -19.6
top plate, full-size dummy                      -1.3 / -8.2     -28.4 / -14.1
==============================================  ==============  ==============

Every dummy moved both levels down, the wrong way. A charge balance over one cycle says that a dummy on the
summing node, which takes back at the end of p2 what it gives at its start, cannot move the level at the end of
p2 at all; the runs moved it by 5 to 7 mV, so the switches' channel charge is not the main term, and these runs
do not show what is.

Attempt 3, NMOS-only summing switches
-------------------------------------

The four summing-plate switches of each integrator as an NMOS alone (the ``tgate``'s PMOS does not conduct at
0.6 V and only couples its gate):

=================================================================  ==============  ==============
Copy                                                               OTA1            OTA2
=================================================================  ==============  ==============
3 um NMOS in both integrators, CMFB as built                       +22.0 / +3.7    -21.4 / -11.6
3 um NMOS in both integrators, attempt 1's CMFB                    +10.9 / +3.7    -24.7 / -5.4
1.5 um NMOS in integ2 only, attempt 1's CMFB                       -0.9 / -5.3     -15.6 / -3.1
=================================================================  ==============  ==============

The best copy, the last, brings both p2 levels to about 5 mV and OTA1's p1 level to -0.9 mV, but OTA2's p1
level stays 16 mV off. In p1 OTA2's summing node floats on Ci2, only 4 units, so any charge that reaches it at
the end of p2 moves it 1.6 mV a femtocoulomb; with the summing switch halved, what is left is about 9 fC, more
than that switch's channel holds, which points at CMFB2 and OTA2's own input pair (the step of ``cmc`` at the
end of p2 moves the pair's sources, and the gates follow through Cgs) rather than at the switches.

Attempt 4, NMOS-only switches with NMOS-only dummies, and what OTA2 shows
-------------------------------------------------------------------------

Same deck and conditions, with attempt 1's CMFB in both integrators, the summing-plate switches NMOS-only
(3 um in integ1, 1.5 um in integ2) and NMOS-only half-size dummies (1.5 um and 0.75 um by 0.45 um, source and
drain on the node, gate on the complementary phase):

=================================================================  ==============  ==============
Copy                                                               OTA1            OTA2
=================================================================  ==============  ==============
dummies on Cs's top plate and on the summing node                  +1.7 / -2.5     -14.5 / -3.7
dummies on the summing node only                                   -2.0 / -5.5     -19.0 / -7.6
=================================================================  ==============  ==============

The first copy brings OTA1's summing common mode within 5 mV at both phase ends, the first copy here to do so,
but OTA2's stays 14.5 mV off at the end of p1. Two more copies, with the circuit as built otherwise, point at
where OTA2's error comes from:

* Ci2 doubled to 8 units a side (which also halves c1, so only as a probe): OTA2's p2 level stays at -16.7 mV,
  and the step from p2 to p1 turns from -7.0 to +3.3 mV. So the p2 level is set by the charge balance of Cs2
  and Ca2 (integ1's output common mode at the end of p1, which Cs2 samples, and the switches' charge over
  Cs2 + Ca2), and the p1 step by charge that lands on the floating summing node at the end of p2.
* CMFB2's ``cmc`` switch as an ideal switch: integ2's output common mode at the end of p2 comes to -1.2 mV
  (from -15.8), but OTA2's summing common mode stays at -15.8 mV in p2 and goes to -35.3 mV in p1. CMFB2's
  switch sets integ2's output level, not its summing level.

With the summing switch halved and its dummy in place, the dummy moved OTA2's p1 level by only 1 mV, so about
8 fC still reaches OTA2's summing node at the end of p2 from somewhere other than that switch; OTA2's PMOS input
pair (50 um by 1 um a side, about 170 fF of Cgs against Ci2's 610 fF) is the next thing to read.

Attempt 5, the dummies' clock edges
-----------------------------------

A probe copy of integ2 with a 0 V source in each branch of the summing node (the p2 switch, Ci2, the reset
switch, OTA2's gate) took the charge that each branch moves from 1 ns before the end of p2 to 1 ns before the
end of p1 (same deck and conditions, both sides summed):

=================================================================  ========  ========  ========  =========
Copy                                                               switch    Ci2       dummy     OTA2 gate
=================================================================  ========  ========  ========  =========
as built (``tgate``)                                               +15.2     -14.6               -0.4
attempt 4 (1.5 um NMOS switch, 0.75 um dummy clocked by p2b)       +17.2     -8.1      -8.5      -0.5
=================================================================  ========  ========  ========  =========

(fC leaving the node into the branch.) So the switch is the path after all, and the dummy gives back only
half of what the switch takes. The reason is the clock edge: in today's ``clkgen`` p2b rises one inverter
before p2 falls, so the dummy forms its channel while the switch still conducts, and the switch refills the
node from Cs2's plate; only the part after the switch opens is left. The same holds for the ``tgate``'s PMOS.

The copies below clock the dummies from the delayed complements instead (p2db on the summing node, p1db on the
shared plate of Cs2 and Ca2), which rise only after the switch is open; integ1 keeps attempt 4's dummies on
p1b and p2b, and both integrators keep attempt 1's CMFB:

=================================================================  ==============  ==============
Copy (integ2's dummies)                                            OTA1            OTA2
=================================================================  ==============  ==============
0.75 um on the summing node (p2db), none on the plate              (integ1 of      -15.6 / -9.3
                                                                   attempt 3)
0.75 um on the summing node (p2db), 0.75 um on the plate (p1db)    see note 1      -6.5 / -0.3
0.75 um (p2db), 1 um on the plate (p1db)                           +1.2 / -2.8     +3.9 / +9.5
1.25 um (p2db), 0.5 um on the plate (p1db)                         +1.2 / -2.8     +2.3 / +3.4
0.75 um (p2db), 0.45 um on the plate (p1db)                        +1.2 / -2.8     -2.9 / +2.8
=================================================================  ==============  ==============

Note 1: with integ1's dummies also on p1db and p2db, OTA1 went to +27.9 / +17.0 mV, and its output common
mode at the end of p1 rose from +0.8 to +11.3 mV, so integ1 is as sensitive to the dummies' edges as integ2.

The last two copies bring all four figures within 5 mV of VCMI at tt, the first copies to do so. OTA2's
level follows the plate dummy by about 12 mV a micrometre at both phase ends and the summing-node dummy moves
its end of p1 more than its end of p2, so the two sizes place the two levels. These are still scratch copies
at one corner, with the clock generator as built, whose p1b and p2b lead p1 and p2 by an inverter: the leaner
``clkgen`` with matched phase pairs moves those edges, and integ1's dummies on p1b and p2b with them, so the
sizes have to be set again on the final clock generator, then taken into ``cmfb``, ``integ1``, ``integ2`` and
``layout/integ1.tcl`` and judged by the modulator bench at every corner.

The last two copies were run again with the leaner clock generator and comparator of commit c9028f1 (same
deck, nominal tt), whose p1b and p2b now switch with p1 and p2:

=================================================================  ==============  ==============
Copy (integ2's dummies)                                            OTA1            OTA2
=================================================================  ==============  ==============
1.25 um (p2db), 0.5 um on the plate (p1db)                         +27.4 / +15.0   +9.3 / +2.4
0.75 um (p2db), 0.45 um on the plate (p1db)                        +27.4 / +15.0   +4.1 / +1.8
=================================================================  ==============  ==============

OTA2 stays within 5 mV with the second copy. OTA1 and integ1's output common mode (+9.1 mV at the end of p1,
-5.6 mV at the end of p2) now read as they did with integ1's dummies on the delayed complements: with matched
edges the dummies on p1b and p2b, and CMFB1's dummy on p2b, give back their whole charge and overshoot. Their
sizes are the next to set, smaller than half the switch.

Where the row stands
--------------------

After five recorded attempts the row ``ref_settle`` is still missed in the product: the reference nodes settle
within about 3 us, and the modulator bench prints the whole record. Attempt 5 found the cause of OTA2's error
(the dummies' clock edges) and, in scratch copies at tt, brought both summing common modes within 5 mV at both
phase ends. Its sizes depend on the clock generator's edges, so they are set once the leaner ``clkgen`` is in
place. The row stays in ``signoff/pending`` until then.
