import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "python"))

from sdadc import (  # noqa: E402
    CHARGE_GAIN,
    MeasureError,
    WaveformError,
    bitstream,
    charge_gain_after_release,
    input_offset_v,
    mean_error_pct,
    mean_power_mw,
    measured_window,
    offset_after_release_v,
    offset_pct,
    read_wrdata,
    reference_settle_us,
    release_time,
    rising_edges,
    settle_after_release_ns,
    settle_ns,
    warm_end,
    weighted_mean,
)

VDD = 3.3
PERIOD = 1 / 5.12e6
EDGE = 1e-9


def pulses(starts, width, high=VDD):
    """Trapezoid pulses with 1 ns edges, as vertex lists."""
    time, value = [0.0], [0.0]
    for start in starts:
        time += [start, start + EDGE, start + width, start + width + EDGE]
        value += [0.0, high, high, 0.0]
    return np.array(time), np.array(value)


def resample(vertices, grid):
    return np.interp(grid, *vertices)


# Waveform reader

def test_reader_columns():
    wave = read_wrdata(CASES / "wrdata_good.txt", ["v(clk)", "i(vvdd)", "bs"])
    assert list(wave) == ["time", "v(clk)", "i(vvdd)", "bs"]
    np.testing.assert_array_equal(wave["time"], [0.0, 1e-9, 2e-9])
    np.testing.assert_array_equal(wave["v(clk)"], [0.0, 1.65, 3.3])
    np.testing.assert_array_equal(wave["i(vvdd)"], [-1e-3, -1.1e-3, -1.2e-3])
    np.testing.assert_array_equal(wave["bs"], [3.3, 3.3, 0.0])


@pytest.mark.parametrize("case, message", [
    ("wrdata_missing.txt", "no such file"),
    ("wrdata_empty.txt", "empty file"),
    ("wrdata_header_only.txt", "no data rows"),
    ("wrdata_no_header.txt", "no header"),
    ("wrdata_short.txt", "4 fields, 5 expected"),
    ("wrdata_ragged.txt", "6 fields, 5 expected"),
    ("wrdata_text.txt", "not a number"),
    ("wrdata_nan.txt", "not a finite number"),
    ("wrdata_backwards.txt", "time goes backwards"),
])
def test_reader_rejects(case, message):
    with pytest.raises(WaveformError, match=message):
        read_wrdata(CASES / case, ["v(clk)"])


def test_reader_missing_column():
    with pytest.raises(WaveformError, match="no column p2"):
        read_wrdata(CASES / "wrdata_good.txt", ["p2"])


# Bitstream and weighted mean

def clocked_bits(pattern, delay):
    """clk and bs where bs takes pattern[j] at the crossing of clock rise j plus delay."""
    starts = 20e-9 + PERIOD * np.arange(len(pattern))
    grid = np.arange(0, starts[-1] + PERIOD, 0.1e-9)
    clk = resample(pulses(starts, PERIOD / 2 - EDGE), grid)
    levels = np.where(np.asarray(pattern) > 0, VDD, 0.0)
    index = np.searchsorted(starts + EDGE / 2 + delay, grid, side="right") - 1
    bs = np.where(index >= 0, levels[np.maximum(index, 0)], 0.0)
    return grid, clk, bs


@pytest.mark.parametrize("delay", [-0.5e-9, PERIOD / 2 + 5e-9])
def test_bitstream_reads_before_each_rise(delay):
    # bs moving 0.5 ns before a rise catches a read at the edge, and one in
    # mid-cycle catches a read at the falling edge
    pattern = np.random.default_rng(7).choice([-1, 1], 40)
    time, clk, bs = clocked_bits(pattern, delay)
    bits = bitstream(time, bs, rising_edges(time, clk, VDD / 2), VDD)
    np.testing.assert_array_equal(bits, pattern[:-1])


def window_pattern(total=300):
    """+1 in cycles 96 to 223, -1 elsewhere in the window, +1 outside it."""
    bits = np.ones(total, dtype=int)
    bits[32:288] = -1
    bits[32 + 64:32 + 192] = 1
    return bits


def test_weighted_mean_known_pattern():
    assert weighted_mean(np.ones(288)) == pytest.approx(1.0, abs=1e-12)
    assert weighted_mean(window_pattern()) == pytest.approx(64 / 129, abs=1e-12)
    assert mean_error_pct(window_pattern(), 0.5) == pytest.approx(100 / 258, abs=1e-10)
    assert mean_error_pct(-window_pattern(), -0.5) == pytest.approx(100 / 258, abs=1e-10)


