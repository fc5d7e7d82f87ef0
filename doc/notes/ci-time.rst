CI time
=======

The plan puts the whole CI at 30 to 40 minutes on 8 cores, with the 16 modulator runs in two waves of 5 to 14
minutes. The clean-clone ``.ci/run`` of commit 8ad4c32 took 97 minutes, and the aim for this stage is 60.

Cause. A first modulator run on the extracted ``integ1`` costs 1439 to 1590 s of CPU when eight runs share the
8 cores, so each wave takes about 25 minutes. The plan assumed 6 ms a time step; a step here costs about 14 ms,
because each takes 4.9 Newton iterations on average (a quarter of the tried steps are rejected) and each
iteration evaluates about 244 PSP transistors in some 2.8 ms. Model evaluation is 83% of the run. A cycle takes
375 accepted steps against the plan's "about 15 clock events": three quarters of the steps fall within 15 ns of
the two clock edges, where the delay chains, the output buffers of ``clkgen``, the switches and the comparator
switch one after another. On top of the two waves come the repeats of the runs that halt (five in that CI run,
all four ff_cold runs among them, see "Fast-mode stop at ff_cold").

Attempts. Each was a 40-cycle run of tt, lp = 0, dcin = +0.5, run side by side with the committed deck on the same
loaded machine so that the load is shared:

=====  =====================================================  ======  ===================
Group  Variant                                                CPU, s  Newton iterations
=====  =====================================================  ======  ===================
A      committed deck, extracted ``integ1``                   318     95,604
A      schematic ``integ1``                                   325     98,621
B      committed deck                                         347     95,604
B      wiring capacitors below 0.5 fF dropped (295 of 487)    327     95,945
B      all 487 wiring capacitors dropped                      347     98,237
B      ``itl4=4``                                             361     95,604
C      committed deck                                         308     95,604
C      sparse solver in place of KLU                          309     95,766
D      committed deck                                         403     95,604
D      reltol 2e-3 once clocked                               373     81,298
=====  =====================================================  ======  ===================

The runs of a group ran at the same time. No change in groups A to C moves the time by more than 7%, and the
extracted netlist costs no more than the schematic, so the 943 s that the CI run of commit ebc2a59 gave for the
schematic must have come from the load on the machine in that run. reltol 2e-3 saves 15% of the iterations (7%
of the time in group D), but its bitstream was not checked against 1e-3, and it would not bring the CI under 60
minutes, so it was not taken.

Where that leaves it. With the plan's 16 runs of 289 cycles, two waves on 8 cores cost about 50 minutes before
any repeat, the rest of the sign-off and the build about 10 more. Under 60 minutes needs each run about a third
cheaper and free of repeats. The CI time stays over the aim, and is recorded with each CI run in the README.

Halts and saved states
----------------------

Until commit 7d747c0 a run that halted was repeated from the start, so a late halt cost almost a whole run: the
clean-clone CI of commit 6a97722 went past its 120-minute limit on one ff_cold run that halted at 168, 6 and 183
us of its 227 us. The modulator bench now saves the run's state every 8 clock cycles and goes on from the last
save after a halt (note "Fast-mode stop at ff_cold"), so a halt costs at most 8 cycles and a new ngspice process,
about 3% of a run.

The clean-clone CI of commit 7d747c0 took 6777 s (113 minutes), and none of its sixteen runs halted. The
modulator runs took 36 minutes for the first eight (tt and ss_cold, 1984 to 2101 s of CPU each) and 47 for the
second eight (ss_hot and ff_cold, 2440 to 2727 s); the set-up, the layout, ``signoff/integ1.toml`` and the AC
benches took about 9 minutes before them, and the 16 offset samples and the bias runs about 20 after them. The
second eight had about the step counts of the CI run of commit 6a97722 but a model evaluation time 37 to 67%
longer (3% at tt), so the machine ran slower then. The three CI runs that completed took 97 (8ad4c32), 90 (the
landing CI of 166fc82) and 113 minutes (7d747c0).

