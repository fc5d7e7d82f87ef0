#!/usr/bin/env python3
import math
import resource
import sys
import time
from dataclasses import asdict, replace
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sdadc.bench import number, setting  # noqa: E402
from sdadc.blocks import BlockError, Corner, Runner, circuit_for_mode, loop_capacitors  # noqa: E402
from sdadc.model import ModelError, run, sample_noise, simulate_mismatch  # noqa: E402
from sdadc.spectrum import (  # noqa: E402
    OSR,
    POINTS,
    hann,
    inband_noise,
    reached_by,
    sndr_db,
    tone,
    worst,
)

MODES = {0: "fast", 1: "lp"}
SEED = 20480
DRAWS = 200
TONE_BINS = (37, 83, 85)
SWEEP_DBFS = (-80, -60, -40, -20, -10, -6, -3, -1, 0)


class BenchFailure(Exception):
    pass


def mismatch_sndr(draws_by_mode):
    """SNDR that 190 of 200 draws reach, in the worse mode."""
    return worst({mode: reached_by(values) for mode, values in draws_by_mode.items()})


def by_side(values):
    return "/".join(f"{values[side] * 1e15:.2f}" for side in ("p", "n"))


def inband_spectrum(bits):
    """Hann-windowed spectrum of the band in dBFS, a full-scale sine reading 0 dBFS in its peak bin."""
    points = bits.size
    window = hann(points)
    spectrum = np.fft.rfft(bits * window)[:points // (2 * OSR)]
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(spectrum) / (window.sum() / 2))


def level_sweep(circuit, levels, known):
    """SNDR at bin 37 for each input level, noise on, reusing the runs already made.

    The levels not yet run go through the loop together, one circuit a level, so their noise
    draws differ from those of a run of one level alone.
    """
    missing = [level for level in levels if level not in known]
    values = dict(known)
    if missing:
        records = np.array([tone(37, level) for level in missing])
        bits = run(records, circuit, noise=True, seed=SEED)
        values.update(zip(missing, sndr_db(bits)))
    return np.array([values[level] for level in levels], dtype=float)


