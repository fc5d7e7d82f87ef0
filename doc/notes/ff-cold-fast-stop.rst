Fast-mode stop at ff_cold
=========================

Both fast-mode modulator runs at ff_cold (lp = 0, dcin = +0.5 and -0.5) stop with a time step too small, and
ngspice names the bias core's gate node ``xsdm.xbias.ngate``. We wanted to know whether the clocked loads on the
bias lines (the OTA bias inputs and the CMFB refresh of ``vbn``) disturb the core, so we probed it with the clock
running.

Probe
-----

Scratch copies of the modulator deck at ff_cold, lp = 0, saved the core nodes and the bias outputs and ran to the
stop. The first column is taken over 10 to 20 us, once the loop has settled. The second covers the last 0.2 us
before the stop of the dcin = +0.5 run (the -0.5 run agrees within 5%).

==================  =========  =======================  ==========================
Node                Mean (V)   Peak to peak, 10-20 us   Peak to peak, last 0.2 us
==================  =========  =======================  ==========================
``ngate``           0.66901    39 uV                    36 uV
``pgate``           2.67998    0.28 mV                  0.26 mV
``source``          0.05902    25 uV                    24 uV
``kick``            0.01213    14 uV                    13 uV
``vbn``             0.7855     10 mV                    9.7 mV
``vbnc``            1.1875     115 mV                   109 mV
``vbpc``            2.1197     34 mV                    31 mV
``vbp1``, ``vbp2``  2.6934     6.2 mV                   6.1 mV
==================  =========  =======================  ==========================

The core is not disturbed. At -40 C the weak-inversion slope of M3 is about 26 mV, so 39 uV on ``ngate`` is a
0.15% ripple on the core current, and nothing moves on the core nodes as the stop approaches. The cascode line
``vbnc`` does bounce by about 115 mV at each phase, because only the long diode M16 holds it. The bounce is common
to both halves of each OTA.

The +0.5 run stopped at 25.903 us, 0.6 ns after a falling clock edge, and the -0.5 run at 34.985 us, 0.35 ns
after a rising edge. In both, the step fell from the 1.95 ns cap to about 0.1 ns at the edge and was then cut by
eight until it reached an eighth of ngspice's minimum step (2.4e-21 s). The last cut comes from a Newton solve
that failed at the minimum step itself.

The stop repeats exactly. Both committed decks, run again with every node saved, stopped at the same times
after the same accepted and rejected points (53817 and 18032 for +0.5, 71188 and 23620 for -0.5). At the last
accepted point of each, the input inverter of ``clkgen`` is switching with ``clk`` at 1.31 V (falling edge,
``clkb`` rising at 10.7 V/ns) and at 1.26 V (rising edge), and the bias nodes are as still as in the table. The
stacked nodes of the DAC gates and the comparator latch sit between -0.26 and 3.9 V there, as they do at every
edge of the run.

Is it the bias cell?
--------------------

The stop is a convergence failure in the clocked circuit, and ``ngate`` is not where it happens. These runs, all at ff_cold and lp = 0 with the deck of the modulator bench, show it:

============================================  ============================  ==========================
Variant                                       dcin = +0.5                   dcin = -0.5
============================================  ============================  ==========================
As committed                                  stop at 25.90 us              stop at 34.98 us
``itl4=100`` in the clocked part              not run                       stop at 34.98 us
1.2 pF MIM on ``ngate`` and on ``pgate``      past 27.7 us, then stopped    stop at 21.22 us
2.4 pF on ``vbnc``, 1.2 pF on ``vbpc``        not run                       stop at 14.77 us
``abstol=1e-9`` in the clocked part           stop at 14.18 us              past 31.8 us, then stopped
Same, first line of ``bias`` moved last       past 18.3 us, then stopped    not run
============================================  ============================  ==========================

