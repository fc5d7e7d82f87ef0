import numpy as np

SETTLE_CYCLES = 32
MEASURED_CYCLES = 256
SAMPLE_LEAD = 1e-9
SETTLE_BAND = 5e-4
FINAL_FRACTION = 0.05
OFFSET_CYCLES = 16
WARM_CLOCKS = 4  # cycles of integ1 between the reset's release and a measurement
VCMI_BAND = 5e-3  # V about VREF/2
VCMO_BAND = 20e-3  # V about VDD/2
SUMMING_BAND = 5e-3  # V, summing-node common mode about VCMI
CHARGE_GAIN = 0.25  # Cs1 / Ci1
FULL_SCALE = 1.2


class MeasureError(ValueError):
    pass


def _crossings(time, value, level, rising):
    above = np.asarray(value) >= level
    if rising:
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def rising_edges(time, value, level):
    return _crossings(time, value, level, rising=True)


def falling_edges(time, value, level):
    return _crossings(time, value, level, rising=False)


def _integral(time, value, start, stop):
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid))


# Bitstream

def bitstream(time, bs, rises, vdd):
    """One bit per cycle, +1 or -1, read 1 ns before the rise that ends the cycle."""
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} clock rises, no whole cycle")
    when = np.asarray(rises[1:]) - SAMPLE_LEAD
    if when[0] < time[0]:
        raise MeasureError("first bit would be read before the record starts")
    return np.where(np.interp(when, time, bs) > vdd / 2, 1, -1)


def weighted_mean(bits):
    needed = SETTLE_CYCLES + MEASURED_CYCLES
    if len(bits) < needed:
        raise MeasureError(f"{len(bits)} cycles simulated, {needed} needed")
    k = np.arange(MEASURED_CYCLES)
    weights = np.minimum(k + 1, MEASURED_CYCLES - k).astype(float)
    return float(np.dot(weights, bits[SETTLE_CYCLES:needed]) / weights.sum())


def mean_error_pct(bits, dcin):
    return abs(weighted_mean(bits) - dcin) * 100


def model_gap_signed_pct(bits, model_bits):
    """Weighted bitstream mean of bits less that of model_bits, in % FS."""
    return (weighted_mean(bits) - weighted_mean(model_bits)) * 100


def model_gap_pct(bits, model_bits):
    """Magnitude of the difference of two weighted bitstream means, in % FS."""
    return abs(model_gap_signed_pct(bits, model_bits))


def captured_bits(time, clock, data, level):
    """One bit per rising clock edge after the first, +1 or -1: data at the edge against level.

    This is what a register clocked by clock takes from data. The first edge comes before the
    first decision, so it is left out, as in bitstream.
    """
    rises = rising_edges(time, clock, level)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} capture edges, no whole cycle")
    return np.where(np.interp(rises[1:], time, data) > level, 1, -1)


def register_disagreements(time, clock, q, bits, level):
    """Edges after which the register's output q differs from the bits it should have taken.

    The capture edges are those of captured_bits, and q is read half a clock period after each.
    """
    rises = rising_edges(time, clock, level)
    if len(rises) < 2:
        raise MeasureError(f"{len(rises)} capture edges, no whole cycle")
    when = rises[1:] + 0.5 * float(np.median(np.diff(rises)))
    if len(when) != len(bits):
        raise MeasureError(f"{len(bits)} bits for {len(when)} capture edges")
    if when[-1] > time[-1]:
        raise MeasureError("the record ends before the register output after the last edge")
    held = np.where(np.interp(when, time, q) > level, 1, -1)
    return int(np.count_nonzero(held != np.asarray(bits)))


def measured_window(rises):
    """Start and end of the 256 measured cycles."""
    last = SETTLE_CYCLES + MEASURED_CYCLES
    if len(rises) < last + 1:
        raise MeasureError(f"{len(rises)} clock rises, {last + 1} needed")
    return float(rises[SETTLE_CYCLES]), float(rises[last])


# Power

