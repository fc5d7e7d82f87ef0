Switches in the AC benches
==========================

The four AC benches (``ota1``, ``ota2``, ``cmfb1`` and ``cmfb2``) built their networks from a private switch of
1.5 um NMOS and 3 um PMOS, half the size of ``tgate`` (3 um and 8 um). The margins they printed therefore belonged
to a lighter circuit. At ff_cold in fast mode OTA1's phase margin read 80.8 deg with the private switch and
77.9 deg with ``tgate``.

Fix. Every switch in the four benches is now a ``tgate`` instance, and the private subcircuit is gone. The worst
figure over both modes at each corner, before and after:

==========  ========  ===========  ===========  ===========  ===========
Row         Switch    tt           ss_cold      ss_hot       ff_cold
==========  ========  ===========  ===========  ===========  ===========
ota1_pm     private   82.5         83.3         86.5         79.3
ota1_pm     tgate     80.2         80.8         82.7         77.9
cmfb1_pm    private   86.8         86.8         89.0         85.5
cmfb1_pm    tgate     85.4         85.4         86.5         84.8
==========  ========  ===========  ===========  ===========  ===========

The ``tgate`` figures are on the current ``ota`` cell, which no longer has its output wire loads. OTA2 and CMFB2
changed cell at the same time, so their figures are in the note on OTA2 at half current.

The larger switch also leaks more at ss_hot. The OTA input common mode there is now 2.1 to 2.5 mV from VCMI in
the first integrator's benches and 2.9 to 3.4 mV in the second's, against 1.3 mV before. Both are well inside
the 10 mV check.
