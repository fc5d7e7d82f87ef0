"""SNDR of a bitstream with a coherent test tone."""

import numpy as np

POINTS = 65536
OSR = 128
SIGNAL_BIN = 37
LEVEL_DBFS = -3.0
SIGNAL_HALF_WIDTH = 2  # bins each side of the tone
LOW_BINS = 3  # bins 0 to 2 are left out
DRAWS = 200
REACHED = 190
BATCH = 256  # runs transformed at once


class SpectrumError(ValueError):
    pass


def tone(signal_bin=SIGNAL_BIN, level_dbfs=LEVEL_DBFS, points=POINTS, phase=0.0):
    """Sine of level_dbfs (0 dBFS is a peak of 1) on a bin of a record of points."""
    if not 0 < signal_bin < points // 2:
        raise SpectrumError(f"bin {signal_bin} is not inside a record of {points} points")
    n = np.arange(points)
    return 10 ** (level_dbfs / 20) * np.sin(2 * np.pi * signal_bin * n / points + phase)


def band_bins(points, signal_bin, osr):
    """Signal bins and noise bins of a record."""
    if points % (2 * osr):
        raise SpectrumError(f"{points} points do not split into bands of OSR {osr}")
    band = points // (2 * osr)
    signal = np.arange(signal_bin - SIGNAL_HALF_WIDTH, signal_bin + SIGNAL_HALF_WIDTH + 1)
    if signal[0] < LOW_BINS or signal[-1] >= band:
        raise SpectrumError(f"tone bin {signal_bin} is not inside bins {LOW_BINS} to {band - 1}")
    noise = np.setdiff1d(np.arange(LOW_BINS, band), signal)
    return signal, noise


def hann(points):
    """Periodic Hann window of a record of points."""
    return 0.5 - 0.5 * np.cos(2 * np.pi * np.arange(points) / points)


def _records(bits):
    """Runs as numbers, one a row, without copying the int8 bitstreams of wide runs to float."""
    bits = np.asarray(bits)
    if bits.dtype.kind not in "biuf":
        try:
            bits = bits.astype(float)
        except (TypeError, ValueError) as error:
            raise SpectrumError(f"record is not numbers: {error}") from None
    if bits.ndim not in (1, 2) or bits.shape[-1] < 2:
        raise SpectrumError(f"record of shape {bits.shape} is too short or not one row a run")
    if bits.dtype.kind == "f" and not np.all(np.isfinite(bits)):
        raise SpectrumError("record is not finite")
    return bits


def powers(bits, signal_bin=SIGNAL_BIN, osr=OSR):
    """Signal power and in-band noise power in FS^2, one pair for each row of bits.

    A Hann window is used. The tone's bins +-2 are the signal, and the other bins
    of the band (the first points/(2 OSR) bins) above bin 2 are the noise.
    """
    bits = _records(bits)
    if bits.shape[-1] < 2 * osr:
        raise SpectrumError(f"record of shape {bits.shape} is too short or not one row a run")
    points = bits.shape[-1]
    signal, noise = band_bins(points, signal_bin, osr)

    window = hann(points)
    scale = 2 / (points * np.sum(window ** 2))
    rows = bits.reshape(-1, points)
    signal_power = np.empty(len(rows))
    noise_power = np.empty(len(rows))
    for first in range(0, len(rows), BATCH):
        block = rows[first:first + BATCH]
        band = np.fft.rfft(block * window, axis=-1)[:, :noise[-1] + 1]
        power = scale * np.abs(band) ** 2
        signal_power[first:first + BATCH] = power[:, signal].sum(axis=-1)
        noise_power[first:first + BATCH] = power[:, noise].sum(axis=-1)
    if bits.ndim == 1:
        return signal_power[0], noise_power[0]
    return signal_power, noise_power


def inband_noise(bits, signal_bin=SIGNAL_BIN, osr=OSR):
    """In-band noise power in FS^2 (the noise of sndr_db)."""
    return powers(bits, signal_bin, osr)[1]


def sndr_db(bits, signal_bin=SIGNAL_BIN, osr=OSR):
    signal, noise = powers(bits, signal_bin, osr)
    if np.any(noise <= 0):
        raise SpectrumError("no in-band noise")
    return 10 * np.log10(signal / noise)


def mean_sndr_db(bits, seeds, signal_bin=SIGNAL_BIN, osr=OSR):
    """SNDR of each group of seeds consecutive runs, and its standard error in dB.

    The SNDR is taken from the group's mean signal and mean in-band noise, so the
    loop's chaotic scatter from one noise draw to the next averages out. The error
    is that of the mean noise, since the signal hardly moves between seeds.
    """
    if isinstance(seeds, bool) or not isinstance(seeds, (int, np.integer)) or seeds < 2:
        raise SpectrumError(f"{seeds!r} seeds, two or more needed for an error")
    signal, noise = powers(bits, signal_bin, osr)
    if np.ndim(noise) != 1 or noise.size % seeds:
        raise SpectrumError(f"{np.size(noise)} runs do not split into groups of {seeds} seeds")
    signal = signal.reshape(-1, seeds).mean(axis=1)
    noise = noise.reshape(-1, seeds)
    mean = noise.mean(axis=1)
    if np.any(mean <= 0):
        raise SpectrumError("no in-band noise")
    error = 10 / np.log(10) * noise.std(axis=1, ddof=1) / np.sqrt(seeds) / mean
    return 10 * np.log10(signal / mean), error


def _finite(values):
    try:
        values = np.asarray(values, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise SpectrumError(f"values are not numbers: {error}") from None
    if values.size == 0:
        raise SpectrumError("no values")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("a value is not finite")
    return values


def reached_by(values, count=REACHED, draws=DRAWS):
    """Highest SNDR that count of the draws reach or exceed."""
    values = _finite(values)
    if values.size != draws:
        raise SpectrumError(f"{values.size} draws, {draws} expected")
    return float(np.sort(values)[draws - count])


def worst(values):
    """Lowest SNDR of several corners or modes, given as a mapping or a sequence."""
    if isinstance(values, dict):
        values = list(values.values())
    return float(np.min(_finite(values)))
