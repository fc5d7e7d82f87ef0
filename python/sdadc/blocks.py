"""Short block simulations that give the model its parameters at one corner and mode."""

import math
import os
import re
import resource
import subprocess
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from .measure import WARM_CLOCKS, MeasureError, release_time
from .model import Circuit, loop
from .netlist import integ1_capacitors, integ2_capacitors
from .waveform import read_wrdata

ROOT = Path(__file__).resolve().parents[2]
TEMPLATES = ROOT / "benches/model"
CLOCK_HZ = {0: 5.12e6, 1: 1.28e6}
POINTS = 65536
OSR = 128
LOW_BINS = 3
BOLTZMANN = 1.380649e-23
KELVIN = 273.15

OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
FAILURE = re.compile(r"error:|\berror\b|^\s*fatal|simulation\(s\) aborted|timestep too small"
                     r"|singular matrix|no convergence|can't find|unknown parameter"
                     r"|could not find|not found", re.IGNORECASE)
HALT = re.compile(r"timestep too small", re.IGNORECASE)
HALT_TIME = re.compile(r"time\s*=\s*([-+0-9.eE]+)")
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.IGNORECASE)
DONE = "block done"
MARKER = re.compile(r"@[A-Z0-9_]+@")

THERMAL_BAND = (1e6, 10e6)  # Hz, flat part of the input-referred noise
SLOPE_WINDOW = 1e-9  # s, span of the slopes of a step response
SLOPE_FIT = (0.1, 0.003)  # slope from 10% down to 0.3% of its peak, for the time constant
SLOPE_FIT_LEAST = 0.02  # the fit needs the slope to fall at least this far
KICK_SPAN = 0.15  # share of the phase in which switch kicks are looked for
READ_LEAD = 1e-9  # s, states are read this long before p1 falls
RAMP_SPAN = 1e-3  # V, comparator input steps from -RAMP_SPAN to RAMP_SPAN and back
RAMP_CYCLES = 50  # clock cycles each way


class BlockError(ValueError):
    pass


class StepHalt(BlockError):
    """ngspice stopped a transient on a time step too small, at time (s) where it says so."""

    def __init__(self, message, time=None):
        super().__init__(message)
        self.time = time


@dataclass(frozen=True)
class Corner:
    name: str
    header: Path
    netlist: Path
    vdd: float
    vref: float
    temp: float


# Running ngspice

def spiceinit_text():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        if not (folder / name).is_file():
            raise BlockError(f"no OSDI model {folder / name}")
        lines.append(f"osdi {folder / name}")
    return "\n".join(lines) + "\n"


def fill(template, values):
    path = TEMPLATES / template
    try:
        text = path.read_text()
    except OSError as error:
        raise BlockError(f"deck template {path}: {error}") from None
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    left = MARKER.findall(text)
    if left:
        raise BlockError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


class Runner:
    """Runs decks one at a time, each in its own folder, and keeps their CPU times."""

    def __init__(self, folder, corner):
        self.folder = Path(folder)
        self.corner = corner
        self.cpu = {}

    def run(self, name, deck):
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(spiceinit_text())
        (folder / "deck.sp").write_text(deck)
        log_path = folder / "deck.log"
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with open(log_path, "w") as log:
            try:
                result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
            except OSError as error:
                raise BlockError(f"{name}: ngspice did not start: {error}") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        self.cpu[name] = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
        text = log_path.read_text(errors="replace")
        if result.returncode != 0:
            raise BlockError(f"{name}: ngspice exited with {result.returncode}, see {log_path}")
        for line in text.splitlines():
            if FAILURE.search(line):
                message = f"{name}: ngspice: {line.strip()}, see {log_path}"
                if HALT.search(line):
                    found = HALT_TIME.search(line)
                    raise StepHalt(message, float(found.group(1)) if found else None)
                raise BlockError(message)
        if not any(line.strip() == DONE for line in text.splitlines()):
            raise BlockError(f"{name}: the deck did not reach its end, see {log_path}")
        return folder, text

    def deck_values(self, title, lp):
        return {"TITLE": f"{title} {self.corner.name} lp={lp}", "HEADER": self.corner.header,
                "NETLIST": self.corner.netlist, "LP_VOLTS": f"{lp * self.corner.vdd:.6g}"}


