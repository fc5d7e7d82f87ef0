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
   clk -> [CLKGEN: p1 p1d p2 p2d, DAC gates]     lp -> [BIAS: constant-gm, 4:1 switch, VCMO, VCMI]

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
array in a ring of dummies) is drawn and extracted. Its cell is 44,822 um² (CI 7f7d40a, below), and the kit's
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

Every figure names the run that made it:

===========  =================================================================================================
Run          What was run
===========  =================================================================================================
CI 7f7d40a   The CI job of commit 7f7d40a on a clean clone: ``signoff run`` of both configurations, at all four
             corners. Its tables are ``spec/table.md`` and ``spec/values.csv`` of each configuration's folder.
sim tt       ``signoff sim signoff/sdadc.toml model --corner tt`` of the model bench in a work tree of commit
             870de4f with the plot data added to the bench. This is not a CI run, and the model was not run at
             ss_cold, ss_hot or ff_cold.
settle tt    ``signoff sim signoff/sdadc.toml settle1 --corner tt -j 1`` in the same work tree, both modes, with
             the extracted integ1. Not a CI run.
===========  =================================================================================================

The source column says what was simulated. "Model" is the Python model with its parameters taken from block
simulations at the same corner. "Schematic" is the leaf schematics. "Extracted" is the whole modulator or the first
integrator with ``integ1`` from its extracted layout and every other block from its schematic. A row that names a
mode gives the worst over that mode's inputs, ramps or mismatch samples, a row without a mode gives the worst over
both modes, and "worst" marks the worst of the four corners.

.. list-table::
   :header-rows: 1
   :widths: 34 18 9 10 8 11 10

   * - Parameter
     - Corner, mode
     - Value
     - Limit
     - Unit
     - Source
     - Run
   * - SNDR at -3 dBFS, bin 37 (2.89 kHz)
     - tt, fast
     - 82.46
     - ≥ 78
     - dB
     - model
     - sim tt
   * - SNDR at -3 dBFS, bin 37 (723 Hz)
     - tt, low power
     - 83.48
     - ≥ 78
     - dB
     - model
     - sim tt
   * - SNDR at -3 dBFS, bin 83 (6.48 kHz)
     - tt, fast
     - 78.66
     -
     - dB
     - model
     - sim tt
   * - SNDR at -3 dBFS, bin 85 (6.64 kHz)
     - tt, fast
     - 79.27
     -
     - dB
     - model
     - sim tt
   * - SNDR that 190 of 200 capacitor-mismatch draws reach, worse mode
     - tt
     - 82.55
     - ≥ 75
     - dB
     - model
     - sim tt
   * - In-band quantization noise, bin 37, noiseless loop
     - tt, fast
     - 7.40e-10
     -
     - FS²
     - model
     - sim tt
   * - In-band kT/C noise of integ1 (estimate)
     - tt, fast
     - 1.48e-10
     -
     - FS²
     - model
     - sim tt
   * - In-band OTA1 noise, thermal and flicker (estimate from ``.noise``)
     - tt, fast
     - 2.13e-10
     -
     - FS²
     - model
     - sim tt
   * - OTA1 DC gain
     - worst, ss_hot, low power
     - 72.0
     - ≥ 60
     - dB
     - schematic
     - CI 7f7d40a
   * - OTA2 DC gain
     - worst, ss_hot, low power
     - 72.0
     - ≥ 60
     - dB
     - schematic
     - CI 7f7d40a
   * - OTA1 phase margin, lower of the p1 and p2 networks
     - worst, ff_cold, fast
     - 80.4
     - ≥ 60
     - deg
     - schematic
     - CI 7f7d40a
   * - OTA2 phase margin, lower of the p1 and p2 networks
     - worst, ff_cold, fast
     - 71.6
     - ≥ 60
     - deg
     - schematic
     - CI 7f7d40a
   * - CMFB1 phase margin, capacitors in hold
     - worst, ff_cold, low power
     - 85.9
     - ≥ 45
     - deg
     - schematic
     - CI 7f7d40a
   * - CMFB2 phase margin, capacitors in hold
     - worst, ff_cold, fast
     - 69.0
     - ≥ 45
     - deg
     - schematic
     - CI 7f7d40a
   * - integ1 settling to 0.05% of a full-scale step
     - tt, fast
     - 41.1
     - ≤ 85
     - ns
     - extracted
     - CI 7f7d40a
   * - integ1 settling to 0.05% of a full-scale step
     - worst, ss_hot, fast
     - 52.7
     - ≤ 85
     - ns
     - extracted
     - CI 7f7d40a
   * - integ1 settling to 0.05% of a full-scale step
     - tt, low power
     - 115
     - ≤ 340
     - ns
     - extracted
     - CI 7f7d40a
   * - integ1 settling to 0.05% of a full-scale step
     - worst, ss_cold, low power
     - 147
     - ≤ 340
     - ns
     - extracted
     - CI 7f7d40a
   * - Error of the weighted bitstream mean at ±0.5 FS
     - tt
     - 0.24
     - ≤ 1
     - % FS
     - extracted
     - CI 7f7d40a
   * - Error of the weighted bitstream mean at ±0.5 FS
     - worst, tt, fast, -0.5 FS
     - 0.24
     - ≤ 2
     - % FS
     - extracted
     - CI 7f7d40a
   * - Input offset, worst of 16 mismatch samples
     - tt
     - 0.51
     - ≤ 1
     - % FS
     - extracted
     - CI 7f7d40a
   * - Power from vdd and vref
     - tt, fast
     - 1.33
     - ≤ 2.4
     - mW
     - extracted
     - CI 7f7d40a
   * - Power from vdd and vref
     - tt, low power
     - 0.357
     - ≤ 0.7
     - mW
     - extracted
     - CI 7f7d40a
   * - Start-up from vdd at 90%, 10 us and 1 ms ramps
     - every corner
     - 0
     - ≤ 20
     - us
     - schematic
     - CI 7f7d40a

