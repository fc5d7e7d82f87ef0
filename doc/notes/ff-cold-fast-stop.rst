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

Cause
-----

The stop is a convergence failure at a clock edge in the clocked circuit, and ``ngate`` is not where it happens.
These runs, all at ff_cold and lp = 0 with the deck of the modulator bench, show it:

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
cannot move it by the 0.67 mV that reltol 1e-3 allows. The name in the message is the node that last failed
ngspice's voltage check, not the unknown that fails at the end.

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

Repeat at a tighter tolerance
-----------------------------

The whole sign-off then showed that the stop is not confined to ff_cold. Its tt run at lp = 1 and dcin = +0.5
stopped 103 us in, although the same case had completed in a ``signoff sim`` run of the same commit. The two
extractions of the same layout listed the wiring capacitors under other internal node names, so ngspice ordered
its matrix differently. A stop therefore comes down to the order of the netlist and the exact time points, which
matches every earlier change moving it rather than removing it.

The failing unknown is still not known. An ngspice built with ``STEPDEBUG`` prints each node that fails the
convergence test and should show it, and the KLU deck at ff_cold, lp = 0, dcin = -0.5 stops 5.2 us in. Until it
is found, the bench repeats a run that stops on a time step too small from the start, with both of its tolerances
halved (5e-5 during power-up and 5e-4 once clocked) and, if that stops too, halved again. A stop can also come
during power-up, as it did once at ss_cold, lp = 1, 0.43 us into the run, so the power-up tolerance is tightened
with the rest. Each is a tighter tolerance, and 5e-4 completed the one case it was tried on. Each stopped run's
log is kept beside the next, and the bench says on its error output that it repeated the run. A run that stops three times still fails.

The runs were also close to the bench's 30 minute time-out. The sparse +0.5 run took 796 s of analysis for its
first 25.9 us, and the whole tt run on the extracted ``integ1`` took 26 minutes of wall time on a loaded machine,
so each ngspice run may now take 45 minutes and the bench, with its repeats, 110.
