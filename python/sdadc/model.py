"""Behavioural model of the second-order CIFB modulator."""

import math
import numbers
from dataclasses import dataclass, fields

import numpy as np

# Loop coefficients, as capacitor ratios of one side
A1 = 0.25  # Cs1 / Ci1, input and DAC share Cs1
C1 = 0.5   # Cs2 / Ci2
A2 = 0.25  # Ca2 / Ci2

BOLTZMANN = 1.380649e-23  # J/K
KELVIN = 273.15

# cap_cmim 10 um x 10 um: 1.5 fF/um^2 plus 40 aF/um of perimeter
UNIT_AREA = 100.0  # um^2
UNIT = 1.5e-15 * UNIT_AREA + 40e-18 * 40.0  # F
UNIT_SIGMA = 0.01 / math.sqrt(UNIT_AREA)  # relative, each instance
UNITS = {"cs1": 4, "ci1": 16, "cs2": 2, "ci2": 4, "ca2": 1}

SEED = 20480
CHUNK = 4096


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Circuit:
    """Physical parameters of the loop at one corner and mode.

    The defaults are the ideal loop: nominal capacitors, no parasitics, infinite
    gain and slew rate, instant settling, no offsets and no OTA noise.
    """

    # capacitors of one side, F
    cs1: float = UNITS["cs1"] * UNIT
    ci1: float = UNITS["ci1"] * UNIT
    cs2: float = UNITS["cs2"] * UNIT
    ci2: float = UNITS["ci2"] * UNIT
    ca2: float = UNITS["ca2"] * UNIT
    cp1: float = 0.0  # F, integ1 summing node to ground, one side
    cp2: float = 0.0  # F, integ2 summing node to ground, one side
    # unit capacitors in each, one side; the mismatch draws take every unit on its own
    cs1_units: int = UNITS["cs1"]
    ci1_units: int = UNITS["ci1"]
    cs2_units: int = UNITS["cs2"]
    ci2_units: int = UNITS["ci2"]
    ca2_units: int = UNITS["ca2"]

    # OTAs
    ota1_gain_db: float = math.inf  # dB, DC
    ota2_gain_db: float = math.inf
    ota1_slew: float = math.inf  # V/s, differential output
    ota2_slew: float = math.inf
    ota1_tau: float = 0.0  # s, linear settling time constant in p2
    ota2_tau: float = 0.0
    ota1_thermal: float = 0.0  # V^2/Hz, differential, input-referred
    ota2_thermal: float = 0.0
    ota1_flicker: float = 0.0  # V^2/Hz at 1 Hz, falling as 1/f, differential, input-referred
    ota2_flicker: float = 0.0
    phase: float = 90e-9  # s, settling time of both integrators in p2

    # integ1 charge transfer, from a block transient
    integ1_charge_gain: float = 1.0  # input charge per volt over reference charge per volt
    integ1_offset: float = 0.0  # V, differential, input-referred

    # comparator, differential at x2
    comparator_offset: float = 0.0  # V
    comparator_hysteresis: float = 0.0  # V, full width

    temp: float = 27.0  # degC
    vref: float = 1.2  # V, full scale is +-vref differential
    clock: float = 5.12e6  # Hz

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, numbers.Real):
                raise ModelError(f"{field.name} = {value!r} is not a number")
            if math.isnan(value):
                raise ModelError(f"{field.name} is NaN")

        unbounded = ("ota1_gain_db", "ota2_gain_db", "ota1_slew", "ota2_slew")
        for field in fields(self):
            if field.name not in unbounded and math.isinf(getattr(self, field.name)):
                raise ModelError(f"{field.name} must be finite")

        positive = ["cs1", "ci1", "cs2", "ci2", "ca2", "ota1_gain_db", "ota2_gain_db",
                    "ota1_slew", "ota2_slew", "phase", "integ1_charge_gain", "vref", "clock"]
        not_negative = ["cp1", "cp2", "ota1_tau", "ota2_tau", "ota1_thermal", "ota2_thermal",
                        "ota1_flicker", "ota2_flicker", "comparator_hysteresis"]
        for name in positive:
            if getattr(self, name) <= 0:
                raise ModelError(f"{name} = {getattr(self, name)!r} must be positive")
        for name in not_negative:
            if getattr(self, name) < 0:
                raise ModelError(f"{name} = {getattr(self, name)!r} must not be negative")
        for name in UNITS:
            count = getattr(self, f"{name}_units")
            if count != int(count) or count < 1:
                raise ModelError(f"{name}_units = {count!r} is not a whole number of units")
        if self.temp <= -KELVIN:
            raise ModelError(f"temp = {self.temp!r} degC is below absolute zero")
        if self.phase > 0.5 / self.clock:
            raise ModelError(f"phase of {self.phase:g} s is longer than half the clock period")