Runs marked "then stopped" were ended by hand to free the cores. With ``itl4=100`` the run was identical to the
committed one (71188 accepted and 23620 rejected points, the same 173 bits), so no solve before the stop needed
more than ten Newton iterations, and the failing one does not converge in a hundred. With the MIM on ``ngate``
the message still named ``ngate``. The kit's ``cap_cmim`` puts 55 mOhm in series with its plate, so at the last
step sizes that node is tied through 18 S to a plate held by some 6e7 S, and currents of a few microamperes
cannot move it by the 0.67 mV that reltol 1e-3 allows. The name in the message is not the unknown that fails;
the section "Where the solution turns NaN" below shows why ngspice names ``ngate``.

Every other change, whether in the bias cell, in the tolerances or only in the order of the netlist lines, moved
the stop to another clock edge between 14 and 35 us and none removed it. We therefore see no fault in the bias
cell, and ``bias`` is left as it was. A filter capacitor on the core gates is not needed against clock coupling
either, since the core already holds within 39 uV.

Solver and tolerances
---------------------

With the bias cell cleared, we tried the linear solver. The step is cut by eight at each failure, and at a few
zeptoseconds the capacitors' companion conductances (C/h) stand some twenty decades above the smallest ones in
the matrix, so no solver can carry the solution there. The question is why Newton fails at the first, ordinary
step. ngspice's KLU solver pivots differently from the default sparse one, so we tried it, and then KLU with
other integration and tolerance settings. These runs used the deck of the modulator bench on the circuit with
``ota2`` and the extracted ``integ1``, at ff_cold and lp = 0:

====================================================  =========================  =========================
Deck                                                  dcin = +0.5                dcin = -0.5
====================================================  =========================  =========================
sparse solver, as the first circuit had it            stop at 6.18 us            not run
sparse, ``rshunt=1e12``                               stop at 18.5 us            not run
KLU                                                   complete, 0.133% FS        stop at 5.20 us
KLU, ``rshunt=1e12``                                  complete, 0.133% FS        not run
KLU, ``maxord=1`` (backward Euler)                    not run                    ended by hand at 2.1 us
KLU, ``trtol=1``                                      not run                    ended by hand at 14.3 us
KLU, ``vntol=1e-5``                                   not run                    complete, 0.230% FS
KLU, reltol 5e-4 once clocked                         not run                    complete, 0.242% FS
====================================================  =========================  =========================

``rshunt=1e12`` puts 1 TOhm from every node to ground. The backward-Euler and ``trtol=1`` runs were ended
because they ran three to four times slower than the others. The reltol 5e-4 run took 144,435 steps against
about 111,600 for the others (30% more). The two complete -0.5 runs agree within 0.012% FS on the weighted mean,
although their bit patterns differ from cycle 92 on, as two simulations of the same idle pattern at a DC input
can.

The modulator deck now solves with KLU, because it completed the +0.5 run and left everything at tt as it was.
The four tt runs with KLU gave 0.109, 0.097, 0.242 and 0.218% FS, and at tt, lp = 0, dcin = +0.5 the weighted
mean is the same as with the sparse solver to six digits (284 of 288 bits equal, the other four being two
neighbouring pairs that trade places near the end of the record). ``vntol=1e-5`` and the tighter reltol each
completed the -0.5 run once, but neither was run at any other corner, so neither was taken into the deck. The
scratch decks were not kept.

The first whole sign-off with KLU then showed that the stop is not confined to ff_cold. Its tt run at lp = 1
and dcin = +0.5 stopped 103 us in, although the same case had completed in a ``signoff sim`` run of the same
commit. The two extractions of the same layout listed the wiring capacitors under other internal node names, so
ngspice ordered its matrix differently.

Where the solution turns NaN
----------------------------

The next question was what fails at the first step and then at every shorter one. Run with ``set ngdebug``, the
stopped case of the clean-clone sign-off at ff_cold, lp = 1, dcin = +0.5 (stop at 4.546 us, 72 s of CPU) prints
"non-convergence, node xsdm.xbias.ngate is nan" at each of its last tries: the whole solution has turned NaN.
``ngate`` is named because it is the first node of the matrix (the first line of ``bias`` is the first line
of ``sdm``), which is why every stop, in every cell and at every corner, named it.

