import math
import shutil
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sdadc.model import (  # noqa: E402
    A1,
    A2,
    BOLTZMANN,
    C1,
    UNIT,
    UNIT_SIGMA,
    Circuit,
    ModelError,
    draw_capacitors,
    loop,
    nominal_capacitors,
    run,
    sample_noise,
    settle,
    simulate,
    simulate_mismatch,
)
from sdadc.spectrum import (  # noqa: E402
    OSR,
    band_bins,
    inband_noise,
    mean_sndr_db,
    reached_by,
    sndr_db,
    tone,
)

POINTS = 65536
BAND = np.pi / 128  # band edge in rad/sample
ABCD = np.array([[1.0, 0.0, A1, -A1],
                 [C1, 1.0, 0.0, -A2],
                 [0.0, 1.0, 0.0, 0.0]])
SEEDS = 64

# fast mode as the model bench filled it at tt, output swing from the OTA gain run
TT_FAST = Circuit(cs1=633.5e-15, ci1=2454.1e-15, cs2=303.2e-15, ci2=606.4e-15, ca2=151.6e-15,
                  cp1=161.2e-15, cp2=20e-15, ota1_gain_db=73.35, ota2_gain_db=73.35,
                  ota1_slew=8.83e7, ota2_slew=1.148e8, ota1_tau=3.616e-9, ota2_tau=4.734e-9,
                  ota1_thermal=2.721e-16, ota2_thermal=5.720e-16, ota1_flicker=3.572e-11,
                  ota2_flicker=7.205e-11, ota1_swing=1.788, ota2_swing=1.788, phase=92.92e-9,
                  integ1_charge_gain=0.99845, integ1_offset=5.33e-5)


@pytest.fixture(scope="module")
def sine():
    return tone(37, -3.0, POINTS)


@pytest.fixture(scope="module")
def ideal(sine):
    return simulate(sine)


def noise_bins():
    return band_bins(POINTS, 37, 128)[1].size


def db(ratio):
    return 10 * np.log10(ratio)


# Ideal loop against pydsm

def test_ideal_loop_matches_pydsm(sine, ideal):
    from pydsm.delsig import simulateDSM

    reference = simulateDSM(sine, ABCD)[0]
    assert ideal.shape == (POINTS,)
    assert np.array_equal(ideal, reference)
    assert np.array_equal(simulate(sine, circuit=Circuit()), reference)


def test_start_state_matches_pydsm(sine):
    from pydsm.delsig import simulateDSM

    start = (0.3, -0.45)
    reference = simulateDSM(sine[:8192], ABCD, x0=np.array(start))[0]
    assert np.array_equal(simulate(sine[:8192], start), reference)
    assert not np.array_equal(simulate(sine[:8192]), reference)


def test_ideal_state_peaks(sine):
    _, x1, x2 = run(sine, states=True)
    assert np.abs(x1).max() == pytest.approx(0.80, abs=0.03)
    assert np.abs(x2).max() == pytest.approx(0.80, abs=0.03)


# Finite gain

def test_finite_gain_coefficients():
    gain = 100.0
    coefficients = loop(Circuit(ota1_gain_db=40, ota2_gain_db=40))
    # leak 1 - Cs/(A Ci), gain error -(Cs + Ci)/(A Ci), to first order
    assert 1 - coefficients.leak1[0] == pytest.approx(0.25 / gain, rel=0.03)
    assert 1 - coefficients.leak2[0] == pytest.approx(0.75 / gain, rel=0.03)
    assert coefficients.a1[0] == pytest.approx(0.25 * (1 - 1.25 / gain), rel=1e-3)
    assert coefficients.c1[0] == pytest.approx(0.5 * (1 - 1.75 / gain), rel=1e-3)
    assert coefficients.a2[0] == pytest.approx(0.25 * (1 - 1.75 / gain), rel=1e-3)


