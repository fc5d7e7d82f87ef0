A leaner clock generator
========================

The ``clkgen`` cell was rebuilt so that a clock edge sets off fewer transitions one after the other. It now has
50 transistors in place of 78, and the last phase output switches six stages after a clock edge in place of 19
or 20. In a scratch copy of the ``clkgen`` bench run with the modulator deck's settings, the run takes a third
fewer Newton iterations (see "Simulation cost" below).

Design
------

The clock is split once. ``clkb`` comes from an inverter and ``clkt`` from an always-on pass gate, sized so that
both switch at the same moment (within 0.13 ns at every corner). Each phase pair is then made by two gates that
see complementary inputs, so a phase and its complement switch together:

- ``p1`` is pulled up through two series PMOS gated by ``delay1`` and ``clkb``, and pulled down by ``clkb``.
- ``p1b`` is pulled down through two series NMOS gated by ``delay1b`` and ``clkt``, and pulled up by ``clkt``.
- ``p2`` and ``p2b`` are the same with ``clkt`` and ``clkb`` swapped and ``delay2`` and ``delay2b``.

A family turns off straight from the clock, two stages after the edge. It turns on only when its delay nodes
have moved. ``delay1`` and ``delay1b`` are the single delay stage of family 1: one long-L inverter each, driven by
``p2db`` and ``p2d``, so family 1 cannot turn on until p2d is off and the delay has run. ``delay2`` and
``delay2b`` take ``p1db`` and ``p1d`` in the same way. The slow device of each delay node pulls it towards the
enabling level, and a normal-size device resets it quickly when the other family turns on.

The delayed phases are inverters of the other member of the pair (``p1d`` from ``p1b``, ``p1db`` from ``p1``).
Their turn-off device is weak, which sets the p1d lag. The DAC gates take ``p2b`` and ``p2`` and the comparator's
two outputs, so they switch at the same stage as ``p2d`` and ``p2db``:

===========  ======================  ===========================================
Output       Gate                    Logic
===========  ======================  ===========================================
``dp``       NOR(``p2b``, ``vb``)    p2d and v
``dn``       NOR(``p2b``, ``v``)     p2d and not v
``dpb``      NAND(``p2``, ``v``)     complement of dp
``dnb``      NAND(``p2``, ``vb``)    complement of dn
===========  ======================  ===========================================

Only one of ``dp`` and ``dn`` is high at a time, so their series pull-ups share the PMOS gated by ``p2b``
(``dac_up``), and ``dpb`` and ``dnb`` share the NMOS gated by ``p2`` (``dac_down``). Their turn-off devices have the
size of the ``p2d`` driver's, so the DAC switches open with p2d.

The port list gains ``vb`` after ``v``: ``clk v vb p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb vdd vss``. In
``sdm`` it is wired to the comparator's ``bsb``, in the ``comparator`` bench to ``qb``. The ``clkgen``, ``integ2``
and ``integ1`` chain benches make it with a behavioural source, ``v(vdd) - v(v)``.

Sizes
-----

==========================  ===========================  ==============================================
Devices                     Size (W/L, um)               Reason
==========================  ===========================  ==============================================
clkb inverter               8/0.4 P, 3/0.45 N            matches the pass gate's delay
clkt pass gate              4/0.4 P, 1.5/0.45 N          one inverter delay behind clk
delay pull, NMOS            0.5/6.6                      sets the gap, 2.25 ns at ff_cold
delay pull, PMOS            0.5/4.4                      matched to the NMOS one
delay reset                 2/0.4 P, 1/0.45 N            fast reset, limits the kick from p2d
p series pull-up            32/0.4 twice                 0.5 pF of switches and wire
p pull-down                 5/0.45                       turn-off edge 0.52 ns at tt
pb series pull-down         14/0.45 twice
pb pull-up                  12/0.4                       turn-off edge 0.59 ns at tt
holders                     1/0.45 N, 2/0.4 P            hold the blocked phase, gated by its pair
pd driver                   12/0.4 P, 1.7/0.45 N         weak NMOS sets the lag
pdb driver                  4.2/0.4 P, 5/0.45 N          weak PMOS matched to it
DAC pull-ups                24/0.4 (shared and series)
DAC pull-downs              10/0.45 (shared and series)
DAC turn-off, holders       1.7 N, 4.2 P; 2 N, 4 P
==========================  ===========================  ==============================================

The delay-gated device sits on the supply side of each stack and the clock-gated one next to the output. We first
had them the other way round, and the output swing then coupled through the large stack device into the weakly
held delay node, which went 2.4 V below ground and 1.8 V above vdd at tt. In the order used now the node stays
within 0.1 V of the rails at the four corners. The long PMOS is 0.5 um wide for the same reason, because a wider
one of the same W/L let ``delay1b`` be kicked 0.2 to 0.3 V above vdd when ``p2d`` rose.

Bench figures
-------------

Made with ``signoff sim signoff/sdadc.toml clkgen --corner CORNER -j 1 --out /tmp/clkgen/CORNER`` for the four
corners. The bench found 14 gaps and 7 lags at each.

=========  ==============  ==============  ==============  =====================
Corner     gap_min_ns      gap_max_ns      p1d_lag_ns      Limit
=========  ==============  ==============  ==============  =====================
tt         3.65 (3.56)     3.81 (3.59)     0.87 (1.18)
ss_cold    3.90 (3.42)     4.05 (3.42)     1.00 (1.09)     gap_max_ns <= 8
ss_hot     5.87 (5.37)     6.08 (5.40)     1.32 (1.77)
ff_cold    2.25 (2.40)     2.36 (2.43)     0.61 (0.81)     gap_min_ns >= 2, lag >= 0.5
=========  ==============  ==============  ==============  =====================