@dataclass(frozen=True)
class Coefficients:
    """Difference-equation coefficients, one value per circuit."""

    leak1: np.ndarray
    a1: np.ndarray
    leak2: np.ndarray
    c1: np.ndarray
    a2: np.ndarray


# Capacitors

def nominal_capacitors(circuit, draws=1):
    """Capacitors of both sides (row 0 and row 1) for draws identical circuits."""
    return {name: np.full((2, draws), float(getattr(circuit, name))) for name in UNITS}


def draw_capacitors(circuit, draws, seed=SEED):
    """Capacitors of both sides with every unit drawn on its own around its nominal value."""
    if draws < 1:
        raise ModelError(f"{draws} mismatch draws")
    rng = np.random.default_rng(seed)
    drawn = {}
    for name in UNITS:
        count = int(getattr(circuit, f"{name}_units"))
        unit = getattr(circuit, name) / count
        spread = rng.standard_normal((2, draws, count)).sum(axis=-1)
        drawn[name] = unit * (count + UNIT_SIGMA * spread)
    return drawn


# Finite gain

def _checked(capacitors):
    if not isinstance(capacitors, dict) or set(capacitors) != set(UNITS):
        raise ModelError(f"capacitors must be given as {sorted(UNITS)}")
    checked = {name: np.asarray(value, dtype=float) for name, value in capacitors.items()}
    shapes = {value.shape for value in checked.values()}
    shape = shapes.pop() if len(shapes) == 1 else ()
    if len(shape) != 2 or shape[0] != 2 or shape[1] == 0:
        raise ModelError("capacitors must be arrays of one row a side and one column a circuit")
    if not all(np.all(np.isfinite(value) & (value > 0)) for value in checked.values()):
        raise ModelError("capacitors must be finite and positive")
    return checked


def loop(circuit, capacitors=None):
    """Coefficients from the capacitors and the OTA gains.

    Charge conservation at a summing node whose OTA has finite gain A gives
    vo' = (K vo + sum Cin vin) / (K + sum Cin / A) with K = Ci (1 + 1/A) + Cp / A.
    Each side is solved on its own and the differential coefficient is the mean
    of the two sides.
    """
    capacitors = _checked(nominal_capacitors(circuit) if capacitors is None else capacitors)
    cs1, ci1 = capacitors["cs1"], capacitors["ci1"]
    cs2, ci2, ca2 = capacitors["cs2"], capacitors["ci2"], capacitors["ca2"]

    # integ1
    gain = 10.0 ** (circuit.ota1_gain_db / 20)
    held = ci1 * (1 + 1 / gain) + circuit.cp1 / gain
    total = held + cs1 / gain
    leak1, a1 = held / total, cs1 / total

    # integ2
    gain = 10.0 ** (circuit.ota2_gain_db / 20)
    held = ci2 * (1 + 1 / gain) + circuit.cp2 / gain
    total = held + (cs2 + ca2) / gain
    leak2, c1, a2 = held / total, cs2 / total, ca2 / total

    return Coefficients(*(np.mean(side, axis=0) for side in (leak1, a1, leak2, c1, a2)))


# Noise