def test_finite_gain_enters_the_states(sine):
    circuit = Circuit(ota1_gain_db=40, ota2_gain_db=40)
    coefficients = loop(circuit)
    bits, x1, x2 = run(sine, circuit, states=True)
    v, x1, x2 = bits[0], x1[0], x2[0]
    expected1 = coefficients.leak1[0] * x1[:-1] + coefficients.a1[0] * (sine[:-1] - v[:-1])
    expected2 = coefficients.leak2[0] * x2[:-1] + coefficients.c1[0] * x1[:-1] - coefficients.a2[0] * v[:-1]
    assert np.max(np.abs(x1[1:] - expected1)) < 1e-12
    assert np.max(np.abs(x2[1:] - expected2)) < 1e-12


def leak_rise_db(gain_db):
    """In-band noise rise of a white-noise loop whose NTF zeros leave DC by 1 - leak."""
    gain = 10 ** (gain_db / 20)
    leak1, leak2 = 0.25 / gain, 0.75 / gain
    return db(1 + 5 / 3 * (leak1 ** 2 + leak2 ** 2) / BAND ** 2 + 5 * (leak1 * leak2) ** 2 / BAND ** 4)


def test_gain_of_40_db_raises_inband_noise(sine, ideal):
    bits = simulate(sine, circuit=Circuit(ota1_gain_db=40, ota2_gain_db=40))
    rise = db(inband_noise(bits) / inband_noise(ideal))
    assert leak_rise_db(40) == pytest.approx(0.7, abs=0.05)
    assert 0.2 < rise < 1.5


def test_gain_of_26_db_raises_inband_noise_as_the_leak_predicts(sine, ideal):
    bits = simulate(sine, circuit=Circuit(ota1_gain_db=26, ota2_gain_db=26))
    rise = db(inband_noise(bits) / inband_noise(ideal))
    assert rise == pytest.approx(leak_rise_db(26), abs=2.5)


# Offsets, charge gain and hysteresis at DC

def test_comparator_offset_leaves_the_mean():
    dc = np.full(16384, 0.3)
    mean = simulate(dc).mean()
    shifted = simulate(dc, circuit=Circuit(comparator_offset=0.02)).mean()
    assert mean == pytest.approx(0.3, abs=2e-4)
    assert shifted == pytest.approx(mean, abs=2e-4)


def test_integ1_offset_moves_the_mean():
    dc = np.full(16384, 0.3)
    mean = simulate(dc, circuit=Circuit(integ1_offset=0.02)).mean()
    assert mean - 0.3 == pytest.approx(0.02 / 1.2, abs=2e-4)
    mean = simulate(dc, circuit=Circuit(integ1_offset=-0.02, vref=2.4)).mean()
    assert mean - 0.3 == pytest.approx(-0.02 / 2.4, abs=2e-4)


def test_charge_gain_scales_the_mean():
    dc = np.full(16384, 0.5)
    mean = simulate(dc, circuit=Circuit(integ1_charge_gain=0.99)).mean()
    assert mean == pytest.approx(0.495, abs=2e-4)


def test_hysteresis_holds_the_last_decision(sine, ideal):
    bits = simulate(sine, circuit=Circuit(comparator_hysteresis=0.12))
    assert np.count_nonzero(np.diff(bits)) < 0.9 * np.count_nonzero(np.diff(ideal))
    dc = np.full(16384, 0.3)
    mean = simulate(dc, circuit=Circuit(comparator_hysteresis=0.12)).mean()
    assert mean == pytest.approx(0.3, abs=2e-4)


# Settling

def test_settle_by_hand():
    slew, tau, phase = 10e6, 10e-9, 90e-9
    # slews 40 ns, then five time constants
    assert settle(np.array([0.5]), tau, slew, phase)[0] == pytest.approx(0.5 - 0.1 * math.exp(-5), abs=1e-12)
    assert settle(np.array([-0.5]), tau, slew, phase)[0] == pytest.approx(-0.5 + 0.1 * math.exp(-5), abs=1e-12)
    assert settle(np.array([1.2]), tau, slew, phase)[0] == pytest.approx(0.9, abs=1e-12)
    assert settle(np.array([0.05]), tau, slew, phase)[0] == pytest.approx(0.05 * (1 - math.exp(-9)), abs=1e-12)
    assert settle(np.array([0.05]), tau, math.inf, phase)[0] == pytest.approx(0.05 * (1 - math.exp(-9)), abs=1e-12)
    assert settle(np.array([-1.2]), 0.0, slew, phase)[0] == pytest.approx(-0.9, abs=1e-12)