The old cell's figures are in parentheses, from the same command on the old netlist.

Stages after a clock edge
-------------------------

A stage is a set of nodes that switch at the same moment. When clk falls, family 1 turns off and family 2 turns
on; the rising edge is the mirror image.

=====  ===============================================  =====================================
Stage  Nodes, clk falling                               Nodes, clk rising
=====  ===============================================  =====================================
1      ``clkb``, ``clkt``                               ``clkb``, ``clkt``
2      ``p1``, ``p1b`` off                              ``p2``, ``p2b`` off
3      ``p1d``, ``p1db`` off                            ``p2d``, ``p2db``, DAC gates off
4      ``delay2``, ``delay2b`` (slow ramp)              ``delay1``, ``delay1b`` (slow ramp)
5      ``p2``, ``p2b`` on                               ``p1``, ``p1b`` on
6      ``p2d``, ``p2db``, DAC gates on                  ``p1d``, ``p1db`` on
=====  ===============================================  =====================================

The reset of the other family's delay nodes follows stage 6 and drives nothing. In the old cell the same falling
edge went through ``clkb``, ``clkt``, the NOR, three delay inverters and four tap inverters to ``p1b`` (stage 7),
``p1`` (8), ``p1db`` (9) and ``p1d`` (10), then through the same chain again to ``p2d``, ``dp`` and ``dn`` (19).
The rising edge ended at stage 20. The comparator output also no longer starts three inverter transitions of its
own.

Six stages is one more than the five we aimed at. Both families must pass their undelayed and delayed phases in
turn (stages 2, 3, 5 and 6), and the interlock must wait for the delayed phase, so the clock split and the delay
stage bring it to six.

Edges
-----

10 to 90 % edge times, the slowest of each group over the whole bench run, from scratch ngspice runs of the bench
deck at the same corners. The old cell is in parentheses.

=========  ================  ================  =====================  =====================
Corner     p, pb turn-off    p, pb turn-on     pd, pdb, DAC turn-off  pd, pdb, DAC turn-on
=========  ================  ================  =====================  =====================
tt         0.59 (0.55)       1.68 (0.50)       1.47 (0.93)            0.75 (1.00)
ss_cold    0.72 (0.67)       1.59 (0.61)       1.85 (0.92)            0.81 (0.99)
ss_hot     0.91 (0.87)       2.49 (0.79)       2.37 (1.33)            1.14 (1.41)
ff_cold    0.43 (0.36)       1.18 (0.37)       0.99 (0.69)            0.54 (0.76)
=========  ================  ================  =====================  =====================

All figures are in ns. The turn-off edges of p1, p2 and their complements, which end sampling and integration,
are as fast as before. The turn-on edges are about three times slower. The delay node now drives the output stack
directly, and with no tap inverter to sharpen it the stack turns on over part of the node's 2 to 4 ns ramp. We
found the turn-on edge at about half the gap or more at every sizing we tried, with larger stacks, cross-coupled or
delay-gated holders, a MIM capacitor or a poly resistor on the delay node. The weak drivers that set the p1d lag
also slow the delayed turn-off edges. A tap inverter after each delay node brought the turn-on edges back to
0.75 ns or less at tt in a scratch version, at the cost of 8 transistors and a seventh stage. That version
also stopped once with a time step too small on a long-L delay node in the run of the next section, and it was not
taken further.

The p1/p1b and p2/p2b pairs cross mid-rail within 0.25 ns of each other at every corner, the delayed pairs within
0.27 ns. In the old cell p1b switched 0.21 ns before p1 at tt and p2db up to 1.8 ns before p2d.

Simulation cost
---------------

A scratch copy of the ``clkgen`` bench deck at tt was run with a 2 ns step cap (a hundredth of the fast clock
period, as in the modulator deck) and ``reltol=1e-3``, and the counts read with ``rusage``. The 3.2 us run spans 14
clock edges, and the step cap alone gives 1600 points.

=====================  ========  ========
Figure                 Old       New
=====================  ========  ========
Transient iterations   14956     9846
Time points            4623      3392
Points per edge        216       128
=====================  ========  ========

Other benches
-------------

``signoff sim signoff/sdadc.toml comparator --corner tt -j 1 --out /tmp/clkgen/cmp_tt`` gave decision_ns = 0.94
and kickback_mv = 13.3, with q_ok = 1. The same deck with the old cell, run by hand, gave 0.88 and 13.0. The
comparator's outputs now drive the DAC gates directly, about 17 um2 of gate each.

``signoff sim signoff/sdadc.toml integ2 --corner tt -j 1 --out /tmp/clkgen/i2_tt`` gave c1 = 0.5092 (lp = 0) and
0.5093 (lp = 1). The same decks with the old cell gave 0.5123 and 0.5125.

Note that ``clk`` now carries the gates behind the pass gate as well as the inverter, about 31 um2 of gate
against 1.5 um2 before. The benches drive it through 50 ohm.

The DC point at clk = 0 is now unique, since a low clock forces family 1 off and family 2 then turns on. The
``clkgen`` bench keeps its ``.nodeset`` lines, but scratch runs of its deck without them also converged to the
p2 state at all four corners.
