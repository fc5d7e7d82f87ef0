import math
import sys
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sdadc import blocks  # noqa: E402
from sdadc.blocks import (  # noqa: E402
    BOLTZMANN,
    BlockError,
    Corner,
    Runner,
    charge_transfer,
    comparator_thresholds,
    cycles,
    figures,
    gamma,
    integ1_figures,
    noise_figures,
    pair_current_noise,
    staircase,
    step_response,
)

CASES = ROOT / "tests" / "cases" / "model"
KT = BOLTZMANN * 300.15


def bench_module():
    return load_bench("model")


# Printed figures

def test_figures_read():
    text = "gm = 4.895387e-04\nnoise\nSID = 7.6e-24\n"
    assert figures(text, ["gm", "sid"]) == {"gm": 4.895387e-4, "sid": 7.6e-24}


@pytest.mark.parametrize("text", [
    "gm = 4.9e-04\n",                      # sid missing
    "gm = 4.9e-04\nsid = 7.6e-2x4\n",      # garbled
    "gm = 4.9e-04\nsid = nan\n",           # not finite
    "gm = 4.9e-04\nsid = 1\nsid = 2\n",    # printed twice
])
def test_figures_fail(text):
    with pytest.raises(BlockError):
        figures(text, ["gm", "sid"])


# ngspice runs, with a stand-in for ngspice

@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    tools = tmp_path / "bin"
    tools.mkdir()
    kit = tmp_path / "pdk" / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    kit.mkdir(parents=True)
    for name in blocks.OSDI:
        (kit / name).write_text("")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("PATH", f"{tools}:{Path(sys.executable).parent}:/usr/bin:/bin")

    def make(output, status=0):
        script = tools / "ngspice"
        script.write_text(f"#!/bin/sh\ncat <<'END'\n{output}\nEND\nexit {status}\n")
        script.chmod(0o755)
        corner = Corner("tt", Path("header"), Path("netlist"), 3.3, 1.2, 27.0)
        return Runner(tmp_path / "run", corner)
    return make


def test_run_reads_log(fake_ngspice):
    runner = fake_ngspice("gain_db = 73.3\nblock done")
    folder, log = runner.run("gain", "title\n.end\n")
    assert figures(log, ["gain_db"])["gain_db"] == 73.3
    assert (folder / "deck.sp").read_text() == "title\n.end\n"
    assert "osdi" in (folder / ".spiceinit").read_text()
    assert runner.cpu["gain"] >= 0


@pytest.mark.parametrize("output, status", [
    ("gain_db = 73.3\nblock done", 1),                                  # non-zero exit
    ("gain_db = 73.3", 0),                                              # deck did not finish
    (" Reference value :  1.0Error: no such vector x\nblock done", 0),   # ngspice error
    ("doAnalyses: TRAN:  Timestep too small\nblock done", 0),
])
def test_run_fails(fake_ngspice, output, status):
    runner = fake_ngspice(output, status)
    with pytest.raises(BlockError):
        runner.run("gain", "title\n.end\n")


def test_missing_osdi(fake_ngspice, monkeypatch, tmp_path):
    runner = fake_ngspice("block done")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(BlockError, match="no OSDI"):
        runner.run("gain", "title\n.end\n")


def test_template_markers_must_all_be_filled():
    with pytest.raises(BlockError, match="no value for"):
        blocks.fill("ota_noise.sp", {"TITLE": "t"})


def test_header_reltol(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".option seed=1 method=gear reltol=1e-4\n")
    assert blocks.header_reltol(header) == 1e-4
    header.write_text(".option seed=1\n")
    assert blocks.header_reltol(header) == 1e-3
    with pytest.raises(BlockError):
        blocks.header_reltol(tmp_path / "missing.spice")


# OTA noise

FREQUENCY = np.geomspace(1, 1e8, 161)


def test_noise_figures_known_answer():
    thermal, flicker = 2.75e-16, 3.6e-11
    density = thermal + flicker / FREQUENCY
    found = noise_figures(FREQUENCY, density, 5.12e6)
    assert found[0] == pytest.approx(thermal, rel=1e-6)
    assert found[1] == pytest.approx(flicker, rel=1e-3)


