"""Reference sinc3 decimator, giving the words of rtl/sinc3.sv in the same order."""

from pathlib import Path

import numpy as np

RATIO = 128
FLUSH = 3
FULL_SCALE = RATIO**3
CASE_LINE = RATIO


def unipolar(bits):
    """Bitstream as 0 and 1, from 0/1 or -1/+1."""
    bits = np.asarray(bits, dtype=np.int64).ravel()
    levels = set(np.unique(bits).tolist())
    if levels <= {0, 1}:
        return bits
    if levels <= {-1, 1}:
        return (bits + 1) // 2
    raise ValueError(f"a bitstream holds 0 and 1 or -1 and +1, not {sorted(levels)}")


def sinc3(bits, ratio=RATIO):
    """Valid words of a bitstream played from the first clock after reset, flush left out."""
    x = unipolar(bits)

    # integrators at the clock
    integrator1 = np.cumsum(x)
    integrator2 = np.cumsum(integrator1)
    integrator3 = np.cumsum(integrator2)

    # The three integrators are registers in a chain, so the third one holds the input sum up to
    # three clocks back. held[n] is its value just before clock n.
    held = np.concatenate([np.zeros(3, dtype=np.int64), integrator3])

    # decimation on the last clock of every period
    samples = held[ratio - 1:x.size:ratio]

    # combs, delays cleared at reset
    comb1 = np.diff(samples, prepend=0)
    comb2 = np.diff(comb1, prepend=0)
    comb3 = np.diff(comb2, prepend=0)
    return comb3[FLUSH:]


def read_case(path):
    """Bits of a case file, whose lines other than '#' lines hold exactly RATIO characters 0 or 1."""
    lines = [line.strip() for line in Path(path).read_text().splitlines()]
    rows = [line for line in lines if not line.startswith("#")]
    if not rows:
        raise ValueError(f"{path}: no bits")
    for number, row in enumerate(rows, 1):
        if len(row) != CASE_LINE or set(row) - {"0", "1"}:
            raise ValueError(f"{path}: bit line {number} is not {CASE_LINE} characters of 0 and 1")
    return np.array([int(bit) for bit in "".join(rows)], dtype=np.int64)


def write_case(path, bits, title):
    bits = unipolar(bits)
    if bits.size % CASE_LINE:
        raise ValueError(f"a case holds whole lines of {CASE_LINE} bits")
    text = "".join(str(bit) for bit in bits)
    rows = [text[start:start + CASE_LINE] for start in range(0, len(text), CASE_LINE)]
    Path(path).write_text("\n".join([f"# {title}", *rows]) + "\n")
