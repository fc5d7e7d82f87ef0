#!/usr/bin/env python3
"""Datasheet plots from the folders of a signoff sim or signoff run."""

import argparse
import sys
import zipfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from sdadc.measure import rising_edges, settle_ns  # noqa: E402
from sdadc.waveform import read_wrdata  # noqa: E402

MODES = ("fast", "lp")
LABELS = {"fast": "fast, 5.12 MHz", "lp": "low power, 1.28 MHz"}
COLORS = {"fast": "tab:blue", "lp": "tab:orange"}
SETTLE_LIMIT_NS = {"fast": 85, "lp": 340}
SETTLE_BAND_PCT = 0.05
SNDR_LIMIT_DB = 78
REACHED = 190
DPI = 100


class PlotError(Exception):
    pass


def find(folders, relative):
    """The one file at relative under the given run folders."""
    hits = [folder / relative for folder in folders if (folder / relative).is_file()]
    if not hits:
        raise PlotError(f"no {relative} under {', '.join(str(folder) for folder in folders)}")
    if len(hits) > 1:
        raise PlotError(f"{relative} is in more than one folder: {', '.join(map(str, hits))}")
    return hits[0]


def load(path, keys):
    try:
        data = np.load(path)
        missing = [key for key in keys if key not in data.files]
        if missing:
            raise PlotError(f"{path}: no array {', '.join(missing)}")
        values = {key: np.asarray(data[key], dtype=float) for key in keys}
    except (OSError, ValueError, zipfile.BadZipFile) as error:
        raise PlotError(f"{path}: unreadable ({error})") from None
    for key, value in values.items():
        if np.any(np.isnan(value)):
            raise PlotError(f"{path}: {key} holds NaN")
    return values


def finite(path, values, *keys):
    for key in keys:
        if values[key].size == 0 or not np.all(np.isfinite(values[key])):
            raise PlotError(f"{path}: {key} is empty or not finite")


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"{path} {path.stat().st_size // 1024} kB")


# Spectrum

def read_spectrum(path):
    data = load(path, ["bins", "points", "level_dbfs", "signal_bin", "clock_fast", "clock_lp",
                       *MODES])
    finite(path, data, "bins", "points", "clock_fast", "clock_lp")
    if any(data[mode].shape != data["bins"].shape for mode in MODES):
        raise PlotError(f"{path}: spectra and bins differ in length")
    return data


def spectrum_plot(data, out):
    bins = data["bins"]
    figure, axes = plt.subplots(2, 1, figsize=(6.4, 5.6))
    for axis, mode in zip(axes, MODES):
        kilohertz = bins[1:] * data[f"clock_{mode}"] / data["points"] / 1e3
        axis.semilogx(kilohertz, np.maximum(data[mode][1:], -200), color=COLORS[mode],
                      linewidth=0.7)
        axis.set_xlim(kilohertz[0], kilohertz[-1])
        axis.set_ylim(-160, 5)
        axis.set_title(f"{LABELS[mode]}, {data['level_dbfs']:.0f} dBFS tone at bin "
                       f"{data['signal_bin']:.0f}", fontsize=9)
        axis.set_ylabel("dBFS (Hann)")
        axis.grid(True, which="both", linewidth=0.3)
    axes[-1].set_xlabel("Frequency (kHz)")
    save(figure, out / "model_spectrum.png")


# SNDR against level

def read_sweep(path):
    data = load(path, ["level_dbfs", *MODES])
    finite(path, data, "level_dbfs", *MODES)
    if any(data[mode].shape != data["level_dbfs"].shape for mode in MODES):
        raise PlotError(f"{path}: levels and SNDR values differ in length")
    # runs from before the model's state limits carry no clipped shares
    clipped = [f"clipped_{mode}" for mode in MODES]
    with np.load(path) as stored:
        marked = all(key in stored.files for key in clipped)
    if marked:
        data.update(load(path, clipped))
        finite(path, data, *clipped)
        if any(data[key].shape != data["level_dbfs"].shape for key in clipped):
            raise PlotError(f"{path}: levels and clipped shares differ in length")
    return data


