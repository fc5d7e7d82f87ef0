# ondie-dualrate-sdadc

A second-order, single-bit, fully differential switched-capacitor delta-sigma modulator for the sensor ADC of an
industrial microcontroller, in IHP SG13G2 (sg13_hv transistors, cap_cmim capacitors). It runs from 3.0 to 3.6 V
over -40 to 105 C, with a 1.2 V reference and a full scale of ±1.2 V differential. One loop serves two rates at an
oversampling ratio of 128. In fast mode (`lp` = 0) it is clocked at 5.12 MHz for a 20 kHz band. In low-power mode
(`lp` = 1) it is clocked at 1.28 MHz for a 5 kHz band, and the `lp` pin cuts every OTA current to a quarter, so the
same capacitors and OTAs settle in both modes.

```
 vinp/vinn -+-> [Cs1 sample + DAC] -> [INT1: OTA1 + CMFB1, Ci1] -> [Cs2] -> [INT2: OTA2 + CMFB2, Ci2] -> [COMP] -> bs
            |          ^                                            ^ [DAC, Ca2]                            |
 vref ------+----------+--------------------------------------------+---------------------------------------+ (v)
 clk -> [CLKGEN: p1 p1d p2 p2d, DAC gates]     lp -> [BIAS: constant-gm, 4:1 switch, VCMO and VCMI buffers, power-up timer] -> rst, rstb
```

The loop is a cascade of delaying integrators with distributed feedback and the double-zero noise transfer
function (1 - z^-1)^2. Its coefficients b1 = a1 = 0.25, c1 = 0.5 and a2 = 0.25 are ratios of unit capacitors
(Cu = cap_cmim 10 um x 10 um, one instance a unit): Cs1 = 4, Ci1 = 16, Cs2 = 2, Ci2 = 4 and Ca2 = 1 per side.
The DAC shares Cs1 with the input, so b1 and a1 match by construction.

## Results

