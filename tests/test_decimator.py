"""Reference sinc3, case files and the decimator bench's comparison and testbench."""
import sys
from pathlib import Path

import numpy as np
import pytest
from bench_module import load_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "decimator"
sys.path.insert(0, str(ROOT / "python"))

from sdadc.decimator import FULL_SCALE, RATIO, read_case, sinc3, write_case  # noqa: E402

HALF_SCALE = FULL_SCALE // 2


def bench():
    return load_bench("decimator")


# steady inputs

def test_ones_give_full_scale_in_both_codings():
    assert FULL_SCALE == 2**21
    assert sinc3(np.ones(8 * RATIO, dtype=int)).tolist() == [FULL_SCALE] * 5
    assert sinc3(np.ones(8 * RATIO, dtype=np.int8)).tolist() == [FULL_SCALE] * 5


def test_zeros_and_minus_ones_give_zero():
    assert sinc3(np.zeros(8 * RATIO, dtype=int)).tolist() == [0] * 5
    assert sinc3(-np.ones(8 * RATIO, dtype=int)).tolist() == [0] * 5


def test_alternating_bits_give_mid_scale_in_either_phase():
    assert HALF_SCALE == 2**20
    assert sinc3(np.arange(8 * RATIO) % 2).tolist() == [HALF_SCALE] * 5
    assert sinc3(1 - np.arange(8 * RATIO) % 2).tolist() == [HALF_SCALE] * 5
    assert sinc3(np.where(np.arange(8 * RATIO) % 2, 1, -1)).tolist() == [HALF_SCALE] * 5


# known short answers

def test_ramp_by_hand_at_ratio_four():
    # At ratio 4 the impulse response is 1 3 6 10 12 12 10 6 3 1 and word m sums it against bits
    # 4m back to 4m - 9. The ones sit at 12, 16 17, 20 21 22 and 24 to 35, so word 5 is
    # 1 (bit 20) + 10 (bit 17) + 12 (bit 16) + 3 (bit 12) = 26. A full word is 4^3 = 64.
    bits = [0] * 12 + [1, 0, 0, 0, 1, 1, 0, 0, 1, 1, 1, 0] + [1] * 12
    assert sinc3(bits, ratio=4).tolist() == [1, 13, 26, 38, 51, 63]


