First layout of integ1
======================

``layout/integ1.tcl`` draws ``integ1`` as one flat cell with the kit's Magic generators, and ``make layout``
writes ``build/layout/integ1.gds``. The block is 180 um wide and 258 um tall. From the bottom up it holds the
22 switches (the fourteen of integ1, then the eight of CMFB1), the four CMFB capacitors, the OTA sinks in two
rows, the input pair in its own well on ``tail``, the PMOS sources and tops, and the unit array on top.

Each switch is an NMOS under its PMOS, with one continuous well and tap for the PMOS row. Every row takes its
drains, sources and gates up or down on Metal4 to a bus of the net in the channel beside it, and each bus runs
left on Metal3 to the net's Metal4 trunk. The trunks form a spine along the left edge, where the ports are
labelled. The wiring is longer than a packed layout would need, but it follows one rule everywhere, so the
script stays short.

The switch row holds side p's seven integ1 switches (the reset switch of ``outp``, the two of ``sp``, the reset
switch of ``sump`` and the three of ``inp``) and then side n's seven in the same order. Because the DAC switches
are crosswise in the schematic, side n's copy of a ``dp`` switch is a ``dn`` switch. The four reset switches are
the project's ``tgate`` at the size of the other integ1 switches, driven by the ports ``rst`` and ``rstb``.

Matching
--------

=====================  =====================================================
Devices                Arrangement
=====================  =====================================================
M2, M3 (input pair)    ten pieces of two fingers, A B B A A B B A A B
M10 to M13 (sinks)     two pieces of ten fingers each, A B C D over D C B A
Cs1, Ci1               8 by 5 units in a ring of 30 dummies, all alike
=====================  =====================================================

The array rows are Ci1 p, Ci1 n, Cs1, Ci1 n and Ci1 p, and the Cs1 row runs p n n p n p p n, so each capacitor
has its centroid at the centre of the array and each side of Cs1 has one unit beside the dummies. Top plates reach
Metal6 (TopMetal1) lines in the channels between the rows, and bottom plates reach Metal5 lines. Each line runs
the full width of the array and leaves under the left column of dummies on Metal4. The dummies have both plates
on a Metal5 ring tied to vss, so LVS drops them.

Balance of the two sides
------------------------

The summing plates (``sp``, ``sn``) and summing nodes (``sump``, ``sumn``) are wired so that each net has the
mirror image of its neighbours on the other side:

- Both Ci1 channels carry ``outp``, ``sump``, ``sumn`` and ``outn`` from the outer row inwards. Cs1 takes side p
  down to the channel below it and side n up to the channel above.
- A vss line on Metal6 runs 7.4 um from each Ci1 row on the side away from its own channel. The Ci1 n rows
  otherwise face the Cs1 lines, and the Ci1 p rows the dummies.
- The trunks nearest the cells are ``inp sp sump vcmi sumn sn inn``, between two vss trunks, 1.2 um apart
  and all of one height. Every other bus then crosses both sides alike. A bus of this group starts at the
  farther trunk of its pair, so both buses of a pair have the same length.
- The channel above the input pair holds ``vss sump tail sumn vss``, and the buses of a pair in any channel
  run to the same length.

``tests/test_integ1_balance.py`` holds side p against side n within 1 fF on ``build/layout/integ1.pex.spice``.
It compares the total wiring of each net and its coupling to the other side's loop nets and output, to ``vbn``,
to each output and to every clock and control line. A ``dp`` line on side p is compared with the ``dn`` line on
side n. The figures below are in fF, for side p and side n. The old column is the drawing of 0b2b7a3, and the
new one that of f10ab93.

==============================================  =============  =============
Wiring capacitance                              0b2b7a3        f10ab93
==============================================  =============  =============
``sp``, ``sn`` total                            58.0, 73.5     79.7, 79.9
``sump``, ``sumn`` total                        136.0, 131.6   158.4, 158.7
``sump`` to ``sn``, ``sumn`` to ``sp``          24.75, 2.31    0.16, 0.25
``sump``, ``sumn`` to ``vbn``                   0.12, 12.46    0.12, 0.12
``sump`` to ``outn``, ``sumn`` to ``outp``      0.26, 5.52     0.67, 0.62
``sp``, ``sn`` to the other side                22.79, 36.84   7.85, 7.78
``sump``, ``sumn`` to the other side            44.61, 27.43   16.56, 16.84
==============================================  =============  =============

The totals grew by about 22 fF on each summing node and each summing plate, because every trunk of the group now
runs the full height of the block.

Rules met on the first pass
---------------------------

Four rules failed in Magic's DRC on the first pass. Once they were fixed, the kit's KLayout deck passed too.

Metal2 at the gate via (M2.b). With full-length source and drain vias, the kit's MOS generator leaves 0.105 um of
Metal2 between each stripe and the gate via of any device with L of 0.45 um or more. We ask it for 75% via
coverage (``viasrc 75``, ``viadrn 75``).

Single-finger gate pads (M2.d). The generator's gate via on a one-finger device has 0.075 um2 of Metal2. Each such
pad gets a Metal2 stub away from the channel.

Via4 near the MIM (MIM.i). Via4 must stay 0.81 um from the MIM, so a bottom plate can't be contacted from below
within its own Metal5. The CMFB capacitors get a Metal5 tab with the via on it, and the unit array brings its
bottom plates out on Metal5.

Tap enclosure (NW.e1). The well must enclose a thick-oxide n+ tap by 0.62 um, so the taps stop short of the
well's ends.

LVS then refused the schematic as long as it held the kit's ``cparasitic`` wire loads, six in ``integ1`` and two
at the OTA outputs, since they are ideal elements that can't be drawn. They are removed. The extraction now gives
the wiring, and a bench that still simulates the OTA schematic must add its own output load.

Wiring on the extracted netlist
-------------------------------

Magic's extraction (capacitance only) of f10ab93 gives about 158 fF on each summing node and 181 to 183 fF on
each output, against the 15 fF and 5 fF that the schematic assumed. The buses of the switch channel and of the
CMFB capacitors are ordered so that ``cmc`` runs between ``outp`` and ``outn``, which keeps the wiring of the two
CMFB sense capacitors within 5 fF of each other.

The settling figures below were read on the drawing before the reset switches, with 135 fF on each summing node.
The settling bench can't run on the present drawing until the bias cell has its ``rst`` and ``rstb`` ports. On
that extracted netlist ``settle_fast`` read 40.7 ns at tt and 52.3 ns at ss_hot, against 35.9 ns and 47.0 ns
on the schematic and the limit of 85 ns. It read 49.7 ns at ss_cold and 31.9 ns at ff_cold. An earlier cut, with
the buses in the order in which the pins came and ``cmc`` beside ``outp`` only, read 45.0 ns at tt.
