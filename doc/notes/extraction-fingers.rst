Fingers in the extracted integ1
===============================

The first modulator run on the extracted ``integ1`` (tt, lp = 0, dcin = +0.5, ``signoff sim
signoff/sdadc.toml modulator``) had reached only 45 us of its 57.4 us when the bench's 30 minute limit ended it.
The schematic run of the same case takes about 16 minutes.

Cause. Magic writes every finger of a drawn device as a device of its own, so the extracted ``integ1`` held 246
MOS devices where the schematic has 50 (OTA1's tail alone became 20 devices of 4 um). The PSP evaluations are
where the modulator's time goes, and the loop as a whole roughly doubled its device count. Each finger also got
its own mismatch draw as a 4 um device, which is right in sum but no cheaper.

Fix. ``layout/extract.tcl`` runs our own capacitance-only extraction of the same GDS with ``ext2spice merge
aggressive``, which writes the parallel fingers of a device once with ``M=n``, and then folds each of those back
into one device of ``ng = n`` with the drawn totals of w, ad, as, pd and ps. Each device is then evaluated once and
draws its mismatch for its whole area, as in the schematic. The wiring capacitance is Magic's, unchanged, and
unit capacitors are never merged. Both configurations simulate this netlist through the ``extracted`` key, and
signoff checks that it matches the schematic and holds Magic's capacitance.

=====================================  ==================  ==================
``settle1`` at tt, lp = 0              Magic per finger    fingers folded
=====================================  ==================  ==================
MOS devices in ``integ1``              246                 50
``settle_ns``                          40.74               41.07
wall time of the run                   6 min 10 s          3 min 23 s
=====================================  ==================  ==================

The two settling figures differ by 0.8%, from the junction geometry that the folded device carries.