def sample_noise(circuit, capacitors=None):
    """White noise variances of one sample, in FS^2.

    The first is referred to the modulator input (kT/C of Cs1 and OTA1), the
    second is added to x2 directly (kT/C of Cs2 and Ca2 and OTA2). Every
    sampling capacitor takes kT/C on each side in both phases. The OTA noise is
    an estimate: its input-referred density from `.noise` times the noise
    bandwidth 1/(4 tau) of the integrating phase, because ngspice has no
    periodic noise analysis.
    """
    capacitors = _checked(nominal_capacitors(circuit) if capacitors is None else capacitors)
    coefficients = loop(circuit, capacitors)
    kt = BOLTZMANN * (circuit.temp + KELVIN)

    def sampled(name):
        return (2 * kt / capacitors[name]).sum(axis=0)

    def ota(density, tau, name):
        if density == 0:
            return 0.0
        if tau == 0:
            raise ModelError(f"{name} noise needs a settling time constant")
        return density / (4 * tau)

    ota1 = ota(circuit.ota1_thermal, circuit.ota1_tau, "OTA1")
    ota2 = ota(circuit.ota2_thermal, circuit.ota2_tau, "OTA2")
    integ1 = sampled("cs1") + ota1
    integ2 = (coefficients.c1 ** 2 * sampled("cs2") + coefficients.a2 ** 2 * sampled("ca2")
              + (coefficients.c1 + coefficients.a2) ** 2 * ota2)
    return integ1 / circuit.vref ** 2, integ2 / circuit.vref ** 2


def flicker(density, clock, samples, draws, rng):
    """Sampled noise of density/f (V^2/Hz, one-sided) up to half the clock, one column a draw."""
    frequency = np.fft.rfftfreq(samples, 1 / clock)[1:]
    scale = np.zeros(frequency.size + 1)
    scale[1:] = np.sqrt(density / frequency * samples * clock / 4)
    noise = np.empty((samples, draws))
    for draw in range(draws):
        spectrum = scale * (rng.standard_normal(scale.size) + 1j * rng.standard_normal(scale.size))
        noise[:, draw] = np.fft.irfft(spectrum, samples)
    return noise


# Settling

def settle(move, tau, slew, phase):
    """Part of an output move reached within the phase: slew first, then exponential.

    The OTA slews while the linear response would be faster than the slew rate,
    that is until the rest of the move is slew tau, and settles with tau after.
    """
    size = np.abs(move)
    if tau == 0:
        return np.sign(move) * np.minimum(size, slew * phase)
    if math.isinf(slew):
        return move * -np.expm1(-phase / tau)
    slewing = np.clip(size / slew - tau, 0, phase)
    error = np.minimum(size, slew * tau) * np.exp((slewing - phase) / tau)
    reached = np.where(slewing < phase, size - error, slew * phase)
    return np.sign(move) * reached


# Loop

def _input(u):
    """Input records as (samples, records): one record for every circuit, or one a circuit."""
    u = np.asarray(u, dtype=float)
    if u.ndim not in (1, 2) or u.size == 0:
        raise ModelError(f"input has shape {u.shape}, one non-empty record, or one a row, needed")
    if not np.all(np.isfinite(u)):
        raise ModelError("input is not finite")
    return u[:, None] if u.ndim == 1 else u.T