def test_flicker_follows_the_band():
    # a 1/f^2 excess is weighted by each mode's own band
    density = 1e-16 + 1e-8 / FREQUENCY ** 2
    fast = noise_figures(FREQUENCY, density, 5.12e6)[1]
    slow = noise_figures(FREQUENCY, density, 1.28e6)[1]
    assert slow == pytest.approx(4 * fast, rel=0.02)


@pytest.mark.parametrize("change", ["nan", "negative", "short", "narrow"])
def test_noise_figures_fail(change):
    frequency, density = FREQUENCY.copy(), 1e-16 + 1e-11 / FREQUENCY
    if change == "nan":
        density[5] = np.nan
    elif change == "negative":
        density[5] = -1e-16
    elif change == "short":
        frequency, density = frequency[:1], density[:1]
    else:
        keep = frequency > 1e3
        frequency, density = frequency[keep], density[keep]
    with pytest.raises(BlockError):
        noise_figures(frequency, density, 5.12e6)


def test_gamma_known_answer():
    gm = 4.9e-4
    assert gamma(4 * KT * 1.1 * gm, gm, 27.0) == pytest.approx(1.1, rel=1e-9)
    with pytest.raises(BlockError):
        gamma(1e-24, 0.0, 27.0)


def test_pair_current_noise_known_answer():
    gm, closed_loop = 4.9e-4, 1.4
    current = 4 * KT * 0.9 * gm
    inoise = np.full(FREQUENCY.size, 1.7e-8)
    onoise = closed_loop * inoise
    pair = closed_loop * np.sqrt(current) / gm * np.ones(FREQUENCY.size)
    found = pair_current_noise(FREQUENCY, inoise, onoise, pair, gm)
    assert found == pytest.approx(current, rel=1e-9)
    assert gamma(found, gm, 27.0) == pytest.approx(0.9, rel=1e-9)


# Comparator

def test_thresholds_with_offset_and_hysteresis():
    up = np.arange(-5, 6) * 1e-4
    down = up[::-1]
    # rises between 1 and 2 (x 100 uV), falls between -1 and 0
    up_bits = (up > 1.5e-4).astype(int)
    down_bits = (down > -0.5e-4).astype(int)
    offset, hysteresis = comparator_thresholds(up, up_bits, down, down_bits)
    assert offset == pytest.approx(0.5e-4, abs=1e-12)
    assert hysteresis == pytest.approx(2e-4, abs=1e-12)


def test_thresholds_keep_the_sign_of_hysteresis():
    up = np.arange(-5, 6) * 1e-4
    down = up[::-1]
    up_bits = (up > -0.5e-4).astype(int)
    down_bits = (down > 1.5e-4).astype(int)
    offset, hysteresis = comparator_thresholds(up, up_bits, down, down_bits)
    assert offset == pytest.approx(0.5e-4, abs=1e-12)
    assert hysteresis == pytest.approx(-2e-4, abs=1e-12)


@pytest.mark.parametrize("change", ["two changes", "no change", "not rising", "not a bit"])
def test_thresholds_fail(change):
    up = np.arange(-5, 6) * 1e-4
    down = up[::-1]
    up_bits = (up > 0).astype(int)
    down_bits = (down > 0).astype(int)
    if change == "two changes":
        up_bits[1] = 1
    elif change == "no change":
        up_bits[:] = 0
    elif change == "not rising":
        up = up[::-1]
    else:
        down_bits[0] = 2
    with pytest.raises(BlockError):
        comparator_thresholds(up, up_bits, down, down_bits)


def test_staircase():
    period = 1 / 5.12e6
    text, latches, levels, stop = staircase(period, 1e-3, 50)
    assert levels.size == 100
    assert np.all(np.diff(levels[:50]) > 0) and np.all(np.diff(levels[50:]) < 0)
    assert np.min(np.abs(levels)) == pytest.approx(2e-5)
    assert levels[0] == pytest.approx(-levels[49]) and levels[0] == levels[-1]
    assert np.allclose(np.diff(latches), period)
    numbers = np.array(text.split(), dtype=float).reshape(-1, 2)
    assert np.all(np.diff(numbers[:, 0]) > 0)
    # the level at each latch is the one set a quarter period before it
    assert np.allclose(np.interp(latches, numbers[:, 0], numbers[:, 1]), levels)
    assert stop > latches[-1]


# Step response

