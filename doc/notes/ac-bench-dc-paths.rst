DC paths in the AC benches
==========================

The AC benches give each floating capacitor (Ci1, Ci2 and the CMFB sense capacitors) a path that carries its
stored charge, through a bench source of VCMO - VCMI or VCMO minus the nominal ``cmc``.

With 1 TOhm paths at DC, ngspice did not converge (it gave up above about 50 GOhm), and where it did, switch
leakage at ss_hot moved the operating point by more than 10 mV.

Fix. Each path is a resistor of 100 MOhm at DC and 1 TOhm in the AC analysis (``r=100Meg ac=1T``). The AC
solution therefore still sees no pole above 1 Hz, and the loop gain at 1 Hz reads the capacitive feedback
factor. The operating point is held by the bench sources, and each bench checks it (output common mode within
10 mV of VCMO, OTA input common mode within 10 mV of VCMI).
