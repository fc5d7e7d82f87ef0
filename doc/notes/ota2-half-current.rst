OTA2 at half current
====================

The plan puts OTA2 at about half the current of OTA1. In the first circuit both integrators used the ``ota``
cell, and the ``vbp2`` replica in ``bias`` equals the ``vbp1`` one, so both tails carried 105 uA at tt and
fast-mode power came to 1.67 mW against the planned 1.34 mW. Halving only the tail and the top sources would not
do, because the ``vbn`` sinks would then take the whole fold current and CMFB2's ``cmc`` devices would sit cut
off, with no range left to pull the outputs up.

Fix. OTA2 is its own cell, ``ota2``, with every device of ``ota`` at half its finger count and the same finger
width and length. Every ``ota`` finger count is even, so no device needed another sizing. On the same bias lines
every current is exactly half, and the ``cmc`` devices still balance at ``cmc`` = ``vbn``. The output wire loads
stay at 5 fF a side, because the second integrator is not drawn. A quick operating point of the ``ota1`` and
``ota2`` benches at tt gives these currents from vdd:

=====  =============  ============  =============  ============
lp     OTA1 tail      OTA1 total    OTA2 tail      OTA2 total
=====  =============  ============  =============  ============
0      105.0 uA       210.1 uA      52.5 uA        105.0 uA
1      26.4 uA        52.7 uA       13.2 uA        26.4 uA
=====  =============  ============  =============  ============

That saves 105 uA, about 0.35 mW at 3.3 V, in fast mode.

The halved input pair has half the gate capacitance as well as half the gm, and the fold nodes shrink with the
devices, so the non-dominant pole stays where it was while the crossover drops. At ff_cold in fast mode, the
worst case, the second integrator's margin is 71.6 deg with ``ota2`` against 68.4 deg with the full-size cell in
the same bench, so no compensation was needed.

CMFB2 range
-----------

The ``cmfb2`` bench prints ``cmc`` at the operating point and its distance from both ends of the range over
which the ``cmc`` devices keep control. A copy of OTA2 has its outputs held at VCMO and ``cmc`` swept. The low
end is where a ``cmc`` device carries 10% of its operating current. The high end is where it leaves saturation.

We first tried the ends at which the open-loop output common mode reaches VCMO ± 0.5 V. The common-mode gain from
``cmc`` is about 60 dB, so at tt in fast mode the output common mode goes from 3.10 V to 0.25 V while ``cmc``
moves from 10 mV below ``vbn`` to 10 mV above. Those ends lie within about 1 mV of the operating point at every
corner, and they would not show a cut-off device either.

=========  ====  ===========  ============  =============
Corner     lp    cmc (V)      low (mV)      high (mV)
=========  ====  ===========  ============  =============
tt         0     0.801        188           150
tt         1     0.674        125           60
ss_cold    0     0.855        153           119
ss_cold    1     0.752        100           52
ss_hot     0     0.809        227           183
ss_hot     1     0.655        153           64
ff_cold    0     0.786        164           132
ff_cold    1     0.676        106           62
=========  ====  ===========  ============  =============

The high margin is the smaller one, and it is smallest in low-power mode (52 mV at ss_cold). It is set by the
fold node, which sits only about 0.18 V above the sinks' saturation voltage, the same as in OTA1.

The operating point of the AC benches is held only by 100 MOhm paths, so it is resolved no better than ngspice's
current tolerance. A bias cell of its own for the copy moved the p2 network's OTA input common mode by 12 mV at
ss_cold, lp = 1, which fails the 10 mV check. Hanging the copy on the network's own bias lines shifted that
network's common-mode phase by 0.24 deg. The copy therefore takes the bias through ideal buffers, and with them
every figure of the two networks is unchanged.

Modulator at tt
---------------

The modulator bench ran at tt in fast mode on the working tree of this change, with ``integ2`` on ``ota2`` and,
in a scratch copy, on ``ota``. Nothing else differed between the two.

=====  ==========  ====================================================================================
dcin   Cell        Result
=====  ==========  ====================================================================================
-0.5   ota2        mean_error_pct = 0, power_mw = 1.323
+0.5   ota2        ngspice stopped with a time step too small at ``xsdm.xbias.ngate``, 47.3 us in
+0.5   ota         mean_error_pct = 0, power_mw = 1.667
=====  ==========  ====================================================================================

The power drop matches the 105 uA saved. The stop at +0.5 is the same one that the fast-mode runs at ff_cold
show at the bias core's gate node, now at tt. It is still unexplained. OTA2 at half size puts half the gate
load on its bias lines and on ``vbn``, which the CMFB refresh also drives, so the core sees a different clocked
load. Until the cause is found, ``power_fast`` and ``dc_mean_tt`` have a figure at -0.5 only.
