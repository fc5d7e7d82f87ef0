Clock generator bench at ff_cold
================================

The ``clkgen`` bench stopped with a time step too small in its operating point at ff_cold.

Cause. The cross-coupled NOR pair that makes the non-overlapping phases is bistable at DC, and ngspice's gmin and
source stepping could not pick a state.

Fix. The ``clkgen`` and ``comparator`` benches start from the p2 state that clk = 0 gives, with ``.nodeset`` on the
phase outputs. The benches that run the whole integrator power up from zero instead (see the note on power-up).
