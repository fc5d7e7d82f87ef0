Design review
=============

The plan was reviewed before any design work by readers who had no part in it, and a second set of cases was
raised later against the plan and the specification. Each case R1 to S3 held for the plan as written. The first
circuit was reviewed the same way once it had landed, and its cases are T1 to T5. The table
keeps the failing case, how bad it was, what was changed, and the bench or run that now covers it. Rows whose
covering test belongs to a later part of the work say so, and the missing part stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Low-power mode never ran as a whole loop on transistors. Only power was judged at lp = 1, so a loop
       that breaks at 1.28 MHz with quartered currents would have passed.
     - high
     - The bitstream rows run both modes (16 modulator runs per sign-off).
     - ``dc_mean_tt`` and ``dc_mean`` at lp = 0 and 1. A manual run with OTA2's low-power tail cut off is
       recorded in the note "Low-power loop with OTA2's bias cut".
   * - R2
     - Start-up was judged against the run's own final current, so a reference that never started read as
       settled. No slow supply ramp was run.
     - high
     - ``startup_us`` counts from vdd at 90% to the last entry into 5% of the current of a forced-on operating
       point. Where that is never reached, the bench prints the time from 90% to the end of the run, a lower
       bound of 50 us or more, so the row fails and never reads zero. Ramps of 10 us and 1 ms, both modes.
     - ``startup`` row, and the planted fault ``bias_no_startup`` (start-up device disconnected), which fails the
       row at ss_cold. At tt the core starts from leakage without its start-up device (4.5 us), so the fault is
       not seen there. That miss is listed, and the note "Start-up fault and the never-reached figure" has it.
   * - R3
     - The drawn first integrator had no DRC, LVS or extraction check, because the main configuration is of
       kind models.
     - high
     - A second configuration of kind analog for ``integ1`` once it is drawn.
     - ``signoff/integ1.toml``: DRC with the kit's deck, LVS, and the settling row on the extracted netlist, with
       the planted layout fault caught in LVS (SIGNOFF PASS in the CI of commit bee085f).
   * - R4
     - The settling budget ignored slewing at half the tail current and the input pair's gate capacitance,
       so the gm floor was too low.
     - medium
     - Budget redone: gm of 0.25 mS or more per input device at ss_hot with a tail of 80 uA or more.
     - ``settle1`` at every corner, both modes. The OTA benches print gm and Cgs of the input pair.
   * - R5
     - Phase margin was judged only in the integration phase. In the hold phase the summing node floats, the
       feedback factor rises and the load falls, so OTA2 loses margin.
     - medium
     - The OTA benches run the p1 and the p2 networks and report the lower margin.
     - ``ota1_pm``, ``ota2_pm`` at every corner, both modes.
   * - R6
     - A plain 1 TOhm path across each CMFB sense capacitor loses its stored shift, so the AC benches solved
       the OTA away from its real output common mode.
     - medium
     - The path runs through a bench source equal to the stored shift, and each AC bench fails unless its
       output common mode is within 10 mV of VCMO.
     - ``ota1``, ``ota2``, ``cmfb1``, ``cmfb2`` at every corner.
   * - R7
     - SNDR at -3 dBFS holds only at the chosen tone. Near 0.32 of the band the single-bit loop's third
       harmonic brings it to about 78 dB, and a rectangular window reads 57 dB.
     - medium
     - Hann window at bin 37, worst tone phase in the budget, and the model reports the dip near 0.32 of
       the band.
     - The SNDR routine's tests (``tests/test_spectrum.py``): a sine with known white noise reads its SNR within
       0.5 dB, and the ideal loop's bitstream, equal bit for bit to ``pydsm``'s, reads 84.7 ± 1 dB at bin 37
       for a sine and a cosine tone. In a scratch run a rectangular window read about 57 dB on the cosine's
       bitstream but about 85 dB on the sine's, so the reading depends on the tone phase and the test uses both. The
       ``model`` bench prints the SNDR at bins 37, 83 and 85 at every corner (``sndr_fast_db``,
       ``sndr_fast_bin83_db``, ``sndr_fast_bin85_db``), a unit test holds the ideal loop's dip at bins 83 and 85,
       and the datasheet gives the dip with the run that made it.
   * - R8
     - A one-inverter level shifter inverted the bitstream, so every decimator word had the wrong sign.
     - medium
     - ``ls_down`` is two inverters, so ``bs_core`` equals ``bs``.
     - The ``modulator`` bench takes every bit from ``bs_core`` (S1), so its mean-error rows at ±0.5 FS would read
       about 100% FS at every corner on an inverted bitstream. Two decimator cases are the ``bs_core`` bitstreams of
       the modulator at +0.5 FS at tt and ss_cold (written by ``tests/cases/decimator/from_modulator.py``, which
       names the run), played through the RTL by the ``decimator`` bench, and a unit test holds each of their
       words within 2% FS of 1,572,864.
   * - R9
     - A signed offset passed the max-only row when negative.
     - medium
     - ``offset_pct`` is the magnitude.
     - ``offset`` row (16 mismatch samples) and the unit tests of the offset measurement.
   * - R10
     - CI time was planned for eight modulator runs, not sixteen.
     - medium
     - The time step is limited to a hundredth of the clock period, so both modes cost about the same, and
       circuit faults are aimed at short benches.
     - The modulator's steps per cycle and CPU time, and the CI wall time, are recorded in the README.
   * - S1
     - The level shifter between modulator and decimator is never simulated on transistors, so at ss_cold
       (vddd = 1.08 V, -40 C) a weak first inverter could pass every row while the decimator reads a wrong
       bitstream.
     - medium
     - The modulator bench drives ``ls_down`` from the corner's vddd through 10 Ohm, loads ``bs_core`` with the
       kit's ``sg13g2_dfrbp_1`` clocked by a vddd-level clock in phase with ``clk``, and reads each bit from
       ``bs_core`` at that clock's rise.
     - ``modulator`` (all sixteen runs): the bench fails unless the flip-flop's Q holds every bit it read, and
       the locked mean-error rows are taken from those bits.
   * - S2
     - With the settling band centred on the value at the end of p2, an integrator whose tail runs past 85 ns
       still reads as settled, because p2 ends only a few ns later.
     - medium
     - ``settle1`` holds p2 closed for 1.5 us after the step and centres the 0.05% band (of the full output
       step) on the value at the end of that hold.
     - ``settle_fast`` and ``settle_lp`` rows.
   * - S3
     - The AC benches let the plain 1 TOhm paths across the integrating capacitors pull the OTA inputs to
       VCMO or halfway, far from the VCMI that the clocked circuit keeps, so gain and margin came from the
       wrong operating point.
     - medium
     - Each integrating capacitor's 1 TOhm path runs through a bench source of VCMO - VCMI, and each AC bench
       fails unless the OTA input common mode is within 10 mV of VCMI.
     - ``ota1``, ``ota2``, ``cmfb1``, ``cmfb2`` at every corner.
   * - S4
     - From a cold start VCMI and VCMO settle with a time constant of about 3 us under the clocked load, so
       ``settle1`` steps (3.2 us) and ``offset`` measures (2.4 us) while VCMI is about 0.3 V above VREF/2.
     - medium
     - Open: a longer warm-up, a faster start of the dividers, or both. See "Reference nodes settle after the
       warm-up".
     - Not covered yet. Scratch runs of the modulator and ``settle1`` decks, recorded in that note.
   * - T1
     - OTA2 drew OTA1's current, because the ``vbp2`` replica equals ``vbp1``, so fast-mode power was 1.67 mW
       against the planned 1.34 mW. Halving only its tail and tops would leave CMFB2's device cut off.
     - medium
     - OTA2 is its own cell, ``ota2``, with every device at half its finger count on the same bias lines, so
       every current is exactly half and ``cmc`` balances at the same level.
     - ``ota2`` and ``cmfb2`` at every corner, both modes. ``cmfb2`` prints ``cmc`` and its distance from both
       ends of its range (52 mV or more). ``power_fast`` at tt.
   * - T2
     - The AC benches switched their networks through a private switch of half the ``tgate`` size, so their
       margins belonged to a lighter circuit (80.8 deg against 77.9 deg at ff_cold).
     - medium
     - Every AC bench instantiates ``tgate``. The OTA1 benches also carry the wiring that the extraction of the
       drawn ``integ1`` gives (135 fF at each summing node, 145 fF at each output).
     - ``ota1``, ``ota2``, ``cmfb1``, ``cmfb2`` at every corner.
   * - T3
     - At ff, 105 C and 3.0 V, OTA1's gain fell to 64.4 dB at 0.6 V swing per side, beyond the signed corners.
     - medium
     - The crossings were run for every block's shortest bench. See "Crossings of the operating range".
     - ``make crossings``, recorded in "Crossings of the operating range".
   * - T4
     - Both fast-mode modulator runs at ff_cold stopped with a time step too small at the bias core's gate node,
       so the stop might hide a disturbance of the core by the clocked loads.
     - medium
     - Probed with the clock running. The core holds within 39 uV and is not disturbed. The stop is a Newton
       try that diverges; the PSP model returns NaN on the diverged iterate (trapped under gdb), and ngspice
       starts every shorter try from it. ``ngate`` is named only as the first node of the matrix. The diverging
       try starts from ngspice's predicted first iterate, which put a folding node of OTA2 half a volt below
       ground as it settled after slewing, and in fast mode the non-overlap loop of ``clkgen`` during a clock
       edge. The bench saves the run's state every 8 cycles and, after a halt, goes on from the last save with
       a breakpoint that shortens the step that failed; it repeats a run from the start at a tighter reltol
       only when that does not clear the halt.
       See the notes "Fast-mode stop at ff_cold" and "Time step of the modulator bench".
     - ``dc_mean`` at every corner, both modes, both inputs; the bench's reloads by
       ``tests/test_modulator_continuation.py``.
   * - T5
     - The reference nodes are 230 kOhm dividers with 4.7 pF, so VCMI sits 25 mV over VREF/2 at ss_cold with
       steps of a few mV at each phase. The charge is common mode and the rows are unaffected.
     - low
     - None in the circuit. The datasheet will state the reference-node levels.
     - The modulator bench at ss_cold and ff_cold. The crossings runs watch the OTA input common mode.
