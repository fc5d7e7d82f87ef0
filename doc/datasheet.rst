Dual-rate delta-sigma modulator
===============================

The IP is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator with a sinc3
decimator, made for the sensor ADC of an industrial microcontroller in IHP SG13G2. The analog part is built from
sg13_hv transistors and cap_cmim capacitors and runs from 3.0 to 3.6 V. One loop serves two rates at an
oversampling ratio of 128. In fast mode it is clocked at 5.12 MHz for a 20 kHz band, and in low-power mode at
1.28 MHz for a 5 kHz band with every OTA bias current cut to a quarter by the ``lp`` pin. The settling time grows
by four as the current falls by four, so the same capacitors and OTAs serve both modes. The bitstream is shifted
into the 1.2 V core domain and filtered by a sinc3 decimator, which gives a 22-bit word once every 128 clocks.

Block diagram
-------------

::

   vinp/vinn -+-> [Cs1 sample + DAC] -> [INT1: OTA1 + CMFB1, Ci1] -> [Cs2] -> [INT2: OTA2 + CMFB2, Ci2] -> [COMP] -> bs
              |          ^                                            ^ [DAC, Ca2]                            |
   vref ------+----------+--------------------------------------------+---------------------------------------+ (v)
   clk -> [CLKGEN: p1 p1d p2 p2d, DAC gates]     lp -> [BIAS: constant-gm, 4:1 switch, VCMO and VCMI buffers, power-up timer] -> rst, rstb

   bs -> [ls_down, vddd] -> bs_core -> [sinc3, 1.2 V core] -> data[21:0], valid

The loop is a cascade of delaying integrators with distributed feedback (CIFB) and the noise transfer function
(1 - z^-1)^2. Its coefficients are ratios of unit capacitors (cap_cmim, 10 um x 10 um):

=====================  ======  =======================================================
Coefficient            Value   Capacitors, per side
=====================  ======  =======================================================
b1 = a1                0.25    Cs1 = 4 units, Ci1 = 16 units. Input and DAC share Cs1
c1                     0.5     Cs2 = 2 units, Ci2 = 4 units
a2                     0.25    Ca2 = 1 unit
=====================  ======  =======================================================

Both integrators use a folded-cascode OTA with switched-capacitor common-mode feedback. The quantizer is a
dynamic latched comparator followed by an SR latch, the phases come from a non-overlapping clock generator, and
every switch is a transmission gate. The first integrator (OTA1, CMFB1, its switches and a common-centroid unit
array in a ring of dummies) is drawn and extracted. Its cell is 46,399 um² (CI e72c00e, below), and the kit's
DRC deck found no error and LVS matched in that run (antenna rules were not run).

.. image:: integ1_layout.png
   :width: 280

Pins
----

Modulator (``sdm``)

===========  =========  ==========================================================================
Pin          Direction  Description
===========  =========  ==========================================================================
vdd, vss     supply     3.0 to 3.6 V, ground
vref         input      1.2 V reference. The testbench drives it through 100 Ohm
vinp, vinn   input      0 to 1.2 V each, common mode 0.6 V, ±1.2 V differential full scale. 1 kOhm source
clk          input      VDD logic, 50% duty. 5.12 MHz with lp = 0, 1.28 MHz with lp = 1
lp           input      VDD logic. 1 selects low-power mode
bs           output     VDD logic bitstream, 1 for +FS
===========  =========  ==========================================================================

Level shifter (``ls_down``)

===========  =========  ==========================================================================
Pin          Direction  Description
===========  =========  ==========================================================================
bs           input      Bitstream from ``sdm``, VDD logic
vddd, vss    supply     1.2 V core supply (1.08 to 1.32 V over the corners), ground
bs_core      output     Bitstream in the core domain, same polarity as ``bs``
===========  =========  ==========================================================================

Decimator (``sinc3``, 1.2 V core)

