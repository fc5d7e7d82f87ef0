First layout of integ1
======================

``layout/integ1.tcl`` draws ``integ1`` as one flat cell with the kit's Magic generators, and ``make layout``
writes ``build/layout/integ1.gds``. The block is 174 um wide and 258 um tall. From the bottom up it holds the
eighteen switches (the ten of integ1, then the eight of CMFB1), the four CMFB capacitors, the OTA sinks in two
rows, the input pair in its own well on ``tail``, the PMOS sources and tops, and the unit array on top.

Each switch is an NMOS under its PMOS, with one continuous well and tap for the PMOS row. Every row takes its
drains, sources and gates up or down on Metal4 to a bus of the net in the channel beside it, and each bus runs
left on Metal3 to the net's Metal4 trunk. The trunks form a spine along the left edge, where the ports are
labelled. The wiring is longer than a packed layout would need, but it follows one rule everywhere, so the
script stays short.

Matching
--------

=====================  =====================================================
Devices                Arrangement
=====================  =====================================================
M2, M3 (input pair)    ten pieces of two fingers, A B B A A B B A A B
M10 to M13 (sinks)     two pieces of ten fingers each, A B C D over D C B A
Cs1, Ci1               8 by 5 units in a ring of 30 dummies, all alike
=====================  =====================================================

The array rows are Ci1 p, Ci1 n, Cs1, Ci1 n and Ci1 p, and the Cs1 row runs n p n p p n p n, so each capacitor
has its centroid at the centre of the array. Top plates reach Metal6 (TopMetal1) lines in the channels between the
rows, and bottom plates reach Metal5 lines. Each line leaves under the left column of dummies on Metal4. The
dummies have both plates on a Metal5 ring tied to vss, so LVS drops them.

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

Magic's extraction (capacitance only) gives about 135 fF on each summing node and 145 fF on each output, against
the 15 fF and 5 fF that the schematic assumed. The buses of the switch channel and of the CMFB capacitors are
ordered so that ``cmc`` runs between ``outp`` and ``outn``, which keeps the wiring of the two CMFB sense capacitors
within 5 fF of each other.

On the extracted netlist ``settle_fast`` reads 40.7 ns at tt and 52.3 ns at ss_hot, against 35.9 ns and 47.0 ns
on the schematic and the limit of 85 ns. It reads 49.7 ns at ss_cold and 31.9 ns at ff_cold. An earlier cut, with
the buses in the order in which the pins came and ``cmc`` beside ``outp`` only, read 45.0 ns at tt.