def figures(text, names, where="log"):
    """Values printed as 'name = number', each exactly once and finite."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if name in found:
                raise BlockError(f"{where}: {name} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BlockError(f"{where}: {name} = {match.group(2)!r} is not a number") from None
            if not math.isfinite(value):
                raise BlockError(f"{where}: {name} is not finite")
            found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BlockError(f"{where}: no {', '.join(missing)}")
    return found


# OTA gain

def ota_gain(runner, which, lp):
    """DC gain in dB of OTA1 or OTA2 in its integrator's networks, the lower of p1 and p2."""
    bench = ROOT / f"benches/{which}.sp"
    try:
        lines = bench.read_text().splitlines()
    except OSError as error:
        raise BlockError(f"{bench}: {error}") from None
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    deck = "\n".join([f"{which} gain {runner.corner.name} lp={lp}",
                      f".include {runner.corner.header}", f".include {runner.corner.netlist}",
                      f".param lp={lp}", *body, ".control", *margin_lines(), f"echo {DONE}",
                      ".endc", ".end", ""])
    name = f"{which}_gain_lp{lp}"
    _, log = runner.run(name, deck)
    return figures(log, ["gain_db"], name)["gain_db"]


# OTA output swing

# output cascodes of the p2 network's OTA in the gain decks, the devices that leave saturation
# first as the outputs move apart
CASCODES = {"m6": "nsg13_hv_pmos", "m7": "nsg13_hv_pmos", "m8": "nsg13_hv_nmos",
            "m9": "nsg13_hv_nmos"}


def margin_lines():
    """Control lines that print the output cascodes' vds - vdsat at the operating point."""
    lines = []
    for device, model in CASCODES.items():
        instance = f"@n.xotaa.x{device}.{model}"
        lines.append(f"let margin_{device} = {instance}[vds] - {instance}[vdss]")
    lines.append("print " + " ".join(f"margin_{device}" for device in CASCODES))
    return lines


def ota_swing(runner, which, lp):
    """Differential output swing (V, peak) of OTA1 or OTA2 from its gain run's operating point.

    Each output moves by half the differential swing and leaves saturation when its cascode's
    vds - vdsat is used up, so the swing is twice the smallest of the four margins. The gain
    run must have been made by ota_gain at this corner and mode.
    """
    name = f"{which}_gain_lp{lp}"
    path = runner.folder / name / "deck.log"
    try:
        log = path.read_text(errors="replace")
    except OSError as error:
        raise BlockError(f"{name}: no log of the gain run ({error})") from None
    margins = figures(log, [f"margin_{device}" for device in CASCODES], name)
    smallest = min(margins.values())
    if smallest <= 0:
        raise BlockError(f"{name}: an output cascode is out of saturation at the operating point "
                         f"({smallest:g} V)")
    return 2 * smallest


# OTA noise

