Design review
=============

The plan was reviewed before any design work by readers who had no part in it, and a second set of cases was
raised later against the plan and the specification. Each case R1 to S3 held for the plan as written. The first
circuit was reviewed the same way once it had landed, and its cases are T1 to T5. The drawn integrator, the
model and the plan of the next steps were reviewed after the specification had been signed off, and their cases
are U1 to U9 and V1 to V5. The table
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
     - Closed by U1 and V1: buffered reference nodes and a power-up reset, and every ``integ1`` bench counts its
       warm-up from the reset's release. See "Reference nodes settle after the warm-up".
     - ``ref_settle`` (modulator bench, every corner, both modes); ``settle1`` and ``offset`` fail when their
       measurement begins before four clocks after the release.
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
       drawn ``integ1`` gives, rounded up (160 fF at each summing node, 185 fF at each output, from the balanced
       drawing; 135 and 145 fF before it).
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
     - At first none in the circuit. Since U1 each node is driven by a unity-gain buffer in ``bias`` from its
       divider, and the datasheet states the levels.
     - The modulator bench at every corner (``ref_settle``); ``refbuf`` prints each buffer's offset from its
       divider and its loop's phase margin. The crossings runs watch the OTA input common mode.
   * - U1
     - The offset row was measured from 2.44 us, while VCMI was still about 0.3 V over VREF/2 and OTA1's summing
       nodes 0.1 to 0.17 V over VCMI; through the drawn cell's unequal summing plates (U2) that common-mode error
       became a differential offset in every sample (0.51% FS worst, extracted, against 0.28% FS on the
       schematic), and fed the 0.74% FS untrimmed total.
     - high
     - VCMI and VCMO are driven by unity-gain buffers in ``bias`` (60 uA or less for the whole block in both
       modes); a power-up reset of ``tgate`` switches holds every summing node at VCMI and every integrator
       output at VCMO until a timer on the bias current releases it; ``settle1``, ``offset`` and the model's
       step run count their warm-up (four clocks) from the release. The offset is measured again there.
     - ``ref_settle`` (the modulator bench's ``ref_settle_us``) at every corner in both modes; ``offset`` with
       ``offset_mean``, the mean of its 16 signed samples, as a row of the project's own; the nominal offset
       in the note "Offset at the running operating point".
   * - U2
     - The drawn ``integ1`` was not symmetric at its summing nodes: summing plates 58.0 against 73.5 fF, summing
       node to the other side's plate 24.75 against 2.31 fF, to ``vbn`` 0.12 against 12.46 fF.
     - medium
     - The spine runs ``inp sp sump vcmi sumn sn inn`` between the supply trunks, mirrored about VCMI, and the
       unit array's channels are mirrored. The balanced drawing reads 79.7 against 79.9 fF on the summing plates,
       158.4 against 158.7 fF on the summing nodes, and 0.28 fF at most between the two sides of any pair.
     - ``tests/test_integ1_balance.py`` on the extracted netlist: totals, couplings to the other side, to
       ``vbn``, to both outputs and to every clock and reset line, side against side within 1 fF, with cases
       that must fail in ``tests/cases/balance``. ``signoff/integ1.toml`` DRC, LVS, its row and its layout fault.
   * - U3
     - Every model SNDR figure is one noise draw of a chaotic loop (tt fast reads 82.0 to 84.6 dB over 60 seeds).
     - medium
     - Later part (a modulator run a third cheaper, and the model's figures with their spread): SNDR from the
       mean in-band noise over 32 seeds or more, with its standard error.
     - The model bench prints each SNDR as the mean over 64 seeds with its standard error (``*_se_db``), and
       the quantization term as the mean of 64 dithered noiseless runs. ``tests/test_model.py``: two disjoint
       seed sets agree within 0.2 dB, and the ideal loop with a known white noise matches S / (Q + N / OSR)
       within 0.2 dB.
   * - U4
     - ``mc_sndr_db`` measures the noise and trajectory scatter rather than the capacitor mismatch.
     - medium
     - Later part: each mismatch draw's SNDR averaged over seeds.
     - Each of the 200 draws averages 16 shared seeds. ``tests/test_model.py``: the mismatch-only spread of
       the seed-averaged SNDR is under 0.3 dB at the kit's sigma and above it at 30 times the sigma.
   * - U5
     - ``model_gap_pct`` is a magnitude at ±0.5 FS only, so offset and gain error cannot be told apart.
     - medium
     - Later part: the signed gap printed, and the datasheet splits the two inputs into offset and gain.
     - The modulator bench prints ``model_gap_signed_pct``, and ``doc/characteristics.py`` splits the two
       inputs into an offset and a gain part (``tests/test_characteristics.py``); the README gives the signed
       figures of the sixteen runs.
   * - U6
     - The model has no state limits, so the level plot shows points that the circuit cannot follow.
     - low
     - Later part: x1 and x2 clipped at the OTAs' measured output swing, and clipped points marked.
     - The model clips x1 and x2 at twice the smallest cascode margin of the OTA gain runs at the corner, and
       the level plot marks the clipped points. ``tests/test_model.py``: with a swing set, no state exceeds
       it.
   * - U7
     - The offset deck changed its DAC decision 5 ns after the clock edge, inside p2 at ss_hot.
     - medium
     - The decision now changes a quarter period after the clock's rising edge, in the middle of p1, as in the
       model's step deck.
     - ``offset`` run by hand at ss_hot with no mismatch, recorded in the note "Offset at the running operating
       point".
   * - U8
     - CI time moved from 59 to 129 minutes for one commit with the machine's speed, against the 120-minute
       landing limit; a halt of the model's step run reruns the whole 20 us and throws it away.
     - high
     - A leaner clock generator (matched phase pairs, one delay stage, the DAC gates from the comparator's q and
       qb) and comparator; the modulator bench prints its transistors and device evaluations a cycle beside its
       Newton iterations and ms an iteration; a saved state one cycle after the switch of tolerance; the integ1
       step deck quits on a halt.
     - Side-by-side runs at tt (note "CI time"): device evaluations a cycle 0.55 and 0.57 of the committed
       deck's. The README tables the CI's stages with its ms a Newton iteration. The numerical settings are
       unchanged and the CI does not end SIGNOFF PASS yet, so the rest stays pending as ``review_U8``.
   * - U9
     - OTA gain is read only at the balanced point, and the model's leak uses that gain.
     - medium
     - Later part (capacitors and currents scaled down): the OTA benches print the gain at the loop's swing.
     - Not covered yet; pending as ``review_U9``.
   * - V1
     - A stiff VCMI alone does not settle OTA1's input common mode: it is charge on floating summing nodes,
       shrinking by about 0.8 a clock.
     - high
     - The power-up reset (U1) holds the summing nodes at VCMI and the outputs at VCMO until the references are
       in band, and is released by a timer on the bias core's current, after the buffers have settled.
     - ``ref_settle`` includes the summing-node common mode of OTA1 and OTA2, at every corner in both modes.
       The row is not met in CI c3b5f32: the summing-node common modes stay more than 5 mV off VCMI while
       clocked, and it is pending as ``sdadc:spec:ref_settle``.
   * - V2
     - An output chopper at the folding nodes would chop only the input pair.
     - high
     - Later part (the chopped first integrator): the output quad sits at OTA1's outputs.
     - Not covered yet; pending as ``review_V2``.
   * - V3
     - The CI budget added CPU and divided by the cores, ignoring the order of the stages.
     - high
     - The offset samples start from the reset's release (this part); the budget by stage is a later part.
     - Pending as ``review_V3``.
   * - V4
     - The chopper and the drawn blocks add runs and devices that the budget left out.
     - high
     - Later parts, with the stage table of the CI after each.
     - Pending as ``review_V4``.
   * - V5
     - ``ref_settle_us`` from the bias bench would need the loop clocked through its 1 ms ramp.
     - medium
     - Taken from the modulator's own 1 us power-up, against the supply at the end of its ramp.
     - The modulator bench, as ``ref_settle``.
