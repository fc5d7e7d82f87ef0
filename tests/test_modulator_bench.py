"""Modulator bench: the model gap, the decimator's capture of bs_core, and the deck's core side."""
import re
import sys
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "modulator"
sys.path.insert(0, str(ROOT / "python"))

from sdadc import MeasureError, read_wrdata  # noqa: E402
from sdadc.measure import (  # noqa: E402
    MEASURED_CYCLES,
    SETTLE_CYCLES,
    captured_bits,
    model_gap_pct,
    model_gap_signed_pct,
    register_disagreements,
)

VDDD = 1.2
TOTAL_WEIGHT = 128 * 129  # sum of min(k + 1, 256 - k) over the 256 measured cycles
# tests/cases/modulator/capture.txt: the clock rises at 10 ns + k 100 ns (k = 0 to 4), bs_core
# takes 1, 0, 0, 1, 1 at 30 ns + k 100 ns, and q follows bs_core 1 ns after each rise
CAPTURED = [1, -1, -1, 1]


def bench():
    return load_bench("modulator")


def capture_case():
    return read_wrdata(CASES / "capture.txt", ["v(dclk)", "v(bs_core)", "v(q)"])


# Model gap

def flipped(bits, index):
    changed = bits.copy()
    changed[index] = -changed[index]
    return changed


@pytest.mark.parametrize("level", [1, -1])
@pytest.mark.parametrize("index, weight", [(SETTLE_CYCLES, 1), (SETTLE_CYCLES + 127, 128),
                                           (SETTLE_CYCLES + 255, 1)])
def test_gap_of_one_bit(level, index, weight):
    bits = np.full(SETTLE_CYCLES + MEASURED_CYCLES, level)
    other = flipped(bits, index)
    expected = 2 * weight / TOTAL_WEIGHT * 100
    assert model_gap_pct(bits, other) == pytest.approx(expected, rel=1e-12)
    assert model_gap_pct(other, bits) == pytest.approx(expected, rel=1e-12)


def test_gap_ignores_the_settling_cycles_and_what_follows():
    bits = np.where(np.arange(SETTLE_CYCLES + MEASURED_CYCLES + 5) % 3, 1, -1)
    assert model_gap_pct(bits, flipped(bits, 0)) == 0
    assert model_gap_pct(bits, flipped(bits, SETTLE_CYCLES - 1)) == 0
    assert model_gap_pct(bits, flipped(bits, SETTLE_CYCLES + MEASURED_CYCLES)) == 0


def test_gap_of_opposite_full_scales():
    ones = np.ones(SETTLE_CYCLES + MEASURED_CYCLES)
    assert model_gap_pct(ones, -ones) == pytest.approx(200)


def test_signed_gap_takes_the_circuit_less_the_model():
    ones = np.ones(SETTLE_CYCLES + MEASURED_CYCLES)
    lower = flipped(ones, SETTLE_CYCLES + 127)
    expected = 2 * 128 / TOTAL_WEIGHT * 100
    assert model_gap_signed_pct(ones, lower) == pytest.approx(expected, rel=1e-12)
    assert model_gap_signed_pct(lower, ones) == pytest.approx(-expected, rel=1e-12)


def test_gap_needs_every_cycle():
    bits = np.ones(SETTLE_CYCLES + MEASURED_CYCLES)
    with pytest.raises(MeasureError, match="cycles simulated"):
        model_gap_pct(bits, bits[:-1])
    with pytest.raises(MeasureError, match="cycles simulated"):
        model_gap_pct(bits[:-1], bits)


# Capture edge

def test_bits_are_read_at_the_rising_edge():
    wave = capture_case()
    bits = captured_bits(wave["time"], wave["v(dclk)"], wave["v(bs_core)"], VDDD / 2)
    np.testing.assert_array_equal(bits, CAPTURED)