To find where the NaN comes from, the same ngspice ran the same deck under gdb with the floating-point invalid
operation trapped, through a small preloaded library, in a scratch folder. The first trap came at the first try of
the step after the last accepted point (4.5516 us), inside the PSP model (``psp103.osdi``), in a natural
logarithm of a negative number (-5.19), for the tail source of OTA1 (``X0`` of the extracted ``integ1``). Let
run on, the same logarithm took -42.7, -1.64 and -1.00 for three PMOS of ``bias`` (``M27``, ``M13``, ``M14``),
all in the same try. The solution vector that the model was handed there held entries up to 9.2e4 in
magnitude, while the last accepted point had every node between -0.6 mV and 3.60 V: the Newton iterate had
diverged.

The same deck with ``itl4`` at 3, 4, 5 and 6 stopped at the same time (4.5456 us), the sparse solver at
4.5463 us, and a largest step of 1/128 of the period in place of 1/100 at 4.5455 us. Three iterations are
thus enough to leave an iterate from which no shorter step recovers, and the stop belongs to the path that
reltol 1e-3 takes through the run, not to the solver, the iteration limit or the largest step. With reltol 8.5e-4
or 7e-4 once clocked the same case ran past 8 us, and with 5e-4 past 22 us (the run went on, see below).

Why a NaN is never left behind. ngspice's OSDI interface hands the model the previous Newton iterate as its
operating point, and a failed try is not undone (read in the ngspice source of the interface and of its
transient loop). ngspice's own transistor models start each try of a step from voltages that they predict from
the accepted points, but an OSDI model is evaluated at whatever the failed try left in the solution vector.
Once that vector holds NaN, every shorter step starts from NaN, and the step is cut until it is too small. The
kit's PSP code has no voltage limiting (no ``$limit``), so nothing holds back an iterate that overshoots before
it reaches a logarithm.

Cause, then: at some accepted points of a reltol-1e-3 path, a Newton try diverges, the PSP model returns NaN on
the diverged iterate, and ngspice restarts every later try from it. Nothing in the circuit is wrong there: the
bias core and the OTA nodes are within their normal swings at the last accepted point.

Repeat at a tighter tolerance
-----------------------------

The whole sign-off showed that these stops are not confined to ff_cold. In the clean-clone run of commit
2c05b16, three of the sixteen runs stopped once at reltol 1e-3 (tt, lp = 0, dcin = +0.5; ss_cold, lp = 0,
dcin = -0.5; ff_cold, lp = 1, dcin = +0.5), and in that of commit 4901db6 a run at ss_cold, lp = 1 stopped in
power-up, 0.43 us in. Two extractions of the same layout list the wiring capacitors under other internal node
names, which reorders the matrix and moves the points. The CI run of commit d8e1929 then failed after 106
minutes, because its sign-off measured no ``dc_mean_tt`` and no ``power_lp``. Its logs were not kept, but the
clean-clone run of commit 8ad4c32 shows the cause: the sign-off voids a run whose output carries an ngspice
error, and the bench quoted the stopped attempt's message when it said that it repeated the run. All 16 runs
of 8ad4c32 completed, five of them after repeats, and those five were voided (``dc_mean``: 5 of 16 runs gave no
value). The bench now reports a repeat in its own words (where the attempt halted, at which tolerance, and the
name of its kept log), and quotes ngspice only when a run stops at every tolerance. ``signoff sim`` of the
modulator bench with a stand-in ngspice that halts twice then measured ``dc_mean`` from the third attempt.

The bench now repeats a run that stops from the start at reltol 8.5e-4, then 7e-4, then 5e-4 once clocked, with
the power-up tolerance a tenth of each. The first two are only a little tighter than 1e-3, so they cost less than
the 5e-4 run, and each takes a path of its own past the point where the one before stopped. Each stopped log is kept beside the next as
``stopped-N.log``, and the bench says on its error output which tolerance completed the run. A run that stops at
all four tolerances fails. The bench has no wall-clock limit of its own; the sign-off's limit for the bench
stands.

