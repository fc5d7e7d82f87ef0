Crossings of the operating range
================================

The signed corners pair slow transistors with a low supply and fast ones with a high supply. The specification's
ranges also allow the other pairings, so every block's shortest bench was run once at four crossings beyond the
signed corners. They are defined in ``crossings/crossings.toml``, which takes the benches, cells and rows of the
main configuration and adds only the corners, and ``make crossings`` runs them outside CI.

============  =======  ======  =====  ===========  ==========================================
Corner        Process  Temp    VDD    Passives     Case
============  =======  ======  =====  ===========  ==========================================
ss_cold_high  ss       -40 C   3.6 V  wcs          slow and cold at high supply
ff_hot_low    ff       105 C   3.0 V  bcs          fast and hot at low supply
ss_bcs        ss       105 C   3.0 V  bcs          slow transistors against fast passives
ff_wcs        ff       -40 C   3.6 V  wcs          fast transistors against slow passives
============  =======  ======  =====  ===========  ==========================================

The two passives cases keep the temperature and supply of the signed ss_hot and ff_cold corners and swap only the
resistor and capacitor corners.

Results
-------

Every figure below comes from ``make crossings`` at commit db996f6, run on 2026-12-21 on this machine. Each figure
is the worse of the two modes (and of the two supply ramps for ``startup``). ``settle1`` simulates the extracted
``integ1``, and every other block is simulated from its schematic. Every row that the main configuration holds
was met at every crossing, so no block needed mending and no case was added as a row.

=======================================  ==========  ============  ==========  ========  ========  ======
Figure (bench)                           Limit       ss_cold_high  ff_hot_low  ss_bcs    ff_wcs    Unit
=======================================  ==========  ============  ==========  ========  ========  ======
OTA1 DC gain (``ota1``)                  >= 60       72.7          72.4        72.6      72.7      dB
OTA1 phase margin (``ota1``)             >= 60       82.4          82.2        82.8      81.7      deg
OTA2 DC gain (``ota2``)                  >= 60       72.7          72.4        72.6      72.7      dB
OTA2 phase margin (``ota2``)             >= 60       73.2          72.2        72.3      73.1      deg
CMFB1 phase margin (``cmfb1``)           >= 45       86.1          86.6        86.8      86.0      deg
CMFB2 phase margin (``cmfb2``)           >= 45       69.2          69.5        69.2      69.4      deg
CMFB2 ``cmc`` margin to saturation       none        54.8          74.7        82.3      51.1      mV
Settling, fast (``settle1``)             <= 85       47.0          36.7        39.0      45.7      ns
Settling, low power (``settle1``)        <= 340      141.5         92.9        94.3      140.9     ns
Start-up (``bias``)                      <= 20       0             0           0         0         us
Switch on-resistance (``tgate``)         <= 2000     959           1016        1526      606       Ohm
Comparator decision (``comparator``)     <= 10       0.81          1.04        1.31      0.62      ns
Non-overlap gap, smallest (``clkgen``)   >= 2        2.89          4.60        5.31      2.44      ns
Non-overlap gap, largest (``clkgen``)    <= 8        2.90          4.66        5.33      2.47      ns
=======================================  ==========  ============  ==========  ========  ========  ======

The budgets of the last four rows are the ones the plan sets for the blocks at their signed corners. The OTA input
common mode stayed within 4.1 mV of VCMI and the output common mode within 0.9 mV of VCMO in every AC bench. The
hot crossings leak the most through the switches, so they set the input figure (4.1 mV in ``cmfb1`` at
ff_hot_low).

The review of the first circuit found OTA1's gain at 64.4 dB at ff, 105 C and 3.0 V with the outputs driven to
0.6 V per side. The AC benches here read the gain at the balanced operating point, where it is 72.4 dB at the
same crossing, and no bench of the project measures the gain at a large output swing. The review's figure is 4.4 dB
over the limit.