def mean_power_mw(time, sources, start, stop):
    """Mean power delivered by (volts, branch current) sources over [start, stop].

    ngspice's branch current flows into the positive terminal, so a source
    delivers -v*i.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(
            f"window {start:g} to {stop:g} s is not inside the record "
            f"({time[0]:g} to {time[-1]:g} s)")
    energy = sum(-volts * _integral(time, current, start, stop) for volts, current in sources)
    return energy / (stop - start) * 1e3


# Settling

def settle_ns(time, vout, p2, vdd, start=0.0):
    level = vdd / 2
    rises = rising_edges(time, p2, level)
    rises = rises[rises > start]
    if not rises.size:
        raise MeasureError(f"p2 never rises after {start:g} s")
    rise = rises[0]
    falls = falling_edges(time, p2, level)
    falls = falls[falls > rise]
    end = falls[0] if falls.size else time[-1]

    tail = end - FINAL_FRACTION * (end - rise)
    final = _integral(time, vout, tail, end) / (end - tail)
    first = int(np.searchsorted(time, rise, side="right")) - 1
    step = final - vout[first]
    if step == 0:
        raise MeasureError("vout does not step at the p2 rise")
    band = SETTLE_BAND * abs(step)

    last = int(np.searchsorted(time, end, side="right"))
    deviation = vout[first:last] - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    last_out = outside[-1]
    if last_out == deviation.size - 1:
        raise MeasureError("vout never enters the settling band")

    # Interpolate where the deviation meets the band edge on its own side
    edge = np.copysign(band, deviation[last_out])
    fraction = (edge - deviation[last_out]) / (deviation[last_out + 1] - deviation[last_out])
    t0, t1 = time[first + last_out], time[first + last_out + 1]
    settled = t0 + fraction * (t1 - t0)
    return max(settled - rise, 0.0) * 1e9


# Power-up reset

def release_time(time, rst, vdd):
    """Last fall of the power-up reset through vdd / 2, after which it must stay low."""
    level = vdd / 2
    falls = falling_edges(time, rst, level)
    if not falls.size or rst[-1] >= level:
        raise MeasureError("the power-up reset is never released")
    return float(falls[-1])


def warm_end(time, p2, rst, vdd, clocks=WARM_CLOCKS):
    """The p2 fall that ends the clocks-th cycle after the reset's release."""
    release = release_time(time, rst, vdd)
    falls = falling_edges(time, p2, vdd / 2)
    falls = falls[falls > release]
    if falls.size < clocks:
        raise MeasureError(f"{falls.size} p2 falls after the reset's release, {clocks} needed "
                           f"to warm up")
    return float(falls[clocks - 1])


def reference_settle_us(time, clock, vcmi, vcmo, summing, vdd, vref, start):
    """Time in us from start until VCMI, VCMO and the summing-node common modes stay in band.

    summing holds the (p, n) pairs of summing nodes. Every node is read SAMPLE_LEAD before each
    clock edge after start, where it has settled from the edge before. Returns the time and
    whether the last reading is in band; if it is not, the time is that of the whole record,
    a lower bound.
    """
    level = vdd / 2
    edges = np.sort(np.concatenate((rising_edges(time, clock, level),
                                    falling_edges(time, clock, level))))
    when = edges[edges - SAMPLE_LEAD > start] - SAMPLE_LEAD
    if when.size < 2:
        raise MeasureError("fewer than two clock edges after the supply ramp")
    inputs = np.interp(when, time, vcmi)
    inside = np.abs(inputs - vref / 2) <= VCMI_BAND
    inside &= np.abs(np.interp(when, time, vcmo) - vdd / 2) <= VCMO_BAND
    for positive, negative in summing:
        common = (np.interp(when, time, positive) + np.interp(when, time, negative)) / 2
        inside &= np.abs(common - inputs) <= SUMMING_BAND
    if not inside[-1]:
        return (when[-1] - start) * 1e6, False
    outside = np.flatnonzero(~inside)
    settled = when[outside[-1] + 1] if outside.size else when[0]
    return (settled - start) * 1e6, True


def settle_after_release_ns(time, vout, p2, rst, vdd):
    """settle_ns of the last p2, which must begin after the warm-up."""
    rises = rising_edges(time, p2, vdd / 2)
    if not rises.size:
        raise MeasureError("p2 never rises")
    if rises[-1] < warm_end(time, p2, rst, vdd):
        raise MeasureError("the step's p2 begins before the warm-up after the reset's release ends")
    return settle_ns(time, vout, p2, vdd, start=float(np.nextafter(rises[-1], -np.inf)))


# Second integrator

C1_CYCLES = 8  # p2 phases over which integ2's charge gain is read


def charge_gain_after_release(time, va, vb, p2, rst, vdd, dx, cycles=C1_CYCLES):
    """c1 of two integrators that take x1 = +dx and -dx, read over cycles p2 falls after warm-up.

    Each output gains c1 * x1 in each p2, so the difference of the two ramps is 2 * c1 * dx a
    cycle, and whatever both share (the DAC steps, the offset) drops out.
    """
    falls = falling_edges(time, p2, vdd / 2)
    falls = falls[falls >= warm_end(time, p2, rst, vdd)]
    if falls.size < cycles + 1:
        raise MeasureError(f"{falls.size} p2 falls after the warm-up, {cycles + 1} needed")
    ends = falls[[0, cycles]]
    ramp = np.diff(np.interp(ends, time, va))[0] - np.diff(np.interp(ends, time, vb))[0]
    return float(ramp / (2 * dx * cycles))


# Offset

def input_offset_v(time, vout, p2, vdd, start=None):
    """Offset from the ramp of vout over OFFSET_CYCLES p2 falls, the first at start or after."""
    falls = falling_edges(time, p2, vdd / 2)
    if start is not None:
        falls = falls[falls >= start]
    if falls.size < OFFSET_CYCLES + 1:
        raise MeasureError(f"{falls.size} p2 falls, {OFFSET_CYCLES + 1} needed")
    before, after = np.interp(falls[[0, OFFSET_CYCLES]], time, vout)
    return float((after - before) / (OFFSET_CYCLES * CHARGE_GAIN))


def offset_pct(time, vout, p2, vdd):
    return abs(input_offset_v(time, vout, p2, vdd)) / FULL_SCALE * 100


def offset_after_release_v(time, vout, p2, rst, vdd):
    """Signed input offset in V over the cycles that follow the warm-up."""
    return input_offset_v(time, vout, p2, vdd, start=warm_end(time, p2, rst, vdd))
