import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sdadc.spectrum import (  # noqa: E402
    SpectrumError,
    inband_noise,
    mean_sndr_db,
    powers,
    reached_by,
    sndr_db,
    tone,
    worst,
)

LONG = 2 ** 20  # sixteen times the judged record, so the noise estimate scatters by about 0.1 dB


def db(ratio):
    return 10 * np.log10(ratio)


def test_tone_level():
    sine = tone(37, -3.0)
    assert sine.size == 65536
    assert np.max(np.abs(sine)) == pytest.approx(10 ** (-3 / 20), rel=1e-6)
    signal, _ = powers(sine)
    assert signal == pytest.approx(0.5 * 10 ** (-3 / 10), rel=1e-4)
    assert powers(tone(37, -9.0))[0] / signal == pytest.approx(10 ** (-6 / 10), rel=1e-4)


def test_sine_with_white_noise():
    rng = np.random.default_rng(2)
    sigma = 10 ** (-40 / 20)
    record = tone(37 * 16, -3.0, LONG) + sigma * rng.standard_normal(LONG)
    signal = 0.5 * 10 ** (-3 / 10)
    inband = sigma ** 2 / 128
    assert db(inband_noise(record, 37 * 16) / inband) == pytest.approx(0.0, abs=0.3)
    assert sndr_db(record, 37 * 16) == pytest.approx(db(signal / inband), abs=0.5)


def test_band_follows_the_oversampling_ratio():
    rng = np.random.default_rng(3)
    record = tone(37 * 16, -3.0, LONG) + 0.01 * rng.standard_normal(LONG)
    assert sndr_db(record, 37 * 16, osr=64) == pytest.approx(sndr_db(record, 37 * 16) - 3.0, abs=0.3)


@pytest.mark.parametrize("phase", [0.0, np.pi / 2])
def test_ideal_bitstream_from_pydsm(phase):
    from pydsm.delsig import simulateDSM

    abcd = np.array([[1.0, 0.0, 0.25, -0.25], [0.5, 1.0, 0.0, -0.25], [0.0, 1.0, 0.0, 0.0]])
    bits = simulateDSM(tone(37, -3.0, phase=phase), abcd)[0]
    # a rectangular window reads 57 dB on the cosine's bitstream
    assert sndr_db(bits) == pytest.approx(84.7, abs=1.0)
    # a tone's skirt in the noise bins reads it too low
    assert sndr_db(bits, 33) < 40


def test_ideal_loop_dips_near_a_third_of_the_band():
    """At -3 dBFS the ideal loop reads about 78.2 dB at bin 83 and 79.9 dB at bin 85 (R7)."""
    from pydsm.delsig import simulateDSM

    abcd = np.array([[1.0, 0.0, 0.25, -0.25], [0.5, 1.0, 0.0, -0.25], [0.0, 1.0, 0.0, 0.0]])
    values = {signal: sndr_db(simulateDSM(tone(signal, -3.0), abcd)[0], signal) for signal in (37, 83, 85)}
    assert values[83] == pytest.approx(78.2, abs=0.5)
    assert values[85] == pytest.approx(79.9, abs=0.5)
    assert values[37] - values[83] > 5


def test_rows_are_runs():
    rng = np.random.default_rng(4)
    records = tone(37, -3.0) + rng.standard_normal((3, 65536)) * np.array([[1e-3], [1e-4], [1e-5]])
    together = sndr_db(records)
    assert together.shape == (3,)
    for row in range(3):
        assert together[row] == pytest.approx(sndr_db(records[row]), abs=1e-9)
    assert together[1] - together[0] == pytest.approx(20.0, abs=1.0)



def test_wide_int8_runs_match_one_at_a_time():
    rng = np.random.default_rng(8)
    bits = np.where(tone(37, -3.0) + rng.standard_normal((300, 65536)) > 0, 1, -1).astype(np.int8)
    signal, noise = powers(bits)
    assert signal.shape == noise.shape == (300,)
    for row in (0, 255, 256, 299):
        alone = powers(bits[row].astype(float))
        assert (signal[row], noise[row]) == pytest.approx(alone, rel=1e-12)


def test_mean_sndr_of_seed_groups():
    rng = np.random.default_rng(6)
    sigma = np.repeat([1e-3, 1e-4], 32)[:, None]
    records = tone(37, -3.0) + sigma * rng.standard_normal((64, 65536))
    sndr, error = mean_sndr_db(records, 32)
    signal, noise = powers(records)
    assert sndr == pytest.approx(db(signal.reshape(2, 32).mean(axis=1) / noise.reshape(2, 32).mean(axis=1)))
    # white noise over the 248 noise bins of the band's 256
    expected = db(0.5 * 10 ** (-3 / 10) / (sigma[::32, 0] ** 2 / 128 * 248 / 256))
    assert sndr == pytest.approx(expected, abs=0.2)
    assert sndr[1] - sndr[0] == pytest.approx(20.0, abs=0.2)
    assert np.all((error > 0.03) & (error < 0.12))
    spread = np.std(sndr_db(records[:32]), ddof=1)
    assert error[0] == pytest.approx(spread / np.sqrt(32), rel=0.3)


@pytest.mark.parametrize("order", ["ascending", "descending", "shuffled"])
def test_reached_by_190_of_200(order):
    values = 60.0 + 0.1 * np.arange(200)
    if order == "descending":
        values = values[::-1]
    if order == "shuffled":
        values = np.random.default_rng(5).permutation(values)
    assert reached_by(values) == pytest.approx(61.0, abs=1e-9)
    assert np.count_nonzero(values >= reached_by(values)) == 190


@pytest.mark.parametrize("values", [[84.1, 79.3], [79.3, 84.1], (79.3, 84.1, 80.0)])
def test_worst_of_several(values):
    assert worst(values) == 79.3


def test_worst_of_modes():
    assert worst({"fast": 83.0, "lp": 81.5}) == 81.5
    assert worst({"lp": 81.5, "fast": 83.0}) == 81.5


@pytest.mark.parametrize("call", [
    lambda: sndr_db(np.r_[tone(37, -3.0)[:-1], np.nan]),
    lambda: sndr_db(tone(37, -3.0)[:65000]),
    lambda: sndr_db(np.zeros((2, 2, 65536))),
    lambda: sndr_db(tone(4, -3.0), 4),
    lambda: sndr_db(tone(254, -3.0), 254),
    lambda: sndr_db(np.zeros(65536)),
    lambda: tone(40000, -3.0),
    lambda: reached_by(np.arange(199.0)),
    lambda: reached_by(np.r_[np.arange(199.0), np.nan]),
    lambda: worst([]),
    lambda: worst([80.0, np.nan]),
    lambda: worst({"fast": 83.0, "lp": None}),
    lambda: mean_sndr_db(np.tile(tone(37, -3.0), (4, 1)), 1),
    lambda: mean_sndr_db(np.tile(tone(37, -3.0), (10, 1)), 4),
    lambda: mean_sndr_db(np.zeros((4, 65536)), 2),
    lambda: powers(np.array(["a"] * 65536)),
])
def test_garbled_input_fails(call):
    with pytest.raises(SpectrumError):
        call()