def test_weighted_mean_window_edges():
    bits = -np.ones(300, dtype=int)
    bits[[31, 288]] = 1
    assert weighted_mean(bits) == pytest.approx(-1.0, abs=1e-12)
    bits[32] = 1
    assert weighted_mean(bits) == pytest.approx(-1 + 2 / 16512, abs=1e-12)


def test_weighted_mean_needs_288_cycles():
    with pytest.raises(MeasureError, match="287 cycles"):
        weighted_mean(np.ones(287))


# Power

def test_power_of_known_currents():
    rises = PERIOD * np.arange(300)
    start, stop = measured_window(rises)
    time, vref_current = [0.0], [0.0]
    for begin in rises[:-1]:
        # Uneven sampling, dense while the vref current peaks
        for fraction in (0.25, 0.45, 0.5, 0.55, 0.75, 1.0):
            time.append(begin + fraction * PERIOD)
            vref_current.append(-2e-3 if fraction == 0.5 else 0.0)
    time = np.array(time)
    vdd_current = np.where((time >= start) & (time <= stop), -1e-3, -50e-3)
    power = mean_power_mw(time, [(VDD, vdd_current), (1.2, np.array(vref_current))],
                          start, stop)
    # 3.3 V x 1 mA, plus 1.2 V x the 100 uA mean of a 2 mA triangle 0.1 T wide
    assert power == pytest.approx(3.3 + 1.2 * 0.1, rel=1e-9)


def test_power_window_outside_record():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError, match="not inside"):
        mean_power_mw(time, [(VDD, -np.ones(11))], 0.5e-6, 2e-6)


# Settling

SETTLE_RISE = 100e-9
SETTLE_HOLD = 1100e-9


def settle_wave(tau=5e-9, before=-0.3, final=0.5, bumps=(), drift=0.0):
    """Exponential step at the p2 crossing, plus triangular bumps (offset, height) and a
    linear drift over the hold."""
    grid = np.concatenate((np.arange(0, 300e-9, 0.25e-9),
                           np.arange(300e-9, SETTLE_RISE + SETTLE_HOLD + 100e-9, 10e-9)))
    grid = np.union1d(grid, [SETTLE_RISE + EDGE, SETTLE_RISE + SETTLE_HOLD + EDGE])
    p2 = resample(pulses([SETTLE_RISE], SETTLE_HOLD), grid)
    crossing = SETTLE_RISE + EDGE / 2
    elapsed = np.maximum(grid - crossing, 0)
    vout = final + (before - final) * np.exp(-elapsed / tau) + drift * elapsed / SETTLE_HOLD
    for offset, height in bumps:
        vout += np.interp(grid, crossing + offset + np.array([0, 1e-9, 2e-9]), [0, height, 0])
    return grid, vout, p2


@pytest.mark.parametrize("before, final", [(-0.3, 0.5), (0.5, -0.3)])
def test_settle_exponential(before, final):
    time, vout, p2 = settle_wave(before=before, final=final)
    assert settle_ns(time, vout, p2, VDD) == pytest.approx(5 * math.log(2000), abs=0.02)


@pytest.mark.parametrize("early, late", [(3, 1.5), (1.5, 3)])
def test_settle_takes_last_exit(early, late):
    band = 5e-4 * 0.8
    time, vout, p2 = settle_wave(bumps=[(100e-9, early * band), (130e-9, late * band)])
    leaving = 130 + 1 + (1 - 1 / late)
    assert settle_ns(time, vout, p2, VDD) == pytest.approx(leaving, abs=1e-4)


def test_settle_final_from_tail_mean():
    # The tail mean sits at 0.975 of the drift, so vout enters the band near
    # 0.475 of the hold
    drift = 2 * 5e-4 * 0.8
    band = 5e-4 * (0.8 + 0.975 * drift)
    time, vout, p2 = settle_wave(drift=drift)
    assert settle_ns(time, vout, p2, VDD) == pytest.approx((0.975 - band / drift) * 1100,
                                                           abs=1e-3)


def test_settle_needs_a_rise_after_start():
    time, vout, p2 = settle_wave()
    with pytest.raises(MeasureError, match="never rises"):
        settle_ns(time, vout, p2, VDD, start=200e-9)


