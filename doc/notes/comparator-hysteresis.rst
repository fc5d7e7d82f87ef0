Comparator decided wrongly at 1 mV
==================================

The first comparator gave the wrong answer for one sign of a ±1 mV input.

Cause. The NAND SR latch loaded the two StrongARM outputs unequally, depending on the value it held, which acted
as hysteresis of several mV.

Fix. Each latch output now drives two inverters before the SR latch, so both see the same load whatever is
stored. The ``comparator`` bench decides both signs correctly at every corner.