The figures below come from the `.ci/run` of commit 50832dc on a clean clone here on 2026-12-23, with an empty
HOME and a copy of the shared documents beside it, which ran `signoff run` on both configurations and took
2643 s (44 minutes). `signoff/integ1.toml` ended in SIGNOFF PASS. `signoff/sdadc.toml` ended in SIGNOFF OPEN,
not signed off: 26 of its 27 rows were met, every locked row among them, with its goal and its three planted
faults caught, and the row of the project's own `ref_settle` was missed and stands in `signoff/pending` (below).
All sixteen modulator runs completed; fifteen of them halted on a time step too small once clocked, 160 times in
all, and went on from a saved state, and one stopped in its power-up and was repeated from the start (below,
"Benchmark"). Each corner column is the worst value at that corner over both modes and, where they apply,
both inputs, both supply ramps or the 16 mismatch samples. The netlist column says what was simulated.
"Extracted" means the drawn `integ1` from its capacitance-only extraction, with every other block from its
schematic. The OTA and CMFB rows come from the leaf schematics in the AC benches, whose OTA1 networks carry the
wiring capacitance of the drawn cell (160 fF at each summing node, 185 fF at each output). "Model" is the
Python model with its parameters from block simulations at the same corner and integ1's capacitors from the
extraction (below). The rows marked "own" are the project's own, in `signoff/sdadc.toml`.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| Peak SNDR at -3 dBFS, bin 37, fast (`sndr_fast`) | ≥ 78 | 82.72 | 83.11 | 82.38 | 83.01 | dB | model |
| Peak SNDR at -3 dBFS, bin 37, low power (`sndr_lp`) | ≥ 78 | 82.74 | 82.96 | 82.41 | 83.03 | dB | model |
| SNDR that 190 of 200 mismatch draws reach, worse mode (`sndr_mismatch`) | ≥ 75 | 82.44 | 82.77 | 82.16 | 82.75 | dB | model |
| Stretch SNDR at tt, fast and low power (`sndr_fast_stretch`, `sndr_lp_stretch`, not gating) | ≥ 86 | 82.72, 82.74 | | | | dB | model |
| Model against transistors, weighted bitstream mean (`model_agreement`) | ≤ 0.5 | 0.012 | 0.012 | 0.024 | 0.012 | % FS | model, extracted |
| OTA1 DC gain (`ota1_gain`) | ≥ 60 | 72.5 | 72.2 | 72.0 | 72.9 | dB | schematic |
| OTA2 DC gain (`ota2_gain`) | ≥ 60 | 72.5 | 72.2 | 72.0 | 72.9 | dB | schematic |
| OTA1 phase margin, lower of p1 and p2 (`ota1_pm`) | ≥ 60 | 82.8 | 83.4 | 84.4 | 80.9 | deg | schematic |
| OTA2 phase margin, lower of p1 and p2 (`ota2_pm`) | ≥ 60 | 73.4 | 73.7 | 74.3 | 72.1 | deg | schematic |
| CMFB1 phase margin in hold (`cmfb1_pm`) | ≥ 45 | 86.8 | 86.8 | 87.4 | 86.2 | deg | schematic |
| CMFB2 phase margin in hold (`cmfb2_pm`) | ≥ 45 | 70.5 | 70.7 | 70.8 | 70.3 | deg | schematic |
| Settling to 0.05%, fast (`settle_fast`) | ≤ 85 | 39.6 | 49.2 | 49.5 | 31.9 | ns | extracted |
| Settling to 0.05%, low power (`settle_lp`) | ≤ 340 | 117 | 151 | 137 | 95.1 | ns | extracted |
| Bitstream mean error at ±0.5 FS, read from `bs_core` (`dc_mean_tt`, `dc_mean`) | ≤ 1 at tt, ≤ 2 | 0.012 | 0.012 | 0.012 | 0.024 | % FS | extracted |
| Input offset, worst of 16 mismatch samples (`offset`) | ≤ 1 | 0.321 | | | | % FS | extracted |
| Input offset, signed mean of the 16 samples (`offset_mean`, own) | -0.25 to 0.25 | +0.015 | | | | % FS | extracted |
| Offset plus worst tt mean error (goal `dc_total_tt_pct`) | ≤ 1 | 0.333 | | | | % FS | extracted |
| Power, fast (`power_fast`) | ≤ 2.4 | 1.341 | | | | mW | extracted |
| Power, low power (`power_lp`) | ≤ 0.7 | 0.405 | | | | mW | extracted |
| Start-up after vdd at 90%, 10 us and 1 ms ramps (`startup`) | ≤ 20 | 0 | 0 | 0 | 0 | us | schematic |
| integ2 charge gain c1 (`integ2_c1`, own) | 0.475 to 0.525 | 0.509 | 0.507 | 0.507 | 0.510 | | schematic |
| VCMI buffer phase margin (`vcmi_buffer_pm`, own) | ≥ 60 | 70.5 | 68.6 | 74.1 | 66.5 | deg | schematic |
| VCMO buffer phase margin (`vcmo_buffer_pm`, own) | ≥ 60 | 69.9 | 69.8 | 73.2 | 66.5 | deg | schematic |
| Reference and summing nodes in band after the ramp (`ref_settle`, own, **not met**) | ≤ 3 | > 225 | > 225 | > 225 | > 225 | us | extracted |
| Decimator words that differ from the reference (`decimator_bench`) | 0 | 0 | | | | words | RTL |
| Cycles after reset with an unknown output bit (`decimator_reset`) | 0 | 0 | | | | cycles | RTL |
| Worst setup or hold slack, slow and fast libraries (`decimator_slack`) | ≥ 0 | 0.087 | | | | ns | routed |
| Routing, DRC and antenna violations (`decimator_violations`) | 0 | 0 | | | | | routed |

The power rows are specified at tt; the other corners drew 0.92 and 0.28 mW (ss_cold), 1.23 and 0.37 mW
(ss_hot), and 1.53 and 0.46 mW (ff_cold) in fast and low-power mode. The start-up figure is 0 at every corner and
both ramps because the core current is already within its 5% band when vdd passes 90%.