ff_cold halts most often: in the clean-clone CI run of commit 8ad4c32 all four of its runs halted at reltol 1e-3
(4.5, 33.2, 40.5 and 55.6 us in), one of them again at 8.5e-4, while the twelve runs at the other corners halted
once in all. Two other ways of starting ff_cold were tried on its four cases, side by side. reltol 5e-4 from
the start halted once (dcin = +0.5, lp = 0, 31.0 us in); the other three were ended by hand without a halt at 33
us (fast mode) and 134 us (low power). reltol 1e-3 with ``trtol=3.5`` halted once too (dcin = +0.5, lp = 0, 55.8
us in, next to where reltol 1e-3 had halted), and its low-power runs cost about 1.8 times a first run; its complete
run at dcin = -0.5, lp = 1 gave the same 0.218% FS as the CI run's repeat at 8.5e-4. Neither was taken, since
both cost more than the repeats and neither is free of halts.

In the clean-clone CI run of commit 6a97722, ff_cold at lp = 1 and dcin = -0.5 halted at 168.2 us (1e-3), 6.1 us
(8.5e-4) and 182.6 us (7e-4) of its 227 us, and that run was still on its fourth tolerance past the 120-minute
limit of CI. Repeats from the start therefore do not bound the CI time at ff_cold. Still open: the Newton try that
diverges there was not found then, and a run could not go on from a point before the halt. Both are taken up
in the next two sections.

Where the diverging try starts
------------------------------

The ngspice here is built with ``--enable-predictor`` (its ``version -f`` lists it): the first Newton iterate
of a new time point is extrapolated from the accepted points before it, not copied from the last one. To see
the iterates, a scratch wrapper of the PSP library's evaluation function, preloaded into ngspice in a scratch
folder, wrote out the solution vector handed to the model at each iteration from 4.541 us on, with the matrix
index of every transistor terminal. The case was the stopped one of the clean-clone sign-off at ff_cold,
lp = 1, dcin = +0.5 (KLU, halt at 4.5516 us, the same deck as in "Where the solution turns NaN").

==========================  ==========================  =================================================
Iterate                     ``foldp`` of OTA2 in        ``outn`` of ``integ2``
                            ``integ2`` (drain of M12)
==========================  ==========================  =================================================
accepted, 4.5410 us         0.935 V                     1.529 V
accepted, 4.5456 us         0.416 V                     1.606 V
first try at 4.5516 us      -0.495 V                    1.704 V
after one Newton update     0.364 V                     11.50 V
==========================  ==========================  =================================================

The folding node was coming back down from slewing, 0.52 V in 4.5 ns, onto its quiescent level, and the
extrapolation over the next 6.1 ns step put it half a volt below ground. From there the first Newton update took
the output of ``integ2`` to 11.5 V with the CMFB nodes beside it, the next put a bulk node of the CMFB at
8.9 V, and a few iterations later entries reached 9e4 and the model's logarithms turned negative. The first
try at 4.5471 us, rejected on its error estimate just before, had also been extrapolated (0.186 V against the
0.935 V accepted).

The folding nodes of OTA2 sit low in low-power mode. An operating point of the ``ota2`` bench gives them 0.17
to 0.24 V at tt, ss_cold, ss_hot and ff_cold with lp = 1, against 0.31 to 0.46 V with lp = 0: ``vbnc`` comes
from the long diode M16, whose gate-source voltage falls by about 0.33 V at a quarter of its current, while the
wide cascodes' falls by about 0.16 V. A node that falls fast onto a low level is where an extrapolation
overshoots below ground.

Cause, then: the predicted first iterate overshoots a node that settles fast after a clock edge (here a folding
node of OTA2 after slewing) to a voltage where the PSP model, which has no limiting, sends Newton away; ngspice
then starts every shorter try from the NaN that follows. The circuit is not at fault at the accepted points.
Whether the folding nodes of OTA2 should sit higher in low-power mode is a design question of its own; it was
not changed here.

A second case, fast mode this time, was dumped the same way: ff_cold, lp = 0, dcin = -0.5 on the sparse solver,
which halted 5.20 us in. There the first try came during the 1 ns fall of the master clock: the prediction put
``clk`` at 1.26 V against 2.52 V at the last accepted point, and three Newton updates later the input
inverter's output and a node of the NOR gates of the non-overlap loop in ``clkgen`` stood at -2.5 V and
40.5 V; one update more put a bulk node of a NOR's PMOS at 157 V. The same mechanism, a fast edge and a long
predicted step, hits a regenerative loop here.