def noise_figures(frequency, density, clock):
    """Thermal density and flicker coefficient of an input-referred density (V^2/Hz).

    The thermal density is the constant of a fit of a + b/f over THERMAL_BAND, so the tail of
    the flicker noise is not counted in it. The flicker coefficient K (V^2, density K/f) gives
    the same in-band power above the thermal density as the simulated one, over the bins that
    the SNDR counts (LOW_BINS to the band edge).
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise BlockError("noise record is empty or ragged")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise BlockError("noise density is not finite and positive")
    if np.any(np.diff(frequency) <= 0):
        raise BlockError("noise frequencies do not rise")
    low, high = THERMAL_BAND
    flat = (frequency >= low) & (frequency <= high)
    if flat.sum() < 3:
        raise BlockError(f"noise record has no points from {low:g} to {high:g} Hz")
    basis = np.column_stack([np.ones(flat.sum()), 1 / frequency[flat]])
    (thermal, _), *_ = np.linalg.lstsq(basis, density[flat], rcond=None)
    thermal = float(thermal)
    if thermal <= 0:
        raise BlockError(f"thermal noise density of {thermal:g} V^2/Hz")

    band_low = LOW_BINS * clock / POINTS
    band_high = clock / (2 * OSR)
    if frequency[0] > band_low or frequency[-1] < band_high:
        raise BlockError(f"noise record does not cover {band_low:g} to {band_high:g} Hz")
    grid = np.geomspace(band_low, band_high, 200)
    excess = np.interp(np.log(grid), np.log(frequency), density) - thermal
    power = np.trapezoid(np.clip(excess, 0, None), grid)
    flicker = float(power / math.log(band_high / band_low))
    return thermal, flicker


def gamma(noise_current, gm, temp):
    """Channel noise factor: drain noise current density (A^2/Hz) over 4kT gm."""
    if gm <= 0 or noise_current <= 0:
        raise BlockError(f"gamma needs positive gm and noise current ({gm:g} S, "
                         f"{noise_current:g} A^2/Hz)")
    return noise_current / (4 * BOLTZMANN * (temp + KELVIN) * gm)


def pair_current_noise(frequency, inoise, onoise, pair, gm):
    """Drain noise current density (A^2/Hz) of one input device over THERMAL_BAND.

    pair is the device's output noise (V/sqrt(Hz)). Referred to the differential input, one
    device's drain noise current i reads i/gm, and the input-referred part is its output part
    over the gain onoise/inoise.
    """
    frequency, inoise, onoise, pair = (np.asarray(values, dtype=float)
                                       for values in (frequency, inoise, onoise, pair))
    low, high = THERMAL_BAND
    flat = (frequency >= low) & (frequency <= high)
    if flat.sum() < 3 or np.any(inoise[flat] <= 0):
        raise BlockError("noise record has no usable points in the thermal band")
    gain = onoise[flat] / inoise[flat]
    return float(np.mean((pair[flat] / gain) ** 2)) * gm ** 2


OTA_NETWORK = {
    # OTA cell, bias line, integrating units, sampling units, summing-node wire load
    "ota1": ("ota", "vbp1", 16, 4, "160f"),
    "ota2": ("ota2", "vbp2", 4, 3, "10f"),
}
PAIR = "n.xota.xm2.nsg13_hv_pmos"


def ota_noise(runner, which, lp):
    """Input-referred differential noise of OTA1 or OTA2 and its input pair's gamma."""
    cell, bias, integrating, sampling, wire = OTA_NETWORK[which]
    values = runner.deck_values(f"{which} noise", lp)
    values.update({"OTA": cell, "VBP": bias, "CI_UNITS": integrating, "CS_UNITS": sampling,
                   "CP": wire, "PAIR": PAIR})
    name = f"{which}_noise_lp{lp}"
    folder, log = runner.run(name, fill("ota_noise.sp", values))
    found = figures(log, ["gm", "sid"], name)
    columns = ["inoise_spectrum", "onoise_spectrum", f"onoise_{PAIR}_idid",
               f"onoise_{PAIR}_ididedge"]
    wave = read_wrdata(folder / "noise.txt", columns)
    thermal, flicker = noise_figures(wave["time"], wave["inoise_spectrum"] ** 2, CLOCK_HZ[lp])
    pair = np.hypot(wave[columns[2]], wave[columns[3]])
    current = pair_current_noise(wave["time"], wave["inoise_spectrum"],
                                 wave["onoise_spectrum"], pair, found["gm"])
    temp = runner.corner.temp
    return {"thermal": thermal, "flicker": flicker, "gm": found["gm"],
            "gamma": gamma(current, found["gm"], temp),
            "gamma_op": gamma(found["sid"], found["gm"], temp)}


# Comparator

def comparator_thresholds(up, up_decisions, down, down_decisions):
    """Offset and full hysteresis width from decisions on a rising and then a falling input.

    up and down are the differential inputs at the latches and the decisions the bits (0 or 1)
    taken there. Each side must change its decision exactly once, and its threshold is the
    midpoint of the two inputs around the change.
    """
    def threshold(inputs, decisions, first, last, direction):
        inputs = np.asarray(inputs, dtype=float)
        decisions = np.asarray(decisions)
        if inputs.shape != decisions.shape or inputs.size < 2:
            raise BlockError("comparator record is empty or ragged")
        if not np.all(np.isin(decisions, (0, 1))):
            raise BlockError("comparator decisions are not 0 or 1")
        if np.any(np.diff(inputs) * direction <= 0):
            raise BlockError(f"comparator input does not {'rise' if direction > 0 else 'fall'}")
        changes = np.flatnonzero(np.diff(decisions) != 0)
        if changes.size != 1 or decisions[0] != first or decisions[-1] != last:
            raise BlockError(f"comparator decisions change {changes.size} times from "
                             f"{decisions[0]} to {decisions[-1]} on an input from "
                             f"{inputs[0]:g} to {inputs[-1]:g} V, once from {first} expected")
        index = changes[0]
        return 0.5 * (inputs[index] + inputs[index + 1])

    rising = threshold(up, up_decisions, 0, 1, 1)
    falling = threshold(down, down_decisions, 1, 0, -1)
    return 0.5 * (rising + falling), rising - falling