def slew_then_settle(time, start, initial, step, slew, tau):
    """A step that slews until the rest is slew tau, then settles with tau."""
    slewing = max(abs(step) / slew - tau, 0.0)
    after = time - start
    move = np.where(after < slewing, slew * after,
                    abs(step) - min(abs(step), slew * tau) * np.exp(-(after - slewing) / tau))
    return initial + np.sign(step) * np.where(after < 0, 0.0, move)


@pytest.mark.parametrize("step", [1.0, -1.0])
def test_step_response_known_answer(step):
    time = np.linspace(0, 100e-9, 20001)
    vout = slew_then_settle(time, 10e-9, 0.2, step, 1e8, 5e-9)
    found = step_response(time, vout, 10e-9, 95e-9)
    assert found["tau"] == pytest.approx(5e-9, rel=1e-3)
    assert found["slew"] == pytest.approx(1e8, rel=1e-3)
    assert found["step"] == pytest.approx(step, rel=1e-6)
    assert abs(found["step"]) < 1.001


def test_step_response_fails_without_a_step():
    time = np.linspace(0, 100e-9, 2001)
    with pytest.raises(BlockError):
        step_response(time, np.full(time.size, 0.3), 10e-9, 95e-9)


def test_step_response_after_a_kick():
    # the switch edges first throw the output 50 mV the wrong way and back within 2 ns
    time = np.linspace(0, 100e-9, 20001)
    vout = slew_then_settle(time, 12e-9, 0.2, 0.6, 1e8, 5e-9)
    after = time - 10e-9
    vout -= np.where((after > 0) & (after < 2e-9), 0.05 * np.sin(np.pi * after / 2e-9), 0.0)
    vout += np.where((after > 0) & (after < 1e-9), 0.3 * np.sin(np.pi * after / 1e-9) ** 2, 0.0)
    found = step_response(time, vout, 10e-9, 95e-9)
    assert found["tau"] == pytest.approx(5e-9, rel=1e-3)
    assert found["slew"] == pytest.approx(1e8, rel=1e-3)


def test_step_response_needs_no_final_value():
    # the phase ends at 0.3% of the step, still far from settled to 0.05%
    time = np.linspace(0, 100e-9, 20001)
    vout = slew_then_settle(time, 10e-9, 0.0, 1.0, 1e8, 8e-9)
    found = step_response(time, vout, 10e-9, 58e-9)
    assert found["tau"] == pytest.approx(8e-9, rel=1e-3)
    assert found["slew"] == pytest.approx(1e8, rel=1e-3)


def test_step_response_fails_when_far_from_settled():
    time = np.linspace(0, 100e-9, 20001)
    vout = slew_then_settle(time, 10e-9, 0.0, 1.0, 1e8, 40e-9)
    with pytest.raises(BlockError, match="slope"):
        step_response(time, vout, 10e-9, 60e-9)


# Charge transfer

def test_charge_transfer_known_answer():
    a1, vref, lost = 0.25, 1.2, 1e-3
    index = np.arange(10, 26)
    dac = np.where(index % 2, -1.0, 1.0)
    # the offset settles from 3 mV towards 1 mV, 0.1 mV a cycle, and is read at cycle 28
    offset = 3e-3 - 1e-4 * (index - 10)
    x1 = [0.05]
    for v, now in zip(dac, offset):
        x1.append(x1[-1] * (1 - lost) + a1 * (now - v * vref))
    x1 = np.array(x1)
    found = charge_transfer(index, np.diff(x1), dac, lost * x1[:-1], vref, 28)
    assert found["a1"] == pytest.approx(a1, rel=1e-9)
    assert found["offset"] == pytest.approx(3e-3 - 1.8e-3, rel=1e-6)
    assert found["minus"] == pytest.approx(a1 * (1.2e-3 + vref), rel=1e-9)


def test_charge_transfer_fails():
    index = np.arange(8)
    with pytest.raises(BlockError):
        charge_transfer(index, np.ones(8), np.ones(8), np.zeros(8), 1.2, 8)
    with pytest.raises(BlockError):
        charge_transfer(index, np.ones(8), np.array([1.0, -1.0] * 4), np.zeros(7), 1.2, 8)
    # x1 moving with the DAC has the sign wrong
    dac = np.array([1.0, -1.0] * 4)
    with pytest.raises(BlockError):
        charge_transfer(index, 0.3 * dac, dac, np.zeros(8), 1.2, 8)


