Low-power loop with OTA2's bias cut
===================================

This run checks that the locked modulator rows at lp = 1 catch a loop that is broken only in low-power mode, as
the review of the plan asked. It was run by hand once and is not part of CI.

In a scratch copy of the project, the netlist of ``bias`` got a PMOS that pulls ``vbp2`` to vdd whenever lp = 1,
so OTA2's tail and top current sources are off in low-power mode and untouched in fast mode. The modulator bench
then ran at tt for both inputs and both modes (``signoff sim signoff/sdadc.toml modulator --corner tt`` in the
copy, on the cells of this first cut).

=========  ====  ================================================================
dcin       lp    result
=========  ====  ================================================================
+0.5       0     mean_error_pct = 0, row met
-0.5       0     mean_error_pct = 0, row met
+0.5       1     mean_error_pct = 150, row failed (the bitstream no longer follows the input)
-0.5       1     ngspice stopped with a time step too small at 133 us, no figure, row failed
=========  ====  ================================================================

Both low-power runs fail while both fast runs pass, so the rows at lp = 1 do see a loop that only low-power mode
breaks.
