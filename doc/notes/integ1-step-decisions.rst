The integ1 step deck at ss_hot and ff_cold
==========================================

The model takes integ1's charge gain, offset, slew and settling from one transient of integ1 with its bias,
clock generator, second integrator and comparator (``benches/model/integ1_step.sp``). The DAC decision comes
from a PWL source that alternates for the warm-up and measured cycles. The first runs of the model bench at all
four corners (``signoff sim signoff/sdadc.toml model`` in the work tree, one corner a run) failed at two.

ss_hot: integ1 seemed to lose charge
------------------------------------

Symptom. At ss_hot the bench stopped on its own check that integ1's transferred a1 agrees with its capacitors
within 2%: in low-power mode the transient gave 0.24381 against 0.24941 from the extracted netlist, and fast
mode 0.24594. The increments of x1 for a DAC at +vref shrank from cycle to cycle (from 0.2986 to 0.2882 V over
twenty cycles) while those at -vref stayed at 0.2985 V, and the fitted offset came out at 24 mV. At tt and
ss_cold the two agreed within 0.2%. The running modulator showed nothing like it: in the clean-clone CI of commit
210a641 its bitstream means at ss_hot were within 0.3% FS, where a 24 mV offset would read 2% FS.

Cause. The decision source changed 5 ns after the bench's clock edge. At ss_hot the clock generator ends p2
about 6.4 ns after that edge, and p2d later still, so the DAC switches flipped to the next decision while the
summing plates were still on the OTA. A scratch run of the deck with the schematic integ1 and its internal nodes
saved showed it: at the end of p2 the input plates left the reference for the other level, x1 jumped by -0.12 V
and then came back part of the way, a net +21 mV after a cycle at +vref and -3 mV after one at -vref. In the
modulator the comparator latches at p1's rise, after p2 and p2d have ended, so the loop never sees this.

A first guess, that x1 alternating between 0 and +0.3 V drove the second integrator towards its rail (x2 reached
2 V at the end of the warm-up), was tried by starting x1 at -a1 vref / 2 so that it alternates about zero: x2
stayed below 0.7 V, but a1 and the offset did not move (0.24382, 24 mV). That change was kept, because the
running loop holds x1 about zero.

Fix. Each decision now changes a quarter of a clock period after the clock's edge, in the middle of p1, as the
comparator's does. Scratch runs of the deck at ss_hot then gave a1 = 0.24983 (fast) and 0.24985 (low power)
against 0.24941 from the capacitors, offsets of -0.06 mV and 0.84 mV, and a charge gain of 0.9985 and 0.9983. A
unit test checks that every change of the decision falls in the middle of p1.

ff_cold and ss_cold: a time step too small
------------------------------------------

Symptom. Before the fix above, the low-power run at ff_cold stopped 3.2 us in on a time step too small at node
vref, the same kind of stop as the modulator's at that corner (note "Fast-mode stop at ff_cold"). After it, ff_cold
ran through, and the low-power run at ss_cold stopped 4.006 us in, in the same way.

Fix. As in the modulator bench, a run that stops this way is made again with the clocked cycles at a tighter
tolerance (reltol 8.5e-4, then 7e-4, then 5e-4). At ss_cold the repeat at 8.5e-4 completed, in the model bench
and in the two low-power modulator runs, whose own block runs use the same deck (``signoff sim`` of the work
tree at ss_cold). The stopped attempt is not cheap: it took 362 to 371 s of CPU before it stopped, and the repeat
205 s, against about 165 s for a run that does not stop.

A second failure came with the first fix: the bench noted the repeat with ngspice's own message in it, and the
sign-off voids a run whose output holds an ngspice error, so the two modulator runs at ss_cold in low-power mode
gave no figure although they had completed. The note is now in the bench's own words ("ngspice halted
integ1_step_lp1 4.006 us in at clocked reltol 0.001 ..."), and ngspice's message stays in the kept log. A unit
test checks both the repeats and the wording.