def test_linear_settling_scales_every_step(sine):
    bits, x1, _ = run(sine, Circuit(ota1_tau=30e-9, phase=90e-9), states=True)
    steps = (1 - math.exp(-3)) * 0.25 * (sine[:-1] - bits[0, :-1])
    assert np.max(np.abs(np.diff(x1[0]) - steps)) < 1e-12


def test_slew_limits_the_largest_step(sine):
    _, x1, _ = run(sine, states=True)
    assert np.max(np.abs(np.diff(x1[0]))) > 0.4
    # 4 V/us for 90 ns is 0.36 V, 0.3 FS at the differential output
    _, x1, _ = run(sine, Circuit(ota1_slew=4e6, ota1_tau=5e-9, phase=90e-9), states=True)
    assert np.max(np.abs(np.diff(x1[0]))) == pytest.approx(0.3, abs=1e-12)


def test_slewing_steps_follow_settle(sine):
    # linear below 0.1 FS, slewing through the whole phase above 0.4 FS
    slew, tau, phase = 4e6 / 1.2, 30e-9, 90e-9
    bits, x1, _ = run(sine[:8192], Circuit(ota1_slew=4e6, ota1_tau=tau, phase=phase), states=True)
    move = 0.25 * (sine[:8191] - bits[0, :-1])
    assert np.any(np.abs(move) < slew * tau) and np.any(np.abs(move) > slew * (tau + phase))
    assert np.max(np.abs(np.diff(x1[0]) - settle(move, tau, slew, phase))) < 1e-12


# Noise

def test_ktc_sizing_by_hand():
    circuit = Circuit(temp=105)
    kt = BOLTZMANN * (105 + 273.15)
    integ1, integ2 = sample_noise(circuit)
    assert integ1[0] * 1.2 ** 2 / 128 == pytest.approx(2.7e-10, rel=0.01)
    assert integ2[0] * 1.2 ** 2 == pytest.approx(4 * kt * (0.5 ** 2 / (2 * UNIT) + 0.25 ** 2 / UNIT), rel=1e-9)
    cold = sample_noise(Circuit(temp=-40))[0][0]
    assert cold / integ1[0] == pytest.approx(233.15 / 378.15, rel=1e-9)


def test_ota1_noise_is_white_at_the_input(sine):
    circuit = Circuit(ota1_thermal=1e-12, ota1_tau=5e-9)
    bits = run(sine, circuit, noise=True, seeds=8)
    # density times 1/(4 tau), in FS^2, spread evenly up to half the clock
    variance = 1e-12 / (4 * 5e-9) / 1.2 ** 2
    expected = variance * noise_bins() / (POINTS / 2)
    assert db(inband_noise(bits).mean() / expected) == pytest.approx(0.0, abs=0.5)


def test_ota2_noise_is_shaped_by_the_first_integrator(sine):
    circuit = Circuit(ota2_thermal=1e-10, ota2_tau=5e-9)
    bits = run(sine, circuit, noise=True, seeds=8)
    at_input = 1e-10 / (4 * 5e-9) / 1.2 ** 2 * noise_bins() / (POINTS / 2)
    # (Cs2 + Ca2)/Ci2 into x2, then (1 - z^-1)/(a1 c1) back to the input
    shaping = db(((0.5 + 0.25) / (0.25 * 0.5)) ** 2 * BAND ** 2 / 3)
    assert db(inband_noise(bits).mean() / at_input) == pytest.approx(shaping, abs=1.0)