The bitstream mean is weighted with a triangle over 256 cycles after 32 cycles of settling, and its worst case
over all four corners is at tt. The offset adds to it, so the worst untrimmed DC error at tt is 0.75% FS
(CI 7f7d40a). The start-up figure is 0 because the bias core current is already within 5% of its forced-on value
when vdd passes 90%. The model's agreement with the transistors on the bitstream mean and the decimator's own
rows were not measured in either run.

SNDR is read from a 65,536-point record with a Hann window, the tone's bins ±2 taken as signal and bins 0 to 2
left out. The model includes kT/C noise, OTA thermal and flicker noise, finite gain, slewing and settling,
comparator offset and hysteresis, and the charge-transfer gain and offset of integ1 from a block transient, with
the capacitors read from the extracted netlist.

Noise
~~~~~

ngspice has no periodic noise analysis and its devices are silent in a transient, so no transistor run above
carries noise. The noise in the model is an estimate: the OTAs' input-referred densities come from ``.noise`` at
the corner, sampled over a bandwidth of 1/(4 tau) of the integrating phase, and kT/C from the extracted
capacitors. A -3 dBFS tone is 0.251 FS², so in fast mode at tt (sim tt) the noise terms of the table alone
would allow these SNRs:

==============================  ===============  ==========
Term                            In band (FS²)    SNR alone
==============================  ===============  ==========
Quantization, noiseless loop    7.40e-10         85.3 dB
kT/C of integ1                  1.48e-10         92.3 dB
OTA1 thermal and flicker        2.13e-10         90.7 dB
Sum                             1.10e-09         83.6 dB
==============================  ===============  ==========

The sum is 1.1 dB above the 82.46 dB that the whole model gives at the same tone. It leaves out the noise of
integ2, finite gain, settling and the comparator, which the whole model carries.

SNDR near 0.32 of the band
~~~~~~~~~~~~~~~~~~~~~~~~~~

SNDR depends on the tone frequency. Near 0.32 of the band the third harmonic of the single-bit quantizer falls
back into the band, and at -3 dBFS the SNDR dips to 78.66 dB at bin 83 and 79.27 dB at bin 85, against
82.46 dB at bin 37 (fast mode, tt, model, sim tt). This is the floor of a second-order single-bit loop at this
level, and no coefficient change or dither lifts it. The low-power mode was run at bin 37 only.

Reference nodes
~~~~~~~~~~~~~~~

VCMO (VDD/2) and VCMI (VREF/2) come from resistive dividers of about 230 kOhm with 4.7 pF on each node, so the
switched capacitors move them. Once the modulator runs, VCMI sits about 25 mV above VREF/2 at ss_cold, with
steps of a few mV at each phase. Because this charge is common mode, none of the figures above moves with it.
That level comes from the review of the first circuit (case T5 of the design review) and was not measured again
for this datasheet, because no bench of the runs above prints the reference-node levels.

Note that the reference nodes are slow to settle after power-up. In a one-off ngspice run of the settle1 deck of
CI 7f7d40a at tt in fast mode, with only v(vcmi) and v(vcmo) saved in addition, VCMI was still at 0.91 V and VCMO
at 1.36 V when the step was applied, 3.2 us after the supply began to rise, and both were still moving. The
same run at ss_cold gave 0.85 V and 1.02 V. Conversions should not be used until the nodes have settled, and the
time this takes has not been measured.

Plots
-----

The plots are generated files, drawn by ``doc/plots.py`` from the output folders of a model run and a settle1 run
at one corner, and never from committed data. The ones below come from the sim tt run and from
the settle tt run, with the command
``make plots RUN="MODEL_FOLDER SETTLE_FOLDER"``. The target takes ``CORNER`` (tt by default) and fails when an
input is missing.

.. image:: model_spectrum.png

Output spectrum of the model at -3 dBFS, bin 37, in both modes (tt). The spectrum is scaled so that a sine reads
its level in its peak bin. The Hann window spreads noise over 1.5 bins. Bins 0 and 1 hold the input offset that the
model takes from the integ1 transient at tt (-0.07 mV in fast mode, 1.64 mV in low-power mode), and SNDR leaves
out bins 0 to 2.

.. image:: model_sndr_level.png

SNDR against input level at bin 37 (tt), at nine levels from -80 to 0 dBFS. Each point is a record of 65,536
samples with noise on and the same seed.

.. image:: model_mismatch.png

SNDR of the 200 capacitor-mismatch draws in both modes (tt). Every unit capacitor is drawn with the kit's matching
of 1% um / sqrt(area) around the extracted ratios, and the legend gives the SNDR that 190 of the 200 reach.

.. image:: integ1_settling.png

Settling of the extracted integ1 for the largest step (u = +FS against v = -1) in both modes at tt. The dotted
lines are the settling limits and the dashed line is the 0.05% band. The settle tt run gave 41.07 ns in fast mode
and 114.77 ns in low-power mode, the same as CI 7f7d40a at tt.
