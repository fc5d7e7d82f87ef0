Leaner comparator
=================

The ``comparator`` keeps its StrongARM latch and drops 8 of its 31 transistors. Each latch node (``latp``,
``latn``) drives one small inverter, as before, and the inverter outputs (``latpb``, ``latnb``) now pull down one
side of a ratioed SR latch directly. The second inverter on each side and the NAND latch are gone. ``q`` and
``qb`` each keep an output inverter, since they drive the level shifter and the DAC gate logic. The ports and the
behaviour are those of the earlier cell: the decision is taken on the rising edge of ``clk`` (p1), ``q`` is high
when ``inp`` is above ``inn``, and both outputs hold until the next rising edge.

When ``inp`` wins, ``latp`` falls, ``latpb`` rises and ``Mset`` pulls ``srqb`` low against the keeper
``Mkeepbp``. Then ``q`` rises through ``Mqp`` while the keepers pull ``srq`` high, and ``qb`` falls last. During
p2 both latch nodes are precharged high, ``latpb`` and ``latnb`` are low, and the cross-coupled keepers hold the
result. Nothing draws static current.

================  ======  ======  ==============================================
Devices           Type    W (um)  Role
================  ======  ======  ==============================================
Mtail             nmos    4       tail
Minp, Minn        nmos    2       input pair
Mlatp, Mlatn      nmos    2       latch
Mlatpp, Mlatnp    pmos    2       latch
Mrst1, Mrst2      pmos    1       precharge of ``latp`` and ``latn``
Mispp, Misnp      pmos    1       isolation inverters
Mispn, Misnn      nmos    0.5     isolation inverters
Mset, Mreset      nmos    2       pull ``srqb`` or ``srq`` low, twice the keeper
Mkeepp, Mkeepbp   pmos    1       keepers
Mkeepn, Mkeepbn   nmos    0.5     keepers
Mqp, Mqbp         pmos    6       output inverters, 110 fF each
Mqn, Mqbn         nmos    3       output inverters
================  ======  ======  ==============================================

Every NMOS is 0.45 um long and every PMOS 0.4 um.

Switching instants
------------------

After p1 rises, a decision passes through five separate switching instants where the old cell had six:

#. one latch node falls,
#. ``latpb`` or ``latnb`` rises,
#. ``srqb`` or ``srq`` is pulled low,
#. the first output and the other SR node switch together,
#. the second output switches.

In a scratch deck with an ideal clock (0.3 ns edges) at tt, a falling decision had ``latn`` at 0.14 ns, ``latnb``
at 0.37 ns, ``srq`` at 0.44 ns, ``qb`` and ``srqb`` at 0.63 and 0.65 ns and ``q`` at 0.86 ns. The output edges
(10% to 90%) into 110 fF were 0.29 to 0.32 ns at tt and 0.42 to 0.48 ns at ss_hot.

Why the latch nodes do not drive the NAND latch
-----------------------------------------------

We first drove a NAND SR latch straight from ``latp`` and ``latn``, which would give 23 transistors and four
instants. Its threshold moved with the stored bit by several mV, because the PMOS of the NAND has its drain on
the stored level, so its gate capacitance is not the same on the two latch nodes. A few fF of difference is
enough here. We measured the hysteresis at tt in a scratch deck (each comparator copy first set by ±10 mV, then
given a test level) as follows:

========================================================  ================
NAND latch variant                                        Hysteresis (mV)
========================================================  ================
latch-node NMOS next to ``vss``, PMOS 1 um                -6.1
latch-node NMOS next to ``vss``, PMOS 0.15 um             -1.2
latch-node NMOS next to the output, NMOS 0.3 um           +10.8
========================================================  ================

A negative hysteresis cannot be used, because the model rejects one beyond 60 uV. The two contributions have
opposite signs, but balancing them would rest on the ratio of two unlike capacitances at every corner. An
inverter has the same input load whatever is stored, so a single inverter per side gives us the balance the two
inverters of the old cell gave.

Precharge of dinp and dinn
--------------------------

``dinp`` and ``dinn`` have no reset devices of their own now. They precharge through ``Mlatp`` and ``Mlatn`` to
about a threshold below VDD, which saves two devices and lowers the kickback by 10 to 24%. The two nodes do
not end p2 at exactly the same level, so the last decision is favoured by a little. That is the positive
hysteresis in the table below, 0.26 mV at most. If it ever matters, one PMOS between ``dinp`` and ``dinn``
gated by ``clk`` removes it (24 transistors, under 0.05 mV at tt and ss_hot in the scratch deck).

Results
-------

The ``comparator`` testbench now carries 60 fF of DAC gate logic on each of ``q`` and ``qb``, on top of the
50 fF of line on each, and it also checks that ``qb`` holds the complement. The figures come from::

    make netlist
    signoff sim signoff/sdadc.toml comparator --corner tt --out /tmp/comparator/new/tt

and the same for ``ss_cold``, ``ss_hot`` and ``ff_cold``. The old cell was run in this testbench as well.
Kickback is the largest difference between the differential input at the comparator and at its sources, which
sit behind 1 kOhm each.

=========  ===============  ===============  ===============  ===============  ==========
Corner     Decision before  Decision after   Kickback before  Kickback after   ±1 mV held
=========  ===============  ===============  ===============  ===============  ==========
tt         1.02 ns          0.84 ns          13.0 mV          10.8 mV          yes
ss_cold    1.12 ns          0.90 ns          11.9 mV          9.4 mV           yes
ss_hot     1.57 ns          1.28 ns          7.3 mV           6.6 mV           yes
ff_cold    0.71 ns          0.60 ns          21.2 mV          16.1 mV          yes
=========  ===============  ===============  ===============  ===============  ==========

The decision time for 1 mV must be 10 ns or less at ss_cold.

Offset and hysteresis
---------------------

The cell is symmetrical, so it has no systematic offset, and the hysteresis is what moves the threshold. We
measured it in two ways with the cell's netlist alone and an ideal clock:

- in a scratch deck of 22 copies, each set first by ±10 mV and then given a test level, refined three times to
  4 uV, with 110 fF on each output,
- with the model's staircase deck ``benches/model/comparator_ramp.sp`` (±1 mV in 40 uV steps, 50 fF loads) and
  the model's own threshold code, in both modes.

=========  =====================  =====================  ===========================
Corner     Old hysteresis (mV)    New hysteresis (mV)    New, staircase (lp=0 / 1)
=========  =====================  =====================  ===========================
tt         0.00                   0.17                   0.08 / 0.08
ss_cold    0.00                   0.19                   0.00 / 0.08
ss_hot     0.00                   0.26                   0.08 / 0.08
ff_cold    0.00                   0.08                   0.00 / 0.00
=========  =====================  =====================  ===========================

The staircase reads the same offset (0 uV) for both cells at every corner. Random offset is far larger than
either. With the kit's mismatch models at tt, 40 copies of each cell on a ±40 mV staircase in 1 mV steps gave a
sigma of 15.0 mV for the new cell and 12.3 mV for the old one. Both come mostly from the same input pair, and
with 40 copies the sigma is known only to about 11%.
