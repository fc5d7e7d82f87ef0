Transient benches power up from zero
====================================

The first settling run of ``integ1`` stopped before its first time point. ngspice could not find an operating
point: gmin stepping, source stepping and its transient fallback all failed.

Cause. The summing nodes of both integrators and the ``cmc`` node of each CMFB connect only to capacitors, gates
and open switches, so they have no DC solution. The clock generator's cross-coupled NOR pair adds a bistable
node on top of that. Each cell solves alone, but the assembly does not.

Fix. Every clocked transient bench (``settle1``, ``offset``, ``modulator``) now ramps vdd from 0 V over 1 us and
starts with ``uic``, as the chip powers up. The bias reference starts on that ramp, and the switched-capacitor
CMFB pulls both output common modes to VCMO within about ten cycles. The warm-up cycles of each bench cover this,
and the modulator's 32 settling cycles come before any bit is counted.
