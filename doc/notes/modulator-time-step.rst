Time step of the modulator bench
================================

The first whole-modulator runs at tt took about 800 accepted time points a clock cycle with the project's default
``reltol=1e-4``. At that rate one run of 289 cycles costs about 30 minutes of CPU, and the 16 runs that the
locked rows need would not fit in CI.

Cause. The time step is already capped at a hundredth of the clock period, so a cycle needs at least 100 points.
The rest come from the clock edges. The delay chains of ``clkgen``, the comparator's regeneration and the
switch edges each force short steps at reltol 1e-4.

Fix. The modulator deck alone sets ``reltol=1e-3``. On 40 cycles at tt, lp = 0 and dcin = +0.5 (scratch runs
of the modulator deck, stopped early), the two settings gave the same bitstream, x1 within 0.2 mV and x2 within
4 mV, and the step count fell from 797 to 352 a cycle. Trapezoidal integration halved it again but stopped
with a time step too small after 16 cycles, and ``trtol=20`` changed the bitstream, so neither was kept.

At reltol 1e-3 the first whole sign-off run lost five of its sixteen modulator runs (all four at ff_cold and
ss_cold, lp = 1, dcin = -0.5) to a time step too small at the bias core's gate node ``ngate``. A saved run
shows that node sitting still within 0.1 mV at 0.745 V once the supply is up, and abstol=1e-10 (100 pA
against the core's 2.5 uA) cleared the stops that came after power-up. Two stops remained during the vdd ramp
itself (ss_cold and ff_cold at lp = 1, 0.2 to 0.4 us in, with vdd between 0.8 and 1.3 V), where the start-up device hands
over to the core. A 5 us ramp and abstol=1e-9 did not clear them, and reltol 1e-4 did.

The deck therefore powers up at the header's reltol=1e-4 with ``abstol=1e-10``, stops at 3 us (1 us of ramp,
then 2 us of clock), and resumes at reltol 1e-3 for the rest of the run. lp follows the supply ramp and the clock
starts once vdd is up, as on the chip. A scratch run of the failing ss_cold case took 2933 steps for the first
3 us and then 367 a cycle.

The ``settle1`` bench keeps reltol 1e-4, because its band is 0.3 mV wide. The ``offset`` bench tried reltol
1e-3 too, but one of its 16 mismatch samples then stopped with a time step too small at a clock edge
("trouble with node vref"), and the same sample ran clean at 1e-4 (0.094% FS). It keeps 1e-4 and runs 12
warm-up cycles instead of 24.

With this deck both runs at ff_cold and lp = 0 stopped again, 26 and 35 us into the run, in the clocked part
at reltol 1e-3, with ngspice naming ``ngate``. The note "Fast-mode stop at ff_cold" shows that the core is not
disturbed and finds the cause: on some points of a reltol-1e-3 path a Newton try diverges, the PSP model returns
NaN on the diverged iterate, and ngspice restarts every later try of that step from it; ``ngate`` is only the
first node of the matrix. The diverging try starts from ngspice's predicted first iterate, which overshoots a
node that settles fast after a clock edge. The bench saves the run's state every 8 cycles once clocked and, after
a halt, goes on from the last save with a breakpoint that shortens the step that failed; only a halt in
power-up, or one that the shorter steps do not clear, repeats the run from the start at reltol 8.5e-4, 7e-4
and then 5e-4, as that note describes.