Every `integ1` figure of this run is taken at the running operating point: VCMI and VCMO come from buffers, a
power-up reset holds the summing nodes at VCMI and the outputs at VCMO until a timer in `bias` releases it
(1.88 us after the start of the supply ramp at tt, 1.76 to 2.34 us over the corners, in the `settle1` runs of
this CI), and `settle1`, `offset` and the model's step run count their warm-up from that release. The worst
offset of the 16 mismatch samples is 0.321% FS, and their signed mean, the systematic part, +0.015% FS (0.387%
and +0.110% FS in CI c3b5f32, before the clock generator's phase pairs were matched). With no
mismatch, a scratch run of the offset deck on the extracted `integ1` at commit 1367e94 (whose circuit and
layout this commit keeps, with the clock generator before it was made leaner) read -0.0032% FS at tt and
+0.0023% FS at ss_hot. The untrimmed total at tt, the worst offset plus the worst mean error, is 0.333% FS
against the 1% FS goal. Before the reset and the balanced drawing
the same rows read 0.51% FS and 0.74% FS (CI bee085f), taken while VCMI was still some 0.3 V above VREF/2 (notes
"Offset at the running operating point" and "Reference nodes settle after the warm-up").

The row `ref_settle` (3 us or less) is not met, and the bench prints the whole record, 56.3 us fast and 225.4 us
in low-power mode, as a lower bound. The reference nodes settle in about 3 us, but while the loop is clocked the
summing-node common modes sit off VCMI by more than 5 mV: a scratch run of the offset deck at tt without
mismatch read OTA1's at +11.1 and -4.4 mV and OTA2's at -22.8 and -15.8 mV at the ends of p1 and p2. The fifth
recorded attempt found why the dummies of the earlier ones gave back only half the switches' charge: they were
clocked by complements that moved before the switches opened. With NMOS-only switches and dummies clocked after
the switch opens, scratch copies at tt brought both summing common modes within 5 mV at both phase ends on the
old clock generator; on the leaner one, whose phase pairs switch together, OTA2's stays within 5 mV and integ1's
dummies overshoot (OTA1 +27.4 mV), so their sizes are set next (note "Summing-node common mode while running").

The stretch SNDR rows (86 dB at tt) are printed and gate nothing; the model misses them by 2.1 to 3.5 dB, and
the ideal loop itself reads 84.8 dB at this tone. The decimator rows have no process corner: the Icarus bench and
the reset test run the RTL, and the flow's slack is the worse of its slow and fast library corners, here the
hold-type removal check of `rst_n` at the fast corner, which has a minimum input delay of 0 ns.

The input pair of OTA1 has gm = 416 uS per device at ss_hot in fast mode (166 uS in low-power mode), against the
settling floor of 250 uS at the full tail. OTA2 has exactly half of that. In CI c3b5f32 every AC bench held its output
common mode within 0.51 mV of VCMO and its OTA input common mode within 4.3 mV of VCMI (CMFB2's bench at ss_hot in
low-power mode), and CMFB2's `cmc` stayed at least 52 mV from the end of its range.

### The model

`python/sdadc/model.py` is the loop as difference equations, one update of the two integrator states a clock,
vectorised over circuits (mismatch draws, or input levels). It takes its parameters at each corner and mode from
block simulations that the `model` bench (`benches/model.py`) makes through the sign-off's header and netlist:

| Parameter | From |
|---|---|
| Cs1, Ci1 and the summing-node parasitic Cp1, and their unit counts | the extracted `integ1`, read by topology (`python/sdadc/netlist.py`) |
| Cs2, Ci2, Ca2, Cp2 and their unit counts | `spice/integ2.spice` |
| OTA1 and OTA2 DC gain, so the leak of each integrator | the `ota1` and `ota2` AC decks at the corner |
| OTA1 and OTA2 thermal density and flicker coefficient, and the input pair's gamma | `.noise` of each OTA in its integrator's networks (`benches/model/ota_noise.sp`) |
| Comparator offset and hysteresis | a clocked staircase into the comparator (`benches/model/comparator_ramp.sp`) |
| Slew rate and time constant of both integrators, integ1's charge gain and offset | one transient of the extracted `integ1` with its bias, clock generator, second integrator and comparator (`benches/model/integ1_step.sp`) |

kT/C noise is drawn for every sampling capacitor from the capacitances read, and each OTA's noise is its
input-referred density from `.noise` sampled over a noise bandwidth of 1/(4 tau): ngspice has no periodic noise
analysis and its devices are silent in transient, so every noise figure is an estimate, and the bench says so in
its output. The mismatch run draws every unit capacitor with the kit's sigma (0.01 / sqrt(W L in um2), 0.1% for a unit)
around the extracted values, 200 circuits at once with a fixed seed. The SNDR routine (`python/sdadc/spectrum.py`) takes a
Hann window over 65,536 samples, the tone's bins ±2 as signal and bins 0 to 2 out.

Every model SNDR is the signal over the mean in-band noise of 64 seeds, run in one vectorised call, and the bench
prints its standard error beside it (`sndr_fast_se_db` and so on; 0.06 to 0.09 dB in CI 50832dc). Each of the
200 mismatch draws averages 16 seeds, so the 190th of them reflects the capacitors rather than one noise draw
(standard error 0.14 to 0.16 dB). The quantization term of the noise budget is the mean of 64 noiseless runs with
a 1e-6 FS dither. x1 and x2 are clipped at the OTAs' swing, twice the smallest cascode margin of the gain runs at
the corner, and the level plot marks the clipped points (note "Model SNDR with its spread").

The modulator bench runs the same model beside the transistors: at its own corner, mode and input, with its own
block simulations (no noise, since the transistor run is noiseless, so no `.noise` runs), for the same 32 + 256
cycles, and prints `model_gap_pct`, the difference of the two weighted bitstream means, and
`model_gap_signed_pct`, the transistors' less the model's. The datasheet's table splits the signed gaps at +0.5
and -0.5 FS into an offset part (half their sum) and a gain part (half their difference). The transistor bitstream
itself is read where the decimator takes it: `bs` goes through the level shifter `ls_down` (a thick-oxide
inverter on vddd, then a core inverter) on the corner's vddd, `bs_core` drives the kit's `sg13g2_dfrbp_1` as the
decimator's input flip-flop, clocked in phase with `clk`, and each bit is read from `bs_core` at that clock's
rise; the run fails unless the flip-flop's Q holds every bit.

The planted fault `integ2_cs2_doubled` gives Cs2 four units a side in place of two, so c1 = 1. It is caught by
the project's row `integ2_c1`: the `integ2` deck runs two copies of the second integrator on the same bias and
clocks, with x1 held at +0.1 V and -0.1 V differential and the DAC alternating, and reads c1 from the difference
of their output ramps over eight cycles after the reset's release and four warm-up clocks, so that the DAC steps
and the offset drop out. In CI 50832dc it read c1 = 0.507 to 0.510 over the corners and
modes, and 1.011 to 1.021 with the fault, against 0.475 to 0.525. The fault used to be aimed at
`sndr_fast`, where it ran the model bench again at every corner after the rows and set the end of the CI (note
"CI time"); the model still reads the capacitors as drawn, and with the fault its SNDR at -3 dBFS fell to 48.9 dB
in fast mode at tt (CI bee085f).

### The drawn first integrator

`layout/integ1.tcl` draws `integ1` (OTA1, CMFB1, the ten loop switches, the four power-up reset switches and
the unit array of Cs1 and Ci1 in a ring of dummies) with the kit's Magic device generators, and `make layout`
writes its GDS and its extraction. The cell is 180.1 um by 257.6 um (46,399 um2, CI e72c00e). The input pair is
interdigitated, the folding sinks are common-centroid, both capacitors share the centre of the unit array, and the
two sides of each summing net are wired alike, which a unit test checks on the extracted netlist
(`tests/test_integ1_balance.py`). In CI e72c00e `signoff/integ1.toml` found zero DRC errors in the kit's KLayout
deck (antenna rules not run) and an LVS match, caught the planted layout fault (one Ci1 unit wired to the wrong
summing line) in LVS, and gave `settle_fast` on the extracted netlist as 42.1, 51.1, 52.9 and 33.7 ns at tt,
ss_cold, ss_hot and ff_cold. The picture is made by `make layout-png` from the built GDS.

![integ1 layout](doc/integ1_layout.png)

The crossings beyond the signed corners (slow and cold at high supply, fast and hot at low supply, and passives
against transistors) are tabled in `doc/crossings.rst`. Every row was met there. That table was made before the clock generator and
the comparator were made leaner, and `make crossings` has not been run on them yet.

The block benches that no locked row uses ran by hand (`signoff sim signoff/sdadc.toml BENCH --corner C`, the
same runs as `make blocks`): `tgate` on commit ebc2a59, whose cell has not changed since, and `comparator` and
`clkgen` on commit c9028f1, after both were made leaner (notes "A leaner clock generator" and "Leaner
comparator").

| Figure | Budget | tt | ss_cold | ss_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|
| Switch on-resistance, worst over 0 to 1.2 V and VCMO ± 0.9 V (`tgate`) | ≤ 2000 | 952 | 1289 | 1526 | 606 | Ohm |
| Comparator decision for 1 mV (`comparator`) | ≤ 10 at ss_cold | 0.78 | 0.87 | 1.24 | 0.55 | ns |
| Comparator kickback at its inputs (`comparator`) | | 10.3 | 9.1 | 6.2 | 15.6 | mV |
| Non-overlap gap, smallest (`clkgen`) | ≥ 2 at ff_cold | 3.65 | 3.90 | 5.87 | 2.25 | ns |
| Non-overlap gap, largest (`clkgen`) | ≤ 8 at ss_cold | 3.81 | 4.05 | 6.08 | 2.36 | ns |
| p1d after p1, smallest (`clkgen`) | | 0.87 | 1.00 | 1.32 | 0.61 | ns |

### The sinc3 decimator

`rtl/sinc3.sv` divides the bitstream by 128 in both modes. Three integrators add `bs` (taken as 0 and 1) at the
modulator clock, and every 128th clock three combs turn the last integrator into a 22-bit offset-binary word, so
that a run of ones reads 2^21 (+FS), a run of zeros 0 (-FS) and alternating bits 2^20 (zero). `valid` is high for
one clock with each new word. The first three words after reset come from combs that are still filling and are
not given. The integrators wrap modulo 2^22, which the combs undo because every word lies within 0 to 2^21.

| Port | Direction | Function |
|---|---|---|
| clk | in | modulator clock in the 1.2 V core domain, 5.12 or 1.28 MHz |
| rst_n | in | asynchronous reset, active low |
| bs | in | bitstream, 1 for +FS, taken at the rising edge of clk |
| data[21:0] | out | word, offset binary (0 is -FS, 2^20 is zero, 2^21 is +FS) |
| valid | out | high for one clock when a new word is on data, once every 128 clocks |

The `decimator` bench plays the bitstreams in `tests/cases/decimator/` (runs of ones, zeros and alternating bits,
and the model's bitstreams at +0.5 FS and of a -3 dBFS tone, written by `make_cases.py` beside them) into the RTL
in Icarus and compares every word, with the clock edge it came on, with the Python reference in
`python/sdadc/decimator.py`. A reset test asserts reset at the start and again in mid-run and counts the clock
cycles after reset with an unknown output bit. The planted fault `sinc3_narrow_integrator` makes the registers
one bit too narrow for the full-scale word, so a run of ones reads 0. The `flow` bench runs the kit's stock
OpenROAD flow from `$FLOW_HOME` on `sinc3` at 5.12 MHz (`flow/`), with the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) libraries as corners of one run and a 5% derate, and reads the worst setup or hold slack over
both corners and the routing, DRC and antenna violations from its reports.

## Ports of `sdm`

| Port | Level |
|---|---|
| vdd, vss | 3.0 to 3.6 V, ground |
| vref | 1.2 V, driven through 100 Ohm |
| vinp, vinn | 0 to 1.2 V each, common mode 0.6 V, full scale ±1.2 V differential |
| clk | VDD logic, 5.12 MHz (lp = 0) or 1.28 MHz (lp = 1), 50% duty |
| lp | VDD logic, 1 selects low power |
| bs | VDD logic bitstream, 1 for +FS, valid from 15 ns after p1 rises until the next p1 |

## Use

Two commands set everything up and run it. The first runs the main job, the whole modulator on transistors at the
typical corner in both modes and at both test inputs, and prints its results table. The second runs every test:
the unit tests of the measurement code, then the whole sign-off.

```
make modulator
make test
```

Both build what they need first: the netlists of the xschem cells (`make netlist`), the drawn `integ1` and its
extraction (`make layout`), and a Python venv with the packages in `requirements.txt`. `make modulator` prints
its table whenever its four runs completed and takes the exit status of `signoff sim`. `make bench BENCH=model
CORNER=ss_cold` runs the model bench at one corner (8 to 15 minutes), `make bench BENCH=settle1 CORNER=ss_hot`
any other bench, `make plots RUN="FOLDER ..."` redraws the datasheet's plots from the folders of a run, and
`python3 doc/characteristics.py` rewrites the datasheet's table from a sign-off run. `make blocks` runs the
switch, comparator and clock-generator benches at every corner, `make crossings` runs every block's shortest
bench at the crossings beyond the signed corners (about 20 minutes), and `make layout-png` redraws
`doc/integ1_layout.png` from the built layout.

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice, xschem, Magic,
netgen and KLayout, the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog for the decimator bench, and
OpenROAD-flow-scripts under `FLOW_HOME` for the flow bench. The venv's `pydsm`, against which the model's ideal
loop is tested, builds only where Debian's `libopenblas-dev` is installed; `.ci/run` installs it. `make test` runs `signoff run` on both
configurations in `signoff/`: `sdadc.toml` judges every locked limit of the modulator at every corner, and
`integ1.toml` gives the drawn first integrator DRC, LVS and its settling row on the extracted netlist. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists each row not met yet and each part not built yet, with its reason.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: `ota` (OTA1), `ota2` (OTA2 at half current), `cmfb`, `bias`, `tgate`, `comparator`, `clkgen` |
| `spice/` | hand-written levels above them: `integ1`, `integ2`, `sdm`, and the level shifter `ls_down` |
| `layout/` | the Magic script that draws `integ1`, and its capacitance-only extraction for simulation |
| `rtl/` | the sinc3 decimator in SystemVerilog |
| `flow/` | the decimator's configuration and constraints for the stock OpenROAD flow |
| `benches/` | ngspice decks, the modulator's and the model's command benches (with the model's block decks in `benches/model/`), and the decimator and flow benches |
| `python/sdadc/` | the measurement code (waveform reader, bitstream mean, power, settling, offset), the behavioural model of the loop, the netlist reader and block simulations that fill it, the SNDR routine and the reference decimator |
| `signoff/` | the two sign-off configurations (`sdadc`, `integ1`), their locked limits and the pending list |
| `crossings/` | the configuration of the crossings beyond the signed corners, run outside CI |
| `tests/` | unit tests, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the datasheet with its plots and their generators, the design review table, the crossings table, the layout picture and the notes on design failures |

## Benchmark

The `.ci/run` of commit 50832dc on a clean clone took 2643 s (44 minutes) on this 8-core machine on 2026-12-23,
on a slow day: a Newton iteration of the modulator deck cost 1.69 to 2.53 ms of CPU, 2.09 ms on average. Each of
the sixteen modulator runs took 325,581 to 373,896 Newton iterations, 1127 to 1294 a clock cycle and 240 to 272
accepted steps, over 281 transistors (243 in the loop, the level shifter's 4 and the decimator flip-flop's 34), so
316,600 to 363,500 device evaluations a clock; their ngspice runs took 552 to 908 s of CPU each and their own block
runs for `model_gap_pct` 55 to 108 s more. In the CI of c3b5f32, before the clock generator and the comparator
were made leaner, the same runs took 1773 to 1957 iterations a cycle over 317 transistors, 562,000 to 620,000
device evaluations a clock, and 838 to 971 s of CPU at 1.58 to 1.73 ms an iteration (55 minutes in all). Side by
side at tt the cut is to 0.55 and 0.57 of the committed deck's (note "CI time", section "A leaner clock generator
and comparator"). The stages, read from the times of the CI's run folders (minutes from the start of `.ci/run`;
one run holds one core):

| Stage | Runs | Start | End | Summed run time |
|---|---|---|---|---|
| Set-up, netlists, layout, pytest | | 0 | 1.8 | |
| AC benches (`ota1`, `ota2`, `cmfb1`, `cmfb2`) | 32 | 1.8 | 3.1 | 296 s |
| Model bench, four corners | 4 | 1.9 | 6.3 | 1,025 s |
| `settle1`, both configurations | 12 | 1.9 | 5.7 | 1,172 s |
| Modulator runs | 16 | 5.5 | 39.7 | 12,821 s |
| Offset samples | 16 | 28.2 | 36.7 | 1,672 s |
| `bias`, `integ2`, `refbuf`, decimator | 33 | 34.9 | 38.6 | 895 s |
| Flow, on every core | 1 | 35.9 | 39.6 | 222 s |
| Faults of `signoff/sdadc.toml` | 3 | 39.7 | 44.1 | 261 s |

At 1.5 ms a Newton iteration, scaling everything after the set-up by the runs' average of 2.09 ms, this run would
take about 32 minutes, within the 40 that the plan sets for this part and the 45 it sets with every later part in
place. Against the plan's budget by stage (section "CI time"), the modulator runs cost 12,821 s at 2.09 ms, about
9,200 s at 1.5 ms, against 9,000; the offset samples 1,672 s against 1,800; and the model bench 1,025 s against
600, since its integ1 step runs, with the tries that halted, take 98 to 124 s of each corner's 256. The leaner circuit halts more often on
a time step too small: 160 halts in fifteen of the sixteen runs, up to 24 in a run (ss_cold, low-power mode), each
cleared from the state saved up to eight cycles before it. One run, at ff_cold in low-power mode, stopped in its
power-up at 1.752 us, where no state is saved yet, and was repeated from the start at the next tolerance; the
`integ2` deck had stopped at the same point in the CI of c9028f1 (note "CI time"). The model's integ1 step run
halted in low-power mode at three corners, and each halted try now costs 12 to 30 s before the run is repeated at
a tighter tolerance.

One modulator run is 289 clock cycles after 1 us of power-up, on the extracted `integ1`. In the clean-clone CI
run of commit 7d747c0 the sixteen runs took 358 to 388 accepted time steps a cycle and 1984 to 2727 s of CPU
each (the bench's count over all its ngspice processes), eight at a time on the 8 cores. Model evaluation is most
of it: the loop holds about 244 PSP transistors, a step takes about 5 Newton iterations, and three quarters of
the steps fall within 15 ns of the two clock edges. The first eight runs (tt and ss_cold) took 1984 to 2101 s,
close to the 1697 to 2061 s of analysis time that ngspice gave for the same cases in the CI run of commit
6a97722. The second eight (ss_hot and ff_cold) took 2440 to 2727 s against 1449 to 1972 s there, with about the
same step counts and a matrix load time (the model evaluation) 37 to 67% longer in the cases compared, against
3% at tt, so the machine itself ran slower during that part of the run. Side by side on
this machine, 40-cycle runs cost the same on the extracted netlist and on the schematic (318 and 325 s), and
dropping the extraction's wiring capacitors, the sparse solver in place of KLU, and `itl4=4` changed the time by
less than 7% (note "CI time").

A run that halts on a time step too small now goes on from its last saved state (saved every 8 clock cycles)
with a breakpoint that shortens the step that failed, and is repeated from the start at reltol 8.5e-4, then
7e-4, then 5e-4 only when that does not clear the halt (note "Fast-mode stop at ff_cold"). None of the sixteen
runs of 7d747c0 halted; in that of 210a641 five did, eight times in all, and in that of bee085f six did, 16 times
in all, and every one completed (the transistor runs of 210a641 took 1645 to 1972 s of CPU each, those of bee085f
1630 to 2490 s). In the CI run of commit 8ad4c32, before this, five runs were repeated from the start,
and in that of commit 6a97722 one ff_cold run halted three times, late in the run, and took that CI past its
120-minute limit.

The `.ci/run` of commit 7d747c0 took 6777 s (113 minutes) on this 8-core machine, within the 120-minute limit of
CI and far over the 60-minute aim: about 9 minutes for the set-up, the netlists, the layout, `signoff/integ1.toml`
and the AC benches, 36 minutes for the first eight modulator runs, 47 for the second eight, and 20 for the 16
offset samples and the bias runs that follow them. The CI run of commit 8ad4c32 had taken 97 minutes, and the
landing CI of commit 166fc82 90 minutes, on the same bench before the saved states. The two waves of modulator
runs set the CI time, and a slower hour of the machine moves it by a quarter (note "CI time"). The `.ci/run` of
commit 7f7d40a took 6545 s (109 minutes), and that of commit 210a641, which adds the decimator and flow benches
(the flow takes about 8 minutes on one core at the end of the run), 5858 s (98 minutes). That of commit bee085f,
which adds the model bench, the modulator's own block simulations for `model_gap_pct` and the model fault, took
7721 s (129 minutes): the model benches ran beside the first wave, each modulator run took 3 to 10 minutes more,
the flow took 278 s on every core, and the model fault's 21 minutes came after the rows (note "CI time", section
"The model stage").