def test_flicker_noise_at_the_input(sine):
    density = 8e-8
    circuit = Circuit(ota1_flicker=density)
    bits = run(sine, circuit, noise=True, seeds=8)
    # density/k of power in bin k
    expected = density * np.sum(1.0 / band_bins(POINTS, 37, 128)[1]) / 1.2 ** 2
    assert db(inband_noise(bits).mean() / expected) == pytest.approx(0.0, abs=1.0)


def test_noise_off_and_seeds(sine):
    circuit = Circuit(ota1_thermal=1e-12, ota1_tau=5e-9)
    quiet = simulate(sine[:4096], circuit=circuit)
    first = simulate(sine[:4096], circuit=circuit, noise=True, seed=3)
    assert np.array_equal(first, simulate(sine[:4096], circuit=circuit, noise=True, seed=3))
    assert not np.array_equal(first, simulate(sine[:4096], circuit=circuit, noise=True, seed=4))
    assert not np.array_equal(first, quiet)



# Seeds

def test_seeds_share_the_noise_draws(sine):
    circuit = Circuit(ota1_thermal=1e-12, ota1_tau=5e-9)
    records = np.array([sine[:4096], sine[:4096], 0.5 * sine[:4096]])
    bits = run(records, circuit, noise=True, seeds=3)
    assert bits.shape == (9, 4096)
    # circuit by circuit with the seeds innermost, and the first two circuits are alike
    assert np.array_equal(bits[:3], bits[3:6])
    assert not np.array_equal(bits[0], bits[1])
    assert not np.array_equal(bits[0], bits[6])
    assert np.array_equal(run(records[0], circuit, noise=True, seeds=3), bits[:3])


def test_two_seed_sets_agree(sine):
    first = run(sine, TT_FAST, noise=True, seed=1, seeds=SEEDS)
    second = run(sine, TT_FAST, noise=True, seed=2, seeds=SEEDS)
    (first_sndr,), (first_error,) = mean_sndr_db(first, SEEDS)
    (second_sndr,), (second_error,) = mean_sndr_db(second, SEEDS)
    assert abs(first_sndr - second_sndr) < 0.2
    assert 0.04 < first_error < 0.15 and 0.04 < second_error < 0.15
    # one seed alone scatters by several times that
    assert np.std(sndr_db(first), ddof=1) > 0.3