===========  =========  ==========================================================================
Pin          Direction  Description
===========  =========  ==========================================================================
clk          input      Modulator clock in the core domain. ``bs`` is captured on the rising edge
rst_n        input      Asynchronous reset, active low
bs           input      ``bs_core`` from the level shifter, 0 or 1
data[21:0]   output     Offset-binary word, held until the next word
valid        output     High for one clock when a new word is on ``data``
===========  =========  ==========================================================================

Operating conditions
--------------------

===========================  =====================================================================
Condition                    Range
===========================  =====================================================================
Supply vdd                   3.0 to 3.6 V
Core supply vddd             1.08 to 1.32 V
Reference vref               1.2 V
Temperature                  -40 to 105 C
Input common mode            0.6 V
Full scale                   ±1.2 V differential (±vref)
===========================  =====================================================================

There is no trim, so every offset and gain error below is untrimmed. The figures are given at four corners:

=========  =======  =======  ======  ======================
Corner     Process  Temp     VDD     Resistors, capacitors
=========  =======  =======  ======  ======================
tt         tt       27 C     3.3 V   typical
ss_cold    ss       -40 C    3.0 V   wcs
ss_hot     ss       105 C    3.0 V   wcs
ff_cold    ff       -40 C    3.6 V   bcs
=========  =======  =======  ======  ======================

Modes
-----

Both modes use the same loop and the same decimation ratio. Only the clock and the OTA currents differ, so the
in-band noise is the same in both.

=====================  ==============  ==================
Figure                 Fast (lp = 0)   Low power (lp = 1)
=====================  ==============  ==================
Clock                  5.12 MHz        1.28 MHz
Signal band            20 kHz          5 kHz
Oversampling ratio     128             128
OTA bias current       full            a quarter
Output word rate       40 kHz          10 kHz
=====================  ==============  ==================

The comparator decides at the rising edge of p1, which follows the rising edge of ``clk``, and ``bs`` is valid
from 15 ns after p1 rises until the next rise of p1. The decimator captures ``bs_core`` on the rising edge of its
``clk``, so each edge reads the decision of the cycle before.

Decimator output
----------------

The decimator counts ``bs`` as 0 and 1, so a run of ones gives 128^3 = 2^21 and the word is offset binary with no
wrap:

================  ===========  ================
Input             data         data in hex
================  ===========  ================
-FS (all zeros)   0            ``22'h000000``
0                 2^20         ``22'h100000``
+FS (all ones)    2^21         ``22'h200000``
================  ===========  ================

``valid`` rises once every 128 clocks and stays high for one clock, while ``data`` holds the word until the next
one. The combs need three words to fill after reset, so those three words are flushed and ``valid`` stays low for
them. The first valid word comes with the 512th rising edge of ``clk`` after ``rst_n`` is released.

Electrical characteristics
--------------------------

Every figure comes from one run, CI 50832dc: the CI job of commit 50832dc on a clean clone of the project here,
with an empty HOME, which ran ``signoff run`` on both configurations at all four corners. The table below is
written by ``doc/characteristics.py`` from that run's ``spec/values.csv`` files and the model bench's output at each
corner, and says so in its first line.

The source column says what was simulated. "Model" is the Python model with its parameters taken from block
simulations at the same corner, with integ1's capacitors from the extracted layout. "Schematic" is the leaf
schematics. "Extracted" is the whole modulator or the first integrator with ``integ1`` from its extracted layout
and every other block from its schematic. "RTL" and "routed" are the decimator in Icarus and after the OpenROAD
flow, which have no process corner. Each row gives the typical corner and, where another is worse, the worst
corner; a row that names a mode gives the worse of that mode's inputs, ramps or samples, and a row without a mode
the worse of both modes.

.. include:: characteristics.rst