def test_falling_edge_reads_other_bits():
    wave = capture_case()
    inverted_clock = VDDD - wave["v(dclk)"]
    bits = captured_bits(wave["time"], inverted_clock, wave["v(bs_core)"], VDDD / 2)
    assert not np.array_equal(bits, CAPTURED)


def test_inverted_data_reads_inverted_bits():
    wave = capture_case()
    bits = captured_bits(wave["time"], wave["v(dclk)"], VDDD - wave["v(bs_core)"], VDDD / 2)
    np.testing.assert_array_equal(bits, -np.array(CAPTURED))


def test_capture_needs_a_whole_cycle():
    wave = capture_case()
    early = wave["time"] < 100e-9
    with pytest.raises(MeasureError, match="1 capture edges"):
        captured_bits(wave["time"][early], wave["v(dclk)"][early], wave["v(bs_core)"][early],
                      VDDD / 2)


# Flip-flop against bs_core

def test_flip_flop_agrees():
    wave = capture_case()
    assert register_disagreements(wave["time"], wave["v(dclk)"], wave["v(q)"], CAPTURED,
                                  VDDD / 2) == 0
    np.testing.assert_array_equal(bench().core_bits(wave, VDDD), CAPTURED)


def test_flip_flop_disagreement_fails_the_run():
    wave = capture_case()
    # q stays low after the fourth edge, where bs_core was high
    wave["v(q)"] = np.where(wave["time"] > 400e-9, 0.0, wave["v(q)"])
    assert register_disagreements(wave["time"], wave["v(dclk)"], wave["v(q)"], CAPTURED,
                                  VDDD / 2) == 1
    module = bench()
    with pytest.raises(module.BenchFailure, match="after 1 of 4 capture edges"):
        module.core_bits(wave, VDDD)


def test_inverted_flip_flop_output_disagrees_everywhere():
    wave = capture_case()
    assert register_disagreements(wave["time"], wave["v(dclk)"], VDDD - wave["v(q)"], CAPTURED,
                                  VDDD / 2) == 4


def test_flip_flop_check_needs_its_record():
    wave = capture_case()
    short = wave["time"] < 440e-9
    with pytest.raises(MeasureError, match="record ends"):
        register_disagreements(wave["time"][short], wave["v(dclk)"][short], wave["v(q)"][short],
                               CAPTURED, VDDD / 2)
    with pytest.raises(MeasureError, match="3 bits for 4 capture edges"):
        register_disagreements(wave["time"], wave["v(dclk)"], wave["v(q)"], CAPTURED[:3],
                               VDDD / 2)


# Bitstream file and deck

def test_bitstream_file_holds_the_measured_cycles(tmp_path):
    module = bench()
    bits = -np.ones(SETTLE_CYCLES + MEASURED_CYCLES + 1, dtype=int)
    bits[SETTLE_CYCLES] = 1
    bits[SETTLE_CYCLES + MEASURED_CYCLES - 1] = 1
    module.write_bitstream(tmp_path / "bits.txt", bits)
    lines = (tmp_path / "bits.txt").read_text().splitlines()
    assert len(lines) == MEASURED_CYCLES
    assert lines[0] == "1" and lines[-1] == "1" and set(lines[1:-1]) == {"0"}
    with pytest.raises(module.BenchFailure, match="measured bits"):
        module.write_bitstream(tmp_path / "short.txt", bits[:SETTLE_CYCLES + MEASURED_CYCLES - 1])