def run(u, circuit=None, *, capacitors=None, noise=False, seed=SEED, x0=(0.0, 0.0), states=False):
    """Bitstreams of one or more circuits for the input u, in units of full scale.

    u is one record that every circuit takes, or one record a row, a circuit each.
    Returns an int8 array of +1 and -1, one row a circuit, and with states also
    the integrator states x1 and x2 (in FS) at each decision. The circuits are
    given by capacitors (see nominal_capacitors and draw_capacitors), nominal
    ones by default, as many as u has rows. With noise, kT/C and OTA noise are
    drawn from a generator seeded with seed, and the OTA noise is an estimate
    from `.noise` (see sample_noise).
    """
    circuit = Circuit() if circuit is None else circuit
    if not isinstance(circuit, Circuit):
        raise ModelError(f"{type(circuit).__name__} is not a Circuit")
    u = _input(u)
    samples, records = u.shape
    if capacitors is None:
        capacitors = nominal_capacitors(circuit, records)
    coefficients = loop(circuit, capacitors)
    draws = coefficients.a1.size
    if records not in (1, draws):
        raise ModelError(f"{records} input records for {draws} circuits")
    vref = circuit.vref

    leak1, a1 = coefficients.leak1, coefficients.a1
    leak2, c1, a2 = coefficients.leak2, coefficients.c1, coefficients.a2
    charge_gain = circuit.integ1_charge_gain
    offset1 = circuit.integ1_offset / vref
    comparator_offset = circuit.comparator_offset / vref
    half_hysteresis = circuit.comparator_hysteresis / vref / 2
    ota1 = (circuit.ota1_tau, circuit.ota1_slew / vref, circuit.phase)
    ota2 = (circuit.ota2_tau, circuit.ota2_slew / vref, circuit.phase)
    settled1 = circuit.ota1_tau == 0 and math.isinf(circuit.ota1_slew)
    settled2 = circuit.ota2_tau == 0 and math.isinf(circuit.ota2_slew)

    # noise sources, each on its own stream
    streams = [np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(4)]
    if noise:
        variance1, variance2 = sample_noise(circuit, capacitors)
        sigma1 = np.sqrt(variance1) * np.ones(draws)
        sigma2 = np.sqrt(variance2) * np.ones(draws)
    flicker1 = flicker2 = None
    if noise and circuit.ota1_flicker > 0:
        flicker1 = flicker(circuit.ota1_flicker, circuit.clock, samples, draws, streams[2]) / vref
    if noise and circuit.ota2_flicker > 0:
        scale = (c1 + a2) / vref
        flicker2 = scale * flicker(circuit.ota2_flicker, circuit.clock, samples, draws, streams[3])

    x1 = np.full(draws, float(x0[0]))
    x2 = np.full(draws, float(x0[1]))
    v = np.zeros(draws)
    bits = np.empty((samples, draws), dtype=np.int8)
    if states:
        x1_record = np.empty((samples, draws))
        x2_record = np.empty((samples, draws))

    for start in range(0, samples, CHUNK):
        stop = min(start + CHUNK, samples)
        drive1 = np.broadcast_to(charge_gain * u[start:stop] + offset1,
                                 (stop - start, draws)).copy()
        drive2 = np.zeros((stop - start, draws))
        if noise:
            drive1 += sigma1 * streams[0].standard_normal((stop - start, draws))
            drive2 += sigma2 * streams[1].standard_normal((stop - start, draws))
            if flicker1 is not None:
                drive1 += flicker1[start:stop]
            if flicker2 is not None:
                drive2 += flicker2[start:stop]

        for n in range(start, stop):
            if states:
                x1_record[n], x2_record[n] = x1, x2

            # comparator, latched at p1 rise
            threshold = comparator_offset - half_hysteresis * v
            v = np.where(x2 >= threshold, 1.0, -1.0)
            bits[n] = v

            # both integrators in p2
            target1 = leak1 * x1 + a1 * (drive1[n - start] - v)
            target2 = leak2 * x2 + c1 * x1 - a2 * v + drive2[n - start]
            x1 = target1 if settled1 else x1 + settle(target1 - x1, *ota1)
            x2 = target2 if settled2 else x2 + settle(target2 - x2, *ota2)

    if states:
        return bits.T, x1_record.T, x2_record.T
    return bits.T


def simulate(u, x0=(0.0, 0.0), *, circuit=None, noise=False, seed=SEED):
    """Bitstream (+1 or -1 a clock) of one circuit for the input u, in units of full scale.

    Without a circuit this is the ideal loop. See run for noise.
    """
    if np.ndim(u) != 1:
        raise ModelError(f"input has shape {np.shape(u)}, one record needed")
    return run(u, circuit, noise=noise, seed=seed, x0=x0)[0]


def simulate_mismatch(u, circuit=None, *, draws=200, seed=SEED, noise=False):
    """Bitstreams of draws circuits with every unit capacitor drawn, one row a circuit."""
    circuit = Circuit() if circuit is None else circuit
    capacitors = draw_capacitors(circuit, draws, seed)
    return run(u, circuit, capacitors=capacitors, noise=noise, seed=seed)