def test_single_one_lands_in_the_word_of_its_clock():
    # Word m ends with bit 128 m + 124, three clocks before the edge that samples the third
    # integrator. A one there adds h[0] = 1 to word 3. One clock later it adds h[127] = 128 x 129 / 2
    # to word 4 and nothing to word 3.
    first = np.zeros(7 * RATIO, dtype=int)
    first[3 * RATIO + 124] = 1
    later = np.roll(first, 1)
    assert sinc3(first)[0] == 1
    assert sinc3(later)[:2].tolist() == [0, 128 * 129 // 2]


def test_words_equal_the_triple_boxcar_convolution():
    bits = np.random.default_rng(7).integers(0, 2, 12 * RATIO)
    response = np.convolve(np.convolve(np.ones(RATIO), np.ones(RATIO)), np.ones(RATIO)).astype(np.int64)
    assert response.size == 3 * RATIO - 2 and response.sum() == FULL_SCALE
    full = np.convolve(bits, response)
    ends = [RATIO * m + RATIO - 4 for m in range(3, 12)]
    assert sinc3(bits).tolist() == full[ends].tolist()


# flush and spacing

def test_three_words_are_flushed():
    assert sinc3(np.ones(4 * RATIO - 1, dtype=int)).size == 0
    assert sinc3(np.ones(4 * RATIO, dtype=int)).size == 1
    for periods in (3, 4, 10, 32):
        assert sinc3(np.ones(periods * RATIO, dtype=int)).size == periods - 3


def test_one_word_every_ratio_clocks():
    bits = np.random.default_rng(3).integers(0, 2, 20 * RATIO)
    whole = sinc3(bits)
    for periods in (5, 6, 13):
        assert sinc3(bits[:periods * RATIO + RATIO - 1]).tolist() == whole[:periods - 3].tolist()
        assert sinc3(bits[:periods * RATIO + RATIO]).tolist() == whole[:periods - 2].tolist()


def test_other_levels_are_refused():
    with pytest.raises(ValueError):
        sinc3([0, 1, 2] * RATIO * 2)
    with pytest.raises(ValueError):
        sinc3([0, -1, 1] * RATIO * 2)


# case files

def test_case_file_round_trip(tmp_path):
    bits = np.random.default_rng(5).integers(0, 2, 4 * RATIO)
    write_case(tmp_path / "case.txt", bits, "random bits")
    assert read_case(tmp_path / "case.txt").tolist() == bits.tolist()


@pytest.mark.parametrize("text", [
    "",
    "# title only\n",
    "# stray digit\n" + "0" * (RATIO - 1) + "2\n",
    "# short line\n" + "1" * RATIO + "\n" + "1" * (RATIO - 1) + "\n",
    "# spaced\n" + "01" * (RATIO // 4) + " " + "01" * (RATIO // 4) + "\n",
])
def test_garbled_case_fails(tmp_path, text):
    (tmp_path / "case.txt").write_text(text)
    with pytest.raises(ValueError):
        read_case(tmp_path / "case.txt")


def test_missing_case_fails(tmp_path):
    with pytest.raises(OSError):
        read_case(tmp_path / "absent.txt")
    module = bench()
    with pytest.raises(module.BenchFailure):
        module.load_cases(tmp_path, ["absent"])


def test_committed_cases_give_their_words():
    module = bench()
    cases = module.load_cases(CASES, module.CASE_NAMES)
    assert all(bits.size == 32 * RATIO for bits in cases.values())
    assert set(sinc3(cases["ones"]).tolist()) == {FULL_SCALE}
    assert set(sinc3(cases["zeros"]).tolist()) == {0}
    assert set(sinc3(cases["alternating"]).tolist()) == {HALF_SCALE}
    assert abs(np.mean(sinc3(cases["half_scale"])) - 1_572_864) < 0.001 * FULL_SCALE
    sine = sinc3(cases["sine"]) - HALF_SCALE
    assert 0.65 * HALF_SCALE < sine.max() < 0.75 * HALF_SCALE
    assert -0.75 * HALF_SCALE < sine.min() < -0.65 * HALF_SCALE


def test_transistor_bitstreams_keep_their_sign():
    """bs_core of the modulator at +0.5 FS, tt and ss_cold, reads about 1,572,864 in every word.

    The bound is the 2% FS of the bitstream-mean row (FS is 2^20 words); a level shifter that
    inverts reads about 524,288.
    """
    for name in ("modulator_tt_half_scale", "modulator_ss_cold_half_scale"):
        words = sinc3(read_case(CASES / f"{name}.txt"))
        assert len(words) > 20
        assert np.all(np.abs(words - 1_572_864) < 0.02 * HALF_SCALE), name


# bench comparison

def test_word_off_by_one_is_counted():
    module = bench()
    expected = module.expected_words(np.ones(8 * RATIO, dtype=int))
    assert expected[0] == (4 * RATIO - 1, FULL_SCALE)
    assert module.count_mismatches(expected, list(expected)) == 0

    changed = list(expected)
    changed[2] = (changed[2][0], changed[2][1] - 1)
    assert module.count_mismatches(expected, changed) == 1
    assert module.count_mismatches(changed, expected) == 1


def test_late_missing_and_extra_words_are_counted():
    module = bench()
    expected = module.expected_words(np.ones(8 * RATIO, dtype=int))
    late = [(edge + 1, word) for edge, word in expected]
    assert module.count_mismatches(expected, late) == len(expected)
    assert module.count_mismatches(expected, expected[:-1]) == 1
    assert module.count_mismatches(expected[:-1], expected) == 1


@pytest.mark.parametrize("text", [
    "",
    "word 511 2097152\n",
    "word 511 2097152\nend 1024\n",
    "word 511 x\nend 1024 0\n",
    "word 511 2097152\nend 1000 0\n",
])
def test_garbled_or_cut_words_fail(tmp_path, text):
    module = bench()
    (tmp_path / "run.words").write_text(text)
    with pytest.raises(module.BenchFailure):
        module.read_words(tmp_path / "run.words", 1024)


# testbench

def test_testbench_plays_the_rtl(tmp_path):
    module = bench()
    module.compile_testbench(tmp_path)
    bits = np.random.default_rng(11).integers(0, 2, 10 * RATIO)
    reset_at = 4 * RATIO + 5
    words, unknown = module.simulate(tmp_path, "random", bits, reset_at=reset_at)
    assert words == module.expected_words(bits[:reset_at]) + module.expected_words(bits[reset_at:])
    assert [edge for edge, _ in words] == [4 * RATIO - 1, 4 * RATIO - 1, 5 * RATIO - 1]
    assert unknown == 0


def test_testbench_counts_an_unreset_word(tmp_path):
    # With data left out of reset, data is unknown through the 3 reset clocks and the 511 clocks
    # before the first valid word loads it.
    module = bench()
    rtl = module.RTL.read_text()
    reset_line = "      data   <= '0;\n"
    assert rtl.count(reset_line) == 1
    (tmp_path / "sinc3.sv").write_text(rtl.replace(reset_line, ""))
    module.compile_testbench(tmp_path, rtl=tmp_path / "sinc3.sv")
    words, unknown = module.simulate(tmp_path, "ones", np.ones(8 * RATIO, dtype=int))
    assert unknown == 3 + 4 * RATIO - 1
    assert len(words) == 5
