Model SNDR with its spread
==========================

The loop is chaotic, so one noise draw of the model gives the SNDR of one trajectory, and the design review
(U3) found the tt fast figure anywhere from 82.0 to 84.6 dB over 60 seeds. The model bench now takes every SNDR
from the mean in-band noise of many noise draws and prints the standard error of that mean beside it. It also
clips the integrator states at the OTAs' output swing.

Seeds
-----

``run`` takes a number of seeds. Every circuit of the call runs once a seed, and the runs come back one a row,
circuit by circuit with the seeds innermost. The k-th noise draw (kT/C, OTA thermal and flicker noise) is the
same for every circuit of the call, so the circuits differ only by themselves, and the noise is drawn for the
seeds alone, which keeps wide runs cheap. ``mean_sndr_db`` in ``spectrum.py`` turns each group of seeds into one
SNDR, ten times the log of the mean signal over the mean in-band noise, and gives the standard error of the
mean noise in dB.

The bench makes one call a mode for the figures' tones and the level sweep, one a mode for the mismatch draws,
and one in fast mode for the quantization term:

=========================================================  ==============================================
Figures                                                    Runs
=========================================================  ==============================================
``sndr_fast_db``, ``sndr_lp_db``, ``sndr_fast_bin83_db``,  64 seeds each, with ``..._se_db`` beside each
``sndr_fast_bin85_db``
level sweep of the datasheet plot                          64 seeds a level, in the same call
``mc_sndr_db``                                             200 capacitor draws of 16 seeds a mode
``mc_sndr_se_db``                                          median error of one draw's mean, worse mode
``inband_quantization_fs2``                                mean of 64 noiseless runs with a dither
=========================================================  ==============================================

The dither is white noise of 1e-6 FS rms at the input. That is 46 dB under the circuit's own input-referred
noise at tt and 51 dB under the quantization noise in band, yet it is enough to move the noiseless loop off its
one trajectory. At tt the 64 runs read 6.5e-10 to 1.5e-9 FS² in band, so the single noiseless run that
set the figure before (8.4e-10) was as much luck as the noisy ones.

Mismatch
--------

Capacitor mismatch at the kit's sigma moves the loop coefficients by 4e-4 to 9e-4, so the 200 single-seed
SNDRs were spread by the noise and the trajectories rather than by the capacitors. Each draw now takes the mean
of 16 seeds, and all draws share those 16 noise draws. At tt the fast draws spread by 0.135 dB (standard
deviation), as much as the standard error of one draw's mean (0.137 dB). The spread left is that of the
trajectories, and the 190th of 200 sits 0.24 dB under the mean of the draws. A larger mismatch does show.
The unit test ``test_mismatch_spread_follows_the_capacitors`` draws 40 circuits of the tt fast circuit at the
kit's sigma and at 30 times it, and asks for a spread under and over 0.3 dB. Printed by hand from the same
draws, the two spreads are 0.12 and 0.65 dB.

Sixteen seeds rather than 64 keep the mismatch runs at 28 s of CPU at tt (3,200 runs a mode).

State limits
------------

``Circuit`` has ``ota1_swing`` and ``ota2_swing``, the peak differential output in volts, infinite by default.
After each update x1 and x2 are clipped there, and ``run`` can count the clocks at which either was held. The
model bench reads the swing from the OTA gain runs that ``circuit_for_mode`` already makes. Those decks now also
print vds - vdsat of the four output cascodes (M6 to M9) of the p2 network's OTA at the operating point. Each
output moves by half of a differential step, so the swing is twice the smallest of the four margins:

==========  ==========  ==========
Corner      fast, V     lp, V
==========  ==========  ==========
tt          1.788       2.410
ss_hot      1.229       1.969
==========  ==========  ==========

OTA2 is a half-width copy of OTA1 and reads the same swing. The swing is filled in the model bench after
``circuit_for_mode`` rather than inside it, so the modulator bench's noiseless model has no limits. Its DC
inputs of +-0.5 FS keep x1 under 0.71 FS and x2 under 0.56 FS at tt, well inside.

The level plot marks every point at which a run was clipped with an open square. At tt, 0 dBFS is clipped on
13% of the clocks in fast mode and 11% in low-power mode, and -1 dBFS in fast mode on a few clocks
(0.0003%). At ss_hot, fast mode, -1 dBFS is clipped on 0.05% of the clocks, and -3 dBFS is not clipped at any
corner run. Without limits x2 of the ideal loop peaks at 16.9 FS at 0 dBFS.

Figures
-------

Before is commit 5e15e15 with one noise draw, after is this branch. Both ran as ``signoff sim
signoff/sdadc.toml model --corner tt --out /tmp/model/tt-before`` (and ``tt-final``), and the ss_hot column as
``signoff sim signoff/sdadc.toml model --corner ss_hot --out /tmp/model/ss_hot``, one run at a time on this
machine. The standard errors are in parentheses.

===========================  ============  ==================  ==================
Figure                       tt, before    tt, after           ss_hot, after
===========================  ============  ==================  ==================
``sndr_fast_db``             82.48         82.63 (0.070)       82.53 (0.068)
``sndr_lp_db``               83.90         82.74 (0.091)       82.51 (0.074)
``sndr_fast_bin83_db``       79.02         78.71 (0.072)       78.42 (0.059)
``sndr_fast_bin85_db``       79.54         78.89 (0.066)       78.71 (0.071)
``mc_sndr_db``               81.87         82.54 (0.137)       82.25 (0.132)
``inband_quantization_fs2``  8.36e-10      9.66e-10 (2.6e-11)  9.81e-10 (2.2e-11)
``inband_ktc_fs2``           1.42e-10      1.42e-10            1.79e-10
``inband_ota_fs2``           2.12e-10      2.12e-10            2.74e-10
``gamma_ota1``               0.899         0.899               0.895
===========================  ============  ==================  ==================

The single draw had put low-power mode 1.4 dB over fast mode at tt. With 64 seeds the two modes agree within
0.12 dB, and ``mc_sndr_db`` lies 0.1 to 0.3 dB under the nominal figures of both modes, where the single draws
had put it 0.6 dB under fast mode and 2.0 dB under low-power mode.

CPU time
--------

=====================  ===========  ==========  ======
Run                    ngspice, s   python, s   all, s
=====================  ===========  ==========  ======
tt, before             192          26          218
tt, after              171          40          211
ss_hot, after          190          48          238
=====================  ===========  ==========  ======

The Python part grew by 14 s at tt (10 s for the nominal runs, 28 s for the mismatch, 2 s for the rest). The
loop step now works in place, and a clock of the 3,200-run mismatch call costs 41 ns a run, where the loop
before took 174 ns for as many circuits, each with a noise draw of its own. The ngspice runs vary by 20 s from
one run to the next, and the two integ1 step runs alone take 130 to 150 s, so the bench stays over 150 s a
corner whatever the model does.