def test_white_noise_adds_to_quantization(sine):
    quantization = inband_noise(run(sine, seeds=SEEDS, dither=1e-6)).mean()
    # white input noise as large in band as the quantization noise, rms^2 / OSR taken over the
    # 248 noise bins of the band's 256 (0.14 dB less), as the SNDR counts it
    rms = math.sqrt(quantization * OSR)
    bits = run(sine, seeds=SEEDS, seed=7, dither=rms)
    signal = 0.5 * 10 ** (-3 / 10)
    white = rms ** 2 / OSR * noise_bins() / (POINTS // (2 * OSR))
    expected = db(signal / (quantization + white))
    assert mean_sndr_db(bits, SEEDS)[0][0] == pytest.approx(expected, abs=0.2)


def test_dither_moves_the_trajectory(sine):
    quiet = run(sine[:4096], seeds=2)
    assert np.array_equal(quiet[0], quiet[1])
    assert np.array_equal(quiet[0], simulate(sine[:4096]))
    dithered = run(sine[:4096], seeds=2, dither=1e-6)
    assert not np.array_equal(dithered[0], dithered[1])
    assert not np.array_equal(dithered[0], quiet[0])


# Capacitor mismatch

def test_unit_draws():
    drawn = draw_capacitors(Circuit(), 200, seed=5)
    for name, count in (("ca2", 1), ("cs1", 4), ("ci1", 16)):
        relative = drawn[name] / (count * UNIT) - 1
        assert relative.shape == (2, 200)
        assert relative.std() == pytest.approx(0.001 / math.sqrt(count), rel=0.15)
        assert abs(relative.mean()) < 4 * 0.001 / math.sqrt(count * 400)
        assert abs(np.corrcoef(relative[0], relative[1])[0, 1]) < 0.2


def test_each_draw_runs_as_its_own_circuit(sine):
    circuit = Circuit(ota1_gain_db=60)
    drawn = draw_capacitors(circuit, 3, seed=7)
    together = run(sine[:8192], circuit, capacitors=drawn)
    assert together.shape == (3, 8192)
    for draw in range(3):
        alone = run(sine[:8192], circuit, capacitors={name: value[:, draw:draw + 1] for name, value in drawn.items()})
        assert np.array_equal(together[draw], alone[0])
    assert not np.array_equal(together[0], together[1])


def test_mismatch_leaves_sndr(sine, ideal):
    bits = simulate_mismatch(sine, draws=200, seed=11)
    assert bits.shape == (200, POINTS)
    reached = reached_by(sndr_db(bits))
    assert reached == pytest.approx(sndr_db(ideal), abs=2.0)



def test_mismatch_spread_follows_the_capacitors(sine):
    """Seed-averaged SNDR of the draws: spread under 0.3 dB at the kit's sigma, not at 30 times it."""
    spread = {}
    for scale in (1, 30):
        capacitors = draw_capacitors(TT_FAST, 40, seed=9, sigma=scale * UNIT_SIGMA)
        bits = run(sine, TT_FAST, capacitors=capacitors, noise=True, seeds=16)
        spread[scale] = np.std(mean_sndr_db(bits, 16)[0], ddof=1)
    assert spread[1] < 0.3
    assert spread[30] > 0.3


# Output swing

def test_states_stay_within_the_swing():
    loud = tone(37, 0.0, POINTS)
    _, x1, x2, clipped = run(loud, Circuit(ota1_swing=1.2, ota2_swing=1.8), states=True, clips=True)
    assert np.abs(x1).max() <= 1.0
    assert np.abs(x2).max() <= 1.5
    assert clipped[0] > 0
    # without limits the loop overloads at full scale
    assert np.abs(run(loud, states=True)[2]).max() > 10


def test_swing_leaves_the_loop_alone_inside_it(sine):
    bits, clipped = run(sine, TT_FAST, clips=True)
    assert clipped[0] == 0
    assert np.array_equal(bits, run(sine, replace(TT_FAST, ota1_swing=math.inf, ota2_swing=math.inf)))


@pytest.mark.parametrize("case, swing", [("ota2_gain_tt.log", 2 * 0.89389),
                                         ("ota2_gain_saturated.log", None),
                                         ("ota2_gain_no_margin.log", None),
                                         (None, None)])
def test_swing_from_the_gain_run(tmp_path, case, swing):
    from sdadc.blocks import BlockError, margin_lines, ota_swing
    assert margin_lines()[-1] == "print margin_m6 margin_m7 margin_m8 margin_m9"
    (tmp_path / "ota2_gain_lp1").mkdir()
    if case:
        shutil.copy(ROOT / "tests" / "cases" / "model" / case, tmp_path / "ota2_gain_lp1" / "deck.log")
    runner = SimpleNamespace(folder=tmp_path)
    if swing is None:
        with pytest.raises(BlockError):
            ota_swing(runner, "ota2", 1)
    else:
        assert ota_swing(runner, "ota2", 1) == pytest.approx(swing, rel=1e-6)


def test_level_plot_marks_clipped_points(tmp_path, monkeypatch):
    sys.path.insert(0, str(ROOT / "tests"))
    from bench_module import load_script
    plots = load_script(ROOT / "doc" / "plots.py", "plots")
    drawn = []
    monkeypatch.setattr(plots, "save", lambda figure, path: drawn.append(figure))
    levels = np.array([-20.0, -3.0, -1.0, 0.0])
    sweep = {"level_dbfs": levels, "fast": np.array([70.0, 83.0, 78.0, 48.0]),
             "lp": np.array([71.0, 84.0, 79.0, 50.0])}
    np.savez(tmp_path / "old.npz", **sweep)
    np.savez(tmp_path / "new.npz", **sweep, clipped_fast=np.array([0, 0, 0, 0.12]),
             clipped_lp=np.array([0, 0, 1e-4, 0.1]))

    def marked(name):
        plots.sweep_plot(plots.read_sweep(tmp_path / name), tmp_path)
        return sorted(x for line in drawn[-1].axes[0].get_lines() if line.get_marker() == "s"
                      for x in line.get_xdata())

    assert marked("old.npz") == []
    assert marked("new.npz") == [-1.0, 0.0, 0.0]


# Garbled parameters

@pytest.mark.parametrize("values", [
    {"ota1_gain_db": float("nan")},
    {"cs1": -6e-13},
    {"ci2": 0.0},
    {"ota1_tau": "5e-9"},
    {"ota2_slew": 0.0},
    {"ota1_thermal": -1e-16},
    {"comparator_hysteresis": -0.01},
    {"phase": 100e-9},
    {"vref": math.inf},
    {"temp": -300.0},
    {"integ1_charge_gain": True},
    {"ota1_swing": 0.0},
    {"ota2_swing": -1.8},
    {"ota2_swing": float("nan")},
])
def test_garbled_circuit_fails(values):
    with pytest.raises(ModelError):
        Circuit(**values)


def test_unknown_parameter_fails():
    with pytest.raises(TypeError):
        Circuit(ota1_gain=66)


def test_garbled_run_fails(sine):
    with pytest.raises(ModelError):
        simulate(sine[:64], circuit=Circuit(ota1_thermal=2e-16), noise=True)
    with pytest.raises(ModelError):
        simulate(np.array([0.1, float("nan")]))
    with pytest.raises(ModelError):
        simulate(np.zeros((2, 8)))
    with pytest.raises(ModelError):
        run(sine[:64], {"ota1_gain_db": 66})
    for seeds in (0, 2.5, True):
        with pytest.raises(ModelError):
            run(sine[:64], seeds=seeds)
    for dither in (-1e-6, math.inf, float("nan")):
        with pytest.raises(ModelError):
            run(sine[:64], dither=dither)
    with pytest.raises(ModelError):
        draw_capacitors(Circuit(), 4, sigma=-0.001)


def test_one_record_a_circuit(sine):
    circuit = Circuit(ota1_gain_db=60, ota1_tau=5e-9, ota1_slew=5e7, phase=90e-9)
    levels = np.array([0.1, 0.5, -0.3])[:, None] * sine[:2048]
    together = run(levels, circuit)
    assert together.shape == (3, 2048)
    for row, record in zip(together, levels):
        assert np.array_equal(row, run(record, circuit)[0])
    with pytest.raises(ModelError):
        run(levels, circuit, capacitors=draw_capacitors(circuit, 4, seed=2))


def test_draws_follow_the_unit_counts():
    from sdadc.model import UNIT, UNIT_SIGMA
    for count in (2, 8):
        circuit = Circuit(cs2=count * UNIT, cs2_units=count)
        drawn = draw_capacitors(circuit, 4000, seed=3)["cs2"] / (count * UNIT)
        assert np.std(drawn) == pytest.approx(UNIT_SIGMA / math.sqrt(count), rel=0.1)
    with pytest.raises(ModelError):
        Circuit(cs2_units=2.5)
    with pytest.raises(ModelError):
        Circuit(ci1_units=0)


def test_garbled_capacitors_fail(sine):
    drawn = draw_capacitors(Circuit(), 4, seed=1)
    missing = {name: value for name, value in drawn.items() if name != "ca2"}
    one_side = {name: value[0] for name, value in drawn.items()}
    ragged = dict(drawn, ci1=drawn["ci1"][:, :3])
    negative = dict(drawn, cs2=-drawn["cs2"])
    for capacitors in (missing, one_side, ragged, negative):
        with pytest.raises(ModelError):
            run(sine[:64], capacitors=capacitors)
    with pytest.raises(ModelError):
        draw_capacitors(Circuit(), 0)
