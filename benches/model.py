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
from sdadc.blocks import (  # noqa: E402
    BlockError,
    Corner,
    Runner,
    circuit_for_mode,
    loop_capacitors,
    ota_swing,
)
from sdadc.model import ModelError, run, sample_noise, simulate_mismatch  # noqa: E402
from sdadc.spectrum import (  # noqa: E402
    OSR,
    POINTS,
    hann,
    inband_noise,
    mean_sndr_db,
    reached_by,
    tone,
    worst,
)

MODES = {0: "fast", 1: "lp"}
SEED = 20480
DRAWS = 200
SEEDS = 64  # noise draws behind each SNDR figure
MISMATCH_SEEDS = 16  # noise draws behind each mismatch draw's SNDR
# FS rms at the input, some 46 dB under the circuit's own noise at tt: enough to move the
# noiseless loop off one trajectory, too little to count in band
DITHER = 1e-6
LEVEL_DBFS = -3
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


def mode_records(lp):
    """Tone bin and level of each record of a mode's run, the figures' tones ahead of the sweep."""
    tones = [(bin_, LEVEL_DBFS) for bin_ in (TONE_BINS if lp == 0 else TONE_BINS[:1])]
    return tones + [(37, level) for level in SWEEP_DBFS if level != LEVEL_DBFS]


def run_mode(circuit, lp):
    """SNDR, its standard error and the share of clocks clipped for each record of a mode.

    Every record runs with the same SEEDS noise draws, all in one call. Returns those three
    keyed by (bin, level), and the first seed's bitstream at bin 37 and -3 dBFS.
    """
    records = mode_records(lp)
    inputs = np.array([tone(bin_, level) for bin_, level in records])
    bits, clipped = run(inputs, circuit, noise=True, seed=SEED, seeds=SEEDS, clips=True)
    results = {}
    for index, (bin_, level) in enumerate(records):
        rows = slice(index * SEEDS, (index + 1) * SEEDS)
        sndr, error = mean_sndr_db(bits[rows], SEEDS, bin_)
        results[bin_, level] = (float(sndr[0]), float(error[0]),
                                float(np.mean(clipped[rows])) / POINTS)
    return results, bits[0]


def mismatch_draws(circuit):
    """Seed-averaged SNDR of each capacitor draw and its standard error.

    Every draw runs with the same MISMATCH_SEEDS noise draws, so the draws differ by their
    capacitors and by the loop's trajectories, and not by the noise.
    """
    bits = simulate_mismatch(tone(37, LEVEL_DBFS), circuit, draws=DRAWS, seed=SEED, noise=True,
                             seeds=MISMATCH_SEEDS)
    return mean_sndr_db(bits, MISMATCH_SEEDS)


