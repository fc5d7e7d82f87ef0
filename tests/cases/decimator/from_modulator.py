"""Writes a decimator case from the bitstream that a modulator run read from bs_core.

python3 tests/cases/decimator/from_modulator.py RUN_FOLDER NAME "WHERE"

RUN_FOLDER is the run's folder under build/signoff/.../spec/modulator/, which holds the
bench's bitstream.txt: the 256 measured bits, one a line, as the decimator's input flip-flop
took them. Three flushed words and twenty more need more clocks than one run gives, so the
record is repeated to CLOCKS; the joins are where the modulator's states do not continue.
WHERE names the run (corner, input, mode, and the commit of the sign-off run) for the case's
first line.
"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent / "python"))

from sdadc.decimator import RATIO, write_case  # noqa: E402

CLOCKS = 32 * RATIO


def main(folder, name, where):
    lines = (Path(folder) / "bitstream.txt").read_text().split()
    if not lines or any(line not in ("0", "1") for line in lines):
        raise SystemExit(f"{folder}/bitstream.txt: not a record of 0 and 1")
    record = np.array([int(line) for line in lines])
    bits = np.resize(record, CLOCKS)
    write_case(HERE / f"{name}.txt", bits,
               f"bs_core of the modulator run {where}, its {record.size} measured bits repeated "
               f"to {CLOCKS} clocks, written by from_modulator.py")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
