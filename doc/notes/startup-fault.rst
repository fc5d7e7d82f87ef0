Start-up fault and the never-reached figure
===========================================

The planted fault ``bias_no_startup`` disconnects the start-up device of ``bias``. In the first whole sign-off
run it was not caught, although the reference never started at ss_cold.

Cause. The ``bias`` bench printed no ``startup_us`` when the reference current never entered its 5% band, and
ended with an error. signoff counts a run without a value as an error, and an error is no catch, so the fault
read as not caught.

Fix. When the current is still outside the band at the end of the run, the bench now prints the time from vdd at
90% to the end of the run, a lower bound on the start-up time. That bound is 50 us or more, always over the
20 us limit, so a reference that never starts fails the row instead of voiding the run, and it can never read
as a false zero. With the fault, ss_cold now reads 51 to 150 us at all four settings.

At tt the fault is still not seen on its own. Without its start-up device the reference core starts from
leakage in 4.5 us (lp = 0) and 6.5 us (lp = 1) on the 10 us ramp, within the limit, because its weak-inversion
loop gain of about 4 amplifies the leakage. The core was not weakened to make the fault show there. The case
stays listed as a miss of the plan's expectation (caught at tt and ss_cold), and the fault is caught at ss_cold.