def save_plot_data(folder, circuits, bits, draws):
    """Spectra, level sweeps and mismatch draws for the datasheet plots."""
    bins = np.arange(POINTS // (2 * OSR))
    np.savez(folder / "spectrum.npz", bins=bins, points=POINTS, level_dbfs=-3.0, signal_bin=37,
             clock_fast=circuits[0].clock, clock_lp=circuits[1].clock,
             fast=inband_spectrum(bits[0]), lp=inband_spectrum(bits[1]))

    known = {lp: {-3: float(sndr_db(bits[lp]))} for lp in MODES}
    levels = np.array(SWEEP_DBFS, dtype=float)
    np.savez(folder / "sweep.npz", level_dbfs=levels, signal_bin=37, points=POINTS,
             **{MODES[lp]: level_sweep(circuits[lp], SWEEP_DBFS, known[lp]) for lp in MODES})

    np.savez(folder / "mismatch.npz", **{mode: np.asarray(values, dtype=float)
                                         for mode, values in draws.items()})


def inband_powers(circuit):
    """In-band powers in FS^2 at the modulator input, from the sampled variances."""
    quiet = replace(circuit, ota1_thermal=0.0, ota2_thermal=0.0)
    ktc = sample_noise(quiet)[0]
    ota_thermal = sample_noise(circuit)[0] - ktc
    band_low = 3 * circuit.clock / POINTS
    band_high = circuit.clock / (2 * OSR)
    flicker = circuit.ota1_flicker * math.log(band_high / band_low) / circuit.vref ** 2
    return float(np.mean(ktc)) / OSR, float(np.mean(ota_thermal)) / OSR + flicker


def report(lp, circuit, details):
    name = MODES[lp]
    # "name: value", so that the parameters are not taken for the bench's figures
    lines = [f"model: {name} mode parameters (lp={lp}):"]
    for key, value in asdict(circuit).items():
        lines.append(f"  {key}: {value:.6g}")
    step = details["step"]
    lines.append(f"  (integ1 transient: a1 {step['a1']:.5f}, x1 step {step['step1']:.4g} V, "
                 f"x2 step {step['step2']:.4g} V, {step['steps']} accepted steps)")
    lines.append(f"  (gamma of the input pair from .noise: OTA1 {details['noise1']['gamma']:.3f}, "
                 f"OTA2 {details['noise2']['gamma']:.3f}; from the operating point's sid: "
                 f"{details['noise1']['gamma_op']:.3f}, {details['noise2']['gamma_op']:.3f})")
    lines.append(f"  (comparator staircase step {details['decision']['step'] * 1e6:.0f} uV)")
    print("\n".join(lines), file=sys.stderr)


def run_bench():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    for path in (header, netlist):
        if not path.is_file():
            raise BenchFailure(f"no file {path}")
    corner = Corner(setting("SIGNOFF_CORNER"), header, netlist, number("SIGNOFF_VDD"),
                    number("SIGNOFF_VREF"), number("SIGNOFF_TEMP"))
    runner = Runner(folder, corner)
    start = time.process_time()

    first, second, fixed = loop_capacitors(netlist)
    print(f"model: capacitors in fF, p/n side: integ1 Cs1 {by_side(first.cs1)}, Ci1 "
          f"{by_side(first.ci1)}, Cp1 {by_side(first.cp1)}, {first.dummies} dummies; integ2 Cs2 "
          f"{by_side(second.cs2)}, Ci2 {by_side(second.ci2)}, Ca2 {by_side(second.ca2)}, Cp2 "
          f"{by_side(second.cp2)}; units a side {first.units | second.units}", file=sys.stderr)
    fixed.update(temp=corner.temp, vref=corner.vref)

    circuits = {}
    details = {}
    for lp in MODES:
        circuits[lp], details[lp], notes = circuit_for_mode(runner, lp, fixed)
        for note in notes:
            print(f"model: {note}", file=sys.stderr)
        report(lp, circuits[lp], details[lp])

    # loop runs
    sine = {bin_: tone(bin_) for bin_ in TONE_BINS}
    fast, slow = circuits[0], circuits[1]
    bits = {0: run(sine[37], fast, noise=True, seed=SEED)[0],
            1: run(sine[37], slow, noise=True, seed=SEED)[0]}
    figures = {
        "sndr_fast_db": sndr_db(bits[0]),
        "sndr_lp_db": sndr_db(bits[1]),
        "sndr_fast_bin83_db": sndr_db(run(sine[83], fast, noise=True, seed=SEED)[0], 83),
        "sndr_fast_bin85_db": sndr_db(run(sine[85], fast, noise=True, seed=SEED)[0], 85),
    }
    draws = {MODES[lp]: sndr_db(simulate_mismatch(sine[37], circuit, draws=DRAWS, seed=SEED,
                                                  noise=True))
             for lp, circuit in circuits.items()}
    figures["mc_sndr_db"] = mismatch_sndr(draws)

    quantization = float(inband_noise(run(sine[37], fast)[0]))
    ktc, ota = inband_powers(fast)
    figures["inband_quantization_fs2"] = quantization
    figures["inband_ktc_fs2"] = ktc
    figures["inband_ota_fs2"] = ota
    figures["gamma_ota1"] = details[0]["noise1"]["gamma"]

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchFailure(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    plotting = time.process_time()
    save_plot_data(folder, circuits, bits, draws)
    print(f"model: plot data in spectrum.npz, sweep.npz and mismatch.npz, "
          f"{time.process_time() - plotting:.1f} s cpu", file=sys.stderr)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("model: noise is an estimate: OTA densities from .noise, sampled over 1/(4 tau), "
          "kT/C from the capacitors. The in-band powers are FS^2 at the modulator input in fast "
          "mode: kT/C and OTA1 (thermal and flicker) of integ1 alone, and quantization as the "
          "noiseless in-band noise at bin 37", file=sys.stderr)
    for name, seconds in runner.cpu.items():
        print(f"model: {name} {seconds:.1f} s cpu", file=sys.stderr)
    print(f"model: ngspice {children.ru_utime + children.ru_stime:.1f} s cpu in all, "
          f"python {time.process_time() - start:.1f} s cpu", file=sys.stderr)


def main():
    try:
        run_bench()
    except (BenchFailure, BlockError, ModelError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