The bitstream mean is read from ``bs_core``, after the level shifter, at the decimator's capture edge, and weighted
with a triangle over 256 cycles after 32 cycles of settling; its worst case over the four corners is at ff_cold
(0.024% FS) and at tt it is 0.012% FS, one weighted bit. The offset adds to it, so the worst untrimmed DC error at
tt is 0.333% FS (CI 50832dc). Every ``integ1`` figure is taken after the power-up reset's release, at the running operating point
(below). The start-up figure is 0 because the bias core current is already within 5% of its forced-on value
when vdd passes 90%. The model's bitstream mean, with its own block simulations at the same corner and mode and
without noise, is within 0.024% FS of the transistors' in all sixteen runs. Split into the two inputs, the
signed gaps give an offset part and a gain part of at most 0.012% FS each at tt and 0.024% FS over the corners
(the table above).

SNDR is read from a 65,536-point record with a Hann window, the tone's bins ±2 taken as signal and bins 0 to 2
left out. Each model SNDR is the signal over the mean in-band noise of 64 seeds, with its standard error (0.06 to
0.09 dB in this run), and each of the 200 mismatch draws averages 16 seeds. The model includes kT/C noise, OTA
thermal and flicker noise, finite gain, slewing and settling, the OTAs' output swing,
comparator offset and hysteresis, and the charge-transfer gain and offset of integ1 from a block transient, with
the capacitors read from the extracted netlist.

Noise
~~~~~

ngspice has no periodic noise analysis and its devices are silent in a transient, so no transistor run above
carries noise. The noise in the model is an estimate: the OTAs' input-referred densities come from ``.noise`` at
the corner, sampled over a bandwidth of 1/(4 tau) of the integrating phase, and kT/C from the extracted
capacitors. A -3 dBFS tone is 0.2506 FS², so in fast mode at tt (CI 50832dc) the noise terms of the table alone
would allow these SNRs:

==============================  ===============  ==========
Term                            In band (FS²)    SNR alone
==============================  ===============  ==========
Quantization, noiseless loop    1.04e-09         83.81 dB
kT/C of integ1                  1.42e-10         92.47 dB
OTA1 thermal and flicker        2.12e-10         90.73 dB
Sum                             1.40e-09         82.54 dB
==============================  ===============  ==========

The quantization term is the mean of 64 noiseless runs with a dither of 1e-6 FS rms, since single runs read
6.5e-10 to 1.5e-9 FS². The whole model gives 82.72 dB at the same tone (standard error 0.09 dB), 0.18 dB above the
sum of the terms. The terms come from separate runs, and the noise itself moves the loop's trajectories, so they
need not add exactly. The OTA input pair's gamma, its ``.noise`` drain current against 4kT gm, reads 0.90 at tt
and 0.88 to 0.92 over the corners.

SNDR near 0.32 of the band
~~~~~~~~~~~~~~~~~~~~~~~~~~

SNDR depends on the tone frequency. Near 0.32 of the band the third harmonic of the tone lands near the top of
the band, and at -3 dBFS in fast mode the SNDR dips to 78.65 dB at bin 83 and 78.79 dB at bin 85, against
82.72 dB at bin 37 (tt, model, means of 64 seeds with standard errors of 0.07 dB, CI 50832dc). The lowest over the
corners is 78.53 dB at bin 83 at ss_hot, 0.5 dB above the 78 dB that the specification holds at bin 37. Before the
figures became means over seeds they moved by a dB from one noise draw to another (77.59 dB at bin 83 at ss_cold in
CI bee085f). The ideal loop, with no noise and no circuit error (``pydsm``'s ``simulateDSM`` on
the same coefficients, which the model equals bit for bit), gives about 78.2 dB at bin 83 and 79.9 dB at bin 85
against 84.8 dB at bin 37; the unit test ``test_ideal_loop_dips_near_a_third_of_the_band`` holds the first two
within 0.5 dB. The dip belongs to the single-bit second-order loop at this level, not to the circuit. The
low-power mode was run at bin 37 only.

Reference nodes and power-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

