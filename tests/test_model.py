import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sdadc.model import (  # noqa: E402
    A1,
    A2,
    BOLTZMANN,
    C1,
    UNIT,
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
from sdadc.spectrum import band_bins, inband_noise, reached_by, sndr_db, tone  # noqa: E402

POINTS = 65536
BAND = np.pi / 128  # band edge in rad/sample
ABCD = np.array([[1.0, 0.0, A1, -A1],
                 [C1, 1.0, 0.0, -A2],
                 [0.0, 1.0, 0.0, 0.0]])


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
    bits = run(sine, circuit, capacitors=nominal_capacitors(circuit, 8), noise=True)
    # density times 1/(4 tau), in FS^2, spread evenly up to half the clock
    variance = 1e-12 / (4 * 5e-9) / 1.2 ** 2
    expected = variance * noise_bins() / (POINTS / 2)
    assert db(inband_noise(bits).mean() / expected) == pytest.approx(0.0, abs=0.5)


def test_ota2_noise_is_shaped_by_the_first_integrator(sine):
    circuit = Circuit(ota2_thermal=1e-10, ota2_tau=5e-9)
    bits = run(sine, circuit, capacitors=nominal_capacitors(circuit, 8), noise=True)
    at_input = 1e-10 / (4 * 5e-9) / 1.2 ** 2 * noise_bins() / (POINTS / 2)
    # (Cs2 + Ca2)/Ci2 into x2, then (1 - z^-1)/(a1 c1) back to the input
    shaping = db(((0.5 + 0.25) / (0.25 * 0.5)) ** 2 * BAND ** 2 / 3)
    assert db(inband_noise(bits).mean() / at_input) == pytest.approx(shaping, abs=1.0)


def test_flicker_noise_at_the_input(sine):
    density = 8e-8
    circuit = Circuit(ota1_flicker=density)
    bits = run(sine, circuit, capacitors=nominal_capacitors(circuit, 8), noise=True)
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
