"""The modulator bench's bookkeeping of saved states, on a small RC deck that halts on purpose."""
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).resolve().parent / "cases" / "continuation" / "halting_rc.sp"
PERIOD = 10e-9
STOP = 200e-9
NEVER = 1.0


def bench(monkeypatch):
    module = load_bench("modulator")
    monkeypatch.setattr(module, "ACCURATE_UNTIL", 20e-9)
    monkeypatch.setattr(module, "CHECKPOINT_CYCLES", 4)
    return module


def prepare(module, folder, halt):
    folder.mkdir()
    (folder / module.DECK).write_text(CASE.read_text().replace("{halt}", repr(halt)))
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return module.checkpoint_times(PERIOD, STOP)


def test_checkpoints_a_cycle_after_the_switch_then_every_four_cycles(monkeypatch):
    module = bench(monkeypatch)
    times = module.checkpoint_times(PERIOD, STOP)
    assert np.allclose(times, [30e-9, 60e-9, 100e-9, 140e-9])


def test_halt_at_the_same_point_takes_each_split_then_gives_up(monkeypatch, tmp_path):
    module = bench(monkeypatch)
    folder = tmp_path / "run"
    times = prepare(module, folder, 125e-9)
    with pytest.raises(module.StepStop) as halt:
        module.simulate_attempt(folder, (1e-4, 1e-3), times, STOP, PERIOD)
    assert halt.value.time == pytest.approx(125e-9)
    # saved at 30, 60 and 100 ns, halted at 125 ns; three reloads from 100 ns, each with a breakpoint
    # nearer the last accepted point, and the toy's halt does not move
    scripts = [(folder / f"segment-{number}.cmd").read_text() for number in (1, 2, 3, 4)]
    assert scripts[0].splitlines()[2].startswith("source ")
    assert all(script.splitlines()[2].startswith("snload ") for script in scripts[1:])
    assert all(script.splitlines()[2].endswith("snapshot-2.bin") for script in scripts[1:])
    assert all("altermod bench_r tc1=0" in script for script in scripts[1:])
    last, step = module.last_step(folder, 1)
    assert last == pytest.approx(125e-9, abs=2e-9)
    stops = [float(script.split("stop when time > ")[1].split()[0]) for script in scripts[1:]]
    assert stops == pytest.approx([last + split * step for split in module.SPLITS])
    assert not (folder / "segment-5.cmd").exists()


def test_halt_soon_after_the_switch_goes_on_from_the_first_save(monkeypatch, tmp_path):
    module = bench(monkeypatch)
    folder = tmp_path / "run"
    times = prepare(module, folder, 45e-9)
    with pytest.raises(module.StepStop):
        module.simulate_attempt(folder, (1e-4, 1e-3), times, STOP, PERIOD)
    script = (folder / "segment-2.cmd").read_text()
    assert script.splitlines()[2].endswith("snapshot-0.bin")


def test_reloaded_chain_joins_like_one_run(monkeypatch, tmp_path):
    module = bench(monkeypatch)
    folder = tmp_path / "run"
    times = prepare(module, folder, 115e-9)
    simulate = module.simulate

    def mended(where, segment):
        # in the modulator the breakpoint takes the run past the halt; here the deck stops halting
        if segment == 2:
            (where / module.DECK).write_text(CASE.read_text().replace("{halt}", repr(NEVER)))
        return simulate(where, segment)

    monkeypatch.setattr(module, "simulate", mended)
    chain, _ = module.simulate_attempt(folder, (1e-4, 1e-3), times, STOP, PERIOD)
    assert [segment for segment, _ in chain] == [1, 2]
    assert chain[1][1] == pytest.approx(100e-9)
    joined = module.joined_wave(folder, chain)
    assert np.all(np.diff(joined["time"]) > 0)
    assert joined["time"][-1] == pytest.approx(STOP)

    whole = tmp_path / "whole"
    prepare(module, whole, NEVER)
    monkeypatch.setattr(module, "simulate", simulate)
    one, _ = module.simulate_attempt(whole, (1e-4, 1e-3), times, STOP, PERIOD)
    reference = module.joined_wave(whole, one)
    # the breakpoint moves the time points, so the two are compared on their averages

    def mean(wave):
        return np.trapezoid(wave["v(bs)"], wave["time"]) / STOP

    assert mean(joined) == pytest.approx(mean(reference), rel=1e-3)
    # the reloaded segment runs at the deck's -40 C, not at the 27 C that snload tempers at
    assert np.allclose(joined["i(vvdd)"], -1 / 330, rtol=1e-6)
