CMFB1 bench operating point at ss_cold
======================================

Failure
-------

In the clean-clone CI of commit e72c00e the ``cmfb1`` deck gave no figure at ss_cold in either mode. ngspice's
default sparse solver met NaN from the transistor model on every path to the operating point: dynamic gmin
stepping, true gmin stepping and source stepping all failed, and the transient operating point that followed
stopped before the 100 MOhm holders of the floating capacitors had settled, so the deck's own check found the
summing nodes 2.0 V (p2 network) and 1.5 V (p1 network) above VCMI and printed no figure. The bias blocks were
fine (VCMI 0.6007 V, VCMO 1.5019 V). The same deck had passed at every corner before the OTA1 networks gained
the reset switches and the wiring capacitance of the drawn cell; which of the changes moved the Newton path is
not known.

Fix
---

The deck runs with ``.options klu``. KLU reached the operating point at ss_cold in both modes (common-mode
errors 0.13 to 0.19 mV). Where both solvers reach it, they print the same phase margin to the digits given:
86.76378 deg at tt fast, 86.60978 deg at ff_cold low power and 87.36254 deg at ss_hot low power, with the deck of
that CI run. A scratch ``signoff sim`` of the changed deck at all four corners and both modes printed 86.22 to
87.69 deg. KLU is kept out of the ``.noise`` decks, where it breaks the analysis in this ngspice, and out of the
modulator deck, where a state saved with KLU crashed the reload (see the deck's comment).