def staircase(period, span, cycles, first=10e-9, lead=3):
    """PWL points of an input that steps from -span to span and back, cycles levels each way.

    The clock rises at first + k period; each level is set in the middle of the low half before
    its latch. Returns the PWL text, the latch times and the levels at them, and the stop time.
    """
    # levels sit half a step off zero, so none falls on a threshold at zero
    rising = -span + (np.arange(cycles) + 0.5) * (2 * span / cycles)
    levels = np.concatenate([rising, rising[::-1]])
    latches = first + (lead + np.arange(levels.size)) * period
    points = [(0.0, levels[0])]
    for latch, level in zip(latches, levels):
        change = latch - period / 4
        points += [(change, points[-1][1]), (change + 1e-9, level)]
    text = " ".join(f"{time:.10g} {value:.10g}" for time, value in points)
    return text, latches, levels, latches[-1] + period


def comparator(runner, lp):
    """Offset and full hysteresis width of the comparator, differential at its input."""
    period = 1 / CLOCK_HZ[lp]
    pwl, latches, levels, stop = staircase(period, RAMP_SPAN, RAMP_CYCLES)
    values = runner.deck_values("comparator staircase", lp)
    values.update({"PERIOD": f"{period:.10g}", "STAIRCASE": pwl, "STOP": f"{stop:.10g}"})
    name = f"comparator_lp{lp}"
    folder, _ = runner.run(name, fill("comparator_ramp.sp", values))
    wave = read_wrdata(folder / "ramp.txt", ["p1", "q", "vin"])
    vdd = runner.corner.vdd
    rises = edges(wave["time"], wave["p1"], vdd / 2, rising=True)
    found = np.array([np.min(np.abs(rises - latch)) if rises.size else np.inf
                      for latch in latches])
    if np.any(found > period / 4):
        raise BlockError(f"{name}: the clock does not rise at every latch of the staircase")
    # each decision is read just before the next latch, and the input at the latch itself
    inputs = np.interp(latches, wave["time"], wave["vin"])
    if np.max(np.abs(inputs - levels)) > 1e-3 * RAMP_SPAN:
        raise BlockError(f"{name}: the staircase is not at its levels at the latches")
    read = latches + period - READ_LEAD
    if read[-1] > wave["time"][-1]:
        raise BlockError(f"{name}: the record ends before the last decision")
    decisions = (np.interp(read, wave["time"], wave["q"]) > vdd / 2).astype(int)
    half = levels.size // 2
    offset, hysteresis = comparator_thresholds(levels[:half], decisions[:half],
                                               levels[half:], decisions[half:])
    return {"offset": offset, "hysteresis": hysteresis, "step": 2 * RAMP_SPAN / RAMP_CYCLES}


# Waveforms