Where that leaves it: the two waves of modulator runs have taken from about 50 minutes (8ad4c32, whose first
runs took 1439 to 1590 s) to 83 minutes (7d747c0) on this machine, and the offset samples about 20 more. Under 60 minutes needs each modulator run at about half its cost, or fewer or shorter runs in
CI than the plan's 16 of 289 cycles, which is the plan's to decide. Neither was done here, and the CI time stays
over the aim.

Further attempts at a cheaper run, in this session, each a scratch 40-cycle run of tt, lp = 0, dcin = +0.5
beside the committed deck of the time (95,604 Newton iterations):

* ``method=gear`` in the deck: the same counts to the iteration, because the sign-off's header already sets
  Gear integration.
* Trapezoidal integration: 81,464 iterations, but it halted 6.7 us in.
* A largest step of a 25th of the period in place of a 100th: 91,472 iterations (4% fewer), x1 within 0.11 mV
  and the same bits; not taken for so little.
* ``trtol=14``: 74,117 iterations (22% fewer), x1 within 0.9 mV and the same 40 bits. The four whole tt runs
  with it, under the reloading bench, halted three times in the first 11 us of one run (5.5, 11.2 and 11.4 us),
  where the default trtol of 7 halted none, so the longer steps bring more halts; it was stopped and not taken.

A failed landing run
--------------------

The landing CI of commit 1c293b5 failed after 5901 s: the sign-off of ``signoff/sdadc.toml`` measured no figure
for the ``offset`` row, so the goal ``dc_total_tt_pct`` had nothing to add up and failed with it. The part of
that CI's output on record is its last lines, which do not show which offset sample failed or why. The offset
deck was not changed between the landing CI of commit 166fc82, where it passed, and this one, and the
clean-clone CI of commit 7d747c0 measured all 16 samples (worst 0.51% FS). A scratch ``signoff sim`` of the
offset bench at tt on this machine (16 samples, eight at a time, 7.7 minutes a sample, 15 minutes in all) also
gave all 16, worst 0.512% FS on the schematic. The cause was not known then. When a sign-off run fails,
``make signoff`` now ends its output with the failed checks and items again, the last lines of every run log
that they name, and the machine's free disk, cores and load (``.ci/failures``), so that the part of a CI log
that is kept shows them.

The same scratch run was made with the deck switched to reltol 1e-3 at 2 us, as the modulator bench does once
clocked: 5.2 in place of 7.7 minutes a sample, but every sample's signed offset moved by about 0.009% FS, which
lowered the worst one from 0.512 to 0.504% FS. Not taken: the offset row keeps reltol 1e-4.

The clean-clone CI of commit 7f7d40a then passed in 6545 s (109 minutes), with the same figures as that of commit
7d747c0 but for two runs on the same code: tt at lp = 0, dcin = -0.5 halted 35.96 us in and went on from the state
saved at 35.81 us (the first use of the saved states in CI, with the same 0.242% FS as the uninterrupted run of
7d747c0), ff_cold at lp = 1, dcin = +0.5 halted 4.55 us in, before its first saved state, and was run again from
the start at reltol 8.5e-4 (the same 0.109% FS), and ss_hot at lp = 1, dcin = -0.5 read 0.194% FS against
0.206% FS. The two clones' extracted
``integ1`` differed only in the order of its 487 wiring capacitors: Magic's ``ext2spice`` writes them in an order
that changes from one build to the next. A different order of the matrix entries rounds differently, and the
long transients then part ways, in the bitstream and in where a step fails. The offset deck cannot go on after
a halt, so a sample that halts in one build and not in another would give exactly the failed landing run above.
That is the likely cause, though it was not reproduced. ``layout/extract.tcl`` now writes the wiring capacitors
sorted by their nets and numbered afresh; two builds in a row gave byte-identical netlists with the same 487
capacitors as before, so a CI run on a given commit now simulates the same netlist wherever it is built.


