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
 clk -> [CLKGEN: p1 p1d p2 p2d, DAC gates]     lp -> [BIAS: constant-gm, 4:1 switch, VCMO, VCMI]
```

The loop is a cascade of delaying integrators with distributed feedback and the double-zero noise transfer
function (1 - z^-1)^2. Its coefficients b1 = a1 = 0.25, c1 = 0.5 and a2 = 0.25 are ratios of unit capacitors
(Cu = cap_cmim 10 um x 10 um, one instance a unit): Cs1 = 4, Ci1 = 16, Cs2 = 2, Ci2 = 4 and Ca2 = 1 per side.
The DAC shares Cs1 with the input, so b1 and a1 match by construction.

## Results

Every figure below comes from the transistor schematics (xschem leaf cells, SPICE above them) with the kit's
`cparasitic` wire loads, simulated in ngspice. Nothing is drawn or extracted yet, and the Python model is not
built yet, so no figure comes from an extraction or the model. The figures come from the `.ci/run` of commit
ebc2a59 on a clean clone here on 2026-12-20, which ran `signoff run signoff/sdadc.toml` whole and ended in
SIGNOFF OPEN. Each column is the worst value at that corner over both modes and, where they apply, both inputs,
both supply ramps or the 16 mismatch samples.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|
| OTA1 DC gain (`ota1_gain`) | ≥ 60 | 72.5 | 72.2 | 72.0 | 72.9 | dB |
| OTA2 DC gain (`ota2_gain`) | ≥ 60 | 72.5 | 72.2 | 72.0 | 72.9 | dB |
| OTA1 phase margin, lower of p1 and p2 (`ota1_pm`) | ≥ 60 | 82.5 | 83.3 | 86.5 | 79.3 | deg |
| OTA2 phase margin, lower of p1 and p2 (`ota2_pm`) | ≥ 60 | 69.5 | 69.5 | 70.2 | 68.4 | deg |
| CMFB1 phase margin in hold (`cmfb1_pm`) | ≥ 45 | 86.8 | 86.8 | 89.0 | 85.5 | deg |
| CMFB2 phase margin in hold (`cmfb2_pm`) | ≥ 45 | 71.0 | 70.9 | 70.7 | 71.6 | deg |
| Settling to 0.05%, fast (`settle_fast`) | ≤ 85 | 35.9 | 44.6 | 47.0 | 27.9 | ns |
| Settling to 0.05%, low power (`settle_lp`) | ≤ 340 | 102 | 136 | 121 | 84 | ns |
| Bitstream mean error at ±0.5 FS (`dc_mean_tt`, `dc_mean`) | ≤ 1 at tt, ≤ 2 | 0.024 | 0.024 | 0.048 | 0.024 at lp = 1, none at lp = 0 | % FS |
| Input offset, worst of 16 mismatch samples (`offset`) | ≤ 1 | 0.28 | | | | % FS |
| Offset plus worst tt mean error (goal `dc_total_tt_pct`) | ≤ 1 | 0.30 | | | | % FS |
| Power, fast (`power_fast`) | ≤ 2.4 | 1.67 | | | | mW |
| Power, low power (`power_lp`) | ≤ 0.7 | 0.443 | | | | mW |
| Start-up after vdd at 90%, 10 us and 1 ms ramps (`startup`) | ≤ 20 | 0 | 0 | 0 | 0 | us |

At ff_cold in fast mode both modulator runs stop in ngspice with a time step too small at the bias core's gate
node, so `dc_mean` has no figure there and stands in `signoff/pending`. The same runs in low-power mode pass.
The SNDR rows, the model's agreement with the transistors and the decimator rows wait for the model and the
sinc3 decimator, and are also pending.

The input pair of OTA1 has gm = 416 uS and Cgs = 221 fF per device at ss_hot in fast mode (166 uS and 157 fF in
low-power mode), against the settling floor of 250 uS at the full tail. Every AC bench held its output common
mode within 1 mV of VCMO and its OTA input common mode within 1.3 mV of VCMI.

The block benches that no locked row uses ran by hand (`signoff sim signoff/sdadc.toml BENCH --corner C`, the
same runs as `make blocks`) on the same cells:

| Figure | Budget | tt | ss_cold | ss_hot | ff_cold | Unit |
|---|---|---|---|---|---|---|
| Switch on-resistance, worst over 0 to 1.2 V and VCMO ± 0.9 V (`tgate`) | ≤ 2000 | 952 | 1289 | 1526 | 606 | Ohm |
| Comparator decision for 1 mV (`comparator`) | ≤ 10 at ss_cold | 0.88 | 0.95 | 1.35 | 0.61 | ns |
| Non-overlap gap, smallest (`clkgen`) | ≥ 2 at ff_cold | 3.56 | 3.42 | 5.37 | 2.40 | ns |
| Non-overlap gap, largest (`clkgen`) | ≤ 8 at ss_cold | 3.59 | 3.42 | 5.40 | 2.43 | ns |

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
its table whenever its four runs completed and fails only when a run did not, because its `model_agreement` row
waits for the model. `make bench BENCH=settle1 CORNER=ss_hot` runs one bench at one corner, `make blocks` runs the
switch, comparator and clock-generator benches at every corner, `make crossings` runs every block's shortest
bench at the crossings beyond the signed corners (about 20 minutes), and `make layout-png` redraws
`doc/integ1_layout.png` from the built layout.

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice, xschem, Magic,
netgen and KLayout, and the IHP SG13G2 kit under `PDK_ROOT`. `make test` runs `signoff run` on both
configurations in `signoff/`: `sdadc.toml` judges every locked limit of the modulator at every corner, and
`integ1.toml` gives the drawn first integrator DRC, LVS and its settling row on the extracted netlist. Only a
last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists each row not met yet and each part not built yet, with its reason.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: `ota` (OTA1), `ota2` (OTA2 at half current), `cmfb`, `bias`, `tgate`, `comparator`, `clkgen` |
| `spice/` | hand-written levels above them: `integ1`, `integ2`, `sdm` |
| `layout/` | the Magic script that draws `integ1`, and its capacitance-only extraction for simulation |
| `benches/` | ngspice decks and the modulator's command bench |
| `python/sdadc/` | the measurement code (waveform reader, bitstream mean, power, settling, offset) |
| `signoff/` | the two sign-off configurations (`sdadc`, `integ1`), their locked limits and the pending list |
| `crossings/` | the configuration of the crossings beyond the signed corners, run outside CI |
| `tests/` | unit tests, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the design review table, the crossings table, the layout picture and the notes on design failures |

## Benchmark

One modulator run (289 clock cycles, 1 us of power-up first) at tt in fast mode took 383 accepted time steps
a cycle and 943 s of CPU time, in the same `.ci/run` (eight runs shared the 8 cores). Low-power runs take about
as many steps, because the time step is capped at a hundredth of the clock period (389 a cycle, 980 s).
Across all corners a run took 940 to 1240 s.

The whole `.ci/run` on a clean clone took 48 minutes of wall time and 370 minutes of CPU time on this 8-core
machine, over the 30-minute aim and within the 120-minute limit. The 16 modulator runs are most of it.