VCMO (VDD/2) and VCMI (VREF/2) are taken from the dividers in ``bias`` by two unity-gain buffers, an NMOS-input
one for VCMO and a PMOS-input one for VCMI, each with its decoupling capacitor; the phase margin of each buffer
loop is a row of the project's own (``vcmi_buffer_pm``, ``vcmo_buffer_pm``). A power-up reset holds every summing
node of both integrators at VCMI and every integrator output at VCMO, through switches of the project's ``tgate``,
while ``rst`` is high. A timer in ``bias``, charged by half the core current once the core runs, releases it. In
the ``settle1`` runs of CI e72c00e the release came 1.76 to 2.34 us after the supply began its 1 us ramp
(1.88 us at tt, 2.34 us at ss_cold), and every bench that measures ``integ1`` counts its warm-up in clocks from
that release.

===========  =========  ==========================================================================
Node         Block      Description
===========  =========  ==========================================================================
vcmi         bias       VREF/2 from the buffered divider, to the summing plates and Ca2
vcmo         bias       VDD/2 from the buffered divider, to CMFB1, CMFB2 and Cs2's input plates
rst, rstb    bias       Power-up reset, high (``rst``) until the timer trips, then low for good
rst, rstb    integ1/2   Reset switches: summing nodes to vcmi, outputs to vcmo while ``rst`` is high
===========  =========  ==========================================================================

The modulator bench prints ``ref_settle_us``, the time from the end of the supply ramp until VCMI stays within
5 mV of VREF/2, VCMO within 20 mV of VDD/2, and the summing-node common mode of OTA1 and OTA2 within 5 mV of
VCMI, each read 1 ns before every clock edge. The project's row asks for 3 us or less, and it is not met: VCMI and
VCMO settle in about 3 us at tt, but once the loop runs the summing-node common modes sit off VCMI (a scratch
run of the offset deck at tt without mismatch read OTA1's at +11.1 and -4.4 mV and OTA2's at -22.8 and -15.8 mV at
the ends of p1 and p2), so the bench prints the whole record as a lower bound. The cause is charge that the phase edges put
on the floating summing nodes. The fifth recorded attempt traced it to the summing switches and to dummies
clocked before the switches open; in scratch copies its dummies brought both common modes within 5 mV at tt, and
their sizes are still to be set on the leaner clock generator and taken into the cells and the layout (note
"Summing-node common mode while running"). A common-mode error at the summing nodes is not a differential error
by itself; it reaches the output only through mismatch, which the offset rows measure at the running operating
point.

Plots
-----

The plots are generated files, drawn by ``doc/plots.py`` from the output folders of a run, and never from
committed data. The ones below come from the sign-off folder of CI 50832dc, with the command
``make plots RUN=".../build/signoff/sdadc"`` (model bench and ``settle1`` at tt). The target takes ``CORNER`` (tt by
default) and fails when an input is missing.

.. image:: model_spectrum.png

Output spectrum of the model at -3 dBFS, bin 37, in both modes (tt), from the first of the bench's 64 seeds. The
spectrum is scaled so that a sine reads its level in its peak bin. The Hann window spreads noise over 1.5 bins. Bins 0 and 1 hold the input offset that the
model takes from the integ1 transient at tt (6.3 uV in fast mode, 0.4 uV in low-power mode), and SNDR leaves
out bins 0 to 2.

.. image:: model_sndr_level.png

SNDR against input level at bin 37 (tt), at nine levels from -80 to 0 dBFS, each a record of 65,536 samples with
noise on and 64 seeds a level, each point the signal over the mean in-band noise. The model clips x1 and x2 at
the OTAs' swing, and the squares mark the levels where they were clipped (at -1 and 0 dBFS).

.. image:: model_mismatch.png

SNDR of the 200 capacitor-mismatch draws in both modes (tt). Every unit capacitor is drawn with the kit's matching
of 1% um / sqrt(area) around the extracted ratios, each draw's SNDR is the mean over 16 seeds, and the legend
gives the SNDR that 190 of the 200 reach.

.. image:: integ1_settling.png

Settling of the extracted integ1 for the largest step (u = +FS against v = -1) in both modes at tt. The dotted
lines are the settling limits and the dashed line is the 0.05% band. The step is the last p2 of the deck, four
clocks or more after the power-up reset's release. CI 50832dc gave 39.58 ns in fast mode and 116.80 ns in
low-power mode at tt.