def edges(time, value, level, rising):
    above = np.asarray(value) >= level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    t0, t1 = time[index], time[index + 1]
    v0, v1 = value[index], value[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def step_response(time, vout, start, stop):
    """Slew rate (V/s) and linear time constant (s) of a step that begins at start.

    Both come from the slope of the output over SLOPE_WINDOW, taken in the direction of the
    step. The switch edges kick the output first, often the wrong way, so the response is taken
    from the last slope against the step within the first KICK_SPAN of the phase. The slew rate
    is the peak slope after that, and the time constant is fitted to the log of the slope while
    it falls from SLOPE_FIT[0] to SLOPE_FIT[1] of the peak, so it needs no final value and holds
    for a step that has not settled when the phase ends.
    """
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 10:
        raise BlockError(f"{inside.sum()} points from {start:g} to {stop:g} s")
    step = float(np.interp(stop, time, vout) - np.interp(start, time, vout))
    if abs(step) < 1e-3:
        raise BlockError(f"step of {step:g} V is too small to measure")

    spacing = SLOPE_WINDOW / 10
    grid = np.arange(start, stop - SLOPE_WINDOW, spacing)
    sampled = np.interp(grid, time, vout)
    slopes = (np.interp(grid + SLOPE_WINDOW, time, vout) - sampled) / SLOPE_WINDOW
    slopes *= np.sign(step)
    early = np.flatnonzero((slopes <= 0) & (grid < start + KICK_SPAN * (stop - start)))
    begin = early[-1] + 1 if early.size else 0
    peak = begin + int(np.argmax(slopes[begin:]))
    slew = float(slopes[peak])
    if slew <= 0:
        raise BlockError("the output never moves towards its final value")

    high, low = SLOPE_FIT
    after = slopes[peak:] / slew
    entered = np.flatnonzero(after < high)
    if entered.size == 0:
        raise BlockError("the slope never falls in the phase")
    first = peak + entered[0]
    below = np.flatnonzero(slopes[first:] / slew < low)
    last = first + below[0] if below.size else len(slopes)
    reached = slopes[last - 1] / slew
    if reached > SLOPE_FIT_LEAST or last - first < 10:
        raise BlockError(f"the slope falls only to {reached:.3g} of its peak in the phase, "
                         f"too little to fit a time constant")
    window = slice(first, last)
    if np.any(slopes[window] <= 0):
        raise BlockError("the output turns back while it settles")
    fitted, _ = np.polyfit(grid[window] + SLOPE_WINDOW / 2, np.log(slopes[window]), 1)
    if fitted >= 0:
        raise BlockError("the slope does not fall while the output settles")
    return {"slew": slew, "tau": float(-1.0 / fitted), "step": step}


def charge_transfer(index, increments, dac, leak, vref, at):
    """Reference gain and offset of integ1 from alternating cycles, as they stand at cycle at.

    increments are the changes of x1 (V, differential) over the cycles numbered index, with the
    input at its common mode, and dac the decision (+1 or -1) of each. leak is the part of x1
    that each cycle loses through finite gain, which the model applies on its own, given as the
    x1 before each cycle times (1 - leak1). The bench is still settling slowly, so the increments
    of each decision are fitted with a straight line over the cycles and read at cycle at.
    Returns a1 (x1 change per reference volt), the offset in V at the input, and the increment
    that a -1 decision gives at cycle at.
    """
    index, increments, dac, leak = (np.asarray(values, dtype=float)
                                    for values in (index, increments, dac, leak))
    if not index.shape == increments.shape == dac.shape == leak.shape or increments.size < 4:
        raise BlockError("charge record is empty or ragged")
    if not np.all(np.isin(dac, (-1.0, 1.0))):
        raise BlockError("the DAC is not at +1 or -1")
    corrected = increments + leak
    trends = {}
    for decision in (1.0, -1.0):
        chosen = dac == decision
        if chosen.sum() < 2:
            raise BlockError(f"fewer than two cycles with the DAC at {decision:+g}")
        slope, intercept = np.polyfit(index[chosen], corrected[chosen], 1)
        trends[decision] = intercept + slope * at
    plus, minus = trends[1.0], trends[-1.0]
    reference = 0.5 * (minus - plus)  # a1 vref
    if reference <= 0:
        raise BlockError(f"x1 moves {reference:g} V against the DAC, not with it")
    a1 = reference / vref
    offset = 0.5 * (minus + plus) / a1
    return {"a1": a1, "offset": offset, "minus": minus}


# integ1 transient

MEASURED_CYCLES = 8
POWER_UP_UNTIL = 2.5e-6  # s, clock held and the deck's reltol until then; the reset is released by then
DENSE = 200  # breakpoints a clock period in the two step cycles' p2
DENSE_MARGIN = 5e-9  # s
FULL_SCALE_STEP = 1.2  # V, differential input of the step cycles
ACCEPTED = re.compile(r"Accepted timepoints\s*=\s*(\d+)")
RELTOL = re.compile(r"\breltol\s*=\s*([-+0-9.eE]+)", re.IGNORECASE)


@dataclass(frozen=True)
class Schedule:
    """reltol of the clocked cycles between power-up and step (0 keeps the deck's own), the
    largest time step as a fraction of the clock period, and the cycles before the measured
    ones."""
    clocked: float
    steps_per_cycle: int
    warm_cycles: int


STEP_SCHEDULE = Schedule(clocked=1e-3, steps_per_cycle=100, warm_cycles=WARM_CLOCKS)
# The SG13G2 transistors sometimes stop a transient on a time step too small (at ff_cold in
# low-power mode, 3.2 us in). The step run is then repeated with the clocked cycles at these
# tighter tolerances, as the modulator bench does.
STEP_RETRIES = (8.5e-4, 7e-4, 5e-4)


def header_reltol(header):
    try:
        found = RELTOL.findall(Path(header).read_text())
    except OSError as error:
        raise BlockError(f"header {header}: {error}") from None
    return float(found[-1]) if found else 1e-3


def cycles(time, p1, p2, vdd):
    """p1 rise, p1 fall, p2 rise and p2 fall of each whole cycle, one row a cycle."""
    level = vdd / 2
    p1_rises = edges(time, p1, level, rising=True)
    p1_falls = edges(time, p1, level, rising=False)
    p2_rises = edges(time, p2, level, rising=True)
    p2_falls = edges(time, p2, level, rising=False)
    rows = []
    for index, rise in enumerate(p1_rises[:-1]):
        following = p1_rises[index + 1]
        row = [rise]
        for events in (p1_falls, p2_rises, p2_falls):
            inside = events[(events > row[-1]) & (events < following)]
            if inside.size != 1:
                raise BlockError(f"cycle from {rise:g} s has {inside.size} edges where one "
                                 f"is expected; the phases overlap or are missing")
            row.append(inside[0])
        rows.append(row)
    if not rows:
        raise BlockError("no whole clock cycle in the record")
    return np.array(rows)


def dense_text(start, stop, spacing):
    """PWL points that put a breakpoint every spacing from start to stop."""
    times = np.arange(start, stop + spacing / 2, spacing)
    values = np.where(np.arange(times.size) % 2, 1e-6, 0.0)
    return " ".join(f"{time:.10g} {value:g}" for time, value in zip(times, values))


def decision_text(clock_start, period, step_cycle, vdd, edge=1e-9):
    """PWL points of the DAC decision: high in even cycles and low in odd ones, then low from the
    step cycle on.

    Each change comes a quarter period after the clock rises, in the middle of p1, as the
    comparator's does after it latches at p1's rise. It must not come earlier: at ss_hot p2 and
    p2d end some 7 ns after the clock's edge, and a change while p2d is still high switches
    the DAC inside the integrating phase.
    """
    points = [(0.0, 0.0)]
    for cycle in range(step_cycle + 1):
        level = vdd if cycle % 2 == 0 and cycle < step_cycle else 0.0
        if level == points[-1][1]:
            continue
        change = clock_start + (cycle + 0.25) * period
        points += [(change, points[-1][1]), (change + edge, level)]
    return " ".join(f"{time:.10g} {value:.6g}" for time, value in points)


def integ1_step(runner, lp, leak, schedule=STEP_SCHEDULE):
    """Slew rates, time constants, charge gain and offset from one transient of integ1.

    leak is 1 - leak1 of the model for the circuit's gain and capacitors: the part of x1 that
    each cycle loses through finite gain, which the model applies on its own.
    """
    period = 1 / CLOCK_HZ[lp]
    step_cycle = schedule.warm_cycles + MEASURED_CYCLES + 1
    reltol = header_reltol(runner.corner.header)
    step_start = POWER_UP_UNTIL + step_cycle * period
    until = step_start - period
    corner = runner.corner
    values = runner.deck_values("integ1 step", lp)
    values.update({"ROOT": ROOT, "PERIOD": f"{period:.10g}", "STEP_CYCLE": step_cycle,
                   "CLOCK_START": f"{POWER_UP_UNTIL:.10g}",
                   "DECISIONS": decision_text(POWER_UP_UNTIL, period, step_cycle, corner.vdd),
                   "STEPS_PER_CYCLE": schedule.steps_per_cycle,
                   "CLOCKED_FROM": f"{POWER_UP_UNTIL:.10g}", "CLOCKED_UNTIL": f"{until:.10g}",
                   "RELTOL_CLOCKED": f"{schedule.clocked or reltol:g}", "RELTOL": f"{reltol:g}",
                   "DENSE": dense_text(step_start + period / 2 - DENSE_MARGIN,
                                       step_start + 2 * period + DENSE_MARGIN, period / DENSE),
                   "DENSE_STEP": f"{period / DENSE:.3g}"})
    name = f"integ1_step_lp{lp}"
    retries = [tolerance for tolerance in STEP_RETRIES if tolerance < schedule.clocked]
    halts = []
    while True:
        try:
            folder, log = runner.run(name, fill("integ1_step.sp", values))
            break
        except StepHalt as halt:
            if not retries:
                raise
            # said in the bench's own words: ngspice's message stays in the kept log
            when = f"{halt.time * 1e6:.3f} us in" if halt.time is not None else "on its way"
            tighter = f"{retries.pop(0):g}"
            halts.append(f"ngspice halted {name} {when} at clocked reltol "
                         f"{values['RELTOL_CLOCKED']} (log kept in {name}/deck.log); run again "
                         f"at {tighter}")
            values["RELTOL_CLOCKED"] = tighter
            name = f"integ1_step_lp{lp}_reltol{tighter}"
    wave = read_wrdata(folder / "step.txt", ["p1", "p2", "x1", "x2", "dac", "u", "rst"])
    result = integ1_figures(wave, corner.vdd, corner.vref, leak, step_start, period)
    accepted = ACCEPTED.findall(log)
    if len(accepted) != 1:
        raise BlockError(f"{name}: {len(accepted)} counts of accepted time points in the log")
    result["steps"] = int(accepted[0])
    result["halts"] = halts
    return result


def integ1_figures(wave, vdd, vref, leak, step_start, period):
    time = wave["time"]
    table = cycles(time, wave["p1"], wave["p2"], vdd)
    rises, falls, p2_rises, p2_falls = table.T
    step = int(np.searchsorted(rises, step_start - period / 4))
    if step + 1 >= len(rises) or step < MEASURED_CYCLES + 2:
        raise BlockError(f"step cycle {step} of {len(rises)} whole cycles")

    read = falls - READ_LEAD
    x1 = np.interp(read, time, wave["x1"])
    inputs = np.interp(read, time, wave["u"])
    dac = np.where(np.interp(0.5 * (p2_rises + p2_falls), time, wave["dac"]) > vdd / 2, 1.0, -1.0)

    # the input steps in the p2 before the step cycle, which kicks that cycle
    measured = np.arange(step - 1 - MEASURED_CYCLES, step - 1)
    try:
        release = release_time(time, wave["rst"], vdd)
    except MeasureError as error:
        raise BlockError(str(error)) from None
    warm = np.count_nonzero(rises[:measured[0]] > release)
    if warm < WARM_CLOCKS:
        raise BlockError(f"{warm} cycles between the reset's release and the measured ones, "
                         f"{WARM_CLOCKS} needed")
    if np.any(np.abs(inputs[measured]) > 1e-3):
        raise BlockError("the input is off its common mode in the measured cycles")
    if dac[step] != -1 or dac[step + 1] != -1:
        raise BlockError("the DAC is not at -vref in the step cycles")
    if abs(inputs[step] - FULL_SCALE_STEP) > 1e-3:
        raise BlockError(f"the step cycle samples {inputs[step]:g} V, not {FULL_SCALE_STEP} V")

    increments = x1[measured + 1] - x1[measured]
    transfer = charge_transfer(measured, increments, dac[measured], leak * x1[measured], vref,
                               step)
    stepped = x1[step + 1] - x1[step] + leak * x1[step]
    charge_gain = (stepped - transfer["minus"]) / (transfer["a1"] * inputs[step])

    ota1 = step_response(time, wave["x1"], p2_rises[step], p2_falls[step])
    ota2 = step_response(time, wave["x2"], p2_rises[step + 1], p2_falls[step + 1])
    phase = float(np.mean(p2_falls[measured] - p2_rises[measured]))
    return {"a1": transfer["a1"], "offset": transfer["offset"], "charge_gain": charge_gain,
            "phase": phase,
            "slew1": ota1["slew"], "tau1": ota1["tau"], "step1": ota1["step"],
            "slew2": ota2["slew"], "tau2": ota2["tau"], "step2": ota2["step"]}


# Model circuit from the block runs

A1_AGREEMENT = 0.02  # netlist and transient a1 must agree this well


def mean_of_sides(sides):
    return float(np.mean(list(sides.values())))


def loop_capacitors(netlist):
    """Capacitors of both integrators read from a netlist, with integ2 from spice/integ2.spice.

    Returns what the reader found for integ1 and integ2, and the means of the two sides as
    Circuit fields.
    """
    text = Path(netlist).read_text()
    integ2_text = (ROOT / "spice/integ2.spice").read_text() + text
    first = integ1_capacitors(text)
    second = integ2_capacitors(integ2_text)
    fixed = {"cs1": mean_of_sides(first.cs1), "ci1": mean_of_sides(first.ci1),
             "cp1": mean_of_sides(first.cp1), "cs2": mean_of_sides(second.cs2),
             "ci2": mean_of_sides(second.ci2), "ca2": mean_of_sides(second.ca2),
             "cp2": mean_of_sides(second.cp2)}
    fixed.update({f"{name}_units": count for name, count in {**first.units, **second.units}.items()})
    return first, second, fixed


def circuit_for_mode(runner, lp, fixed, noise=True):
    """Model circuit of one mode from OTA gains, the comparator staircase and the integ1 step.

    fixed holds the capacitors, temp and vref. Without noise the two .noise runs are skipped
    and the circuit has no OTA noise. Returns the circuit, the block figures and the notes
    for the log.
    """
    gain1 = ota_gain(runner, "ota1", lp)
    gain2 = ota_gain(runner, "ota2", lp)
    noise1 = ota_noise(runner, "ota1", lp) if noise else None
    noise2 = ota_noise(runner, "ota2", lp) if noise else None
    decision = comparator(runner, lp)

    # the transient's offset is taken less the finite-gain leak that the model applies itself
    gains = Circuit(**fixed, ota1_gain_db=gain1, ota2_gain_db=gain2, clock=CLOCK_HZ[lp])
    leak = 1.0 - float(loop(gains).leak1[0])
    step = integ1_step(runner, lp, leak)

    netlist_a1 = fixed["cs1"] / fixed["ci1"]
    if abs(step["a1"] / netlist_a1 - 1) > A1_AGREEMENT:
        raise BlockError(f"lp={lp}: integ1 transfers a1 = {step['a1']:.5f}, its capacitors "
                         f"give {netlist_a1:.5f}")

    # The model takes no negative hysteresis. One within the staircase's step is taken as
    # zero and noted, and a wider one is an error.
    notes = [f"lp={lp}: {halt}" for halt in step["halts"]]
    hysteresis = decision["hysteresis"]
    if hysteresis < 0:
        if -hysteresis > decision["step"] * 1.5:
            raise BlockError(f"lp={lp}: comparator hysteresis of {hysteresis:g} V is negative "
                             f"beyond the resolution")
        notes.append(f"lp={lp}: comparator hysteresis of {hysteresis * 1e6:.0f} uV is within "
                     f"one step of the staircase and taken as zero")
        hysteresis = 0.0

    circuit = replace(gains, ota1_slew=step["slew1"], ota2_slew=step["slew2"],
                      ota1_tau=step["tau1"], ota2_tau=step["tau2"], phase=step["phase"],
                      integ1_charge_gain=step["charge_gain"], integ1_offset=step["offset"],
                      comparator_offset=decision["offset"], comparator_hysteresis=hysteresis)
    if noise:
        circuit = replace(circuit, ota1_thermal=noise1["thermal"], ota2_thermal=noise2["thermal"],
                          ota1_flicker=noise1["flicker"], ota2_flicker=noise2["flicker"])
    details = {"noise1": noise1, "noise2": noise2, "step": step, "decision": decision}
    return circuit, details, notes
