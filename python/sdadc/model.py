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
CHUNK_VALUES = 1 << 21  # samples times runs in one chunk of the drive arrays


class ModelError(ValueError):
    pass


@dataclass(frozen=True)
class Circuit:
    """Physical parameters of the loop at one corner and mode.

    The defaults are the ideal loop: nominal capacitors, no parasitics, infinite
    gain, slew rate and swing, instant settling, no offsets and no OTA noise.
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
    ota1_swing: float = math.inf  # V, peak differential output, where x1 (x2) clips
    ota2_swing: float = math.inf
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

        unbounded = ("ota1_gain_db", "ota2_gain_db", "ota1_slew", "ota2_slew", "ota1_swing",
                     "ota2_swing")
        for field in fields(self):
            if field.name not in unbounded and math.isinf(getattr(self, field.name)):
                raise ModelError(f"{field.name} must be finite")

        positive = ["cs1", "ci1", "cs2", "ci2", "ca2", "ota1_gain_db", "ota2_gain_db",
                    "ota1_slew", "ota2_slew", "ota1_swing", "ota2_swing", "phase",
                    "integ1_charge_gain", "vref", "clock"]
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


def draw_capacitors(circuit, draws, seed=SEED, sigma=UNIT_SIGMA):
    """Capacitors of both sides with every unit drawn on its own around its nominal value.

    sigma is the relative spread of one unit, the kit's by default.
    """
    if draws < 1:
        raise ModelError(f"{draws} mismatch draws")
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ModelError(f"unit sigma of {sigma!r}")
    rng = np.random.default_rng(seed)
    drawn = {}
    for name in UNITS:
        count = int(getattr(circuit, f"{name}_units"))
        unit = getattr(circuit, name) / count
        spread = rng.standard_normal((2, draws, count)).sum(axis=-1)
        drawn[name] = unit * (count + sigma * spread)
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
    real = rng.standard_normal((draws, scale.size))
    imaginary = rng.standard_normal((draws, scale.size))
    return np.fft.irfft(scale * (real + 1j * imaginary), samples, axis=-1).T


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
    linear = slew * tau
    exponent = size / linear - (1 + phase / tau)
    exponent = np.minimum(np.maximum(exponent, -phase / tau), 0.0)
    reached = size - np.minimum(size, linear) * np.exp(exponent)
    return np.copysign(np.minimum(reached, slew * phase), move)


def _settler(tau, slew, phase, width):
    """settle for the loop: moves x in place towards target, which it overwrites."""
    if tau == 0 and math.isinf(slew):
        return lambda x, target: np.copyto(x, target)

    if math.isinf(slew):
        reached = -math.expm1(-phase / tau)

        def linear_step(x, target):
            target -= x
            target *= reached
            x += target
        return linear_step

    most = slew * phase
    if tau == 0:
        def slew_step(x, target):
            target -= x
            np.clip(target, -most, most, out=target)
            x += target
        return slew_step

    linear = slew * tau
    size, exponent, part = (np.empty(width) for _ in range(3))

    def step(x, target):
        target -= x
        np.abs(target, out=size)
        np.divide(size, linear, out=exponent)
        np.subtract(exponent, 1 + phase / tau, out=exponent)
        np.maximum(exponent, -phase / tau, out=exponent)
        np.minimum(exponent, 0.0, out=exponent)
        np.exp(exponent, out=exponent)
        np.minimum(size, linear, out=part)
        np.multiply(exponent, part, out=exponent)
        np.subtract(size, exponent, out=size)
        np.minimum(size, most, out=size)
        np.copysign(size, target, out=size)
        x += size
    return step


# Loop

def _input(u):
    """Input records as (samples, records): one record for every circuit, or one a circuit."""
    u = np.asarray(u, dtype=float)
    if u.ndim not in (1, 2) or u.size == 0:
        raise ModelError(f"input has shape {u.shape}, one non-empty record, or one a row, needed")
    if not np.all(np.isfinite(u)):
        raise ModelError("input is not finite")
    return u[:, None] if u.ndim == 1 else u.T


def run(u, circuit=None, *, capacitors=None, noise=False, seed=SEED, seeds=1, dither=0.0,
        x0=(0.0, 0.0), states=False, clips=False):
    """Bitstreams of one or more circuits for the input u, in units of full scale.

    u is one record that every circuit takes, or one record a row, a circuit each. The
    circuits are given by capacitors (see nominal_capacitors and draw_capacitors), nominal
    ones by default, as many as u has rows. Every circuit runs seeds times, and the runs come
    back one a row, circuit by circuit with the seeds innermost.

    With noise, kT/C and OTA noise are drawn from a generator seeded with seed, one draw a
    seed that every circuit takes, so that the circuits differ only by themselves. The OTA
    noise is an estimate from `.noise` (see sample_noise). dither adds white noise of that
    rms (FS) at the input, drawn the same way, with or without noise.

    Returns an int8 array of +1 and -1, one row a run. With states the integrator states x1
    and x2 (in FS) at each decision follow, and with clips the number of clocks of each run at
    which x1 or x2 was held at its OTA's swing.
    """
    circuit = Circuit() if circuit is None else circuit
    if not isinstance(circuit, Circuit):
        raise ModelError(f"{type(circuit).__name__} is not a Circuit")
    if isinstance(seeds, bool) or not isinstance(seeds, numbers.Integral) or seeds < 1:
        raise ModelError(f"seeds = {seeds!r} is not a positive whole number")
    if not (isinstance(dither, numbers.Real) and math.isfinite(dither) and dither >= 0):
        raise ModelError(f"dither = {dither!r} is not a finite rms")
    u = _input(u)
    samples, records = u.shape
    if capacitors is None:
        capacitors = nominal_capacitors(circuit, records)
    coefficients = loop(circuit, capacitors)
    draws = coefficients.a1.size
    if records not in (1, draws):
        raise ModelError(f"{records} input records for {draws} circuits")
    width = draws * seeds
    vref = circuit.vref

    # one value a run, from one a circuit
    leak1, a1, leak2, c1, a2 = (np.repeat(value, seeds) for value in (
        coefficients.leak1, coefficients.a1, coefficients.leak2, coefficients.c1, coefficients.a2))
    charge_gain = circuit.integ1_charge_gain
    offset1 = circuit.integ1_offset / vref
    comparator_offset = circuit.comparator_offset / vref
    half_hysteresis = circuit.comparator_hysteresis / vref / 2
    step1 = _settler(circuit.ota1_tau, circuit.ota1_slew / vref, circuit.phase, width)
    step2 = _settler(circuit.ota2_tau, circuit.ota2_slew / vref, circuit.phase, width)
    limit1 = circuit.ota1_swing / vref
    limit2 = circuit.ota2_swing / vref
    limited = math.isfinite(limit1) or math.isfinite(limit2)

    # noise sources, each on its own stream, one column a seed
    streams = [np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(5)]
    if noise:
        variance1, variance2 = sample_noise(circuit, capacitors)
        sigma1 = (np.sqrt(variance1) * np.ones(draws))[:, None]
        sigma2 = (np.sqrt(variance2) * np.ones(draws))[:, None]
    flicker1 = flicker2 = None
    if noise and circuit.ota1_flicker > 0:
        flicker1 = flicker(circuit.ota1_flicker, circuit.clock, samples, seeds, streams[2]) / vref
    if noise and circuit.ota2_flicker > 0:
        scale2 = ((coefficients.c1 + coefficients.a2) / vref)[:, None]
        flicker2 = flicker(circuit.ota2_flicker, circuit.clock, samples, seeds, streams[3])

    x1 = np.full(width, float(x0[0]))
    x2 = np.full(width, float(x0[1]))
    v = np.zeros(width)
    target1, target2, scratch = (np.empty(width) for _ in range(3))
    bits = np.empty((samples, width), dtype=np.int8)
    if states:
        x1_record = np.empty((samples, width))
        x2_record = np.empty((samples, width))
    if clips:
        clipped = np.zeros(width, dtype=np.int64)
        held, held2 = np.empty(width, dtype=bool), np.empty(width, dtype=bool)

    chunk = max(1, min(CHUNK, CHUNK_VALUES // width))
    for start in range(0, samples, chunk):
        stop = min(start + chunk, samples)
        rows = stop - start
        drive1 = np.empty((rows, draws, seeds))
        drive1[...] = (charge_gain * u[start:stop] + offset1)[:, :, None]
        if noise:
            drive1 += sigma1 * streams[0].standard_normal((rows, 1, seeds))
            drive2 = sigma2 * streams[1].standard_normal((rows, 1, seeds))
            if flicker1 is not None:
                drive1 += flicker1[start:stop, None, :]
            if flicker2 is not None:
                drive2 += scale2 * flicker2[start:stop, None, :]
            drive2 = drive2.reshape(rows, width)
        if dither:
            drive1 += dither * streams[4].standard_normal((rows, 1, seeds))
        drive1 = drive1.reshape(rows, width)

        for n in range(start, stop):
            if states:
                x1_record[n], x2_record[n] = x1, x2

            # comparator, latched at p1 rise
            threshold = comparator_offset
            if half_hysteresis:
                threshold = comparator_offset - half_hysteresis * v
            v = np.where(x2 >= threshold, 1.0, -1.0)
            bits[n] = v

            # both integrators in p2, each from the states before
            np.subtract(drive1[n - start], v, out=target1)
            target1 *= a1
            np.multiply(leak1, x1, out=scratch)
            target1 += scratch
            np.multiply(leak2, x2, out=target2)
            np.multiply(c1, x1, out=scratch)
            target2 += scratch
            np.multiply(a2, v, out=scratch)
            target2 -= scratch
            if noise:
                target2 += drive2[n - start]
            step1(x1, target1)
            step2(x2, target2)

            if limited:
                if clips:
                    np.greater(np.abs(x1, out=scratch), limit1, out=held)
                    np.greater(np.abs(x2, out=scratch), limit2, out=held2)
                    held |= held2
                    clipped += held
                np.clip(x1, -limit1, limit1, out=x1)
                np.clip(x2, -limit2, limit2, out=x2)

    result = [bits.T]
    if states:
        result += [x1_record.T, x2_record.T]
    if clips:
        result.append(clipped)
    return result[0] if len(result) == 1 else tuple(result)


def simulate(u, x0=(0.0, 0.0), *, circuit=None, noise=False, seed=SEED):
    """Bitstream (+1 or -1 a clock) of one circuit for the input u, in units of full scale.

    Without a circuit this is the ideal loop. See run for noise.
    """
    if np.ndim(u) != 1:
        raise ModelError(f"input has shape {np.shape(u)}, one record needed")
    return run(u, circuit, noise=noise, seed=seed, x0=x0)[0]


def simulate_mismatch(u, circuit=None, *, draws=200, seed=SEED, noise=False, seeds=1):
    """Bitstreams of draws circuits with every unit capacitor drawn, one row a circuit and seed.

    With noise every circuit takes the same noise draws (see run).
    """
    circuit = Circuit() if circuit is None else circuit
    capacitors = draw_capacitors(circuit, draws, seed)
    return run(u, circuit, capacitors=capacitors, noise=noise, seed=seed, seeds=seeds)