The clean-clone CI of commit 210a641, the first with the sorted capacitors and with the decimator and flow
benches, passed in 5858 s (98 minutes). Five of its sixteen modulator runs halted, eight times in all, and each
went on from a saved state or, before its first save, from the start at a tighter tolerance. Its figures equal
those of 7f7d40a to the digits the README gives, but for ff_cold, whose worst bitstream error read 0.230 in place
of 0.242% FS.

The model stage
---------------

The clean-clone CI of commit bee085f adds the model bench (four runs, one a corner), the modulator's own block
simulations for ``model_gap_pct`` in each of its sixteen runs, and the planted fault ``integ2_cs2_doubled``, which
runs the model bench again at every corner after the rows. It took 129 minutes (7721 s). From its folders:

* The model benches started first, two minutes in, and took 400 to 430 s of ngspice CPU at tt, ss_hot and ff_cold
  and 760 s at ss_cold, where the low-power integ1 step run halts 4 us in and is made again (note "The integ1
  step deck at ss_hot and ff_cold"), plus 58 to 67 s of Python each.
* The modulator runs took 1630 to 2490 s of ngspice CPU each, as before, and their block runs 185 to 273 s more,
  469 and 564 s in the two low-power runs at ss_cold for the same halt. The first eight runs started at 12 and
  13 minutes (one at 18, behind the model bench at ss_cold), the second eight at 49 to 61 minutes, and the last
  ended at about 100 minutes.
* The offset samples filled the cores as the modulator runs ended, and the flow ran from 102 to 107 minutes, 278 s
  on every core where the CI of commit 210a641 took 506 s on one.
* The faults started at 107 minutes and took 1284 s. The model fault's run at ss_cold set their end: with Cs2
  doubled its low-power step run halted at reltol 1e-3 and again at 8.5e-4, and completed at 7e-4. At tt the fault
  read sndr_fast 48.9 dB, so the row failed as it should.

What was changed for time in this stage: the level sweep of the model bench runs its eight levels as one
vectorised run (about 130 s of Python a corner down to about 16 s), and the flow takes every core. What it costs:
about 3.5 of the 8 cores for 7 to 13 minutes for the model benches, 3 to 10 minutes more in each modulator run,
and the model fault's 21 minutes at the end, when most cores are idle. A halt at 4 us of the low-power step
run at ss_cold costs 6 minutes each time it comes, four times in a CI run; starting every step run at the
tighter tolerance was not tried across the corners, because a scratch check of it at all eight corner and mode
pairs did not finish in the time left.

Where that leaves it: 129 minutes against the aim of 75 on this machine, not met. The sixteen modulator runs
alone, two waves of about 33 minutes on the 8 cores, take 66 of them, and the earlier attempts to make a run
cheaper are above.

The fault on a short bench
--------------------------

The CI of the commits that add the reference buffers and the power-up reset did not finish within the
120-minute limit: it was ended during ``make signoff``, and its log holds no more than that. A scratch run of
the modulator bench at tt on 2026-12-22 here read 538,879 to 543,825 Newton iterations a run (1865 to 1882 a
cycle) at 1.55 to 1.59 ms of CPU an iteration, the iterations within 1% of the 540,000 a run of the earlier
clean-clone runs, so the reset and the buffers did not make a run dearer and that CI met a slow day.

The cheapest cut that eases nothing is the tail: the fault ``integ2_cs2_doubled`` ran the model bench again at
every corner after every row, 21 minutes in the CI of bee085f with most cores idle. It is now caught by the
project's row ``integ2_c1``, whose deck (two copies of the second integrator with x1 of opposite signs, c1 from
the difference of their ramps) takes about 2 minutes of one core a mode. Scratch runs at tt: c1 = 0.512 in both
modes as built and 1.019 with the fault, against 0.475 to 0.525. The model still reads the capacitors as drawn,
so a doubled Cs2 also fails ``sndr_fast``; only the gate that the fault names moved.