def test_deck_drives_the_core_side_from_vddd(tmp_path):
    module = bench()
    period = 1 / 5.12e6
    text = module.deck_text("ss_cold", tmp_path / "h.spice", tmp_path / "n.spice", 3.0, 1.2, 1.08,
                            0.5, 0, period, 10e-6)
    lines = text.splitlines()
    assert "xls bs vddd bs_core 0 ls_down" in lines
    assert "xflop q q_n dclk bs_core vddd vddd 0 sg13g2_dfrbp_1" in lines
    assert any(line.startswith("vvddd vddd_source 0 pwl(") and line.endswith(" 1.08)")
               for line in lines)
    assert any(line.startswith("vdclk dclk_source 0 pulse(0 1.08 ") for line in lines)
    # the decimator clock rises with clk
    clock = next(line for line in lines if line.startswith("vclk "))
    decimator = next(line for line in lines if line.startswith("vdclk "))
    assert clock.split("(")[1].split()[2:] == decimator.split("(")[1].split()[2:]
    # every bench resistor uses the bench's model, which a reload re-tempers
    resistors = [line for line in lines if re.match(r"r\w+ ", line)]
    assert {line.split()[0] for line in resistors} >= {"rvddd", "rdclk"}
    assert all(line.split()[3] == module.BENCH_R for line in resistors)
    (tmp_path / module.DECK).write_text(text)
    assert {"v(dclk)", "v(bs_core)", "v(q)"} <= set(module.saved_vectors(tmp_path))


def test_deck_without_saved_vectors_fails(tmp_path):
    module = bench()
    (tmp_path / module.DECK).write_text("toy\nr1 a 0 1k\n.end\n")
    with pytest.raises(module.BenchFailure, match="saves no vectors"):
        module.saved_vectors(tmp_path)


# Model circuit from block runs

FIXED = {"cs1": 0.6e-12, "ci1": 2.4e-12, "cs2": 0.3e-12, "ci2": 0.6e-12, "ca2": 0.15e-12,
         "cp1": 0.2e-12, "cp2": 0.02e-12, "temp": 27.0, "vref": 1.2}
STEP = {"a1": 0.25, "offset": 1e-4, "charge_gain": 0.998, "phase": 93e-9, "slew1": 9e7,
        "slew2": 1.1e8, "tau1": 3.6e-9, "tau2": 4.8e-9, "halts": []}


@pytest.fixture
def fake_blocks(monkeypatch):
    from sdadc import blocks
    calls = []
    gains = {"ota1": 73.0, "ota2": 66.0}
    noise = {"ota1": {"thermal": 2.7e-16, "flicker": 3.6e-11},
             "ota2": {"thermal": 5.7e-16, "flicker": 7.2e-11}}
    decision = {"offset": 2e-4, "hysteresis": 50e-6, "step": 40e-6}
    step = dict(STEP)

    def record(name, value):
        def fake(runner, *args):
            calls.append((name,) + args[:1])
            return value(*args)
        return fake

    monkeypatch.setattr(blocks, "ota_gain", record("gain", lambda which, lp: gains[which]))
    monkeypatch.setattr(blocks, "ota_noise", record("noise", lambda which, lp: noise[which]))
    monkeypatch.setattr(blocks, "comparator", record("comparator", lambda lp: dict(decision)))
    monkeypatch.setattr(blocks, "integ1_step", record("step", lambda lp, leak: dict(step)))
    return blocks, calls, decision, step


def test_noiseless_circuit_skips_the_noise_runs(fake_blocks):
    blocks, calls, _, _ = fake_blocks
    circuit, _, notes = blocks.circuit_for_mode(None, 1, FIXED, noise=False)
    assert [call[0] for call in calls] == ["gain", "gain", "comparator", "step"]
    assert circuit.ota1_thermal == circuit.ota2_thermal == 0
    assert circuit.ota1_flicker == circuit.ota2_flicker == 0
    assert circuit.clock == 1.28e6
    assert (circuit.ota1_gain_db, circuit.ota2_gain_db) == (73.0, 66.0)
    assert (circuit.ota1_slew, circuit.ota2_slew) == (9e7, 1.1e8)
    assert (circuit.ota1_tau, circuit.ota2_tau) == (3.6e-9, 4.8e-9)
    assert (circuit.integ1_charge_gain, circuit.integ1_offset) == (0.998, 1e-4)
    assert (circuit.comparator_offset, circuit.comparator_hysteresis) == (2e-4, 50e-6)
    assert circuit.cp1 == FIXED["cp1"] and circuit.phase == 93e-9
    assert notes == []