Going on from a saved state
---------------------------

ngspice saves the state of a transient run with ``snsave`` and loads it into a new process with ``snload``
(node voltages, the integration states of every device, the time, the step history and the task). The modulator
bench now drives ngspice with a command script (``ngspice -p``). Once clocked, it saves the state every 8 clock
cycles (1.56 us in fast mode, 6.25 us in low-power mode). A run that halts goes on, in a new ngspice process,
from the last save before its last accepted point, with one more stop put after that point, half the last
accepted step after it. ngspice ends a step at a stop, so the next step is at most half the last one, where
the step that failed in the two halts dumped above was 1.3 and 1.75 times the last one, and the prediction
spans a shorter time. A halt at the same point again puts the stop a quarter, then an eighth of that step
after it. When those are
spent, after twice as many reloads as a run has saves, or on a halt in power-up before the first save, the run
is repeated from the start at the next tolerance, as before. Each leg of the script checks that it reached its
end before it saves, because ngspice goes on with a script after a halt, and its next ``resume`` would start the
run again from zero. The figures come from the chain of segments that completed, each taken up to the first
point of the next.

Checks, on scratch copies of the bench's decks:

* A state saved with KLU crashed ngspice at the first ``resume`` after ``snload`` (a segmentation fault):
  ``snload`` sets up a sparse matrix before it reads the options. The deck now uses the default sparse
  solver. KLU had been taken for the one ff_cold run that it completed; by the cause above, the solver only
  moves the halts. Side by side on 40 cycles, the two solvers had cost the same (note "CI time").
* ``snload`` restores the tolerances with the task, and an ``option reltol`` given after it is not applied
  (5e-4 gave the same 3634 accepted points as 1e-3). A reloaded run keeps the tolerance of the run that saved
  the state.
* ``snload`` tempers the devices at 27 C before it loads the saved temperature, and ``resume`` does not temper
  them again (ngspice does so only when a run starts). A first trial of the reloads at ff_cold showed it: the
  reloaded segments drew 0.48 mA from vdd against 0.42 mA before the reload and in the uninterrupted run of
  the clean-clone CI of commit 6a97722, with the same bitstream mean, and a toy resistor with tc1 = 0.01 at
  -40 C carried 1 mA after a reload against 3.03 mA before it. An ``altermod`` makes ngspice temper every device
  again at the temperature it then holds, so the bench's resistors take a model of their own with no
  temperature coefficient, and a reloaded run first sets that model's tc1 to 0, the value it has. The figures
  of that first trial were discarded.
* With that, a run reloaded at ff_cold, lp = 1, dcin = +0.5 from 4.0 to 4.5 us matched the uninterrupted run
  on ``x1`` and ``x2`` to the microvolt and on the supply current to four digits, and a run reloaded at ff_cold,
  lp = 0, dcin = -0.5 from 4.56 us drew 0.4254, 0.4235 and 0.4240 mA over its first three 0.78 us windows, as
  the CI run of commit 6a97722 did.
* That last case had halted 5.20 us in. Reloaded with the stop at half the last step, it ran past the halt to
  7.5 us. Reloaded without the extra stop, with the bench's resistor model in the deck, it ran past it too, to
  6.1 us, so this case does not show whether the stop or the reload moved the path.
* ``tests/test_modulator_continuation.py`` runs the bench's reload logic on a small RC deck that halts at a
  fixed time at -40 C: the reloads take each split from the last save and then give up, the chain of segments
  joins into one increasing waveform with the average of an uninterrupted run, and the reloaded segment keeps
  the deck's temperature (it fails without the ``altermod``).

In the clean-clone CI of commit 7d747c0, the first with this bench, none of the sixteen runs halted, so the
reloads were not exercised there; the runs at ff_cold gave 0.109 to 0.242% FS, and their power (1.52 and 0.41 mW)
agrees with the CI run of commit 6a97722 to three digits.

A first run on the extracted ``integ1`` takes about 25 minutes of wall time when eight runs share the 8 cores,
and the sign-off gives the bench 110 minutes a run, reloads and repeats included.
