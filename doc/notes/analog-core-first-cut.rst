Analog core, first cut
======================

Four faults were met while the OTA, CMFB and bias cells were first sized, each at tt in the ``ota1`` or
``bias`` bench.

Dead ``vbn`` line. The feed current of the ``vbn`` diode was wired to a net with no other connection, so every
NMOS sink of both OTAs was off. The feed now comes from the reference mirror.

Output common mode 14 mV off VCMO. The tail device's channel-length modulation and unmatched finger widths
between the OTA and its bias replicas made the currents disagree. A cascode on the tail and matched fingers
brought the error to about 0.3 mV.

DC gain of 58 dB. NMOS cascodes at L = 0.45 um and sinks at 1 um gave too little output resistance. Cascodes
at 1 um and sinks at 2 um gave 73 dB.

DC gain of 63.5 dB at lp = 1. At a quarter current the ``vbnc`` and ``vbpc`` diodes left the sinks with too
little drain voltage. Longer diodes fixed it (72.5 dB).