def sweep_plot(data, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    label = "x1 or x2 clipped"
    for mode in MODES:
        axis.plot(data["level_dbfs"], data[mode], "o-", color=COLORS[mode], markersize=4,
                  label=LABELS[mode])
        held = data.get(f"clipped_{mode}", np.zeros(0)) > 0
        if np.any(held):
            axis.plot(data["level_dbfs"][held], data[mode][held], linestyle="none", marker="s",
                      markersize=9, markerfacecolor="none", markeredgecolor="black", label=label)
            label = None
    axis.axhline(SNDR_LIMIT_DB, color="grey", linestyle="--", linewidth=0.8)
    axis.annotate(f"{SNDR_LIMIT_DB} dB at -3 dBFS", (-80, SNDR_LIMIT_DB + 1.5), fontsize=8,
                  color="grey")
    axis.set_xlabel("Input level (dBFS)")
    axis.set_ylabel("SNDR (dB)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="lower right")
    save(figure, out / "model_sndr_level.png")


# Mismatch

def read_mismatch(path):
    data = load(path, MODES)
    finite(path, data, *MODES)
    if any(data[mode].size < REACHED for mode in MODES):
        raise PlotError(f"{path}: fewer than {REACHED} draws")
    return data


def mismatch_plot(data, out):
    figure, axis = plt.subplots(figsize=(6.4, 4.2))
    values = np.concatenate([data[mode] for mode in MODES])
    edges = np.linspace(np.floor(values.min() * 4) / 4, np.ceil(values.max() * 4) / 4 + 0.25, 30)
    for mode in MODES:
        reached = np.sort(data[mode])[data[mode].size - REACHED]
        axis.hist(data[mode], bins=edges, alpha=0.6, color=COLORS[mode],
                  label=f"{LABELS[mode]}, {REACHED} of {data[mode].size} reach {reached:.2f} dB")
    axis.set_xlabel("SNDR at -3 dBFS, bin 37 (dB)")
    axis.set_ylabel("Circuits")
    axis.set_ylim(0, axis.get_ylim()[1] * 1.3)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    save(figure, out / "model_mismatch.png")


# Settling of the extracted integ1

def settling(path):
    wave = read_wrdata(path, ["vout", "p2"])
    time, vout, p2 = wave["time"], wave["vout"], wave["p2"]
    vdd = float(p2.max())
    rises = rising_edges(time, p2, vdd / 2)
    if not rises.size:
        raise PlotError(f"{path}: p2 never rises")
    # the step is the last p2, which the deck holds closed; the ones before it are the warm-up
    step = rises[-1]
    settled = settle_ns(time, vout, p2, vdd, start=float(np.nextafter(step, -np.inf)))

    tail = time >= time[-1] - 0.05 * (time[-1] - step)
    final = float(np.mean(vout[tail]))
    start = float(np.interp(step, time, vout))
    since = (time - step) * 1e9
    error = np.abs(vout - final) / abs(final - start) * 100
    return since, vout, error, settled


def settle_plot(curves, out):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6), sharex=True)
    for mode in MODES:
        since, vout, error, settled = curves[mode]
        shown = (since >= -20) & (since <= 500)
        label = f"{LABELS[mode]}, {settled:.1f} ns to {SETTLE_BAND_PCT}%"
        upper.plot(since[shown], vout[shown], color=COLORS[mode], linewidth=0.9, label=label)
        lower.semilogy(since[shown], np.maximum(error[shown], 1e-4), color=COLORS[mode],
                       linewidth=0.9)
        lower.axvline(SETTLE_LIMIT_NS[mode], color=COLORS[mode], linestyle=":", linewidth=0.9)
        lower.annotate(f"{SETTLE_LIMIT_NS[mode]} ns", (SETTLE_LIMIT_NS[mode] + 5, 30), fontsize=8,
                       color=COLORS[mode])
    lower.axhline(SETTLE_BAND_PCT, color="grey", linestyle="--", linewidth=0.8)
    lower.annotate(f"{SETTLE_BAND_PCT}%", (420, SETTLE_BAND_PCT * 1.3), fontsize=8, color="grey")
    upper.set_ylabel("x1 differential (V)")
    upper.legend(fontsize=8, loc="lower right")
    lower.set_ylabel("Error (% of step)")
    lower.set_ylim(1e-3, 200)
    lower.set_xlabel("Time from p2 rise (ns)")
    for axis in (upper, lower):
        axis.grid(True, which="both", linewidth=0.3)
    save(figure, out / "integ1_settling.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", type=Path,
                        help="output folders of signoff sim (--out) or signoff run")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    args = parser.parse_args(argv)

    try:
        folders = [folder.resolve() for folder in args.runs]
        for folder in folders:
            if not folder.is_dir():
                raise PlotError(f"no folder {folder}")
        model = Path("spec/model") / args.corner
        paths = {name: find(folders, model / f"{name}.npz")
                 for name in ("spectrum", "sweep", "mismatch")}
        settle = {mode: find(folders, Path("spec/settle1") / f"{args.corner}_lp_{lp}" / "settle.txt")
                  for lp, mode in enumerate(MODES)}

        # read everything before drawing, so that a bad input leaves no plot behind
        spectrum = read_spectrum(paths["spectrum"])
        sweep = read_sweep(paths["sweep"])
        mismatch = read_mismatch(paths["mismatch"])
        curves = {mode: settling(path) for mode, path in settle.items()}

        args.out.mkdir(parents=True, exist_ok=True)
        spectrum_plot(spectrum, args.out)
        sweep_plot(sweep, args.out)
        mismatch_plot(mismatch, args.out)
        settle_plot(curves, args.out)
    except (PlotError, ValueError, OSError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
