#!/usr/bin/env python3
"""Decimator bench: the bitstream cases through rtl/sinc3.sv in Icarus, word by word against the reference."""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sdadc.bench import run_in_folder  # noqa: E402
from sdadc.decimator import FLUSH, RATIO, read_case, sinc3  # noqa: E402

RTL = ROOT / "rtl" / "sinc3.sv"
TESTBENCH = ROOT / "benches" / "decimator" / "sinc3_tb.sv"
CASES = ROOT / "tests" / "cases" / "decimator"
CASE_NAMES = ["ones", "zeros", "alternating", "half_scale", "sine", "modulator_tt_half_scale",
              "modulator_ss_cold_half_scale"]
MIN_WORDS = 20
# The reset run asserts reset again after this many bits of its case, away from a word boundary.
RESET_CASE = "sine"
RESET_AT = 1500
TOOLS = ["iverilog", "vvp"]
TIMEOUT_S = 120
SIMULATION = "sinc3_tb.vvp"


class BenchFailure(Exception):
    pass


def expected_words(bits):
    """(edge, word) of every valid word, the edge counted from the first rising edge after reset."""
    words = sinc3(bits)
    edges = RATIO * (FLUSH + 1 + np.arange(words.size)) - 1
    return list(zip(edges.tolist(), words.tolist()))


def count_mismatches(expected, got):
    """Words that differ in value or edge, plus words missing or extra."""
    differing = sum(1 for want, have in zip(expected, got) if want != have)
    return differing + abs(len(expected) - len(got))


def read_words(path, played):
    """Words that the testbench logged, and its count of cycles with an unknown output."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchFailure(f"no words from the testbench: {error}") from None
    if not lines or not lines[-1].startswith("end "):
        raise BenchFailure(f"{path}: the testbench did not finish")

    words = []
    for line in lines[:-1]:
        fields = line.split()
        if len(fields) != 3 or fields[0] != "word" or not all(field.isdigit() for field in fields[1:]):
            raise BenchFailure(f"{path}: unreadable line {line!r}")
        words.append((int(fields[1]), int(fields[2])))

    fields = lines[-1].split()
    if len(fields) != 3 or not all(field.isdigit() for field in fields[1:]):
        raise BenchFailure(f"{path}: unreadable line {lines[-1]!r}")
    if int(fields[1]) != played:
        raise BenchFailure(f"{path}: the testbench played {fields[1]} bits of {played}")
    return words, int(fields[2])


def load_cases(folder, names):
    cases = {}
    for name in names:
        try:
            cases[name] = read_case(folder / f"{name}.txt")
        except (OSError, ValueError) as error:
            raise BenchFailure(f"case {name}: {error}") from None
    return cases


def compile_testbench(folder, rtl=RTL):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchFailure(f"not on PATH: {', '.join(missing)}")
    command = ["iverilog", "-g2012", "-o", str(folder / SIMULATION), str(TESTBENCH), str(rtl)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    if result.returncode != 0:
        raise BenchFailure(f"iverilog failed:\n{result.stdout}{result.stderr}")


def simulate(folder, name, bits, reset_at=None):
    """Plays bits into the compiled testbench; returns its words and unknown-output cycles."""
    stimulus = folder / f"{name}.bits"
    words = folder / f"{name}.words"
    stimulus.write_text("".join(f"{bit}\n" for bit in bits))
    words.unlink(missing_ok=True)

    command = ["vvp", "-n", str(folder / SIMULATION), f"+stimulus={stimulus}", f"+words={words}"]
    if reset_at is not None:
        command.append(f"+reset_at={reset_at}")
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise BenchFailure(f"{name}: vvp ran past {TIMEOUT_S} s") from None
    if result.returncode != 0:
        raise BenchFailure(f"{name}: vvp failed:\n{result.stdout}{result.stderr}")
    return read_words(words, len(bits))


def run(folder):
    cases = load_cases(CASES, CASE_NAMES)
    compile_testbench(folder)

    runs = [(name, bits, None, expected_words(bits)) for name, bits in cases.items()]
    bits = cases[RESET_CASE]
    runs.append((f"{RESET_CASE}_reset", bits, RESET_AT,
                 expected_words(bits[:RESET_AT]) + expected_words(bits[RESET_AT:])))

    mismatches = unknown = 0
    silent = []
    for name, bits, reset_at, expected in runs:
        if len(expected) < MIN_WORDS:
            raise BenchFailure(f"{name}: the case gives {len(expected)} words, fewer than {MIN_WORDS}")
        words, unknown_cycles = simulate(folder, name, bits, reset_at)
        missed = count_mismatches(expected, words)
        first = " ".join(str(word) for _, word in words[:4])
        print(f"{name}: {len(words)} of {len(expected)} words, {missed} wrong, "
              f"{unknown_cycles} unknown cycles, first {first}", file=sys.stderr)
        mismatches += missed
        unknown += unknown_cycles
        if not words:
            silent.append(name)

    print(f"mismatches = {mismatches}")
    print(f"unknown_outputs = {unknown}")
    if silent:
        raise BenchFailure(f"no word came out of {', '.join(silent)}")


def main():
    return run_in_folder(run, "decimator", (BenchFailure, subprocess.SubprocessError, OSError))


if __name__ == "__main__":
    sys.exit(main())