def test_settle_never_in_band():
    time, vout, p2 = settle_wave(tau=5e-6)
    with pytest.raises(MeasureError, match="never enters"):
        settle_ns(time, vout, p2, VDD)


# Offset

def offset_wave(offset, falls=20, first_jump=0.2, swing=0.1):
    """Integrator output stepping in each p2 by an alternating DAC swing plus G x offset."""
    starts = 100e-9 + 200e-9 * np.arange(falls)
    time, p2 = pulses(starts, 90e-9)
    vout_time, vout = [0.0], [0.0]
    level = 0.0
    for cycle, start in enumerate(starts):
        level += (swing if cycle % 2 == 0 else -swing) + CHARGE_GAIN * offset
        level += first_jump if cycle == 0 else 0.0
        vout_time += [start + EDGE, start + 50e-9]
        vout.append(vout[-1])
        vout.append(level)
    grid = np.union1d(time, vout_time)
    return grid, np.interp(grid, vout_time, vout), np.interp(grid, time, p2)


@pytest.mark.parametrize("offset, percent", [(-6e-3, 0.5), (3e-3, 0.25)])
def test_offset_from_ramp(offset, percent):
    time, vout, p2 = offset_wave(offset)
    assert input_offset_v(time, vout, p2, VDD) == pytest.approx(offset, abs=1e-9)
    assert offset_pct(time, vout, p2, VDD) == pytest.approx(percent, abs=1e-6)


def test_offset_needs_17_falls():
    time, vout, p2 = offset_wave(-6e-3, falls=16)
    with pytest.raises(MeasureError, match="16 p2 falls"):
        offset_pct(time, vout, p2, VDD)


# Power-up reset and warm-up

def reset_wave(release, cycles=8):
    """p2 pulses every 200 ns from 100 ns, and a reset that falls at release (None: never)."""
    starts = 100e-9 + 200e-9 * np.arange(cycles)
    time, p2 = pulses(starts, 90e-9)
    grid = np.union1d(np.arange(0, starts[-1] + 200e-9, 1e-9), time)
    stay = grid[-1] + 1 if release is None else release
    rst = VDD - resample(pulses([stay], 1.0), grid)
    return grid, resample((time, p2), grid), rst


def test_release_time_and_warm_end():
    time, p2, rst = reset_wave(release=250e-9)
    assert release_time(time, rst, VDD) == pytest.approx(250.5e-9, abs=1e-12)
    # p2 falls at 190.5 ns + k 200 ns; the fourth after the release ends at 990.5 ns
    assert warm_end(time, p2, rst, VDD) == pytest.approx(990.5e-9, abs=1e-12)
    assert warm_end(time, p2, rst, VDD, clocks=1) == pytest.approx(390.5e-9, abs=1e-12)


def test_reset_never_released():
    time, p2, rst = reset_wave(release=None)
    with pytest.raises(MeasureError, match="never released"):
        release_time(time, rst, VDD)


def test_reset_falling_again_after_a_glitch_counts_from_the_last_fall():
    time, p2, rst = reset_wave(release=250e-9)
    rst = np.maximum(rst, VDD * ((time > 600e-9) & (time < 650e-9)))
    assert release_time(time, rst, VDD) == pytest.approx(650e-9, abs=1e-9)


def test_warm_up_too_short():
    time, p2, rst = reset_wave(release=1150e-9)
    with pytest.raises(MeasureError, match="needed to warm up"):
        warm_end(time, p2, rst, VDD)


def reference_wave(vcmi_lag=0.0, vcmo_lag=0.0, summing_lag=0.0, summing_error=0.0):
    """A 200 ns clock from 1 us; each quantity leaves its band until its lag after 1 us."""
    nanoseconds = np.arange(10000)
    time = nanoseconds * 1e-9
    clock = VDD * ((nanoseconds >= 1000) & ((nanoseconds - 1000) % 200 < 100))
    late = 1e-6

    def settling(lag, error):
        return np.where(time < late + lag, error, 0.0)

    vcmi = 0.6 + settling(vcmi_lag, 0.05)
    vcmo = VDD / 2 + settling(vcmo_lag, 0.1)
    common = vcmi + settling(summing_lag, 0.02) + summing_error
    return time, clock, vcmi, vcmo, [(common + 0.3, common - 0.3)]