# integ1 transient

def edge(time, rise, fall, width=1e-9):
    """A pulse with linear edges that cross one half at rise and at fall."""
    return np.clip(np.minimum((time - rise) / width, (fall - time) / width) + 0.5, 0.0, 1.0)


def synthetic_transient(period=195.3125e-9, vdd=3.3, vref=1.2, a1=0.25, offset=1e-3,
                        charge_gain=0.998, lost=2e-4, tau1=5e-9, tau2=4e-9, slew=5e7):
    """Phases, states, DAC and input of the integ1 bench, from the difference equations."""
    step_cycle = blocks.STEP_SCHEDULE.warm_cycles + blocks.MEASURED_CYCLES + 1
    count = step_cycle + 3
    time = np.arange(0, (count + 0.5) * period, period / 400)
    p1 = np.zeros(time.size)
    p2 = np.zeros(time.size)
    x1 = np.zeros(time.size)
    x2 = np.zeros(time.size)
    dac = np.zeros(time.size)
    u = np.zeros(time.size)
    gap = 3e-9
    state1, state2 = 0.02, 0.0
    for k in range(count):
        rise = period / 2 + k * period
        p1 += vdd * edge(time, rise, rise + period / 2 - gap)
        p2 += vdd * edge(time, rise + period / 2, rise + period - gap)
        v = -1.0 if k >= step_cycle or k % 2 else 1.0
        inside = (time >= rise) & (time < rise + period)
        dac[inside] = vdd if v > 0 else 0.0
        sample = 1.2 if k >= step_cycle else 0.0
        u[time >= rise - period / 4] = sample
        target1 = state1 * (1 - lost) + a1 * (charge_gain * sample + offset - v * vref)
        target2 = state2 + 0.5 * state1 + 0.25 * -v * vref
        start = rise + period / 2
        here = time >= start
        x1[here] = slew_then_settle(time[here], start, state1, target1 - state1, slew, tau1)
        x2[here] = slew_then_settle(time[here], start, state2, target2 - state2, slew, tau2)
        state1, state2 = target1, target2
    # the power-up reset falls before the first clock
    rst = vdd * edge(time, -period, period / 4)
    wave = {"time": time, "p1": p1, "p2": p2, "x1": x1, "x2": x2, "dac": dac, "u": u, "rst": rst}
    return wave, period / 2 + step_cycle * period


def test_integ1_figures_known_answer():
    wave, step_start = synthetic_transient()
    found = integ1_figures(wave, 3.3, 1.2, 2e-4, step_start, 195.3125e-9)
    assert found["a1"] == pytest.approx(0.25, rel=1e-6)
    assert found["offset"] == pytest.approx(1e-3, rel=1e-3)
    assert found["charge_gain"] == pytest.approx(0.998, rel=1e-6)
    assert found["tau1"] == pytest.approx(5e-9, rel=1e-2)
    assert found["tau2"] == pytest.approx(4e-9, rel=1e-2)
    assert found["slew1"] == pytest.approx(5e7, rel=1e-2)
    assert found["slew2"] == pytest.approx(5e7, rel=1e-2)
    assert found["step1"] == pytest.approx(0.25 * (0.998 * 1.2 + 1e-3 + 1.2), rel=1e-2)


@pytest.mark.parametrize("release", [None, 2.6])
def test_integ1_figures_need_the_warm_up_after_the_release(release):
    # never released, or released in the third cycle: the measured cycles begin one clock after it
    period = 195.3125e-9
    wave, step_start = synthetic_transient()
    stay = wave["time"][-1] + period if release is None else release * period
    wave["rst"] = 3.3 * edge(wave["time"], -period, stay)
    with pytest.raises(BlockError):
        integ1_figures(wave, 3.3, 1.2, 2e-4, step_start, period)


def test_integ1_figures_need_the_step():
    wave, step_start = synthetic_transient()
    wave["u"][:] = 0.0
    with pytest.raises(BlockError):
        integ1_figures(wave, 3.3, 1.2, 2e-4, step_start, 195.3125e-9)