The clean-clone CI of commit c3b5f32, which carries this change, took 3298 s (55 minutes) on a fast day (1.58 to
1.73 ms of CPU a Newton iteration in its modulator runs). Its faults of ``signoff/sdadc.toml`` took 393 s, from
48.5 to 55 minutes, against 1284 s in the CI of bee085f; the modulator runs still set most of the time (5.6 to
39.5 minutes), and the stages are tabled in the README's section "Benchmark".

A leaner clock generator and comparator
---------------------------------------

Three quarters of a run's time steps fell within 15 ns of the clock edges, where some 25 transitions followed
one another. The clock generator now makes each phase pair from matched paths with one delay stage, and takes
the DAC gates from the comparator's q and qb (78 transistors down to 50, six switching instants an edge). The
comparator drops two inverters and two reset devices (31 down to 23). The notes "A leaner clock generator" and
"Leaner comparator" give their sizes and block figures.

Both decks ran side by side on this machine on 2026-12-23 (02:45 to 03:05 UTC), the committed deck
of 5e15e15 in a worktree of its own and commit c9028f1, each with `signoff sim signoff/sdadc.toml modulator
--corner tt --at dcin=0.5 -j 2`:

=========================  =============  =============  =============  =============
Figure                     5e15e15, fast  c9028f1, fast  5e15e15, lp    c9028f1, lp
=========================  =============  =============  =============  =============
Transistors                317            281            317            281
Accepted steps a cycle     372            248            379            251
Newton iterations a cycle  1869           1166           1875           1211
Device evaluations a cycle 592,000        328,000        594,000        340,000
ms an iteration            2.03           2.01           2.06           2.07
CPU of the ngspice runs    1099 s         677 s          1119 s         725 s
Halts, all recovered       0              5              0              11
=========================  =============  =============  =============  =============

Device evaluations a cycle fall to 0.55 and 0.57 of the committed deck's, inside the two thirds asked and
close to half. The CPU time falls less, to 0.62 and 0.65, because the new circuit halts on a time step too
small at tt where the old one did not: 14 of the 16 halts name the bias core's gate node ``ngate``, as at
ff_cold before (note "Fast-mode stop at ff_cold"), and each is cleared from the state saved up to eight cycles
earlier. Power at tt fell from 1.390 to 1.341 mW in fast mode and from 0.417 to 0.405 mW in low-power mode.

The numerical settings were left as they were. Of them, only the switch of tolerance at 3 us weighs anything:
9,175 of the 107,784 accepted points of a fast-mode run at tt fall before it, 4,000 of them between 2 and 3 us,
so moving the switch to the reset's release would save about 2% of a run, against the 16-run comparison at all
four corners that a numerical change needs. A saved state now comes one cycle after the switch, so a halt soon
after it no longer repeats the run from the start. A reltol set by ``option`` reaches a saved state only after
the run has resumed with it: a scratch ring-oscillator run reloaded from a state saved straight after the
``option`` went on at the old reltol. The integ1 step deck of the model quits on a halt instead of running the
whole transient again.

The ``integ2`` deck at ff_cold in low-power mode
------------------------------------------------

The clean-clone CI of commit c9028f1 stopped the ``integ2`` deck at ff_cold in low-power mode on a time step too
small at 1.753 us (node ``vref``), during the clocked power-up with the leaner clock generator, so the row
``integ2_c1`` had no value there and the planted Cs2 fault could catch nothing. The deck copied from that run
stopped at the same point when run again. A print step of 0.1 ns in place of 0.5 ns, which only sets the
first steps that ngspice takes after each breakpoint, ran it through, as did halving the largest step;
``signoff sim signoff/sdadc.toml integ2`` then gave c1 from 0.5066 to 0.5105 at the four corners in both modes,
and 0.50932 at tt in low-power mode against 0.50931 before.

In the CI of commit 50832dc the modulator run at ff_cold in low-power mode stopped at the same point of its
power-up (1.752 us), before any state is saved, and was repeated from the start at the next tolerance, which
cleared it. The other fifteen runs halted 160 times once clocked, each cleared from a saved state.
