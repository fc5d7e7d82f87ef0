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
built yet. Each figure names the run that made it.

RESULTS_TABLE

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

Both build what they need first: the netlists of the xschem cells (`make netlist`) and a Python venv with the
packages in `requirements.txt`. `make bench BENCH=settle1 CORNER=ss_hot` runs one bench at one corner.

The project needs `signoff`, the sign-off command installed on this machine, as well as ngspice, xschem and the
IHP SG13G2 kit under `PDK_ROOT`. `signoff run signoff/sdadc.toml` judges every locked limit at every corner, and
only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`, which lists each row not met yet and each part not built yet, with its reason.

## Layout of the sources

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells: `ota`, `cmfb`, `bias`, `tgate`, `comparator`, `clkgen` |
| `spice/` | hand-written levels above them: `integ1`, `integ2`, `sdm` |
| `benches/` | ngspice decks and the modulator's command bench |
| `python/sdadc/` | the measurement code (waveform reader, bitstream mean, power, settling, offset) |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | unit tests, their inputs (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the design review table and the notes on design failures |

## Benchmark

BENCHMARK