def save_plot_data(folder, circuits, first_bits, results, draws):
    """Spectra, level sweeps and mismatch draws for the datasheet plots."""
    bins = np.arange(POINTS // (2 * OSR))
    np.savez(folder / "spectrum.npz", bins=bins, points=POINTS, level_dbfs=LEVEL_DBFS,
             signal_bin=37, clock_fast=circuits[0].clock, clock_lp=circuits[1].clock,
             fast=inband_spectrum(first_bits[0]), lp=inband_spectrum(first_bits[1]))

    sweep = {}
    for lp, mode in MODES.items():
        points = [results[lp][37, level] for level in SWEEP_DBFS]
        sweep[mode] = np.array([point[0] for point in points])
        sweep[f"clipped_{mode}"] = np.array([point[2] for point in points])
    np.savez(folder / "sweep.npz", level_dbfs=np.array(SWEEP_DBFS, dtype=float), signal_bin=37,
             points=POINTS, seeds=SEEDS, **sweep)

    np.savez(folder / "mismatch.npz", seeds=MISMATCH_SEEDS,
             **{mode: np.asarray(values, dtype=float) for mode, values in draws.items()})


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
    lines.append("  (each output swing is twice the smallest vds - vdsat of the output cascodes "
                 "in the OTA gain run)")
    print("\n".join(lines), file=sys.stderr)


def log_spread(results, draws, errors, worse, quantization):
    print(f"model: each SNDR is taken from the mean in-band noise of {SEEDS} noise draws, with "
          f"the standard error of that mean; each mismatch draw's from {MISMATCH_SEEDS}",
          file=sys.stderr)
    for lp, mode in MODES.items():
        for (bin_, level), (sndr, error, clipped) in results[lp].items():
            note = f", clipped on {clipped * 100:.2g}% of the clocks" if clipped else ""
            print(f"model: {mode} bin {bin_} at {level:g} dBFS: {sndr:.2f} dB, standard error "
                  f"{error:.3f} dB{note}", file=sys.stderr)
    for mode, values in draws.items():
        print(f"model: {mode} mismatch draws: mean {np.mean(values):.3f} dB, standard deviation "
              f"{np.std(values, ddof=1):.3f} dB, 190 of 200 reach {reached_by(values):.3f} dB, "
              f"median standard error {np.median(errors[mode]):.3f} dB"
              f"{' (worse mode)' if mode == worse else ''}", file=sys.stderr)
    print(f"model: noiseless in-band noise {np.mean(quantization):.4g} FS^2, standard error "
          f"{np.std(quantization, ddof=1) / math.sqrt(quantization.size):.2g}, single runs from "
          f"{np.min(quantization):.3g} to {np.max(quantization):.3g}", file=sys.stderr)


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
        circuit, details[lp], notes = circuit_for_mode(runner, lp, fixed)
        circuits[lp] = replace(circuit, ota1_swing=ota_swing(runner, "ota1", lp),
                               ota2_swing=ota_swing(runner, "ota2", lp))
        for note in notes:
            print(f"model: {note}", file=sys.stderr)
        report(lp, circuits[lp], details[lp])
    blocks = time.process_time()

    # nominal loop, every record of a mode in one run
    results = {}
    first_bits = {}
    for lp, circuit in circuits.items():
        results[lp], first_bits[lp] = run_mode(circuit, lp)
    fast, slow = results[0], results[1]
    figures = {}
    for name, point in (("sndr_fast", fast[37, LEVEL_DBFS]), ("sndr_lp", slow[37, LEVEL_DBFS]),
                        ("sndr_fast_bin83", fast[83, LEVEL_DBFS]),
                        ("sndr_fast_bin85", fast[85, LEVEL_DBFS])):
        figures[f"{name}_db"], figures[f"{name}_se_db"] = point[:2]
    nominal = time.process_time()

    # mismatch, the worse mode's 190th of 200 seed-averaged draws
    draws = {}
    errors = {}
    for lp, circuit in circuits.items():
        draws[MODES[lp]], errors[MODES[lp]] = mismatch_draws(circuit)
    worse = min(draws, key=lambda mode: reached_by(draws[mode]))
    figures["mc_sndr_db"] = mismatch_sndr(draws)
    figures["mc_sndr_se_db"] = float(np.median(errors[worse]))
    mismatch = time.process_time()

    quantization = inband_noise(run(tone(37, LEVEL_DBFS), circuits[0], seed=SEED, seeds=SEEDS,
                                    dither=DITHER))
    ktc, ota = inband_powers(circuits[0])
    figures["inband_quantization_fs2"] = float(np.mean(quantization))
    figures["inband_ktc_fs2"] = ktc
    figures["inband_ota_fs2"] = ota
    figures["gamma_ota1"] = details[0]["noise1"]["gamma"]

    for name, value in figures.items():
        if not math.isfinite(value):
            raise BenchFailure(f"{name} is not finite")
        print(f"{name} = {value:.6g}")

    save_plot_data(folder, circuits, first_bits, results, draws)
    log_spread(results, draws, errors, worse, quantization)
    print(f"model: python {blocks - start:.1f} s cpu to the circuits, {nominal - blocks:.1f} s for "
          f"the nominal runs, {mismatch - nominal:.1f} s for the mismatch runs, "
          f"{time.process_time() - mismatch:.1f} s for the noiseless runs and the plot data",
          file=sys.stderr)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("model: noise is an estimate: OTA densities from .noise, sampled over 1/(4 tau), "
          "kT/C from the capacitors. The in-band powers are FS^2 at the modulator input in fast "
          "mode: kT/C and OTA1 (thermal and flicker) of integ1 alone, and quantization as the "
          f"mean in-band noise at bin 37 of {SEEDS} noiseless runs with a {DITHER:g} FS rms "
          "dither", file=sys.stderr)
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