@pytest.mark.parametrize("lags, expected", [
    ((2e-6, 0.0, 0.0), 2.0), ((0.0, 2.5e-6, 0.0), 2.5), ((0.5e-6, 1e-6, 3e-6), 3.0),
    ((3e-6, 1e-6, 0.5e-6), 3.0),
])
def test_reference_settle_takes_the_last_to_settle(lags, expected):
    time, clock, vcmi, vcmo, summing = reference_wave(*lags)
    # readings 1 ns before each edge every 100 ns, which the sampled clock crosses half a ns
    # early; the first in band after the lag
    value, settled = reference_settle_us(time, clock, vcmi, vcmo, summing, VDD, 1.2, 1e-6)
    assert settled
    assert value == pytest.approx(expected + 0.1 - 1.5e-3, abs=1e-6)


def test_reference_settle_bands():
    # 4 mV of summing-node error is in band, 6 mV is not
    time, clock, vcmi, vcmo, summing = reference_wave(summing_error=4e-3)
    assert reference_settle_us(time, clock, vcmi, vcmo, summing, VDD, 1.2, 1e-6)[1]
    time, clock, vcmi, vcmo, summing = reference_wave(summing_error=6e-3)
    value, settled = reference_settle_us(time, clock, vcmi, vcmo, summing, VDD, 1.2, 1e-6)
    assert not settled and value == pytest.approx(8.9 - 1.5e-3, abs=1e-6)


def test_reference_settle_needs_the_clock():
    time, clock, vcmi, vcmo, summing = reference_wave()
    with pytest.raises(MeasureError):
        reference_settle_us(time, np.zeros_like(time), vcmi, vcmo, summing, VDD, 1.2, 1e-6)


def test_settle_after_release_needs_the_warm_up():
    time, p2, rst = reset_wave(release=1150e-9)
    vout = np.zeros_like(time)
    with pytest.raises(MeasureError):
        settle_after_release_ns(time, vout, p2, rst, VDD)


@pytest.mark.parametrize("offset", [-6e-3, 3e-3])
def test_offset_after_release_skips_the_warm_up(offset):
    time, vout, p2 = offset_wave(offset, falls=24, first_jump=0.3)
    rst = VDD - resample(pulses([50e-9], 1.0), time)
    assert offset_after_release_v(time, vout, p2, rst, VDD) == pytest.approx(offset, abs=1e-9)


# Second integrator's charge gain

def integrator_pair(c1, dx, offset=0.0, dac=0.3, cycles=20, release=250e-9):
    """Two integrators stepping in each p2 by +-c1 dx plus a shared offset and alternating DAC."""
    time, p2, rst = reset_wave(release, cycles)
    rises = rising_edges(time, p2, VDD / 2)
    count = np.array([np.sum(rises <= t) for t in time])
    shared = offset * count + dac * (count % 2)
    return time, c1 * dx * count + shared, -c1 * dx * count + shared, p2, rst


@pytest.mark.parametrize("c1, offset", [(0.5, 0.0), (0.5, 2e-3), (1.0, -1e-3), (0.47, 0.0)])
def test_charge_gain_cancels_what_both_share(c1, offset):
    time, va, vb, p2, rst = integrator_pair(c1, 0.1, offset)
    gain = charge_gain_after_release(time, va, vb, p2, rst, VDD, 0.1)
    assert gain == pytest.approx(c1, abs=1e-9)


def test_charge_gain_needs_its_cycles_after_the_warm_up():
    time, va, vb, p2, rst = integrator_pair(0.5, 0.1, cycles=12)
    with pytest.raises(MeasureError, match="9 needed"):
        charge_gain_after_release(time, va, vb, p2, rst, VDD, 0.1)


# Post scripts

def post(script, folder, vdd="3.3"):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], env=env,
                          capture_output=True, text=True)


@pytest.mark.parametrize("script, folder, expected, tolerance", [
    ("settle1_post.py", "settle", {"settle_ns": 5 * math.log(2000)}, 0.02),
    ("offset_post.py", "offset", {"offset_pct": 0.5, "offset_signed_pct": -0.5}, 1e-4),
])
def test_post_prints_its_figures(script, folder, expected, tolerance):
    result = post(script, CASES / folder)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert list(printed) == list(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, abs=tolerance)


@pytest.mark.parametrize("script", ["settle1_post.py", "offset_post.py"])
@pytest.mark.parametrize("folder, vdd", [("garbled", "3.3"), ("missing", "3.3"), ("offset", "")])
def test_post_fails_without_value(script, folder, vdd):
    result = post(script, CASES / folder, vdd)
    assert result.returncode != 0
    assert result.stdout == ""
