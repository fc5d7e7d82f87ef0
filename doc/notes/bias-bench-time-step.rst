Bias bench stopped on the slow ramp
===================================

The ``bias`` bench stopped with a time step too small at ss_cold, lp = 1 and the 1 ms ramp, 373 us into the
ramp (vdd near 1.1 V), with ngspice blaming node ``vref``.

Cause. The maximum step was a 4000th of the run (262 ns), and the reference core and start-up devices all
turn on near that supply. ngspice rejected steps down to 3e-19 s at that bend. A cap of tstop/4000 had
cleared the same stop at ff_cold only by moving it here.

Fix. The maximum step is now a 20000th of the run. The same deck then passed at all four corners, both
modes and both ramps. A 10 pF bench capacitor on vref and trapezoidal integration also cleared it, but
each changes something other than the time grid, so neither was kept.