def test_circuit_with_noise(fake_blocks):
    blocks, calls, _, _ = fake_blocks
    circuit, _, _ = blocks.circuit_for_mode(None, 0, FIXED)
    assert sum(call[0] == "noise" for call in calls) == 2
    assert (circuit.ota1_thermal, circuit.ota2_thermal) == (2.7e-16, 5.7e-16)
    assert (circuit.ota1_flicker, circuit.ota2_flicker) == (3.6e-11, 7.2e-11)
    assert circuit.clock == 5.12e6


def test_negative_hysteresis_within_a_step_is_taken_as_zero(fake_blocks):
    blocks, _, decision, _ = fake_blocks
    decision["hysteresis"] = -40e-6
    circuit, _, notes = blocks.circuit_for_mode(None, 0, FIXED, noise=False)
    assert circuit.comparator_hysteresis == 0
    assert len(notes) == 1 and "-40 uV" in notes[0]
    decision["hysteresis"] = -80e-6
    with pytest.raises(blocks.BlockError, match="negative beyond the resolution"):
        blocks.circuit_for_mode(None, 0, FIXED, noise=False)


@pytest.mark.parametrize("a1, fails", [(0.2555, True), (0.2445, True), (0.2545, False),
                                       (0.2455, False)])
def test_transient_a1_must_match_the_capacitors(fake_blocks, a1, fails):
    blocks, _, _, step = fake_blocks
    step["a1"] = a1
    if fails:
        with pytest.raises(blocks.BlockError, match="integ1 transfers a1"):
            blocks.circuit_for_mode(None, 0, FIXED, noise=False)
    else:
        blocks.circuit_for_mode(None, 0, FIXED, noise=False)


def test_loop_capacitors_known_answer():
    from sdadc.blocks import loop_capacitors
    from sdadc.model import UNIT
    # integ1 from a schematic case with 25 fF and 30 fF on the two summing nets, and integ2 as
    # spice/integ2.spice draws it (10 fF on each summing node and 10 fF on each plate)
    _, _, fixed = loop_capacitors(ROOT / "tests" / "cases" / "model" / "integ1_schematic.spice")
    expected = {"cs1": 4 * UNIT, "ci1": 16 * UNIT, "cp1": 27.5e-15, "cs2": 2 * UNIT,
                "ci2": 4 * UNIT, "ca2": UNIT, "cp2": 20e-15}
    units = {"cs1_units": 4, "ci1_units": 16, "cs2_units": 2, "ci2_units": 4, "ca2_units": 1}
    assert fixed.keys() == expected.keys() | units.keys()
    for name, value in expected.items():
        assert fixed[name] == pytest.approx(value, rel=1e-9), name
    assert {name: fixed[name] for name in units} == units


# Settings

def settings(monkeypatch, folder):
    (folder / "header.spice").write_text("* header\n")
    (folder / "cells.spice").write_text("* cells\n")
    values = {"DIR": folder, "HEADER": folder / "header.spice", "NETLIST": folder / "cells.spice",
              "CORNER": "ss_cold", "VDD": 3.0, "VREF": 1.2, "VDDD": 1.08, "TEMP": -40,
              "DCIN": 0.5, "LP": 0}
    for name, value in values.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))


def test_run_without_vddd_fails(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    monkeypatch.delenv("SIGNOFF_VDDD")
    assert bench().main() == 1
    assert "SIGNOFF_VDDD is not set" in capsys.readouterr().err


def test_run_without_the_standard_cells_fails(monkeypatch, tmp_path, capsys):
    settings(monkeypatch, tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "no_pdk"))
    assert bench().main() == 1
    assert "sg13g2_stdcell.spice" in capsys.readouterr().err
    assert not (tmp_path / "modulator.sp").exists()