def test_decisions():
    period = 200e-9
    numbers = np.array(blocks.decision_text(2e-6, period, 5, 3.3).split(), dtype=float)
    time, level = numbers.reshape(-1, 2).T
    assert np.all(np.diff(time) > 0)
    # high through cycles 0, 2 and 4 less the step cycle 5, read in the middle of each p2
    middle = 2e-6 + (np.arange(8) + 0.75) * period
    assert list(np.interp(middle, time, level)) == [3.3, 0, 3.3, 0, 3.3, 0, 0, 0]
    assert np.interp(2e-6 + 0.5e-9, time, level) == 0
    # every change in the middle of p1, well after p2 of the cycle before has ended
    changes = time[1::2]
    phase = (changes - 2e-6) / period % 1
    assert np.all((phase > 0.2) & (phase < 0.3))


def test_cycles_fail_on_overlap():
    wave, _ = synthetic_transient()
    wave["p2"][:] = wave["p1"]
    with pytest.raises(BlockError):
        cycles(wave["time"], wave["p1"], wave["p2"], 3.3)


def test_step_record_garbled(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text(" time p1 p2 x1\n 0 0 3.3 0.1\n 1e-9 0 3.3 abc\n")
    with pytest.raises(ValueError):
        blocks.read_wrdata(path, ["p1", "p2", "x1", "x2", "dac", "u"])
    with pytest.raises(ValueError):
        blocks.read_wrdata(tmp_path / "none.txt", ["p1"])


# Bench picks

def test_mismatch_figure_takes_the_worse_mode_in_either_order():
    bench = bench_module()
    good = np.linspace(80.0, 82.0, 200)
    poor = np.linspace(76.0, 78.0, 200)
    expected = float(np.sort(poor)[10])
    assert bench.mismatch_sndr({"fast": good, "lp": poor}) == pytest.approx(expected)
    assert bench.mismatch_sndr({"fast": poor, "lp": good}) == pytest.approx(expected)
    assert bench.mismatch_sndr({"lp": poor, "fast": good}) == pytest.approx(expected)
    assert math.isfinite(bench.mismatch_sndr({"fast": good, "lp": good}))


# Repeats of the integ1 step run

class HaltingRunner:
    """Stands in for Runner: the first halts runs stop on a time step, the next one completes."""

    def __init__(self, folder, halts):
        self.folder = folder
        self.halts = halts
        self.names = []
        self.reltols = []
        self.corner = blocks.Corner("ss_cold", folder / "h.spice", folder / "n.spice", 3.0, 1.2, -40)
        (folder / "h.spice").write_text(".options reltol=1e-4\n")

    def deck_values(self, title, lp):
        return {"TITLE": title, "HEADER": "h", "NETLIST": "n", "LP_VOLTS": "0"}

    def run(self, name, deck):
        self.names.append(name)
        self.reltols.append(float(deck.split("option reltol=")[1].split()[0]))
        if len(self.names) <= self.halts:
            raise blocks.StepHalt(f"{name}: ngspice: doAnalyses: TRAN:  Timestep too small; "
                                  f"time = 4.00595e-06, timestep = 9.7e-21", 4.00595e-6)
        folder = self.folder / name
        folder.mkdir()
        (folder / "step.txt").write_text(" time p1 p2 x1 x2 dac u rst\n 0 0 0 0 0 0 0 0\n")
        return folder, "Accepted timepoints = 321\n"


def test_halted_step_run_is_repeated_at_tighter_tolerances(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "integ1_figures", lambda *args: {"a1": 0.25})
    runner = HaltingRunner(tmp_path, halts=2)
    found = blocks.integ1_step(runner, 1, 1e-4)
    assert runner.reltols == [1e-3, 8.5e-4, 7e-4]
    assert runner.names == ["integ1_step_lp1", "integ1_step_lp1_reltol0.00085",
                            "integ1_step_lp1_reltol0.0007"]
    assert found["steps"] == 321 and len(found["halts"]) == 2
    # the notes are the bench's own words, so the sign-off takes no ngspice error from its output
    assert all("4.006 us in" in note and "imestep" not in note for note in found["halts"])


def test_step_run_halting_at_every_tolerance_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(blocks, "integ1_figures", lambda *args: {"a1": 0.25})
    with pytest.raises(blocks.StepHalt):
        blocks.integ1_step(HaltingRunner(tmp_path, halts=4), 1, 1e-4)
